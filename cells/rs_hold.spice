.subckt rs_hold vin smp vhold vss

* switch
xswitch vin smp vhold vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum l leaks least, w from droop at ff_hot against ron at ss_cold

* hold capacitor
xhold vhold vss cap_cmim w=61u l=61u $ 5.6 pf keeps kt/c near 0.08 lsb, top plate on the floating node
.ends rs_hold
