.subckt rs_ramp vdda vss vbp vbpc rst trim0 trim1 trim2 trim3 ramp

* base branch
xsource source vbp vdda vdda sg13_lv_pmos w=7.07u l=10.681u ng=7 as=1.495p ad=1.495p ps=4.98u pd=4.98u $ 82.2 % of the code 1000 current, 1u fingers as the diode and trims
xcascode ramp vbpc source vdda sg13_lv_pmos w=49u l=1u ng=49 as=9.46p ad=9.46p ps=20.92u pd=20.92u $ same density as the bias cascode

* Each trim branch has its own source, switched at its gate: a transmission
* gate takes it to vbp when on, a pull-up to vdda when off. Nothing switches in
* the current path, and an off branch puts no gate load on vbp at wake-up.
* Lengths are set from simulation, so each source gives about 22 na a unit.
* trim0, 1 unit
xinvp0 trimb0 trim0 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ l=0.5u for its off current
xinvn0 trimb0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xpassn0 gate0 trim0 vbp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes vbp at ss and 1.08 v
xpassp0 gate0 trimb0 vbp vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes vbp at ff and 1.32 v, l=0.5u for its leak into vbp
xoff0 gate0 trim0 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds an off source at vdda
xsource0 source0 gate0 vdda vdda sg13_lv_pmos w=0.5u l=30.164u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 2.23 % of the nominal current, 0.5u wide to save gate load on vbp
xcascode0 ramp vbpc source0 vdda sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same density as the base cascode
* trim1, 2 units
xinvp1 trimb1 trim1 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ l=0.5u for its off current
xinvn1 trimb1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xpassn1 gate1 trim1 vbp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes vbp at ss and 1.08 v
xpassp1 gate1 trimb1 vbp vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes vbp at ff and 1.32 v, l=0.5u for its leak into vbp
xoff1 gate1 trim1 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds an off source at vdda
xsource1 source1 gate1 vdda vdda sg13_lv_pmos w=0.5u l=15.183u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 4.46 % of the nominal current, 0.5u wide to save gate load on vbp
xcascode1 ramp vbpc source1 vdda sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=0.76u $ same density as the base cascode
* trim2, 4 units
xinvp2 trimb2 trim2 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ l=0.5u for its off current
xinvn2 trimb2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xpassn2 gate2 trim2 vbp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes vbp at ss and 1.08 v
xpassp2 gate2 trimb2 vbp vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes vbp at ff and 1.32 v, l=0.5u for its leak into vbp
xoff2 gate2 trim2 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds an off source at vdda
xsource2 source2 gate2 vdda vdda sg13_lv_pmos w=1.01u l=14.044u ng=1 as=0.3434p ad=0.3434p ps=2.7u pd=2.7u $ 8.92 % of the nominal current, 1u wide to track the base
xcascode2 ramp vbpc source2 vdda sg13_lv_pmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=6.12u pd=1.52u $ same density as the base cascode
* trim3, 8 units
xinvp3 trimb3 trim3 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ l=0.5u for its off current
xinvn3 trimb3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xpassn3 gate3 trim3 vbp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes vbp at ss and 1.08 v
xpassp3 gate3 trimb3 vbp vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes vbp at ff and 1.32 v, l=0.5u for its leak into vbp
xoff3 gate3 trim3 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds an off source at vdda
xsource3 source3 gate3 vdda vdda sg13_lv_pmos w=1.01u l=6.998u ng=1 as=0.3434p ad=0.3434p ps=2.7u pd=2.7u $ 17.84 % of the nominal current, 1u wide to track the base
xcascode3 ramp vbpc source3 vdda sg13_lv_pmos w=8u l=1u ng=8 as=1.82p ad=1.52p ps=7.64u pd=3.04u $ same density as the base cascode

* ramp capacitor, 16 x 2.5 pf
* The bottom plates return to vss through the start resistor, so the ramp
* current sets the start level while the reset switch shorts only the capacitor.
xcap1 ramp bottom cap_cmim w=40.8u l=40.8u
xcap2 ramp bottom cap_cmim w=40.8u l=40.8u
xcap3 ramp bottom cap_cmim w=40.8u l=40.8u
xcap4 ramp bottom cap_cmim w=40.8u l=40.8u
xcap5 ramp bottom cap_cmim w=40.8u l=40.8u
xcap6 ramp bottom cap_cmim w=40.8u l=40.8u
xcap7 ramp bottom cap_cmim w=40.8u l=40.8u
xcap8 ramp bottom cap_cmim w=40.8u l=40.8u
xcap9 ramp bottom cap_cmim w=40.8u l=40.8u
xcap10 ramp bottom cap_cmim w=40.8u l=40.8u
xcap11 ramp bottom cap_cmim w=40.8u l=40.8u
xcap12 ramp bottom cap_cmim w=40.8u l=40.8u
xcap13 ramp bottom cap_cmim w=40.8u l=40.8u
xcap14 ramp bottom cap_cmim w=40.8u l=40.8u
xcap15 ramp bottom cap_cmim w=40.8u l=40.8u
xcap16 ramp bottom cap_cmim w=40.8u l=40.8u

* start level and reset
xstart bottom vss vss rppd w=1u l=75u $ 20 kohm: a start near 18 mv at ff_hot keeps 400 mv + 3 sigma of offset below overflow at the slowest trimmed slope
xreset ramp rst bottom vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow, as its off leak bends the ramp at ff and 70 c, and still empties 40 pf in 0.1 us

* The reset switch's channel charge lands on the ramp and bottom plates together
* and drains through the start resistor over several counts. A dummy of the same
* size on the bottom plates, turned on as the switch turns off, takes it back.
xrstinvp rstb rst vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrstinvn rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdummy bottom rstb bottom vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the reset switch

* wire loads, estimates
cwire_bottom bottom vss 180f $ estimate, bottom plates of the array to substrate
cwire_ramp_int ramp vss 60f $ estimate, top plate straps of the array
cwire_vbp_int vbp vss 5f $ estimate, bias lines across the sources
cwire_rstb rstb vss 2f $ estimate, inverter to the dummy
.ends rs_ramp
