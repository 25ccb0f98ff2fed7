# rutile-slope

Rutile-slope is one channel of a 10-bit single-slope digitiser for a particle-detector readout
chip, built as a hard macro on IHP SG13G2 with sg13_lv devices. The channel holds its input on a
storage capacitor while a ramp shared by sixteen channels rises past it, and a continuous-time
comparator latches a Gray-coded count that all channels share, so a latch taken while one bit
moves is at most one code off. Full scale is 0 to 400 mV in 1024 counts of 16 ns (an LSB of
390.625 uV, 16.384 us a conversion), the specified input range is 50 to 400 mV, and the supplies
run from 1.08 to 1.32 V over 0 to 70 C.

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

## Use

| command | does |
|---|---|
| `make all` | builds the control logic for d_cosim and the model's sweep |
| `make test` | runs the project's own tests (the test command) |
| `signoff sim signoff/channel.toml BENCH --corner tt` | runs one testbench at one corner |
| `signoff run signoff/channel.toml` | runs every check of the channel |
| `.ci/run` | builds everything from source, runs the tests and signs off every configuration |
| `make crossings` | runs the blocks' short testbenches at the crossings of the ranges and writes doc/crossings.md |
| `make datasheet` | writes doc/figures.md and the datasheet's plots from the last sign-off runs |
