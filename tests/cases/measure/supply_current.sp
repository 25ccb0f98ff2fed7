synthetic supply currents: preamp 1.25 uA then 30 nA, stage 2 0.4 uA idle, 0.9 uA tripped and 2.5 nA powered down
.param preamp=1.25u preamp_off=30n idle=0.4u tripped=0.9u off=2.5n
vpre vpre 0 1.2
vst2 vst2 0 1.2
ipre vpre 0 pwl(0 {preamp} 21u {preamp} 21.1u {preamp_off})
ist2 vst2 0 pwl(0 {idle} 11u {idle} 11.1u {tripped} 21u {tripped} 21.1u {off})
.control
set num_threads=1
tran 1n 26u 0 10n
set off_from = 24.9e-6
.endc
.include benches/measure/supply_current.ngspice
.end
