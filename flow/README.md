# Flow

run.sh takes rs_control through the stock OpenROAD flow for ihp-sg13g2 (config.mk, with the
constraints in rs_control.sdc), then times the routed block with the extracted parasitics in one
OpenROAD session for each Liberty corner (sta.tcl), and prints the figures below (figures.py).
The flow's work folders are placed under build/flow, and the flow runs on two cores.
`make -s flow-bench` calls it. A failed flow step, a failed timing session and a missing or
unreadable report each end it with a non-zero exit status and no figures.

| corner | Liberty |
|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C |
| fast | sg13g2_stdcell_fast_1p32V_m40C |

Both corners are repaired in the flow (CORNERS = slow fast, with a hold margin of 0.1 ns).
Timing is taken with a 5 % derate, early and late, on cell and net delays.

| figure | source |
|---|---|
| violations | routing violations and antenna-violating nets left after detailed routing (5_2_route.json) |
| setup_slow_ns, setup_fast_ns | worst setup or recovery slack over every path group |
| hold_slow_ns, hold_fast_ns | worst hold or removal slack over every path group |
| gate_failures | gate-level conversions with a wrong code, flag or order, both SDF corners |
| gate_conversions | gate-level conversions run, both SDF corners |

After timing, each session also writes the routed netlist with plain instance names and its SDF
(sdf.tcl, with the reset-to-Q arcs included), and the netlist is run at gate level in Icarus with
the kit's cell models against each SDF (tb/rs_control_gates_tb.sv, described under "Gate level"
in the logic's README). gates.py checks that the renamed netlist differs from the flow's only in
its instance names, copies the SDF without the COND entries that Icarus does not read, and
reads the runs' figures; an SDF message other than a note per TIMINGCHECK, a
compile message other than the known ones, or a run without figures fails the bench.

The clock tree uses clusters of 8 at most because of the Liberty fanout limit, and the routing
tracks of Metal1 to Metal5 are placed on the cells' grid (0.48 um in x, 0.42 um in y) with a
layer adjustment of 0.3, since the platform's own tracks miss that grid.
