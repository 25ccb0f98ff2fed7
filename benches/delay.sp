comparator delay against held level, kick-back on the hold node and charge given to the ramp
.options method=gear reltol=1e-4
.csparam vsupply={vdd}

* supplies, the 200 mV channel on its own rails for its currents
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpre vpre 0 {vdd}
vst2 vst2 0 {vdd}
vbias vbias 0 {vdd}

* bias block on 500 nA, its power-down pulls vbp to vdda
iref 0 irefin 500n
rrefpar irefin 0 20meg
rref irefin iref 10k
xbias vbias 0 iref pd vbp vbpc rs_bias
cwire_vbp vbp 0 25f
cwire_vbpc vbpc 0 10f

* power-down, raised after the conversion
vpd pdsrc 0 pwl(0 0 21u 0 21.001u {vdd})
rpd pdsrc pd 1k

* sample until 3 us, then hold through a kit buffer
vsmp smpsrc 0 pwl(0 {vdd} 3u {vdd} 3.0005u 0)
rsmp smpsrc smpin 1k
xsmpbuf smp smpin vdda 0 sg13g2_buf_1

* ramp from 8 mV at 24.414 mV/us, reset at 20.2 us
vramp rampsrc 0 pwl(0 8m 3.2u 8m 20.2u 423.038m 20.25u 8m)
rramp rampsrc ramp 1k
xrampcap ramp 0 cap_cmim w=163.3u l=163.3u

* held inputs from a 2 k pipeline memory output
vin50 in50 0 50m
vin100 in100 0 100m
vin200 in200 0 200m
vin300 in300 0 300m
vin400 in400 0 400m
rin50 in50 vin50 2k
rin100 in100 vin100 2k
rin200 in200 vin200 2k
rin300 in300 vin300 2k
rin400 in400 vin400 2k

* channels: storage cell, preamp, stage 2, logic buffer
xhold50 vin50 smp hold50 0 rs_hold
xpre50 vdda 0 vbp ramp hold50 pre50 rs_preamp
xst50 vdda 0 vbp pd pre50 cmp50 rs_stage2
xbuf50 logic50 cmp50 vddd 0 sg13g2_buf_1

xhold100 vin100 smp hold100 0 rs_hold
xpre100 vdda 0 vbp ramp hold100 pre100 rs_preamp
xst100 vdda 0 vbp pd pre100 cmp100 rs_stage2
xbuf100 logic100 cmp100 vddd 0 sg13g2_buf_1

vsense ramp ramp200 0
xhold200 vin200 smp hold200 0 rs_hold
xpre200 vpre 0 vbp ramp200 hold200 pre200 rs_preamp
xst200 vst2 0 vbp pd pre200 cmp200 rs_stage2
xbuf200 logic200 cmp200 vddd 0 sg13g2_buf_1

xhold300 vin300 smp hold300 0 rs_hold
xpre300 vdda 0 vbp ramp hold300 pre300 rs_preamp
xst300 vdda 0 vbp pd pre300 cmp300 rs_stage2
xbuf300 logic300 cmp300 vddd 0 sg13g2_buf_1

xhold400 vin400 smp hold400 0 rs_hold
xpre400 vdda 0 vbp ramp hold400 pre400 rs_preamp
xst400 vdda 0 vbp pd pre400 cmp400 rs_stage2
xbuf400 logic400 cmp400 vddd 0 sg13g2_buf_1

* wire loads between the blocks, estimates as in the channel
cwire_pre50 pre50 0 2f
cwire_pre100 pre100 0 2f
cwire_pre200 pre200 0 2f
cwire_pre300 pre300 0 2f
cwire_pre400 pre400 0 2f
cwire_cmp50 cmp50 0 3f
cwire_cmp100 cmp100 0 3f
cwire_cmp200 cmp200 0 3f
cwire_cmp300 cmp300 0 3f
cwire_cmp400 cmp400 0 3f

.save v(ramp) v(hold50) v(hold100) v(hold200) v(hold300) v(hold400)
.save v(cmp50) v(cmp100) v(cmp200) v(cmp300) v(cmp400)
.save i(vsense) i(vpre) i(vst2)

.control
tran 1n 26u 0 10n
let half = vsupply/2
let low = 0.1*vsupply
let high = 0.9*vsupply

