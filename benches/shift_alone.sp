level shifter alone: static supply current with the supplies 0.24 V apart either way and at the corner's own
.include benches/shift_loads.spice
.options method=gear reltol=1e-4
.param vhigh=1.32 vlow=1.08

* Both splits take the ends of the supply range at every corner, because the
* detector's leak grows with the split and not with the corner's own level.
vdda vdda 0 pwl(0 {vhigh} 10u {vhigh} 11u {vlow} 20u {vlow} 21u {vdd})
vddd vddd 0 pwl(0 {vlow} 10u {vlow} 11u {vhigh} 20u {vhigh} 21u {vddd})
vcella vdda vddacell 0
vcelld vddd vdddcell 0

* in from a kit buffer on vddd, low and high at each setting, high at the vddd of the moment
vin insrc 0 pwl(0 0 5u 0 5.0005u {vlow} 10u {vlow} 11u {vhigh} 15u {vhigh} 15.0005u 0 25u 0 25.0005u {vddd})
rin insrc indrive 1k
xdrive in indrive vddd 0 sg13g2_buf_1
cwire_in in 0 2f

xdut vddacell vdddcell 0 in out rs_shift
xload vdda out rs_bench_pd_load

.save i(vcella) i(vcelld) v(out)

.control
tran 5n 30u
meas tran ia_low_a avg i(vcella) from=3u to=5u
meas tran id_low_a avg i(vcelld) from=3u to=5u
meas tran ia_high_a avg i(vcella) from=8u to=10u
meas tran id_high_a avg i(vcelld) from=8u to=10u
meas tran ia_high_d avg i(vcella) from=13u to=15u
meas tran id_high_d avg i(vcelld) from=13u to=15u
meas tran ia_low_d avg i(vcella) from=18u to=20u
meas tran id_low_d avg i(vcelld) from=18u to=20u
meas tran ia_low_e avg i(vcella) from=23u to=25u
meas tran id_low_e avg i(vcelld) from=23u to=25u
meas tran ia_high_e avg i(vcella) from=28u to=30u
meas tran id_high_e avg i(vcelld) from=28u to=30u
meas tran out_low_a find v(out) at=5u
meas tran out_high_a find v(out) at=10u
meas tran out_high_d find v(out) at=15u
meas tran out_low_d find v(out) at=20u
meas tran out_low_e find v(out) at=25u
meas tran out_high_e find v(out) at=30u
let i_low_vdda_high_na = (ia_low_a + id_low_a)*1e9
let i_high_vdda_high_na = (ia_high_a + id_high_a)*1e9
let i_high_vddd_high_na = (ia_high_d + id_high_d)*1e9
let i_low_vddd_high_na = (ia_low_d + id_low_d)*1e9
let i_low_equal_na = (ia_low_e + id_low_e)*1e9
let i_high_equal_na = (ia_high_e + id_high_e)*1e9
let i_split_na = max(max(i_low_vdda_high_na, i_high_vdda_high_na), max(i_high_vddd_high_na, i_low_vddd_high_na))
let i_static_na = max(i_split_na, max(i_low_equal_na, i_high_equal_na))
print i_low_vdda_high_na i_high_vdda_high_na i_high_vddd_high_na i_low_vddd_high_na i_low_equal_na i_high_equal_na
print i_static_na
print out_low_a out_high_a out_high_d out_low_d out_low_e out_high_e
.endc
.end
