comparator input-referred offset at mid-scale, inm held by the storage cell
.options method=gear reltol=1e-4
.csparam vsupply={vdd}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* bias block on 500 nA
.include benches/rs_bench.spice
xreference vdda iref rs_bench_reference
xbias vdda 0 iref pd vbp vbpc vbc rs_bias
cwire_vbp vbp 0 20f
cwire_vbc vbc 0 10f
cwire_vbpc vbpc 0 10f

* power-down low
vpd pdsrc 0 0
rpd pdsrc pd 1k

* sample 200 mV until 3 us, then hold
vin insrc 0 200m
rin insrc vin 2k
vsmp smpsrc 0 pwl(0 {vdd} 3u {vdd} 3.0005u 0)
rsmp smpsrc smpin 1k
xsmpbuf smp smpin vdda 0 sg13g2_buf_1

* The ramp runs at the nominal slope to 185 mV and then at 0.5 mV/us through
* the trip. The trip then lags the crossing by about 0.2 mV in every sample,
* and vos_mv keeps that lag rather than subtracting a delay.
vramp rampsrc 0 pwl(0 8m 3.2u 8m 10.45u 185m 70.45u 215m)
rramp rampsrc ramp 1k
xrampcap ramp 0 cap_cmim w=163.3u l=163.3u

* storage cell, preamp, stage 2, logic buffer
xhold vin smp hold 0 rs_hold
xpre vdda 0 vbc ramp hold pre rs_preamp
xst vdda 0 vbc pd pre cmp rs_stage2
xbuf logic cmp vddd 0 sg13g2_buf_1

* wire loads between the blocks, estimates as in the channel
cwire_pre pre 0 2f
cwire_cmp cmp 0 3f

.save v(ramp) v(hold) v(cmp)

.control
tran 1n 71u 0 20n
let half = vsupply/2
set ramp_from = 3.2u
.endc
.include benches/measure/offset.ngspice
.end
