synthetic comparator output: rises over 0.5 ns at 11 us and falls over 0.25 ns at 20.3 us
.param rise=0.5n fall=0.25n
vcmp cmp200 0 pwl(0 0 11u 0 {11u + rise} 1.2 20.3u 1.2 {20.3u + fall} 0)
.control
set num_threads=1
tran 1n 21u 0 10n
let low = 0.12
let high = 1.08
set ramp_from = 3.2u
set fall_from = 20u
.endc
.include benches/measure/output_edges.ngspice
.end
