# rutile-slope

Rutile-slope is one channel of a 10-bit single-slope digitiser for a particle-detector readout
chip, built as a hard macro on IHP SG13G2 with sg13_lv devices. The channel holds its input on a
storage capacitor while a ramp shared by sixteen channels rises past it, and a continuous-time
comparator latches a Gray-coded count that all channels share, so a latch taken while one bit
moves is at most one code off. Full scale is 0 to 400 mV in 1024 counts of 16 ns (an LSB of
390.625 uV, 16.384 us a conversion), the specified input range is 50 to 400 mV, and the supplies
run from 1.08 to 1.32 V over 0 to 70 C.

```
                pd                  rst   TRIM[3:0] (VDDA)
                 |                   |      |
 IREF ---> rs_bias ---vbp, vbpc---> rs_ramp ---ramp---+---> 15 more comparator inputs
              |                                       |
              +---vbc-----------------------+         v
                                            +---> rs_preamp ---> rs_stage2 ---cmp---+
 VIN ----> rs_hold ----vhold----------------------------^                            |
              |                                                                     |
             smp       pd, smp, rst <--- 3 x rs_shift (VDDD to VDDA) <---+          v
 clk, rst_n, en, start ------------------------------------------> rs_control (VDDD)
                                                        CODE[9:0], OVF, VALID, READY
```

rs_bias mirrors the reference into the ramp's cascoded PMOS source (vbp, vbpc) and, on a leg of
its own, into the comparator's bias (vbc), so a comparator's trip never reaches the ramp's gate.
rs_ramp charges 40 pF of MIM from a start level set by the ramp current through a resistor, and
its four static trim pins, tied in the VDDA domain, set the slope. rs_hold samples VIN on 5.6 pF
of MIM while smp is high. The comparator (rs_preamp and rs_stage2) trips when the ramp passes
the held level, and rs_control latches the Gray count on that edge, reports the binary code, and
sequences wake-up, tracking, ramp reset and overflow. Three level shifters (rs_shift) take pd,
smp and rst from VDDD into VDDA and hold pd and rst asserted while VDDD is down, so the two
supplies are independent, and a kit buffer on VDDD returns cmp. Every analog block is drawn by a
klayout.db script and simulated from its extracted layout.

## Results

Figures of the sign-off run recorded in doc/figures.md (`signoff run` on each configuration in
signoff/, in the CI run of the commit it names), at tt, ss_cold (ss, 1.08 V, 0 C) and ff_hot (ff,
1.32 V, 70 C). Every analog block is simulated from its extracted layout. The channel's verdict
in that run was FAIL, because the planted stage-2 fault's layout build failed when two fault
builds loaded the kit's PCell library at once (see the design notes), and its rows were open with
bias_wake alone missed.

| figure | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| INL, codes 128 to 1023 | at most 1 LSB | 0.22 | 0.18 | 0.31 | model at the trimmed slope |
| DNL | at most 0.5 LSB | 0.31 | 0.25 | 0.43 | model at the trimmed slope |
| missing codes | none | 0 | 0 | 0 | model at the trimmed slope |
| code of 406 mV, slope 1.25 % slow | at most 1020 | 1005 | 993 | 1014 | model |
| codes of 44 mV above the ramp's start, slope 1.25 % fast | at least 16 | 56 | 44 | 65 | model |
| model against transistors | at most 1 LSB | 0 | 0 | 1 | model and channel deck |
| second code's error, started from IDLE | at most 2 LSB (tt), 8 LSB | 0.2 | 5.8 | 6.2 | channel deck, trim 1000 |
| comparator offset sigma | at most 3 mV | 1.78 | | | extracted comparator, 30 seeds |
| comparator noise | at most 0.15 mV rms | 0.064 | 0.066 | 0.078 | extracted comparator, .noise estimate |
| VDDA current converting, reference included | at most 8 uA | 4.29 | | | channel deck |
| VDDA current in power-down, reference included | at most 50 nA | 0.98 | 0.24 | 13.4 | powerdown deck |
| enable to first conversion | at most 3 us | 2.37 | 2.37 | 2.37 | wake deck |
| trip point and ramp at that start | within 1 LSB | 0.041 | 0.014 | 0.089 | wake deck |
| gain error after trim, code chosen at each corner | within 0.9 % | +0.45 | -0.21 | -0.51 | trim deck |
| trim range beyond the nominal slope, up and down | at least 3.3 % | 16.1, 17.4 | 3.78, 26.1 | 29.3, 7.94 | trim deck |
| held error after 120 clocks of a full-range step | at most 0.1 LSB | 0.005 | 0.029 | 0.000 | hold deck |
| ramp start after any conversion, spread | at most 0.1 LSB | 0.001 | 0.008 | 0.001 | ramp_memory deck |
| logic bench failures | none | 0 | | | RTL in Icarus, 1291 conversions |
| gate-level failures | none | 0 | | | routed netlist in Icarus, 1206 conversions |
| worst setup slack, slow and fast | at least 0 ns | 3.00, 3.59 | | | routed netlist, OpenSTA |
| channel area | | 177,900 um2 | | | drawn cells and routed control placed (`make floorplan`) |

