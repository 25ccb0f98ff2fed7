comparator input-referred noise at the trip point, an estimate from .noise
* The operating point at the trip fails to converge with the default iteration
* limit, so itl1 and gminsteps are raised.
.options reltol=1e-4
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

* power-down low, storage cell tracking 200 mV
vpd pdsrc 0 0
rpd pdsrc pd 1k
vsmp smpsrc 0 {vdd}
rsmp smpsrc smpin 1k
xsmpbuf smp smpin vdda 0 sg13g2_buf_1
vin insrc 0 200m
rin insrc vin 2k

* ramp held at the trip point
vramp rampsrc 0 200m ac 1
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

.control
* trip point, the ramp level that puts the common-source node of stage 2 at mid-supply
let half = vsupply/2
dc vramp 180m 220m 2u
meas dc ramp_trip when v(xst.cs)=half fall=1
alter vramp dc = ramp_trip

* The output is the common-source node of stage 2. Its noise from 1 kHz to
* 1 GHz is referred to the input by the gain at 1 kHz. With sqrnoise unset,
* ngspice gives onoise_total as an rms voltage, not a square.
unset sqrnoise
noise v(xst.cs) vramp dec 20 1k 1g
setplot noise1
let gain_lf = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise2
let vn_mv = onoise_total/noise1.gain_lf*1e3
let gain_lf = noise1.gain_lf
print vn_mv gain_lf
.endc
.end
