.subckt rs_channel vdda vddd vss iref trim0 trim1 trim2 trim3 vin pd smp rst cmp ramp

* control into the analog domain
xpdshift vdda vddd vss pd pda rs_shift
xsmpshift vdda vddd vss smp smpa rs_shift
xrstshift vdda vddd vss rst rsta rs_shift

* blocks
xbias vdda vss iref pda vbp vbpc vbc rs_bias
xramp vdda vss vbp vbpc rsta trim0 trim1 trim2 trim3 ramp rs_ramp
xhold vin smpa vhold vss rs_hold
xpreamp vdda vss vbc ramp vhold preout rs_preamp
xstage2 vdda vss vbc pda preout cmpa rs_stage2

* comparator into the logic
xcmpbuf cmp cmpa vddd vss sg13g2_buf_1

* wire loads between blocks, estimates
cwire_vbp vbp vss 20f $ estimate, bias line to the ramp
cwire_vbc vbc vss 10f $ estimate, bias line to the tail and stage-2 load
cwire_vbpc vbpc vss 10f $ estimate, cascode line to the ramp
cwire_ramp ramp vss 40f $ estimate, ramp line to the comparator and the load taps
cwire_pre preout vss 2f $ estimate, preamp to stage 2
cwire_cmp cmpa vss 3f $ estimate, stage 2 to the logic buffer
cwire_pd pda vss 8f $ estimate, power-down line to bias and stage 2
cwire_smp smpa vss 4f $ estimate, sample line
cwire_rst rsta vss 4f $ estimate, reset line
.ends rs_channel
