synthetic result outputs: code 97 then code 148, valid rising at 1 and 3 us
.param vl=1.2
vvalid valid 0 pwl(0 0 1u 0 1.001u {vl} 2u {vl} 2.001u 0 3u 0 3.001u {vl})
vbit0 code0 0 pwl(0 0 1u 0 1.001u {vl} 3u {vl} 3.001u 0)
vbit1 code1 0 0
vbit2 code2 0 pwl(0 0 3u 0 3.001u {vl})
vbit3 code3 0 0
vbit4 code4 0 pwl(0 0 3u 0 3.001u {vl})
vbit5 code5 0 pwl(0 0 1u 0 1.001u {vl} 3u {vl} 3.001u 0)
vbit6 code6 0 pwl(0 0 1u 0 1.001u {vl} 3u {vl} 3.001u 0)
vbit7 code7 0 pwl(0 0 3u 0 3.001u {vl})
vbit8 code8 0 0
vbit9 code9 0 0
vovf ovf 0 0
rvalid valid 0 1meg
.control
set num_threads=1
tran 1n 4u
let vlogic = 1.2
let lsb = 390.625e-6
let v_lo_mv = 50
let v_hi_mv = 70
.endc
.include benches/measure/channel_codes.ngspice
.end
