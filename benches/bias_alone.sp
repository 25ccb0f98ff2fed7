bias alone: ramp base current from a bench copy of the ramp's base branch
.options method=gear reltol=1e-4

* supplies, the bias pin metered
vdda vdda 0 {vdd}
vmeter vdda biassupply 0

* reference
.include benches/rs_bench.spice
xreference biassupply iref rs_bench_reference

* power-down until 5 us, through a kit buffer
vpd pdsource 0 pwl(0 {vdd} 5u {vdd} 5.0005u 0)
rpd pdsource pdin 1k
xpdbuf pd pdin vdda 0 sg13g2_buf_1

xdut biassupply 0 iref pd vbp vbpc vbc rs_bias

* copy of the ramp's base branch, its drain held at mid-scale by an ammeter
xsource1 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource2 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource3 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource4 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource5 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource6 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource7 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource8 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource9 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource10 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource11 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource12 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource13 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource14 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource15 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource16 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource17 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource18 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource19 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource20 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource21 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource22 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource23 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource24 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource25 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource26 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource27 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource28 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource29 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource30 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource31 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource32 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource33 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource34 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource35 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource36 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xsource37 source vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xcascode out vbpc source vdda sg13_lv_pmos w=49u l=1u ng=49 as=9.46p ad=9.46p ps=20.92u pd=20.92u
vmeterout out 0 0.2

* The other gates on the lines at trim 1000, at 7.5 fF/um2 from a kit pmos near
* its operating point: the trim3 source's eight units on vbp, the four trim
* cascodes on vbpc, and the preamp tail and stage-2 load on vbc.
cgate_vbp vbp 0 156f
cgate_vbpc vbpc 0 110f
cgate_vbc vbc 0 155f

.save i(vmeter) i(vmeterout)

.control
tran 2n 16u
meas tran down avg i(vmeter) from=3u to=4.9u
meas tran base avg i(vmeterout) from=14u to=16u
let i_pd_na = 1e9*down
let i_base_ua = 1e6*base
print i_base_ua i_pd_na
.endc
.end
