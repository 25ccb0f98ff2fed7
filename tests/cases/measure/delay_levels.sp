synthetic comparator at five held levels: known pedestal, kick and delay
.param slope=24.414k
vramp ramp 0 pwl(0 8m 3.2u 8m 20.2u {8m + slope*17u})
.param held50=50m+30u kick50=-10u delay50=105n
.param cross50={3.2u + (held50 + kick50 - 8m)/slope}
vhold50 hold50 0 pwl(0 {held50} {cross50 - 1u} {held50} {cross50 - 0.5u} {held50 + kick50})
vcmp50 cmp50 0 pwl(0 0 {cross50 + delay50} 0 {cross50 + delay50 + 2p} 1.2)
.param held100=100m-12u kick100=-20u delay100=110n
.param cross100={3.2u + (held100 + kick100 - 8m)/slope}
vhold100 hold100 0 pwl(0 {held100} {cross100 - 1u} {held100} {cross100 - 0.5u} {held100 + kick100})
vcmp100 cmp100 0 pwl(0 0 {cross100 + delay100} 0 {cross100 + delay100 + 2p} 1.2)
.param held200=200m+45u kick200=-40u delay200=118n
.param cross200={3.2u + (held200 + kick200 - 8m)/slope}
vhold200 hold200 0 pwl(0 {held200} {cross200 - 1u} {held200} {cross200 - 0.5u} {held200 + kick200})
vcmp200 cmp200 0 pwl(0 0 {cross200 + delay200} 0 {cross200 + delay200 + 2p} 1.2)
.param held300=300m+20u kick300=-60u delay300=124n
.param cross300={3.2u + (held300 + kick300 - 8m)/slope}
vhold300 hold300 0 pwl(0 {held300} {cross300 - 1u} {held300} {cross300 - 0.5u} {held300 + kick300})
vcmp300 cmp300 0 pwl(0 0 {cross300 + delay300} 0 {cross300 + delay300 + 2p} 1.2)
.param held400=400m-8u kick400=-80u delay400=133n
.param cross400={3.2u + (held400 + kick400 - 8m)/slope}
vhold400 hold400 0 pwl(0 {held400} {cross400 - 1u} {held400} {cross400 - 0.5u} {held400 + kick400})
vcmp400 cmp400 0 pwl(0 0 {cross400 + delay400} 0 {cross400 + delay400 + 2p} 1.2)
.control
set num_threads=1
tran 1n 21u
let half = 0.6
set hold_read = 3.19u
set ramp_from = 3.2u
.endc
.include benches/measure/delay_levels.ngspice
.end
