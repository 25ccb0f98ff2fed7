level shifter: output edges into the pd, rst and smp lines
.include benches/shift_loads.spice
.options method=gear reltol=1e-4
.param vhigh=1.32 vlow=1.08
.csparam vsupply={vdd}
.csparam vlogic={vddd}
.csparam vhigh={vhigh}
.csparam vlow={vlow}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* in from kit buffers on vddd, one a line
vin insrc 0 pulse(0 {vddd} 100n 0.5n 0.5n 200n 400n)
rin insrc indrive 1k
xdrivepd inpd indrive vddd 0 sg13g2_buf_1
xdriverst inrst indrive vddd 0 sg13g2_buf_1
xdrivesmp insmp indrive vddd 0 sg13g2_buf_1
cwire_inpd inpd 0 2f
cwire_inrst inrst 0 2f
cwire_insmp insmp 0 2f

xpd vdda vddd 0 inpd pd rs_shift
xrst vdda vddd 0 inrst rst rs_shift
xsmp vdda vddd 0 insmp smp rs_shift
xpdload vdda pd rs_bench_pd_load
xrstload vdda rst rs_bench_rst_load
xsmpload smp rs_bench_smp_load

.save v(pd) v(rst) v(smp) v(inpd) v(inrst) v(insmp)

.control
set split_worst = 0
* corner supplies, then 1.32 V against 1.08 V either way
foreach case 0 1 2
  if $case = 1
    alter vdda dc = vhigh
    alter vddd dc = vlow
    alter vin pulse = [ 0 $&vlow 100n 0.5n 0.5n 200n 400n ]
  end
  if $case = 2
    alter vdda dc = vlow
    alter vddd dc = vhigh
    alter vin pulse = [ 0 $&vhigh 100n 0.5n 0.5n 200n 400n ]
  end
  if $case = 0
    let top = vsupply
    let logic = vlogic
  else
    let top = vhigh
    let logic = vlow
    if $case = 2
      let top = vlow
      let logic = vhigh
    end
  end
  tran 2p 500n
  let low = 0.1*top
  let high = 0.9*top
  let middle = 0.5*top
  let logic_middle = 0.5*logic
  let rise_edges = vector(3)
  let fall_edges = vector(3)
  let rise_delays = vector(3)
  let fall_delays = vector(3)
  let k = 0
  foreach line pd rst smp
    meas tran in_rise when v(in$line)=logic_middle rise=1
    meas tran in_fall when v(in$line)=logic_middle fall=1
    meas tran rise_lo when v($line)=low rise=1
    meas tran rise_hi when v($line)=high rise=1
    meas tran rise_mid when v($line)=middle rise=1
    meas tran fall_hi when v($line)=high fall=1
    meas tran fall_lo when v($line)=low fall=1
    meas tran fall_mid when v($line)=middle fall=1
    let rise_edges[k] = (rise_hi - rise_lo)*1e9
    let fall_edges[k] = (fall_lo - fall_hi)*1e9
    let rise_delays[k] = (rise_mid - in_rise)*1e9
    let fall_delays[k] = (fall_mid - in_fall)*1e9
    let k = k + 1
  end
  if $case = 0
    let pd_rise_ns = rise_edges[0]
    let pd_fall_ns = fall_edges[0]
    let rst_rise_ns = rise_edges[1]
    let rst_fall_ns = fall_edges[1]
    let smp_rise_ns = rise_edges[2]
    let smp_fall_ns = fall_edges[2]
    let pd_rise_delay_ns = rise_delays[0]
    let pd_fall_delay_ns = fall_delays[0]
    print pd_rise_ns pd_fall_ns rst_rise_ns rst_fall_ns smp_rise_ns smp_fall_ns
    print pd_rise_delay_ns pd_fall_delay_ns
    let corner_worst = max(max(vecmax(rise_edges), vecmax(fall_edges)), 0)
    set corner_worst = "$&corner_worst"
  else
    let worst = max(max(vecmax(rise_edges), vecmax(fall_edges)), $split_worst)
    set split_worst = "$&worst"
  end
end
* ngspice drops vectors with each new plot, so the worst edges travel in variables
let edge_split_ns = $split_worst
let edge_max_ns = max(edge_split_ns, $corner_worst)
print edge_split_ns edge_max_ns
.endc
.end
