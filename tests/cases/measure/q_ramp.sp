synthetic ramp input: 2 nA of steady current and 0.36 fC over 100 ns at the 200 mV trip
.param slope=24.414k charge=0.36f smooth=2n
.param trip={3.2u + (200m - 8m)/slope}
vramp ramp 0 pwl(0 8m 3.2u 8m 20.2u {8m + slope*17u})
vsense ramp ramp200 0
isense ramp200 0 pwl(0 {smooth} {trip} {smooth} {trip + 1p} {smooth + charge/100n} {trip + 100n} {smooth + charge/100n} {trip + 100.001n} {smooth})
.control
set num_threads=1
tran 1n 21u
let cross_200 = 3.2u + (200m - 8m)/24.414k
set ramp_from = 3.2u
.endc
.include benches/measure/q_ramp.ngspice
.end
