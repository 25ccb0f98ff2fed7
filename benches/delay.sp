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
.include benches/rs_bench.spice
xreference vbias iref rs_bench_reference
xbias vbias 0 iref pd vbp vbpc vbc rs_bias
cwire_vbp vbp 0 20f
cwire_vbc vbc 0 10f
cwire_vbpc vbpc 0 10f

* power-down, raised after the conversion
vpd pdsrc 0 pwl(0 0 24u 0 24.001u {vdd})
rpd pdsrc pd 1k

* sample until 3 us, then hold through a kit buffer
vsmp smpsrc 0 pwl(0 {vdd} 3u {vdd} 3.0005u 0)
rsmp smpsrc smpin 1k
xsmpbuf smp smpin vdda 0 sg13g2_buf_1

* ramp from 8 mV at the nominal slope unless the model sets its own, flat from 430 mV,
* reset at 23.2 us; a slope below 21.1 mV/us, which leaves no flat top, stops ngspice
.param slope_mv_us=24.414
vramp rampsrc 0 pwl(0 8m 3.2u 8m {3.2u + 0.422/(slope_mv_us*1k)} 430m 23.2u 430m 23.25u 8m)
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
xpre50 vdda 0 vbc ramp hold50 pre50 rs_preamp
xst50 vdda 0 vbc pd pre50 cmp50 rs_stage2
xbuf50 logic50 cmp50 vddd 0 sg13g2_buf_1

xhold100 vin100 smp hold100 0 rs_hold
xpre100 vdda 0 vbc ramp hold100 pre100 rs_preamp
xst100 vdda 0 vbc pd pre100 cmp100 rs_stage2
xbuf100 logic100 cmp100 vddd 0 sg13g2_buf_1

vsense ramp ramp200 0
xhold200 vin200 smp hold200 0 rs_hold
xpre200 vpre 0 vbc ramp200 hold200 pre200 rs_preamp
xst200 vst2 0 vbc pd pre200 cmp200 rs_stage2
xbuf200 logic200 cmp200 vddd 0 sg13g2_buf_1

xhold300 vin300 smp hold300 0 rs_hold
xpre300 vdda 0 vbc ramp hold300 pre300 rs_preamp
xst300 vdda 0 vbc pd pre300 cmp300 rs_stage2
xbuf300 logic300 cmp300 vddd 0 sg13g2_buf_1

xhold400 vin400 smp hold400 0 rs_hold
xpre400 vdda 0 vbc ramp hold400 pre400 rs_preamp
xst400 vdda 0 vbc pd pre400 cmp400 rs_stage2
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
tran 1n 29u 0 10n
let half = vsupply/2
let low = 0.1*vsupply
let high = 0.9*vsupply
set hold_read = 3.19u
set ramp_from = 3.2u
set fall_from = 23u
set off_from = 27.9e-6
.endc
.include benches/measure/delay_levels.ngspice
.include benches/measure/q_ramp.ngspice
.include benches/measure/output_edges.ngspice
.include benches/measure/supply_current.ngspice
.end
