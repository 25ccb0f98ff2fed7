bias currents, wake-up and power-down

* supplies, with the bias and ramp supply pins metered
vdda vdda 0 {vdd}
vmeterbias vdda biassupply 0
vmeterramp vdda rampsupply 0

* reference
.include benches/rs_bench.spice
xreference biassupply iref rs_bench_reference

* power-down from 1 us to 8 us, through a kit buffer
vpd pdsource 0 pulse(0 {vdd} 1u 0.5n 0.5n 7u 40u)
rpd pdsource pdin 1k
xpdbuf pd pdin vdda 0 sg13g2_buf_1

* ramp out of reset, trim 1000
vrst rstsource 0 0
rrst rstsource rstin 1k
xrstbuf rst rstin vdda 0 sg13g2_buf_1
vtrimhigh trimhigh 0 {vdd}
rtrim3 trimhigh trim3 10k
rtrim2 0 trim2 10k
rtrim1 0 trim1 10k
rtrim0 0 trim0 10k

* blocks and their loads
xbias biassupply 0 iref pd vbp vbpc vbc rs_bias
xramp rampsupply 0 vbp vbpc rst trim0 trim1 trim2 trim3 ramp rs_ramp
vhold holdlevel 0 0.2
rhold holdlevel hold 10k
xpreamp vdda 0 vbc ramp hold preout rs_preamp
xstage2 vdda 0 vbc pd preout cmp rs_stage2

* The ramp is held at its start level by an ammeter, so the ramp current is
* read as a current while the bias wakes.
vmeterout ramp 0 8m

* a copy of the preamp tail on vbc
xcontract contract vbc vdda vdda sg13_lv_pmos w=4.2u l=4u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
vcontract contract 0 {vdd-0.5}

.options method=gear reltol=1e-4
.save i(vmeterbias) i(vmeterramp) i(vmeterout) i(vcontract) v(pd) v(vdda) v(xramp.source)

.control
tran 2n 22u
meas tran supply find v(vdda) at=0.5u
let half = supply/2
meas tran wake when v(pd)=$&half fall=1
let ibias = i(vmeterbias)
let iramp = i(vmeterout)
let ipdramp = i(vmeterramp)
meas tran biasfinal avg ibias from=20u to=22u
meas tran rampfinal avg iramp from=20u to=22u
meas tran biasdown avg ibias from=5u to=7.9u
meas tran rampdown avg ipdramp from=5u to=7.9u
meas tran contractfinal avg i(vcontract) from=20u to=22u
meas tran sourcefinal avg v(xramp.source) from=20u to=22u

* settling as a current: the last time the ramp current is 0.05 % off its final value
let error = abs(iramp/rampfinal - 1)
meas tran settled when error=5e-4 cross=last

let i_bias_ua = 1e6*biasfinal
let i_ramp_ua = 1e6*rampfinal
let wake_settle_us = 1e6*(settled - wake)
let i_pd_na = 1e9*biasdown
let i_pd_ramp_na = 1e9*rampdown
let i_tail_ua = 1e6*contractfinal
let vsd_source_mv = 1e3*(supply - sourcefinal)
print i_bias_ua i_ramp_ua wake_settle_us i_pd_na i_pd_ramp_na i_tail_ua vsd_source_mv
.endc
.end
