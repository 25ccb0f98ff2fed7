wake: enable to the first conversion start, with the trip point and the ramp against their settled values
.include cells/rs_channel.spice
.include benches/rs_bench.spice
.options method=gear reltol=1e-4
.param lsb=390.625u
* Enable comes once the reference has charged its 1 pF line to vdda through the
* open path, which takes about 5 us from the supplies at ff_hot, so the channel
* wakes from a settled power-down.
.param ten=5.5u
.csparam lsb={lsb}
.csparam vlogic={vddd}
.csparam ten={ten}

* supplies
* The supplies rise over 50 ns from zero, as at power-up, so the operating point is
* taken with everything off and no unknown logic level reaches the analog part.
vdda vdda 0 pwl(0 0 50n {vdd})
vddd vddd 0 pwl(0 0 50n {vddd})

* bench sources and trim 1000
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rs_control_cosim.vvp"]
xsources vdda vddd clk iref rst_n en start rs_bench_sources ten={ten}
xtrim vdda trim0 trim1 trim2 trim3 rs_bench_trim

* one held level, 60 mV from a 2 k pipeline memory output, for every conversion
vin vinsrc 0 60m
rin vinsrc vin 2k

* The fifteen load channels are left out to keep the run short: they have their own bias, and
* their inputs add well under 0.1 % to the ramp capacitance, so they do not move the settling.
xchannel vdda vddd 0 iref trim0 trim1 trim2 trim3 vin pd smp rst cmp ramp rs_channel
xcontrol vddd clk rst_n en start cmp pd smp rst ready valid ovf
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 rs_bench_control

.save v(rst) v(cmp) v(ramp) v(xchannel.vhold)

.control
* XSPICE cuts trtol to 1 for the whole circuit unless told otherwise, which doubles the run.
set xtrtol=7
tran 1n 18u 0 4n
let half = vlogic/2

* first conversion start
meas tran start_first when v(rst)=half fall=1
let start_us = (start_first - ten)*1e6

* The third conversion, about 10 us after enable, stands for the settled channel.
meas tran start_settled when v(rst)=half fall=3

* ramp current as the ramp's rise from 0.3 to 1.3 us after its release
let first_early = start_first + 0.3u
let first_late = start_first + 1.3u
let settled_early = start_settled + 0.3u
let settled_late = start_settled + 1.3u
meas tran first_a find v(ramp) at=first_early
meas tran first_b find v(ramp) at=first_late
meas tran settled_a find v(ramp) at=settled_early
meas tran settled_b find v(ramp) at=settled_late
let ramp_err_lsb = abs((first_b - first_a)/(settled_b - settled_a) - 1)*1024

* trip point: the ramp less the held node at the comparator's edge
meas tran edge_first when v(cmp)=half rise=1 td=start_first
meas tran edge_settled when v(cmp)=half rise=1 td=start_settled
meas tran ramp_first find v(ramp) at=edge_first
meas tran hold_first find v(xchannel.vhold) at=edge_first
meas tran ramp_settled find v(ramp) at=edge_settled
meas tran hold_settled find v(xchannel.vhold) at=edge_settled
let trip_err_lsb = abs((ramp_first - hold_first) - (ramp_settled - hold_settled))/lsb

let settle_lsb = max(ramp_err_lsb, trip_err_lsb)
print start_us ramp_err_lsb trip_err_lsb settle_lsb
.endc
.end
