.subckt rs_stage2 vdda vss vbc pd in out

* power-down inverse
xpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xpdp pdb pd vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ l=0.5u cuts its off current in power-down

* common-source stage
xcs cs in cut vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ trips near the preamp's balance level at 0.25 ua, l=2u tracks the long load over the corners
xload cs vbc vdda vdda sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half the bias diode's width and length, 0.25 ua
xpullup cs pdb vdda vdda sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ l=0.3u keeps its leak into cs far below the load current

* The cut-off switch must stay at minimum length, because in power-down it alone
* stands off vdda under xcs and a longer nmos leaks more at the same gate voltage.
xcut cut pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum l, wide enough to add no degeneration

* input clamp
xclamp in pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the preamp output low while its tail is off

* output inverters
* Three inverters follow the common-source node, because it falls over tens of
* ns and a single inverter leaves an edge of about 5 ns.
xinv1n inv1 cs vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xinv1p inv1 cs vdda vdda sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ l=0.3u for its off current in power-down
xinv2n inv2 inv1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xinv2p inv2 inv1 vdda vdda sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as the first inverter
xinv3n out inv2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the logic buffer
xinv3p out inv2 vdda vdda sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ rising edge near 0.3 ns into the buffer
.ends rs_stage2
