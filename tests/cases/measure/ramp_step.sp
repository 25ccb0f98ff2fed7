synthetic ramp step: fifteen loads move the ramp by 112.5 uV over 3 us before to 1 us after their trip at 10 us
.param total=0 shift=0
vbase base 0 pwl(0 8m 2u 8m 19u 423.038m)
vstep ramp base pwl(0 {shift} 7u {shift} 11u {shift+total})
vcmp cmp1 0 pwl(0 0 9.999u 0 10.001u 1.2)
rramp ramp 0 1meg
rcmp cmp1 0 1meg
.control
set num_threads=1
set numdgt=10
tran 4n 19u 0 4n
set quiet = $curplot
alterparam total=112.5u
alterparam shift=3u
reset
tran 4n 19u 0 4n
set tripped = $curplot
set cmp_threshold = 0.6
set step_cmp = cmp1
set step_count = 15
set step_figure = ramp_step_uv
.endc
.include benches/measure/ramp_step.ngspice
.end