* ramp crossing, output edge, and the hold node's pedestal and shift at each level
foreach level 50 100 200 300 400
  meas tran cross_$level when v(ramp)=v(hold$level) rise=1 td=3.2u
  meas tran edge_$level when v(cmp$level)=half rise=1 td=3.2u
  meas tran start_$level find v(hold$level) at=3.19u
  meas tran trip_$level find v(hold$level) at=cross_$level
  let delay_{$level}_ns = (edge_$level - cross_$level)*1e9
  let kick_uv_$level = (trip_$level - start_$level)*1e6
  let pedestal_uv_$level = (start_$level - $level*1e-3)*1e6
  print delay_{$level}_ns kick_uv_$level pedestal_uv_$level
end

* largest deviation of the delay from its best straight line
let levels = vector(5)
let delays = vector(5)
let levels[0] = 0.05
let levels[1] = 0.1
let levels[2] = 0.2
let levels[3] = 0.3
let levels[4] = 0.4
let delays[0] = delay_50_ns
let delays[1] = delay_100_ns
let delays[2] = delay_200_ns
let delays[3] = delay_300_ns
let delays[4] = delay_400_ns
let level_mean = mean(levels)
let delay_mean = mean(delays)
let slope = mean((levels - level_mean)*(delays - delay_mean))/mean((levels - level_mean)^2)
let delay_flat_ns = vecmax(abs(delays - delay_mean - slope*(levels - level_mean)))
print delay_flat_ns

* output edges at 200 mV, 10 to 90 %
meas tran rise_lo when v(cmp200)=low rise=1 td=3.2u
meas tran rise_hi when v(cmp200)=high rise=1 td=3.2u
meas tran fall_hi when v(cmp200)=high fall=1 td=20u
meas tran fall_lo when v(cmp200)=low fall=1 td=20u
let rise_ns = (rise_hi - rise_lo)*1e9
let fall_ns = (fall_lo - fall_hi)*1e9
print rise_ns fall_ns

* The charge drawn from the ramp by the 200 mV preamp is extrapolated to the
* trip level from 150 to 185 mV either side of it, so the smooth input
* capacitance drops out and only the step remains. The tails of the transition
* reach past these windows, so the figure reads up to about 10 % below the step.
meas tran at15 when v(ramp)=15m rise=1 td=3.2u
meas tran at50 when v(ramp)=50m rise=1 td=3.2u
meas tran at350 when v(ramp)=350m rise=1 td=3.2u
meas tran at385 when v(ramp)=385m rise=1 td=3.2u
let qramp = integ(i(vsense))
meas tran q15 find qramp at=at15
meas tran q50 find qramp at=at50
meas tran q350 find qramp at=at350
meas tran q385 find qramp at=at385
meas tran vtrip find v(ramp) at=cross_200
let q_before = q50 + (q50 - q15)/35m*(vtrip - 50m)
let q_after = q350 - (q385 - q350)/35m*(350m - vtrip)
let q_ramp_fc = abs(q_after - q_before)*1e15
print q_ramp_fc

* supply currents of the 200 mV preamp and stage 2, from their charge
let qpre = integ(i(vpre))
let qst2 = integ(i(vst2))
meas tran qpre4 find qpre at=4u
meas tran qpre5 find qpre at=5u
meas tran qst4 find qst2 at=4u
meas tran qst5 find qst2 at=5u
meas tran qst14 find qst2 at=14u
meas tran qst15 find qst2 at=15u
let i_preamp_ua = -(qpre5 - qpre4)/1u*1e6
let i_stage2_ua = -(qst15 - qst14)/1u*1e6
let i_stage2_idle_ua = -(qst5 - qst4)/1u*1e6
print i_preamp_ua i_stage2_ua i_stage2_idle_ua

* power-down currents, settled
meas tran qpre25 find qpre at=25u
meas tran qpre26 find qpre at=26u
meas tran qst25 find qst2 at=25u
meas tran qst26 find qst2 at=26u
let i_pd_preamp_na = -(qpre26 - qpre25)/1u*1e9
let i_pd_stage2_na = -(qst26 - qst25)/1u*1e9
print i_pd_preamp_na i_pd_stage2_na
.endc
.end
