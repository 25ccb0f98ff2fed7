stage 2 alone: output edges into the logic buffer, input ramped like the preamp output
.options method=gear reltol=1e-4
.csparam vsupply={vdd}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* bias diode on 0.5 uA, as the bias block's comparator leg
ibias biassrc 0 0.5u
rbiaspar biassrc 0 100meg
rbias biassrc vbc 10k
xdiode vbc vbc vdda vdda sg13_lv_pmos w=4.2u l=11u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
cwire_vbc vbc 0 10f

* The input rises and falls at 3.5 mV/ns through 100 k, about as fast as the
* preamp output crosses the trip point.
vin insrc 0 pwl(0 0 1u 0 1.2u 0.7 2u 0.7 2.2u 0)
rin insrc in 100k

* power-down low
vpd pdsrc 0 0
rpd pdsrc pd 1k

* stage 2 into the logic buffer
xdut vdda 0 vbc pd in out rs_stage2
xbuf logic out vddd 0 sg13g2_buf_1

.save v(out) v(in)

.control
tran 10p 3u 0 20p
let low = 0.1*vsupply
let high = 0.9*vsupply
meas tran rise_lo when v(out)=low rise=1 td=1u
meas tran rise_hi when v(out)=high rise=1 td=1u
meas tran fall_hi when v(out)=high fall=1 td=2u
meas tran fall_lo when v(out)=low fall=1 td=2u
let rise_ns = (rise_hi - rise_lo)*1e9
let fall_ns = (fall_lo - fall_hi)*1e9
print rise_ns fall_ns
.endc
.end
