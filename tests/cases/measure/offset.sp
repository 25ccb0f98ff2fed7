synthetic comparator: held 200.3 mV, output edge where the ramp is 1.5 mV above it
.param slope=24.414k held=200.3m offset=1.5m
.param edge={3.2u + (held + offset - 8m)/slope}
vramp ramp 0 pwl(0 8m 3.2u 8m 20.2u {8m + slope*17u})
vhold hold 0 {held}
vcmp cmp 0 pwl(0 0 {edge} 0 {edge + 2p} 1.2)
.control
set num_threads=1
tran 1n 21u
let half = 0.6
set ramp_from = 3.2u
.endc
.include benches/measure/offset.ngspice
.end
