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
xsource source vbp vdda vdda sg13_lv_pmos w=7.07u l=10.681u ng=7 as=1.495p ad=1.495p ps=4.98u pd=4.98u
xcascode out vbpc source vdda sg13_lv_pmos w=49u l=1u ng=49 as=9.46p ad=9.46p ps=20.92u pd=20.92u
vmeterout out 0 0.2

* The other gates on the lines at trim 1000, at 7.5 fF/um2 from a kit pmos near
* its operating point: the trim3 source on vbp, the four trim cascodes on vbpc,
* and the preamp tail and stage-2 load on vbc.
cgate_vbp vbp 0 55f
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
