.subckt rs_preamp vdda vss vbc inp inm out

* tail
xtail tail vbc vdda vdda sg13_lv_pmos w=4.2u l=4u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u $ half the bias diode's length, saturated up to 400 mv at 1.08 v

* input pair, wells on vdda, four 2.25u fingers as drawn
xinp diode inp tail vdda sg13_lv_pmos w=9u l=0.4u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u $ short l and narrow w hold the charge given to the ramp below 0.5 fc
xinm out inm tail vdda sg13_lv_pmos w=9u l=0.4u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u $ 3.6 um2 a device keeps the offset sigma below 2 mv

* mirror load, two 3u fingers as drawn
xdiode diode diode vss vss sg13_lv_nmos w=6u l=8u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ narrow and long, so low gm/id keeps its offset share near 0.6 mv
xload out diode vss vss sg13_lv_nmos w=6u l=8u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ matches the diode
.ends rs_preamp
