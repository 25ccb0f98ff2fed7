storage cell alone: droop over a conversion into a comparator input
.options method=gear reltol=1e-4
.param lsb=390.625u
.csparam lsb={lsb}

vdda vdda 0 {vdd}

* pipeline memory output, 2 k source
vsrc vsrc 0 pwl(0 0.4 2u 0.4 2.2u 0.05 19u 0.05 21.5u 0.05 21.7u 0.4 40u 0.4)
rsrc vsrc vin 2k

* storage switch control through a kit buffer
vsmp smpsrc 0 pwl(0 {vdd} 1.5u {vdd} 1.5005u 0 19u 0 19.0005u {vdd} 21u {vdd} 21.0005u 0)
rsmp smpsrc smpin 1k
xsmpbuf smp smpin vdda 0 sg13g2_buf_1

* comparator input stand-in: the preamp pair with its tail, ramp parked low
* the tail must settle where the pair puts it (0.4 to 0.5 V), because the gate
* leakage of the inm device into the hold node rises steeply with it
vramp rampsrc 0 8m
rramp rampsrc ramp 10k
rtail vdda tail 750k
xinp 0 ramp tail vdda sg13_lv_pmos w=9u l=0.4u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u
xinm 0 vhold tail vdda sg13_lv_pmos w=9u l=0.4u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u

xhold vin smp vhold 0 rs_hold

.control
save v(vhold) v(tail)
tran 5n 38u
meas tran hold_down_start find v(vhold) at=1.6u
meas tran hold_down_end find v(vhold) at=17.984u
meas tran hold_up_start find v(vhold) at=21.1u
meas tran hold_up_end find v(vhold) at=37.484u
let droop_down_lsb = abs(hold_down_end - hold_down_start)/lsb
let droop_up_lsb = abs(hold_up_end - hold_up_start)/lsb
let droop_lsb = max(droop_down_lsb, droop_up_lsb)
meas tran tail_v find v(tail) at=10u
print droop_down_lsb droop_up_lsb droop_lsb
.endc
.end
