storage cell: kT/C noise in track and droop over a conversion
.options method=gear reltol=1e-4 itl1=1000 gminsteps=20
.param lsb=390.625u
.csparam lsb={lsb}

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref 0 irefin 500n
rrefpar irefin 0 20meg
rref irefin iref 10k

* pipeline memory output, 2 k source
vsrc vsrc 0 ac 1 pwl(0 0.4 2u 0.4 2.2u 0.05 19u 0.05 21.5u 0.05 21.7u 0.4 40u 0.4)
rsrc vsrc vin 2k

* storage switch control through a kit buffer
vsmp smpsrc 0 pwl(0 {vdd} 1.5u {vdd} 1.5005u 0 19u 0 19.0005u {vdd} 21u {vdd} 21.0005u 0)
rsmp smpsrc smpin 1k
xsmpbuf smp smpin vdda 0 sg13g2_buf_1

* power-down low, ramp parked low
vpd pdsrc 0 0
rpd pdsrc pd 1k
vramp rampsrc 0 8m
rramp rampsrc ramp 10k

* storage cell and its load
xbias vdda 0 iref pd vbp vbpc rs_bias
xhold vin smp vhold 0 rs_hold
xpreamp vdda 0 vbp ramp vhold preout rs_preamp
xstage2 vdda 0 vbp pd preout cmp rs_stage2
xcmpbuf cmpbuf cmp vddd 0 sg13g2_buf_1


.control
* kT/C: noise on the hold node in track at t = 0, an estimate from .noise
op
unset sqrnoise
noise v(vhold) vsrc dec 20 1 100g
setplot noise2
let ktc_lsb = onoise_total/lsb
print ktc_lsb

* droop: input moved to the other end of the range after the switch opens
save v(vhold)
tran 5n 40u
meas tran hold_down_start find v(vhold) at=1.6u
meas tran hold_down_end find v(vhold) at=17.984u
meas tran hold_up_start find v(vhold) at=21.1u
meas tran hold_up_end find v(vhold) at=37.484u
let droop_down = abs(hold_down_end - hold_down_start)
let droop_up = abs(hold_up_end - hold_up_start)
let droop_lsb = max(droop_down, droop_up)/lsb
print droop_lsb
.endc
.end
