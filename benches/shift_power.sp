level shifter: vdda first, vddd 10 us later, vddd dropped and restored, then vdda dropped and restored
.include benches/shift_loads.spice
.options method=gear reltol=1e-4
.csparam vsupply={vdd}

* supplies ramp over 2 us
vdda vdda 0 pwl(0 0 0.5u 0 2.5u {vdd} 45u {vdd} 47u 0 55u 0 57u {vdd})
vddd vddd 0 pwl(0 0 10.5u 0 12.5u {vddd} 25u {vddd} 27u 0 35u 0 37u {vddd})
vcelllow vdda vddalow 0
vcellhigh vdda vddahigh 0

* in low on one instance and high on the other, each from a kit buffer on vddd
vlow lowsrc 0 0
rlow lowsrc lowdrive 1k
xdrivelow inlow lowdrive vddd 0 sg13g2_buf_1
rhigh vddd highdrive 1k
xdrivehigh inhigh highdrive vddd 0 sg13g2_buf_1
cwire_inlow inlow 0 2f
cwire_inhigh inhigh 0 2f

xlow vddalow vddd 0 inlow outlow rs_shift
xhigh vddahigh vddd 0 inhigh outhigh rs_shift
xloadlow vdda outlow rs_bench_pd_load
xloadhigh vdda outhigh rs_bench_pd_load

.save v(vdda) v(vddd) v(outlow) v(outhigh) i(vcelllow) i(vcellhigh)

.control
tran 2n 65u
let half = 0.5*vsupply

* in low: asserted until vddd comes up, and again while it is down
meas tran low_vdda_alone_v min v(outlow) from=3u to=10.5u
meas tran release when v(outlow)=half fall=1 td=10u
meas tran vddd_release_v find v(vddd) at=release
meas tran low_vddd_up_v max v(outlow) from=15u to=25u
meas tran assert when v(outlow)=half rise=1 td=25u
meas tran vddd_assert_v find v(vddd) at=assert
meas tran vddd_below when v(vddd)=0.3 fall=1
let assert_lag_us = (assert - vddd_below)*1e6
meas tran low_vddd_down_v min v(outlow) from=28u to=35u
meas tran low_vddd_back_v max v(outlow) from=40u to=45u
meas tran low_vdda_back_v max v(outlow) from=59u to=65u

* in high: never released
meas tran high_first_v min v(outhigh) from=3u to=45u
meas tran high_vdda_back_v min v(outhigh) from=59u to=65u

* vdda current of the in-low instance, settled phases and peak
meas tran i_alone avg i(vcelllow) from=5u to=10.5u
meas tran i_up avg i(vcelllow) from=20u to=25u
meas tran i_down avg i(vcelllow) from=30u to=35u
meas tran i_back avg i(vcelllow) from=40u to=45u
meas tran i_vdda_back avg i(vcelllow) from=60u to=65u
meas tran i_peak max i(vcelllow) from=0 to=65u
let i_vdda_alone_na = i_alone*1e9
let i_vddd_up_na = i_up*1e9
let i_vddd_down_na = i_down*1e9
let i_vddd_back_na = i_back*1e9
let i_vdda_back_na = i_vdda_back*1e9
let i_peak_ua = i_peak*1e6
print low_vdda_alone_v vddd_release_v low_vddd_up_v vddd_assert_v assert_lag_us low_vddd_down_v low_vddd_back_v low_vdda_back_v
print high_first_v high_vdda_back_v
print i_vdda_alone_na i_vddd_up_na i_vddd_down_na i_vddd_back_na i_vdda_back_na i_peak_ua
wrdata shift_power.txt v(vdda) v(vddd) v(outlow) v(outhigh) i(vcelllow)
.endc
.end
