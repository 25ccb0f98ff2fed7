powerdown: analog supply current with the channel held off by its control
.include cells/rs_channel.spice
.include benches/rs_bench.spice
.options method=gear reltol=1e-4

* supplies
* The supplies rise over 50 ns from zero, as at power-up, so the operating point is
* taken with everything off and no unknown logic level reaches the analog part.
vdda vdda 0 pwl(0 0 50n {vdd})
vddd vddd 0 pwl(0 0 50n {vddd})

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

.save i(vdda) v(pd)

.control
* XSPICE cuts trtol to 1 for the whole circuit unless told otherwise, which doubles the run.
set xtrtol=7
tran 2n 9u 0 10n

* Taken from the transient, since a failed operating point would hide a stuck
* node. The reference charges its 1 pF line to vdda until about 5 us.
meas tran ipd avg i(vdda) from=7u to=9u
let i_na = -ipd*1e9
print i_na
.endc
.end
