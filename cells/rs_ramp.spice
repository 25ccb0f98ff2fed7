.subckt rs_ramp vdda vss vbp vbpc rst trim0 trim1 trim2 trim3 ramp

* Every source is built from one unit, repeated rather than multiplied, so each
* unit draws its own mismatch and the trim step is exactly 1/45 of code 1000.
* The units track the bias diode over the corners only if it is drawn from the
* same 0.2 um fingers. Against a diode of 1 um fingers they lose about 13 % at
* ss_cold and gain 18 % at ff_hot, which the trim range cannot take.

* base branch, 37 units
xbase1 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u $ unit, 0.2u wide so 45 units put about 120 um2 of gate on vbp
xbase2 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase3 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase4 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase5 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase6 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase7 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase8 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase9 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase10 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase11 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase12 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase13 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase14 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase15 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase16 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase17 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase18 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase19 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase20 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase21 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase22 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase23 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase24 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase25 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase26 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase27 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase28 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase29 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase30 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase31 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase32 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase33 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase34 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase35 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase36 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xbase37 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xcascode ramp vbpc source vdda sg13_lv_pmos w=49u l=1u ng=49 as=9.46p ad=9.46p ps=68.92u pd=68.92u $ same density as the bias cascode

* Each trim branch has its own units, switched at their gates: a transmission
* gate takes them to vbp when on, a pull-up to vdda when off. Nothing switches in
* the current path, and an off branch puts no gate load on vbp at wake-up.
* trim0, 1 unit
xinvp0 trimb0 trim0 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ l=0.5u for its off current
xinvn0 trimb0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xpassn0 gate0 trim0 vbp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes vbp at ss and 1.08 v
xpassp0 gate0 trimb0 vbp vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes vbp at ff and 1.32 v, l=0.5u for its leak into vbp
xoff0 gate0 trim0 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds an off source at vdda
xtrim0_1 source0 gate0 vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xcascode0 ramp vbpc source0 vdda sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same density as the base cascode
* trim1, 2 units
xinvp1 trimb1 trim1 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ l=0.5u for its off current
xinvn1 trimb1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xpassn1 gate1 trim1 vbp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes vbp at ss and 1.08 v
xpassp1 gate1 trimb1 vbp vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes vbp at ff and 1.32 v, l=0.5u for its leak into vbp
xoff1 gate1 trim1 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds an off source at vdda
xtrim1_1 source1 gate1 vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xtrim1_2 source1 gate1 vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xcascode1 ramp vbpc source1 vdda sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ same density as the base cascode
* trim2, 4 units
xinvp2 trimb2 trim2 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ l=0.5u for its off current
xinvn2 trimb2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xpassn2 gate2 trim2 vbp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes vbp at ss and 1.08 v
xpassp2 gate2 trimb2 vbp vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes vbp at ff and 1.32 v, l=0.5u for its leak into vbp
xoff2 gate2 trim2 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds an off source at vdda
xtrim2_1 source2 gate2 vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xtrim2_2 source2 gate2 vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xtrim2_3 source2 gate2 vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xtrim2_4 source2 gate2 vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xcascode2 ramp vbpc source2 vdda sg13_lv_pmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ same density as the base cascode
* trim3, 8 units
xinvp3 trimb3 trim3 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ l=0.5u for its off current
xinvn3 trimb3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xpassn3 gate3 trim3 vbp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes vbp at ss and 1.08 v
xpassp3 gate3 trimb3 vbp vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes vbp at ff and 1.32 v, l=0.5u for its leak into vbp
xoff3 gate3 trim3 vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds an off source at vdda
xtrim3_1 source3 gate3 vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xtrim3_2 source3 gate3 vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xtrim3_3 source3 gate3 vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xtrim3_4 source3 gate3 vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xtrim3_5 source3 gate3 vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xtrim3_6 source3 gate3 vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xtrim3_7 source3 gate3 vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xtrim3_8 source3 gate3 vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xcascode3 ramp vbpc source3 vdda sg13_lv_pmos w=8u l=1u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u $ same density as the base cascode

* dummy units at the two ends of the source column
xunitdummy1 vdda vdda vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xunitdummy2 vdda vdda vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u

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

* dummy ring around the capacitor array
xcapdummy1 vss vss cap_cmim w=40.8u l=40.8u
xcapdummy2 vss vss cap_cmim w=40.8u l=40.8u
xcapdummy3 vss vss cap_cmim w=40.8u l=40.8u
xcapdummy4 vss vss cap_cmim w=40.8u l=40.8u
xcapdummy5 vss vss cap_cmim w=40.8u l=40.8u
xcapdummy6 vss vss cap_cmim w=40.8u l=40.8u
xcapdummy7 vss vss cap_cmim w=40.8u l=40.8u
xcapdummy8 vss vss cap_cmim w=40.8u l=40.8u
xcapdummy9 vss vss cap_cmim w=40.8u l=40.8u
xcapdummy10 vss vss cap_cmim w=40.8u l=40.8u
xcapdummy11 vss vss cap_cmim w=40.8u l=40.8u
xcapdummy12 vss vss cap_cmim w=40.8u l=40.8u
xcapdummy13 vss vss cap_cmim w=40.8u l=40.8u
xcapdummy14 vss vss cap_cmim w=40.8u l=40.8u
xcapdummy15 vss vss cap_cmim w=40.8u l=40.8u
xcapdummy16 vss vss cap_cmim w=40.8u l=40.8u
xcapdummy17 vss vss cap_cmim w=40.8u l=40.8u
xcapdummy18 vss vss cap_cmim w=40.8u l=40.8u
xcapdummy19 vss vss cap_cmim w=40.8u l=40.8u
xcapdummy20 vss vss cap_cmim w=40.8u l=40.8u

* start level and reset
xstart bottom vss vss rppd w=1u l=75u $ 20 kohm: a start near 18 mv at ff_hot keeps 400 mv + 3 sigma of offset below overflow at the slowest trimmed slope
xreset ramp rst bottom vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow, as its off leak bends the ramp at ff and 70 c, and still empties 40 pf in 0.1 us

* The reset switch's channel charge lands on the ramp and bottom plates together
* and drains through the start resistor over several counts. A dummy on the
* bottom plates, turned on as the switch turns off, takes it back.
* The dummy is 0.06 um wider than the switch, and its surplus charge cancels the
* release step of the bottom plates. After release the load's share of the ramp
* current no longer passes the start resistor, and the plates' 0.26 pf to the
* substrate slows that step to about 11 ns, which left the first count 0.1 lsb
* below the line at ff_hot.
xrstinvp rstb rst vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrstinvn rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xresetdummy bottom rstb bottom vss sg13_lv_nmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
.ends rs_ramp
