synthetic ramp: released at 2 us from 13.8 mV at 27.56 mV/us with a curvature of -6.7e5 V/s^2
.param v0=13.8m slope=27.56k curvature=-6.7e5
* v(elapsed) is the time since the release in s, with a breakpoint at the release
velapsed elapsed 0 pwl(0 0 2u 0 19u 17u)
bramp ramp 0 v = v0 + slope*v(elapsed) + curvature*v(elapsed)^2
rramp ramp 0 1meg
.control
set num_threads=1
set numdgt=10
tran 4n 19u 0 4n
let start = 2u
.endc
.include benches/measure/ramp_fit.ngspice
.end
