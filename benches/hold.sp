storage cell: kT/C noise in track, tracking of a full-range step in N_SAMPLE clocks, droop over a conversion
.options method=gear reltol=1e-4
.param lsb=390.625u
.csparam lsb={lsb}
.csparam vsupply={vdd}

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
.include benches/rs_bench.spice
xreference vdda iref rs_bench_reference

* pipeline memory output, 2 k source
* Each step lands in the clock of its start and smp falls 120 clocks (1.92 us)
* later, the least tracking that the control gives a conversion.
vsrc vsrc 0 ac 1 pwl(0 0.4 2u 0.4 2.2u 0.05 20.5u 0.05 20.502u 0.4 22.92u 0.4 22.922u 0.05 25.34u 0.05 25.54u 0.4 41.4u 0.4)
rsrc vsrc vin 2k

* storage switch control through a kit buffer
* Holds follow a long track at 400 mV, one at 50 mV, the step up and the step
* down. The operating point stands in for the long track at 400 mV, and 2 us at
* 50 mV is some 50 time constants of the switch there.
vsmp smpsrc 0 pwl(0 {vdd} 1.5u {vdd} 1.5005u 0 18.1u 0 18.1005u {vdd} 20.1u {vdd} 20.1005u 0 20.3u 0 20.3005u {vdd} 22.42u {vdd} 22.4205u 0 22.72u 0 22.7205u {vdd} 24.84u {vdd} 24.8405u 0)
rsmp smpsrc smpin 1k
xsmpbuf smp smpin vdda 0 sg13g2_buf_1

* power-down low, ramp parked low
vpd pdsrc 0 0
rpd pdsrc pd 1k
vramp rampsrc 0 8m
rramp rampsrc ramp 10k

* storage cell and its load
xbias vdda 0 iref pd vbp vbpc vbc rs_bias
xhold vin smp vhold 0 rs_hold
xpreamp vdda 0 vbc ramp vhold preout rs_preamp
xstage2 vdda 0 vbc pd preout cmp rs_stage2
xcmpbuf cmpbuf cmp vddd 0 sg13g2_buf_1


.control
* kT/C: noise on the hold node in track at t = 0, an estimate from .noise
op
unset sqrnoise
noise v(vhold) vsrc dec 20 1 100g
setplot noise2
let ktc_lsb = onoise_total/lsb
print ktc_lsb

* droop and tracking in one run
save v(vhold) v(smp)
tran 5n 41.4u

* droop: input moved to the other end of the range after the switch opens
meas tran hold_down_start find v(vhold) at=1.6u
meas tran hold_down_end find v(vhold) at=17.984u
meas tran hold_up_start find v(vhold) at=24.94u
meas tran hold_up_end find v(vhold) at=41.324u
let droop_down = abs(hold_down_end - hold_down_start)
let droop_up = abs(hold_up_end - hold_up_start)
let droop_lsb = max(droop_down, droop_up)/lsb
print droop_lsb

* tracking: each held level is read 100 ns after its smp fall
let half = vsupply/2
set read_after = 100n
.endc
.include benches/measure/hold_track.ngspice
.end
