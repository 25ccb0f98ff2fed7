* level shifter loads: the gates that each line drives, and the line's wire
* Drains and sources sit at the rails the blocks hold them at, except the
* power-down inverses and the ramp's dummy driver, which switch with the line.

* pd: rs_bias and rs_stage2
.subckt rs_bench_pd_load vdda line
xbiasinvp biaspdb line vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbiasinvn biaspdb line 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xopen vdda line vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 as=0.76p ad=1.36p ps=5.52u pd=8.68u
xopen2 vdda line vdda vdda sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefdown 0 line 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsensed 0 line 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnorp1 vdda line vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnorn1 0 line 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xstageinvn stagepdb line 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xstageinvp stagepdb line vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclamp 0 line 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cbiaspdb biaspdb 0 3f
cstagepdb stagepdb 0 3f
cwire line 0 8f
.ends rs_bench_pd_load

* rst: the ramp's reset switch and its dummy's inverter
.subckt rs_bench_rst_load vdda line
xreset 0 line 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrstinvp rstb line vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrstinvn rstb line 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdummy 0 rstb 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
crstb rstb 0 2f
cwire line 0 4f
.ends rs_bench_rst_load

* smp: the storage switch
.subckt rs_bench_smp_load line
xswitch 0 line 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwire line 0 4f
.ends rs_bench_smp_load
