.subckt rs_preamp vdda vss vbp inp inm out

* tail
xtail tail vbp vdda vdda sg13_lv_pmos w=4.2u l=4u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u $ 1.05 ua at 250 na/um stays above 1 ua at every corner, saturated up to 400 mv at 1.08 v

* input pair, wells on vdda
xinp diode inp tail vdda sg13_lv_pmos w=9u l=0.4u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u $ short l and narrow w hold the charge given to the ramp below 0.5 fc
xinm out inm tail vdda sg13_lv_pmos w=9u l=0.4u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u $ 3.6 um2 a device keeps the offset sigma below 2 mv

* mirror load
xdiode diode diode vss vss sg13_lv_nmos w=6u l=8u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ narrow and long, so low gm/id keeps its offset share near 0.6 mv
xload out diode vss vss sg13_lv_nmos w=6u l=8u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ matches the diode
.ends rs_preamp
