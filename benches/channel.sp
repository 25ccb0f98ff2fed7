channel: wake from power-down and convert 50 mV, then from idle convert 70 mV switched in the clock of start
.include cells/rs_channel.spice
* reltol=1e-3 halves the run against 1e-4 and gave the same codes at ff_hot
.options method=gear reltol=1e-3 klu
.param lsb=390.625u
.param ten=0.5u
.param tagain={ten+6.06u}
.param tclk=16n
.csparam lsb={lsb}
.csparam vlogic={vddd}
.csparam ten={ten}
.csparam tagain={tagain}

* supplies, the channel's own apart from the loads'
* The supplies rise over 50 ns from zero, as at power-up, so the operating point is
* taken with everything off and no unknown logic level reaches the analog part.
vdda vdda 0 pwl(0 0 50n {vdd})
vddd vddd 0 pwl(0 0 50n {vddd})
vloads vloads 0 pwl(0 0 50n {vdd})

.include benches/rs_bench.spice
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rs_control_cosim.vvp"]

* bench sources and trim 1000
* start rises with en for the first conversion and falls during it. The channel is idle by
* ten + 5.9 us at every corner, and a second start pulse comes at ten + 6.06 us, mid-clock, in
* the same clock as the switch of its input from 50 to 70 mV.
xsources vdda vddd clk iref rst_n en start rs_bench_sources ten={ten} tdrop={ten+3u} tagain={tagain}
xtrim vdda trim0 trim1 trim2 trim3 rs_bench_trim

* held inputs from a 2 k pipeline memory output
vin vinsrc 0 pwl(0 50m {tagain} 50m {tagain+2n} 70m)
rin vinsrc vin 2k

* channel, its control and the fifteen loads at 50, 75 ... 400 mV
xchannel vdda vddd 0 iref trim0 trim1 trim2 trim3 vin pd smp rst cmp ramp rs_channel
xcontrol vddd clk rst_n en start cmp pd smp rst ready valid ovf
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 rs_bench_control
xloads vloads ramp rs_bench_loads

* time points at the sampling and ramp release edges
* The run lifts trtol from the 1 that XSPICE imposes to 7, which leaves too few steps on
* the charge that the hold and reset switches inject as they open. These zero-valued
* pulse trains put a breakpoint every 20 ps over the nanosecond in which smp and rst fall:
* N_WAKE + 1 clocks after the edge that takes en, N_SAMPLE clocks after the one that takes
* the second start, and two clocks later for rst.
.param tedge1={ten+4n}
.param tedge2={tagain+8n}
.param tsample1={tedge1+145*tclk+1.2n}
.param tsample2={tedge2+120*tclk+1.2n}
vsteps1 steps1 0 pulse(0 0 {tsample1} 20p 20p 20p 80p 13)
vsteps2 steps2 0 pulse(0 0 {tsample1+2*tclk} 20p 20p 20p 80p 13)
vsteps3 steps3 0 pulse(0 0 {tsample2} 20p 20p 20p 80p 13)
vsteps4 steps4 0 pulse(0 0 {tsample2+2*tclk} 20p 20p 20p 80p 13)
.csparam tsample1={tsample1}
.csparam tsample2={tsample2}
.csparam tclk={tclk}

.save v(valid) v(rst) v(smp) v(xchannel.vhold) v(ramp) v(cmp) i(vdda)
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(ovf)

.control
* XSPICE cuts trtol to 1 for the whole circuit unless told otherwise, which doubles the run.
set xtrtol=7
tran 1n 11.2u 0 4n
let half = vlogic/2

* conversion windows, from the ramp's release to its reset
meas tran start_lo when v(rst)=half fall=1
meas tran end_lo when v(rst)=half rise=2
meas tran start_hi when v(rst)=half fall=2
meas tran end_hi when v(rst)=half rise=3
meas tran held_lo find v(xchannel.vhold) at=start_lo
meas tran held_hi find v(xchannel.vhold) at=start_hi
let held_lo_mv = held_lo*1e3
let held_hi_mv = held_hi*1e3

* The second start finds the channel idle when more than the 120 sampling clocks
* have passed since smp rose after the first conversion.
meas tran sample_start when v(smp)=half rise=2
meas tran track_end when v(smp)=half fall=2
let idle_clocks = (tagain - sample_start)/16n - 120
let track_clocks = (track_end - tagain)/16n

* Each smp and rst fall must lie early in its window, or the start figures are left
* unprinted and their rows fail.
meas tran track_end_lo when v(smp)=half fall=1
let lead = vector(4)
let lead[0] = track_end_lo - tsample1
let lead[1] = start_lo - tsample1 - 2*tclk
let lead[2] = track_end - tsample2
let lead[3] = start_hi - tsample2 - 2*tclk

* the bench's input levels as v
let v_lo_mv = 50
let v_hi_mv = 70

* mean analog current over the second conversion
meas tran iconv avg i(vdda) from=start_hi to=end_hi
let i_conv_ua = -iconv*1e6
let start_us = (start_lo - ten)*1e6
print v_lo_mv v_hi_mv held_lo_mv held_hi_mv i_conv_ua start_us
if vecmin(lead) lt 0 or vecmax(lead) gt 0.6n
  echo "channel: an smp or rst fall lies outside its time-point window"
else
  print idle_clocks track_clocks
end
.endc
.include benches/measure/channel_codes.ngspice
.end
