rs_control d_cosim vector order

* stimulus
vclk clk 0 pulse(0 1.2 8n 0.2n 0.2n 7.8n 16n)
vrstn rst_n 0 pwl(0 0 20n 0 20.2n 1.2)
ven en 0 pwl(0 0 50n 0 50.2n 1.2)
vstart start 0 pwl(0 0 50n 0 50.2n 1.2)
vcmp cmp 0 pwl(0 0 4016n 0 4016.2n 1.2)

* logic, first node of each vector is its top bit
ain [cmp start en rst_n clk] [dcmp dstart den drstn dclk] to_digital
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
adut [dcmp dstart den drstn dclk] [dpd dsmp drst dready dvalid dovf
+ dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] control
.model control d_cosim simulation="ivlng" sim_args=["build/rtl/rs_control_cosim.vvp"]
aout [dpd dsmp drst dready dvalid dovf dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2
+ dcode1 dcode0] [pd smp rst ready valid ovf code9 code8 code7 code6 code5 code4 code3 code2
+ code1 code0] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.2 t_rise=0.2n t_fall=0.2n

.control
tran 1n 4500n
meas tran pd_reset find v(pd) at=30n
meas tran rst_reset find v(rst) at=30n
meas tran smp_reset find v(smp) at=30n
meas tran start_s when v(rst)=0.6 fall=1
meas tran valid_end find v(valid) at=4400n
meas tran ovf_end find v(ovf) at=4400n
meas tran code0_end find v(code0) at=4400n
meas tran code1_end find v(code1) at=4400n
meas tran code2_end find v(code2) at=4400n
meas tran code3_end find v(code3) at=4400n
meas tran code4_end find v(code4) at=4400n
meas tran code5_end find v(code5) at=4400n
meas tran code6_end find v(code6) at=4400n
meas tran code7_end find v(code7) at=4400n
meas tran code8_end find v(code8) at=4400n
meas tran code9_end find v(code9) at=4400n
.endc
.end
