* conversion control in Icarus behind kit-cell drivers; the deck defines the d_cosim model control
.subckt rs_bench_control vddd clk rst_n en start cmp pd smp rst ready valid ovf
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
ain [cmp start en rst_n clk] [dcmp dstart den drst_n dclk] logic_in
acontrol [dcmp dstart den drst_n dclk] [dpd dsmp drst dready dvalid dovf dcode9 dcode8 dcode7
+ dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] control
aout [dpd dsmp drst dready dvalid dovf dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3
+ dcode2 dcode1 dcode0] [pdl smpl rstl ready valid ovf code9 code8 code7 code6 code5 code4 code3
+ code2 code1 code0] logic_out
xpddrv pd pdl vddd 0 sg13g2_buf_1
xsmpdrv smp smpl vddd 0 sg13g2_buf_1
xrstdrv rst rstl vddd 0 sg13g2_buf_1
.ends rs_bench_control
* one threshold, since a level between two would reach Icarus as x and count as a second edge
.model logic_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

* reference: 500 nA into the pin from a cascoded pmos mirror returned to vdda, so
* a channel in power-down draws only what its pin leaks; the master currents run
* on a bench supply of their own, which no figure counts. Its devices take no
* mismatch draw (mm_ok=0), since it stands for the chip's reference, which every
* channel shares and the trim takes out.
.subckt rs_bench_reference vdda iref
vmaster master 0 {vdd}
imain main 0 dc 500n
icascode cascode 0 dc 500n
xmain mainmid main master master sg13_lv_pmos w=4u l=16u ng=1 mm_ok=0 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ moderate inversion, 0.34 v across it at ss and 1.08 v
xmaincas main cascode mainmid master sg13_lv_pmos w=8u l=1u ng=1 mm_ok=0 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcasbias cascode cascode master master sg13_lv_pmos w=1u l=16u ng=1 mm_ok=0 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ low-voltage cascode bias
xout outmid main vdda vdda sg13_lv_pmos w=4u l=16u ng=1 mm_ok=0 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xoutcas iref cascode outmid vdda sg13_lv_pmos w=8u l=1u ng=1 mm_ok=0 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 2.3 gohm at ss and 1.08 v, 15 gohm at tt
cpin iref 0 1p
.ends rs_bench_reference

* the same reference behind a 20 mohm shunt, for the crossing of a lossy source
.subckt rs_bench_reference_shunted vdda iref
xsource vdda iref rs_bench_reference
rshunt iref 0 20meg
.ends rs_bench_reference_shunted

* bench sources: count clock from 50 ohm, the reference, and reset, enable and start through
* 1 k; the reference rises with the supplies
* start rises with en and falls at tdrop, then a pulse of two clocks from tagain; the defaults
* leave it high, for back-to-back conversions
.subckt rs_bench_sources vdda vddd clk iref rst_n en start ten=0.5u tdrop=10 tagain=20
vclk clksrc 0 pulse(0 {vddd} 8n 0.5n 0.5n 7.5n 16n)
rclk clksrc clkin 50
xclkbuf clk clkin vddd 0 sg13g2_buf_1
xreference vdda iref rs_bench_reference
vrstn rstnsrc 0 pwl(0 0 0.2u 0 0.2005u {vddd})
rrstn rstnsrc rst_n 1k
ven ensrc 0 pwl(0 0 {ten} 0 {ten+0.5n} {vddd})
ren ensrc en 1k
vstart startsrc 0 pwl(0 0 {ten} 0 {ten+0.5n} {vddd} {tdrop} {vddd} {tdrop+0.5n} 0
+ {tagain} 0 {tagain+0.5n} {vddd} {tagain+32n} {vddd} {tagain+32.5n} 0)
rstart startsrc start 1k
.ends rs_bench_sources

* trim 1000 through resistors
.subckt rs_bench_trim vdda trim0 trim1 trim2 trim3
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 vdda trim3 10k
.ends rs_bench_trim

* a load channel: its storage cell tracks a bench level, and its comparator sees the ramp
.subckt rs_bench_load vdda vbc track pd ramp level=100m
vlevel levelsrc 0 {level}
rlevel levelsrc in 2k
xhold in track hold 0 rs_hold
xpreamp vdda 0 vbc ramp hold preout rs_preamp
xstage2 vdda 0 vbc pd preout cmpa rs_stage2
xcmpbuf cmp cmpa vdda 0 sg13g2_buf_1
cwire_pre preout 0 2f
cwire_cmp cmpa 0 3f
.ends rs_bench_load

* fifteen load channels on their own supply and bias
.subckt rs_bench_loads vloads ramp l1=50m l2=75m l3=100m l4=125m l5=150m l6=175m l7=200m
+ l8=225m l9=250m l10=275m l11=300m l12=325m l13=350m l14=375m l15=400m
xloadreference vloads loadref rs_bench_reference
vloadpd loadpdsrc 0 0
rloadpd loadpdsrc loadpd 1k
xloadbias vloads 0 loadref loadpd loadvbp loadvbpc loadvbc rs_bias
rloadtrack vloads loadtrack 10k
xload1 vloads loadvbc loadtrack loadpd ramp rs_bench_load level={l1}
xload2 vloads loadvbc loadtrack loadpd ramp rs_bench_load level={l2}
xload3 vloads loadvbc loadtrack loadpd ramp rs_bench_load level={l3}
xload4 vloads loadvbc loadtrack loadpd ramp rs_bench_load level={l4}
xload5 vloads loadvbc loadtrack loadpd ramp rs_bench_load level={l5}
xload6 vloads loadvbc loadtrack loadpd ramp rs_bench_load level={l6}
xload7 vloads loadvbc loadtrack loadpd ramp rs_bench_load level={l7}
xload8 vloads loadvbc loadtrack loadpd ramp rs_bench_load level={l8}
xload9 vloads loadvbc loadtrack loadpd ramp rs_bench_load level={l9}
xload10 vloads loadvbc loadtrack loadpd ramp rs_bench_load level={l10}
xload11 vloads loadvbc loadtrack loadpd ramp rs_bench_load level={l11}
xload12 vloads loadvbc loadtrack loadpd ramp rs_bench_load level={l12}
xload13 vloads loadvbc loadtrack loadpd ramp rs_bench_load level={l13}
xload14 vloads loadvbc loadtrack loadpd ramp rs_bench_load level={l14}
xload15 vloads loadvbc loadtrack loadpd ramp rs_bench_load level={l15}
.ends rs_bench_loads
