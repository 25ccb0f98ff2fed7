channel: wake from power-down, then convert held inputs near 50 and 70 mV
.include cells/rs_channel.spice
* reltol=1e-3 halves the run against 1e-4 and gave the same codes at ff_hot
.options method=gear reltol=1e-3
.param lsb=390.625u
.param ten=0.5u
.csparam lsb={lsb}
.csparam vlogic={vddd}
.csparam ten={ten}

* supplies, the channel's own apart from the loads'
* The supplies rise over 50 ns from zero, as at power-up, so the operating point is
* taken with everything off and no unknown logic level reaches the analog part.
vdda vdda 0 pwl(0 0 50n {vdd})
vddd vddd 0 pwl(0 0 50n {vddd})
vloads vloads 0 pwl(0 0 50n {vdd})

.include benches/rs_bench.spice
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rs_control_cosim.vvp"]

* bench sources and trim 1000
xsources vdda vddd clk iref rst_n en start rs_bench_sources ten={ten}
xtrim vdda trim0 trim1 trim2 trim3 rs_bench_trim

* held inputs from a 2 k pipeline memory output, 50 mV then 70 mV during the first conversion
vin vinsrc 0 pwl(0 50m {ten+3u} 50m {ten+3.2u} 70m)
rin vinsrc vin 2k

* channel, its control and the fifteen loads at 50, 75 ... 400 mV
xchannel vdda vddd 0 iref trim0 trim1 trim2 trim3 vin pd smp rst cmp ramp rs_channel
xcontrol vddd clk rst_n en start cmp pd smp rst ready valid ovf
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 rs_bench_control
xloads vloads ramp rs_bench_loads

.save v(valid) v(rst) v(smp) v(xchannel.vhold) v(ramp) v(cmp) i(vdda)
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(ovf)

.control
tran 1n 10u 0 4n
let half = vlogic/2

* conversion windows, from the ramp's release to its reset
meas tran start_lo when v(rst)=half fall=1
meas tran end_lo when v(rst)=half rise=2
meas tran start_hi when v(rst)=half fall=2
meas tran end_hi when v(rst)=half rise=3
meas tran held_lo find v(xchannel.vhold) at=start_lo
meas tran held_hi find v(xchannel.vhold) at=start_hi

* codes half a clock after valid rises, since code moves on the same edge; a bit reads as the nearer rail
meas tran valid_lo when v(valid)=half rise=1
meas tran valid_hi when v(valid)=half rise=2
let read_lo = valid_lo + 8n
let read_hi = valid_hi + 8n
let code_lo = 0
let code_hi = 0
foreach bit 0 1 2 3 4 5 6 7 8 9
  meas tran bit_lo find v(code$bit) at=read_lo
  meas tran bit_hi find v(code$bit) at=read_hi
  let code_lo = code_lo + floor(bit_lo/vlogic + 0.5)*2^$bit
  let code_hi = code_hi + floor(bit_hi/vlogic + 0.5)*2^$bit
end
meas tran ovf_lo find v(ovf) at=read_lo
meas tran ovf_hi find v(ovf) at=read_hi
let ovf_count = floor(ovf_lo/vlogic + 0.5) + floor(ovf_hi/vlogic + 0.5)

* held step against the code step, the bench's input levels as v
let v_lo_mv = 50
let v_hi_mv = 70
let step_err_lsb = abs((code_hi - code_lo) - (v_hi_mv - v_lo_mv)*1e-3/lsb)
let held_lo_mv = held_lo*1e3
let held_hi_mv = held_hi*1e3

* mean analog current over the second conversion
meas tran iconv avg i(vdda) from=start_hi to=end_hi
let i_conv_ua = -iconv*1e6
let start_us = (start_lo - ten)*1e6

print code_lo code_hi ovf_count step_err_lsb v_lo_mv v_hi_mv held_lo_mv held_hi_mv i_conv_ua start_us
.endc
.end
