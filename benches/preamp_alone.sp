preamp alone: tail current from a bench bias diode, stage 2 as load
.include cells/rs_stage2.spice
.options method=gear reltol=1e-4

* supplies, the preamp on its own
vdda vdda 0 {vdd}
vpre vpre 0 {vdd}

* bias diode on 0.5 uA, as the bias block's comparator leg
ibias biassrc 0 0.5u
rbiaspar biassrc 0 100meg
rbias biassrc vbc 10k
xdiode vbc vbc vdda vdda sg13_lv_pmos w=4.2u l=11u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
cwire_vbc vbc 0 10f

* ramp side 10 mV below the held input, so out rests low
vinp inpsrc 0 190m
rinp inpsrc inp 1k
vinm inmsrc 0 200m
rinm inmsrc inm 2k

* preamp into stage 2, power-down low
xdut vpre 0 vbc inp inm out rs_preamp
vpd pdsrc 0 0
rpd pdsrc pd 1k
xload vdda 0 vbc pd out cmp rs_stage2

.save i(vpre) v(out)

.control
tran 10n 6u
meas tran i_mean avg i(vpre) from=4u to=6u
let i_tail_ua = -i_mean*1e6
print i_tail_ua
.endc
.end
