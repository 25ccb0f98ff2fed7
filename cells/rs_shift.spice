.subckt rs_shift vdda vddd vss in out

* input inverse on vddd
xinvp inb in vddd vddd sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ l=0.3u for its off current
xinvn inb in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum

* pull-downs and cross-coupled pair on vdda
xsetn outb in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum l leaks least, and at 1.08 v it sinks about three times what a pair device gives at 1.32 v (ss_cold)
xresetn latch inb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xsetn
xpairl outb latch vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ l=0.5u keeps it weak against the pull-downs and cuts its off current
xpairr latch outb vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xpairl

* output inverter
xoutn out outb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ falling edge near 0.4 ns into the pd line at ss_cold
xoutp out outb vdda vdda sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ rising edge near 0.6 ns into the pd line at ss_cold, l=0.3u for its off current

* vddd detector
* absent is high while vddd is below about a threshold and pulls outb low, so
* out stays asserted whatever the pair powered up in. The weak pull-up's source
* sits a diode drop below vdda, so it stays off with vddd 0.24 v below vdda,
* where a pmos gated by vddd alone would leak several na at ff_hot.
xshift vdda vdda shifted vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ nmos diode, cuts the pull-up's leak at the split to about 0.55 na at ff_hot and gives twice a pmos diode's pull-up at ss_cold
xweak absent vddd shifted vdda sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 230 na at ss_cold with vddd at 0, short for little load on absent
xsense absent vddd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xkeep absent present vdda vdda sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ restores absent to vdda, weak so that xsense releases it by 0.8 v of vddd at ss_cold
xpresp present absent vdda vdda sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ l=0.3u for its off current
xpresn present absent vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xforce outb absent vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xsetn, with its gate at the full vdda
.ends rs_shift
