.subckt rs_bias vdda vss iref pd vbp vbpc vbc

* power-down inverse
xpdp pdb pd vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ l=0.5u cuts its off current in power-down
xpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum

* reference path, opened in power-down so the reference is never sunk
* The first pmos is a common-gate stage with its gate at vss, so the pin stands
* a gate-source voltage above vss and the reference line's charge, which reaches
* vdda in power-down, settles through it apart from the mirror's gates.
xopen openmid pd iref vdda sg13_lv_pmos w=4u l=0.13u ng=2 as=0.76p ad=1.36p ps=4.76u pd=9.36u
xopen2 refin pd openmid vdda sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long and in series, so the stack cuts the leak with vdda across
xrefdown refin pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum

* reference diode and cascoded nmos mirror, 1:2, with every gate on refin
* The cascodes are 40 times denser in w/l than the mirror devices, so refin is
* one gate-source voltage above vss (about 0.3 v at ss and 1.08 v), which leaves
* room for the common-gate stage above it under the reference's compliance.
xcasin refin refin dmid vss sg13_lv_nmos w=20u l=1u ng=4 as=3.8p ad=5.3p ps=21.52u pd=32.12u $ leaves about 0.1 v across xdiode
xdiode dmid refin vss vss sg13_lv_nmos w=5u l=10u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 50 um2 for matching
xmira drain refin vss vss sg13_lv_nmos w=5u l=10u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ repeated, not m=2, for two mismatch draws
xmirb drain refin vss vss sg13_lv_nmos w=5u l=10u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as xmira
xmirdummy1 vss vss vss vss sg13_lv_nmos w=5u l=10u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ row end, as the mirror devices
xmirdummy2 vss vss vss vss sg13_lv_nmos w=5u l=10u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ row end, as the mirror devices
xcasout cut refin drain vss sg13_lv_nmos w=40u l=1u ng=8 as=7.6p ad=9.1p ps=43.04u pd=53.64u $ twice xcasin at the same density
xcut vbpc pdb cut vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum l, opens the branch in power-down

* comparator leg, a pmos diode of its own, so a comparator's trip never
* reaches the ramp source's gate
xmirc drainc refin vss vss sg13_lv_nmos w=2.5u l=5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ half the gate area on refin of a 10u device, the tail needs no better than 10 %
xcutc vbc pdb drainc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum l and narrow, opens the leg in power-down with little leak
xdiodec vbc vbc vdda vdda sg13_lv_pmos w=4.2u l=11u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u $ 2.75 times the tail's length, so the tail carries about 1.2 ua from a 0.5 ua leg
xupv vbc pdb vdda vdda sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xupp

* pmos diode with its own cascode, vbpc a resistor drop below vbp
xdrop vbp vbpc vss rhigh w=0.5u l=27u $ about 80 mv at 1 ua, keeps the nmos mirror in saturation at ss and 1.08 v
xcasp vbp vbpc middle vdda sg13_lv_pmos w=58u l=1u ng=58 as=11.32p ad=11.02p ps=82.64u pd=80.04u $ same density as the ramp cascodes
* 47 of the ramp's 0.2/13.01 um source units, repeated, so the ramp's
* units track the diode over the corners
xdiodep1 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep2 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep3 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep4 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep5 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep6 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep7 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep8 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep9 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep10 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep11 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep12 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep13 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep14 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep15 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep16 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep17 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep18 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep19 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep20 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep21 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep22 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep23 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep24 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep25 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep26 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep27 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep28 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep29 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep30 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep31 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep32 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep33 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep34 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep35 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep36 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep37 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep38 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep39 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep40 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep41 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep42 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep43 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep44 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep45 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep46 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodep47 middle vbp vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
* dummy units at the two ends of the diode array
xdiodedummy1 vdda vdda vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u
xdiodedummy2 vdda vdda vdda vdda sg13_lv_pmos w=0.2u l=13.01u ng=1 as=0.104p ad=0.104p ps=1.34u pd=1.34u

* power-down pull-ups and pull-downs
xupp vbp pdb vdda vdda sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, little leak into vbp when on
xupc vbpc pdb vdda vdda sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xupp

* At wake-up vbp is pulled down while a pmos at vbp carries less than a small
* copy of the mirror current, and the diode settles the rest. The copy is under
* half the pmos current at the final vbp, so the pull-down stops about 80 mv
* above it and stays off in normal operation.
xsensep sense vbp vdda vdda sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 75 na at the final vbp
xsensen senselow refin vss vss sg13_lv_nmos w=0.34u l=10u ng=1 as=0.1156p ad=0.1156p ps=1.36u pd=1.36u $ about 33 na, under half of xsensep
xsensec sense refin senselow vss sg13_lv_nmos w=1.36u l=1u ng=1 as=0.4624p ad=0.4624p ps=3.4u pd=3.4u $ at xcasout's density, so the copy holds at ff and 70 c
xsensed sense pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ starts the pull-down at the pd edge
xnorp1 series pd vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ l=0.5u for its off current in power-down
xnorp2 kick sense series vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xnorp1
xnorn1 kick pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xnorn2 kick sense vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
xkick vbp kick stack vss sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, limits the pull-down to a few ua
xkickcut stack kick vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum l in series with the long device

.ends rs_bias