The wake-up stretch goal of 1.5 us is missed (2.37 us), and the bias settles within 0.05 % in
2.41 us at ff_hot against the 2.0 us planned. With VDDD rising 10 us after VDDA the level shifters
draw up to 17.7 uA for about 2 us while VDDD passes 0.4 to 0.55 V, though pd and rst stay asserted
(`make supply-crossings`, doc/supply-crossings.md). With VDDA and VDDD 0.24 V apart either way the
channel's power-down, wake and conversion figures are in the same document.

Open items, misses included, stand in signoff/pending, which CI prints. The datasheet
(doc/datasheet.md) gives operation, timing and the remaining figures.

The analog blocks are hand-written SPICE subcircuits in cells/, the conversion control is
synthesisable SystemVerilog in rtl/, and a real-number SystemVerilog model in model/ takes its
parameters from the block testbenches at each corner. The datasheet gives the figures, and the
design review of the channel plan and the design notes record the review of the plan and the
failures met while the design was built (all in doc/).

| folder | contents |
|---|---|
| cells/ | rs_bias, rs_ramp, rs_hold, rs_preamp, rs_stage2, and rs_channel, the analog top |
| rtl/ | rs_control and its parts, and the one-vector wrapper for ngspice's d_cosim |
| model/ | the real-number model, its sweep, and the characterisation that feeds it |
| benches/ | one ngspice deck a testbench |
| tb/ | the SystemVerilog testbench of the control logic |
| flow/ | the OpenROAD flow's configuration and its script |
| signoff/ | the sign-off configuration, its locked limits, and the list of open items |
| tests/ | the project's own tests, their cases, and the planted faults |

## Tools

The project needs the PDK under $PDK_ROOT (ihp-sg13g2), ngspice 45 with XSPICE and d_cosim,
Icarus Verilog 13, Yosys, OpenROAD and the OpenROAD flow scripts under $FLOW_HOME, KLayout with
its Python module at $PYTHON_EXE, Magic and netgen, GNU make and Python 3. `signoff` is the
project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure stands on the list of open items, signoff/pending.

## Set-up

With the tools above installed and PDK_ROOT, PYTHON_EXE and FLOW_HOME set (their defaults are
/opt/pdk, /opt/eda/bin/python3 and /opt/orfs/flow), a fresh clone needs two commands and no other
step. Each builds what it needs first.

| command | does | time |
|---|---|---|
| `make channel-tt` | builds the control logic, the model's sweep and the drawn cells, and runs the channel deck at tt with every analog block extracted from its layout | about 9 minutes |
| `make test` | builds the test programs and runs the project's own tests (the test command) | about 1 minute |

`make datasheet` installs the packages its plots import (doc/requirements.txt) into a virtual
environment under build/, which needs the Python package index once.

## Use

| command | does |
|---|---|
| `make all` | builds the control logic for d_cosim, the model's sweep and the drawn cells' GDS |
| `make test` | runs the project's own tests (the test command) |
| `signoff sim signoff/channel.toml BENCH --corner tt` | runs one testbench at one corner |
| `signoff run signoff/channel.toml` | runs every check of the channel |
| `.ci/run` | builds everything from source, runs the tests, signs off every configuration and prints its wall and CPU time |
| `make crossings` | runs the blocks' short testbenches at the crossings of the ranges, and the trim search and channel deck with the reference behind 20 Mohm, and writes doc/crossings.md |
| `make trim-spread` | runs the trim search on 30 mismatch samples at ss_cold and ff_hot and writes doc/trim-spread.md |
| `make floorplan` | places the drawn cells and the routed control as one channel and prints its area |
| `make datasheet` | writes doc/figures.md and the datasheet's plots from the last sign-off runs |
| `make -s logic-bench` | runs the logic's self-checking testbench in Icarus |
| `make -s flow-bench` | takes the control logic through the OpenROAD flow, times it and runs the routed netlist at gate level |
| `make tolerance` | runs the channel deck at reltol=1e-4 at three corners, to compare its codes with sign-off's |
