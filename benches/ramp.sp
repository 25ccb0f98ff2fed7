ramp slope, curvature and load step

* supplies and reference
vdda vdda 0 {vdd}
.include benches/rs_bench.spice
xreference vdda iref rs_bench_reference

* controls through kit buffers on vdda
vpd pdsource 0 0
rpd pdsource pdin 1k
xpdbuf pd pdin vdda 0 sg13g2_buf_1
vrst rstsource 0 pulse({vdd} 0 2u 0.5n 0.5n 40u 80u)
rrst rstsource rstin 1k
xrstbuf rst rstin vdda 0 sg13g2_buf_1

* trim pins, code 1000 unless the model sets its corner's code
.param trim_code=8
vtrim0 trimsource0 0 {vdd*(trim_code - 2*floor(trim_code/2))}
vtrim1 trimsource1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim2 trimsource2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vtrim3 trimsource3 0 {vdd*floor(trim_code/8)}
rtrim0 trimsource0 trim0 10k
rtrim1 trimsource1 trim1 10k
rtrim2 trimsource2 trim2 10k
rtrim3 trimsource3 trim3 10k

* blocks
xbias vdda 0 iref pd vbp vbpc vbc rs_bias
xramp vdda 0 vbp vbpc rst trim0 trim1 trim2 trim3 ramp rs_ramp

* channel comparator, held above full scale unless it trips in the third run
.param vchannel=0.6
vhold holdlevel 0 {vchannel}
rhold holdlevel hold0 10k
xchannel vdda 0 vbc ramp hold0 preout0 rs_preamp
xchannelstage vdda 0 vbc pd preout0 cmp0 rs_stage2

* The load comparators take their own bias, as the other channels would. On the
* ramp's vbp their stage-2 edges kick vbp and the ramp current far harder than
* their inputs kick the ramp.
xreferenceload vdda irefload rs_bench_reference
xbiasload vdda 0 irefload pd vbpload vbpcload vbcload rs_bias

* 15 load comparators, held at vload
.param vload=0.6
vload loadlevel 0 {vload}
rload1 loadlevel hold1 10k
xload1 vdda 0 vbcload ramp hold1 preout1 rs_preamp
xloadstage1 vdda 0 vbcload pd preout1 cmp1 rs_stage2
rload2 loadlevel hold2 10k
xload2 vdda 0 vbcload ramp hold2 preout2 rs_preamp
xloadstage2 vdda 0 vbcload pd preout2 cmp2 rs_stage2
rload3 loadlevel hold3 10k
xload3 vdda 0 vbcload ramp hold3 preout3 rs_preamp
xloadstage3 vdda 0 vbcload pd preout3 cmp3 rs_stage2
rload4 loadlevel hold4 10k
xload4 vdda 0 vbcload ramp hold4 preout4 rs_preamp
xloadstage4 vdda 0 vbcload pd preout4 cmp4 rs_stage2
rload5 loadlevel hold5 10k
xload5 vdda 0 vbcload ramp hold5 preout5 rs_preamp
xloadstage5 vdda 0 vbcload pd preout5 cmp5 rs_stage2
rload6 loadlevel hold6 10k
xload6 vdda 0 vbcload ramp hold6 preout6 rs_preamp
xloadstage6 vdda 0 vbcload pd preout6 cmp6 rs_stage2
rload7 loadlevel hold7 10k
xload7 vdda 0 vbcload ramp hold7 preout7 rs_preamp
xloadstage7 vdda 0 vbcload pd preout7 cmp7 rs_stage2
rload8 loadlevel hold8 10k
xload8 vdda 0 vbcload ramp hold8 preout8 rs_preamp
xloadstage8 vdda 0 vbcload pd preout8 cmp8 rs_stage2
rload9 loadlevel hold9 10k
xload9 vdda 0 vbcload ramp hold9 preout9 rs_preamp
xloadstage9 vdda 0 vbcload pd preout9 cmp9 rs_stage2
rload10 loadlevel hold10 10k
xload10 vdda 0 vbcload ramp hold10 preout10 rs_preamp
xloadstage10 vdda 0 vbcload pd preout10 cmp10 rs_stage2
rload11 loadlevel hold11 10k
xload11 vdda 0 vbcload ramp hold11 preout11 rs_preamp
xloadstage11 vdda 0 vbcload pd preout11 cmp11 rs_stage2
rload12 loadlevel hold12 10k
xload12 vdda 0 vbcload ramp hold12 preout12 rs_preamp
xloadstage12 vdda 0 vbcload pd preout12 cmp12 rs_stage2
rload13 loadlevel hold13 10k
xload13 vdda 0 vbcload ramp hold13 preout13 rs_preamp
xloadstage13 vdda 0 vbcload pd preout13 cmp13 rs_stage2
rload14 loadlevel hold14 10k
xload14 vdda 0 vbcload ramp hold14 preout14 rs_preamp
xloadstage14 vdda 0 vbcload pd preout14 cmp14 rs_stage2
rload15 loadlevel hold15 10k
xload15 vdda 0 vbcload ramp hold15 preout15 rs_preamp
xloadstage15 vdda 0 vbcload pd preout15 cmp15 rs_stage2

.options method=gear reltol=1e-4
.save v(ramp) v(rst) v(vdda) v(cmp1) v(cmp0)

.control
tran 4n 19u
set quiet = $curplot
meas tran supply find v(vdda) at=1u
let half = supply/2
set cmp_threshold = $&half
meas tran start when v(rst)=$&half fall=1
meas tran rest find v(ramp) at=1.9u
let ramp_rest_mv = 1e3*rest
print ramp_rest_mv

* second run, the 15 loads all trip where the first ramp stood at mid-window, so
* the trip falls inside the run whatever the corner does to the slope
let middle = start + 8.192u
meas tran midlevel find v(ramp) at=middle
set trip_level = $&midlevel
alterparam vload=$trip_level
reset
tran 4n 19u
set tripped = $curplot

* third run, the channel's own comparator trips there with the loads held off
alterparam vload=0.6
alterparam vchannel=$trip_level
reset
tran 4n 19u
set own = $curplot
setplot $quiet
set step_cmp = cmp1
set step_count = 15
set step_figure = ramp_step_uv
.endc
.include benches/measure/ramp_step.ngspice
.control
set tripped = $own
set step_cmp = cmp0
set step_count = 1
set step_figure = ramp_own_step_uv
.endc
.include benches/measure/ramp_step.ngspice
.include benches/measure/ramp_fit.ngspice
.end
