ramp generator alone: curvature at trim 1000 from a bench bias
.include benches/rs_bench.spice
.options method=gear reltol=1e-4

vdda vdda 0 {vdd}
xreference vdda iref rs_bench_reference

* bench bias as in the bias block, without its power-down
xcasin iref iref dmid 0 sg13_lv_nmos w=20u l=1u ng=4 mm_ok=0 as=3.8p ad=3.4p ps=27.8u pd=21.36u
xdiode dmid iref 0 0 sg13_lv_nmos w=5u l=10u ng=1 mm_ok=0 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmira drain iref 0 0 sg13_lv_nmos w=5u l=10u ng=1 mm_ok=0 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmirb drain iref 0 0 sg13_lv_nmos w=5u l=10u ng=1 mm_ok=0 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xcasout vbpc iref drain 0 sg13_lv_nmos w=40u l=1u ng=8 mm_ok=0 as=7.6p ad=6.8p ps=55.6u pd=42.72u
xdrop vbp vbpc 0 rhigh w=0.5u l=27u
xcasp vbp vbpc middle vdda sg13_lv_pmos w=58u l=1u ng=58 mm_ok=0 as=11.32p ad=11.02p ps=26.64u pd=22.04u
* diode of 47 of the ramp's source units
xdiodep1 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep2 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep3 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep4 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep5 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep6 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep7 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep8 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep9 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep10 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep11 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep12 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep13 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep14 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep15 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep16 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep17 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep18 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep19 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep20 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep21 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep22 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep23 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep24 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep25 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep26 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep27 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep28 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep29 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep30 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep31 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep32 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep33 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep34 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep35 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep36 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep37 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep38 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep39 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep40 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep41 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep42 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep43 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep44 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep45 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep46 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep47 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 mm_ok=0 as=0.104p ad=0.104p ps=1.34u pd=1.34u
cwire_vbp vbp 0 25f
cwire_vbpc vbpc 0 10f

* reset through a kit buffer, released at 2 us
vrst rstsource 0 pulse({vdd} 0 2u 0.5n 0.5n 40u 80u)
rrst rstsource rstin 1k
xrstbuf rst rstin vdda 0 sg13g2_buf_1

* trim 1000 through resistors
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 vdda trim3 10k

xdut vdda 0 vbp vbpc rst trim0 trim1 trim2 trim3 ramp rs_ramp

* 16 comparator inputs, 11 fF each with the held side above full scale, and the line to them
xload ramp 0 cap_cmim w=10.8u l=10.8u
cwire_ramp ramp 0 40f

.save v(ramp) v(rst) v(vdda)

.control
tran 4n 19u
meas tran supply find v(vdda) at=1u
let half = supply/2
meas tran start when v(rst)=$&half fall=1
.endc
.include benches/measure/ramp_fit.ngspice
.end
