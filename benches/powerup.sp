powerup: analog supply current with vddd rising 10 us after vdda, enable low
.include cells/rs_channel.spice
.include benches/rs_bench.spice
.options method=gear reltol=1e-4

* supplies
* vdda rises over 50 ns from zero, and vddd stays at zero for 10 us and then
* rises over 10 us, so the level shifters pass every vddd between off and on.
vdda vdda 0 pwl(0 0 50n {vdd})
vddd vddd 0 pwl(0 0 10u 0 20u {vddd})

* enable stays low for the whole run
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rs_control_cosim.vvp"]
xsources vdda vddd clk iref rst_n en start rs_bench_sources ten=1
xtrim vdda trim0 trim1 trim2 trim3 rs_bench_trim
vin vinsrc 0 200m
rin vinsrc vin 2k

* channel and its control
xchannel vdda vddd 0 iref trim0 trim1 trim2 trim3 vin pd smp rst cmp ramp rs_channel
xcontrol vddd clk rst_n en start cmp pd smp rst ready valid ovf
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 rs_bench_control

.save i(vdda) v(vddd) v(xchannel.pda) v(xchannel.rsta)

.control
set xtrtol=7
tran 2n 24u 0 10n

* The largest mean over 1 us windows from 7 us, after the reference has charged
* its line, to the end, 4 us after vddd is up.
let window_start = 7u
let worst = 0
while window_start < 23.5u
  let window_end = window_start + 1u
  meas tran window avg i(vdda) from=$&window_start to=$&window_end
  if -window > worst
    let worst = -window
  end
  let window_start = window_start + 1u
end
meas tran pda_low min v(xchannel.pda) from=7u to=24u
meas tran rsta_low min v(xchannel.rsta) from=7u to=24u
let i_max_na = worst*1e9
let pd_min_v = pda_low
let rst_min_v = rsta_low
print i_max_na pd_min_v rst_min_v
.endc
.end
