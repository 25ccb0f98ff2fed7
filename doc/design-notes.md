# Design notes

Each design failure met while the channel was built, with its cause and the fix. Figures are from
schematic simulations unless a note says otherwise.

## Conversion control and model

**Every conversion reported as a mismatch.** In Icarus, `$isunknown` on a concatenation inside an
automatic package function returned 1 for known values. The checker now tests for unknowns with a
reduction XOR compared with 1'bx.

**Parameter names read wrongly.** In Icarus, a `case` on a string matched the first item
("load_12" matched "v0"), and `%d` accepts x as a digit. The parameter reader uses an if-else chain
and matches load names in full.

**Tracking time read as negative.** The testbench checked the tracking time after smp had already
risen for the next sample. It is now recorded when smp falls.

**Testbench hung.** start was dropped right after a conversion, so the next wait never ended. The
sequence was corrected, and a 100 ms limit ends a run with an error.

**A stray file appeared in the project root.** In an ngspice `.control` block, `let x = (a > 0.6)`
takes `>` as output redirection. Bits are read with `.meas` and rounded to the nearer rail instead.

**Gray count held through CLOSE and DONE.** Clearing it on the disarm edge would let a cmp edge
racing that edge latch 0 instead of 1023, so the count holds until the next HOLD.

**Top code counted as present when the overflow skipped it.** The linearity measurement capped
every code at 1023, so a transfer that jumped from 1022 straight to overflow still showed code
1023. The overflow transition now closes code 1023, and a test skips that code on purpose.

**Stale figures could reach the model.** A failed .meas keeps its old value, and the
characterisation took figures from a deck whatever its log said. A deck whose log reports an
ngspice error or a failed measure now voids the run.

## Comparator

**Charge to the ramp too large.** A 20u/0.5u pair gave 0.6 fC at a trip. After the trip the
preamp output pins near the tail, so the ramp-side device drops from the full tail current to half
rather than to zero, and the channel-charge change adds to the overlap steps. The pair is now
9u/0.4u with a tail near 1 uA and a mirror load of moderate gm/id (0.36 fC at tt, 0.41 fC at
ff_hot).

**Noise over budget at ff_hot and a wide delay spread.** A 0.5u common-source device in stage 2
did not track the long mirror load, so at ff_hot stage 2 tripped 38 mV below the preamp's balance
point, where the gain is lower (0.101 mV rms, delay 63 to 143 ns over the corners). The
common-source device is now 2u long (0.083 mV, 103 to 138 ns).

**Slow output edge.** The common-source node falls over tens of nanoseconds, so one inverter gave
a 5 ns edge into the logic buffer. Three inverters give about 0.3 ns.

**Noise read three times too high.** With sqrnoise unset, ngspice gives onoise_total as an rms
voltage, and the bench took its square root. The figure is now used as it is, with sqrnoise unset
in the deck. The storage-cell bench had the same fault and was mended.

**No operating point for .noise.** The noise analysis did not converge at the trip point. The noise
decks set itl1=1000 and gminsteps=20.

**Extra tokens from meas integ and meas avg.** Their printed lines carry more than one '=', so
integrals are taken with `integ()` and read with `find ... at=`.

**Offset sigma moved with no cell change.** Adding the bias block to the offset bench changed the
order of the random draws, and the 30-seed sigma moved from 1.73 to 1.85 mV. A sigma from 30
samples carries about 13 % of its own uncertainty.

**Offset sigma over its budget on a new draw.** Once the bench reference and rs_bias gained
devices, the same 30 seeds gave other samples, and the extracted comparator's offset sigma at tt
came out at 2.03 mV against 1.39 mV before, over the 2 mV budget that the code map assumes
(`signoff run signoff/channel.toml`). Worked by hand from the drawn pair's and load's areas and
the plan's Avt figures, about 1.7 to 1.8 mV is to be expected, so the budget had no margin and the
earlier figure was a low draw. It stays on the list of open items, and the specification's
3 mV is met.

## Storage cell

**No .noise result in the storage-cell bench.** The input source had no AC value, and a `.save` of
the hold node alone left the noise analysis nothing to save. The source carries `ac 1`, and the
hold node is saved only for the transient that follows.

**Droop bench stand-in read four times high.** A single PMOS gate with its source and drain tied
to 0.7 V gave 1.30 LSB of droop at ff_hot against 0.36 LSB with the real comparator, because the
inm device's gate leakage rises steeply with its source voltage and the real tail sits at 0.41 V
there. The block-alone bench now loads the hold node with the input pair and a tail of its own,
so the tail settles where the comparator puts it.

**Storage-cell and noise benches lost their operating points.** With the opened reference path,
the hold bench's operating point failed at ss_cold, and the noise bench's at two crossings
(ss_cold with 1.32 V, and ss_cold with bcs passives), gmin and source stepping included, under the options
itl1=1000 and gminsteps=20 that both had carried since their first versions. With the default
options both converge at every corner and crossing.

## Bias and ramp

**NMOS mirror starved at ss_cold.** A 0.3 V rhigh drop for vbpc grew with wcs resistors and cold
and left vbpc at 0.175 V. The drop is now 80 kohm (76 mV).

**Self-cascode mirror moved by 5 %.** Between its 0.25 V diode and the 0.6 V output, the halo
implants give the mirror a low output resistance. The NMOS mirror is now cascoded by a stacked
diode, which also sped up the wake-up.

**Wake-up too slow (1.9 to 2.4 us).** vbp slews 0.5 V on about 1 uA, and the gate load of vbpc
adds to that of vbp. A self-timed pull-down now helps vbp down after the pd edge and turns itself
off about 80 mV above the final level. The cascodes were made 1 um long, off trims no longer load
vbp, and the two smallest trims were narrowed.

**Trim steering bent the ramp by 0.1 %.** The split of one source between branches follows the
ramp voltage at 1.9 %/V. Each trim branch now has a source of its own.

**Ramp-side trim switches bent the ramp at ff_hot.** Gate tunnelling from their VDDA-level gates,
and their off current, follow the ramp voltage (-0.05 %). The trims are switched at the source
gates instead, so nothing switches in the current path.

**Stacked reset switch was worse than one device.** Its floating middle node recovers after
release and gives a start transient. A single 0.3 um device is used.

**Narrow trims tracked the wide base by 7 to 10 % over the corners.** The narrow-width effect gave
-1.98 % after trim at ss_cold. The diode, the base and the large trims are drawn in 1 um fingers,
and the step now holds at 1.73 to 1.75 %.

**Wake-up pull-down sink short of current at ff_hot.** A long NMOS at about 1.3 V of drain gave
57 nA against 75 nA. It is now cascoded like the mirror output.

**Reset left 1.2 LSB of the previous ramp.** With the start resistor in series with the reset
switch, the reset time constant is the start level over the slope (0.33 us), and a 62 mV ramp left
480 uV after 1.6 us of reset. The resistor now returns the capacitor's bottom plates to vss, so
the switch shorts the capacitor alone.

**Code map too close to overflow.** The comparator's delay came out at 6.4 to 8.6 counts, not the
4 counts first assumed, so a 400 mV input with 3 sigma of positive offset would overflow with the
ramp starting at 8 mV. The start resistor was doubled to 12 kohm, which starts the ramp at
13.8 mV at tt.

**Model overflowed below 400 mV plus 3 sigma at ff_hot.** Once the model ran at the trimmed
slope, ff_hot trimmed to code 0001 with 0.77 % of slope still missing, and the ramp started at
11.2 mV, so every load pattern overflowed above 405.05 mV against the 406 mV that 3 sigma of a
2 mV offset needs (`signoff sim signoff/channel.toml model --corner ff_hot`; schematic ramp and
bias, extracted comparator). The start resistor went from 12 to 17 kohm (l from 45 to 63 um),
which moved the top to 408.74 mV there, with 406 mV at code 1016 and 44 mV at code 81. The
slowest slope that the trim leaves with mismatch is not in this margin yet (review-S3 in
signoff/pending).

**Release transient grew with the start resistor.** At 17 kohm the reset switch's channel
charge, which lands on the ramp and bottom plates together, drained through the start resistor
with a time constant of about 5.5 ns, and one count after release the ramp lay 0.16 LSB below its
best line at tt (0.17 LSB at ss_cold), over the 0.1 LSB curvature row (`signoff run
signoff/channel.toml`, schematic). A dummy of the switch's size on the bottom plates, turned on by
an inverter as the switch turns off, takes the charge back: 0.027 LSB at tt and 0.083 LSB at
ff_hot (`signoff sim signoff/channel.toml ramp`, schematic).

**Delay deck's ramp too short for a slow corner.** Once the delay deck took the model's slope,
agree at ss_cold ran it at the untrimmed 21.84 mV/us, and its 17 us ramp stopped below 400 mV, so
the 400 mV crossing was never found. The deck's ramp now rises to 430 mV and stays there until
23.2 us, for any slope from 21.1 mV/us, and power-down and its current come 3 us later.

**Ramp step read at six digits.** Passing the times and levels of the load-step measurement
between plots as ngspice variables kept six digits, and the known-answer case of a 7.5 uV step
read 7.533 uV (at tt the step moved from -7.142 to -7.165 uV once fixed). Values now pass between
plots as vectors.

**Ramp-memory bench stepped over a release.** Its first version moved the full-scale reset during
the run with alter. ngspice 45 does not schedule a PWL edge changed in the middle of a run as a
breakpoint, so the time step passed over the third release and read a false 3 uV (0.008 LSB) at
ff_hot. A short first run now gives the slope that places the reset, set with alterparam before
the main run, and the three releases step alike.

**Opening the reference path slowed the wake-up.** With the reference drawn from a cascoded
source on VDDA, as the benches now give it, and the path opened in power-down, the reference's
1 pF line rises to VDDA while the channel is down. At wake-up its charge drove the mirror to about
three times its current, and the ramp current took 2.18 us to settle within 0.05 % at ss_cold
against 1.43 us before (bias bench, schematic). A charge-removal capacitor on refin, a wider
switch, a PMOS that dumps the line while it stands above refin, a series kit resistor and a
capacitor from the pin to pd each left it at 2.2 us or more. What helped was a PMOS common-gate
stage at the pin, its gate at vss while on, so the pin stands a gate-source voltage above vss and
the line settles through it, with a self-cascode mirror under it to leave the headroom: 1.85,
1.95 and 2.19 us at ss_cold, tt and ff_hot. ff_hot still misses the 2.0 us of bias_wake
(signoff/pending). The enable of the wake bench now comes 5.5 us after the supplies, once the line
has reached VDDA, so it wakes from a settled power-down.

**Self-cascode mirror against the trim range.** Under the common-gate stage, the self-cascode
leaves only 66 to 120 mV across the diode (5/10 um under 20/1 um cascodes), and the ramp current
fell 1.6 % more at ss_cold than at tt, which left 2.2 % of trim range at ss_cold against the
3.3 % of three sigma of mismatch. Longer mirror devices (2.5/20 um) gave 137 mV and 0.5 %, but
halved the mirror's transconductance and the wake-up took 2.46 and 2.72 us at tt and ff_hot, which
would break the specification's wake row at ff_hot. Short cascodes helped neither. The 5/10 um
mirror is kept and the trim step set to 2.2 %, which reaches the nominal slope at ss_cold and
ff_hot with three sigma to spare and lands both within 0.9 % of a code.

**Reference path leaked at ff_hot.** One 2/0.13 um switch with VDDA across it in power-down took
5.4 nA at ff_hot, over the bias block's 5 nA share. Two in series, the second 1/1 um, take under
1 nA.

**Power-down bench read the line charging.** At power-up the reference charges its 1 pF line to
VDDA through the open path in about 5 us at ff_hot, so the 4 to 6 us window read 32 nA against a
settled 18 nA. The window is now 7 to 9 us.

**Comparator tail at 0.94 uA on its own leg.** With the comparator leg's diode at twice the tail's
length (4.2/8.4 um) the tail copy gave 0.94 uA at tt, below its 1 uA floor, because the tail runs
with less drain voltage than the diode and the 2.5/5 um leg device carries 0.48 uA rather than
0.5. The diode is 11 um long, so the tail gives 1.06, 1.21 and 1.38 uA at ss_cold, tt and ff_hot
(`signoff sim signoff/channel.toml bias`, schematic).

**Comparator leg leaked 0.6 nA in power-down.** A 1 um minimum-length cut-off switch under the
leg raised the bias block's share to 5.11 nA at ff_hot. At 0.3 um it is 4.51 nA.

**Split mirror fingers moved the bias.** Drawing each 5/10 um mirror device as two 2.5 um fingers
changed the tail from 1.21 to 1.44 uA and the ramp current by 0.8 % at tt, through the narrow-width
effect against the 2.5 um comparator-leg device. Each mirror device is one 5 um finger, placed
dummy, A, diode, B, dummy.

**Drawn bias lines slowed the wake-up.** The first extraction of rs_bias put 99 fF on vbp and
87 fF on vbpc, and vbc coupled 24 fF into vbpc along the 180 um routing channel, so the ramp
current settled 0.09 us later. The long lines now run in a fixed order with a vss track between
vbc and vbpc on a 0.8 um pitch, which leaves 0.05 us (2.045 us at tt, extracted).

**Separate gate contacts on the bias cascode.** Contacting each of xcasp's 58 one-micron gates on
its own raised the vbp to vbpc coupling from 19 to 35 fF. Gates of 1 um keep a shared poly bar.

**The bias block's own row moved with its first window.** Its row on the ramp-base copy was first
drawn about the corners' spread (0.7905 to 0.8065 uA), which the one-finger mirror left at 0.796
and 0.812 uA. The row is the plan's 2 % about the 0.803 uA design value (82.2 % of the nominal
slope's current), met at 0.796 to 0.812 uA (`signoff run signoff/rs_bias.toml`, extracted).

**Unit sources 1 um wide loaded vbp too heavily.** Units drawn in the diode's 1 um fingers
need l = 55 um for 22 nA each, so code 1000 put about 2,500 um2 of gate on vbp, and the ramp
current took 11.9 us to settle within 0.05 % at tt against 2.05 us with the former sources (bias
bench, schematic). The unit is now 0.2/13.01 um, which puts 117 um2 on vbp at code 1000 and
settles in 2.16 us at tt (extracted ramp).

**Narrow units do not track the 1 um diode.** Against the bias block's PMOS diode in 1 um
fingers, the 0.2 um units give -22.1 % at ss_cold and +31.7 % at ff_hot at code 1000, against
-10.3 % and +11.7 % with the former sources, so the trim search ends at 1111 with -9.95 % and at
0000 with +8.29 % (trim bench, extracted ramp). Units of 0.3 and 0.5 um still lose 7 % and 3 % at
ss_cold against the diode, while their gate area on vbp grows with the square of the width. With
the diode drawn as 47 of the same units in a trial copy of the bias block, tt trims to +0.89 % at
1000, ss_cold to +0.18 % at 1101 with 4.19 % of range up, and ff_hot to -0.02 % at 0011 with
7.48 % of range down (trim bench, schematic), and the wake-up takes 2.20 us at tt. The diode is
to be redrawn from the unit in rs_bias (signoff/pending).

**Ramp-alone curvature read a guessed load.** The first ramp-alone deck loaded the ramp with
0.4 pF for 16 comparator inputs and read 0.21 to 0.29 LSB (extracted). The share of the ramp
current that goes into the load bypasses the start resistor, so the bottom plates fall by
I R Cp / C after release, with a time constant of R times the bottom-plate and load capacitance
(about 20 ns here). A comparator input measured 11 fF with its held side above full scale, and
the deck now loads the ramp with 176 fF: 0.046 to 0.071 LSB.

**A whole number of diode units moved the bias block's row.** Drawn as 47 of the ramp's units,
the PMOS diode gives the ramp-base copy 0.8156, 0.8013 and 0.8192 uA at tt, ss_cold and ff_hot
(extracted and schematic alike), so the row drawn 2 % about the former 0.803 uA missed at ff_hot
by 0.0002 uA. 48 units would leave ss_cold at 0.785 uA and cost a trim step there. The row is
now 2 % about 0.816 uA, the tt value of the 47-unit diode on which the trim search centres, the
plan's 2 % over the corners held about the new design value.

**The unit diode slowed the wake-up.** The 47 units put 122 um2 of gate on vbp against 59 um2,
and the ramp current settles within 0.05 % in 2.24, 2.15 and 2.41 us at tt, ss_cold and ff_hot
against 2.16, 2.08 and 2.31 us (bias bench, extracted bias and ramp).

**The ramp's release step set its curvature at ff_hot.** With the unit sources the extracted
ramp read 0.103 LSB at ff_hot, with its worst point at the first count, 16 ns after release,
where the schematic's worst was the end of the window (0.087). After release the load's share of
the ramp current stops flowing through the start resistor, so the bottom plates step down by
about 0.4 LSB, and their 0.26 pF to the substrate, which only the extraction has, slows that step
from 6 to 11 ns. The drain junctions on the ramp node, first suspected, moved the figure by less
than 0.001 LSB. The reset dummy is 0.36 um wide, so its extra charge at release cancels the
step: 0.023, 0.015 and 0.075 LSB at tt, ss_cold and ff_hot (ramp bench, extracted ramp). At
0.4 um it over-corrected the lighter ramp-alone load at tt and ss_cold.

**A fault patch taken from a working diff.** The reset-switch fault was first remade from a diff
against the last commit, which pulled in design edits, and did not apply. It is made from a copy
with the fault alone applied.

## Channel

**Operating point failed at ss_cold.** With the logic's outputs unknown at time zero, the analog
part had no operating point at ss_cold (the reference node went to nan). The channel decks now
raise the supplies from zero over 50 ns, as at power-up.

**Clock counted twice.** The bridge from the clock buffer into Icarus had two thresholds, so each
edge passed through an unknown level, which Verilog counts as a second edge, and the wake-up took
half its clocks. The bridges now have one threshold at half the supply.

**Codes read while they moved.** code and valid change on the same clock edge, so a code sampled
at the valid edge caught bits mid-transition. The channel deck reads the code half a clock later.

**Spurious comparator edge during wake-up at ss_cold.** The wake bench took a cmp edge from the
power-up as the first trip (117 LSB of error). Its edges are now taken after each conversion
start.

**Channel deck timed out at ff_hot.** With the comparator and storage cell extracted, the
channel deck ran past 20 minutes at ff_hot. The fifteen load channels made each time step five
times dearer (3.7 minutes without them, with the same number of time steps), and leaving their
storage cells and buffers out saved only 15 %. The deck now runs at reltol=1e-3, which took 12
minutes and gave the same codes as reltol=1e-4.

**Operating point found only by ngspice's fallback.** With the supplies at zero, the 500 nA
reference still flowed into the bias block at time zero, and the operating point at ss_cold needed
the transient fallback. The bench's reference now rises with the supplies.

**A start from idle converted a half-tracked input.** The channel deck's second conversion now
starts from IDLE, with its input switched from 50 to 70 mV in the clock of START. With the logic
that went from IDLE straight to HOLD, smp fell 1.3 clocks after START, the storage cell held
60.8 mV instead of 70 mV, and the code step came out 23.2 LSB short at tt (schematic ramp and
bias, extracted comparator and storage cell). A request from IDLE now tracks for N_SAMPLE clocks
before HOLD.

**Tracking too short for a full-scale step.** With the storage cell as an RC of its ss_cold
time constant (0.21 us) in the logic testbench, 96 clocks of tracking left 0.574 LSB of a 50 to
400 mV step started from IDLE, and 0.145 LSB of an 87 mV step, against 0.1 LSB. N_SAMPLE is now
120 clocks (1.92 us), which settles a 350 mV step to 0.04 LSB in that model.

**Old latch not caught at gate level.** The review read a race in the routed latch, where a cmp
edge at the window's close could set done while bit 9 kept its cleared 0. The routed netlist of
the old latch (bits enabled by arm and not done), run in Icarus with the flow's SDF and cmp swept
in 1 ps steps over 1 ns either side of the close, gave no wrong code at either SDF corner (2001
conversions a corner): the routing of that flow run orders the two paths the harmless way. The
latch's bits are now enabled by done alone, which rules the race out whatever the routing, and
the gate-level bench stays as a row at zero. No planted fault guards it, since the old latch
does not fail there.

**Solver tolerance of the channel deck.** The channel deck runs at reltol=1e-3 to fit CI's time.
The tolerance target runs it once at reltol=1e-4 at tt, ss_cold and ff_hot
(`make tolerance`, schematic ramp and bias, extracted comparator and storage cell), to compare
with the sign-off run's codes at 1e-3. Both gave the same codes at every corner (89 and 140 at
tt, 93 and 151 at ss_cold, 81 and 126 at ff_hot), and the held 70 mV level moved by at most
0.7 uV (0.002 LSB). The three runs at 1e-4 took 20 minutes of wall time side by side on an 8-core
machine.

**Channel deck held at trtol 1 by its logic.** XSPICE sets trtol to 1 for the whole circuit once
any A device is present, so each clock edge cost about 45 time points and the deck took 10 to
12 minutes a corner. With xtrtol=7 alone, too few steps fell on the charge that the storage
switch injects as it opens: at ff_hot the pedestal came out 12.9 uV short, the second trip moved
0.37 ns, and code 126 stood by 1 ps of event order. The deck now keeps trtol at 7 and adds
zero-valued pulse trains that force 20 ps breakpoints over each fall of smp and rst, and it
withholds idle_clocks and track_clocks if a fall leaves its window. It runs in 3.6 to 4.5 minutes
with the same codes at every corner, and a run at reltol=1e-4 gave the same codes at ff_hot,
where the second trip lies 0.38 ns before a count edge (`signoff sim signoff/channel.toml
channel`, with the 20 Mohm bench reference of the time). The wake and powerdown decks take the
same xtrtol without the windows: powerdown reads a current, and wake a ramp current and the
difference of two trips, which an error in the pedestal moves alike.

**CI over its CPU budget.** The first clean-clone run of .ci/run with the true reference took
27 minutes and 107 CPU-minutes against 100. The trim search, which the trim bench, the model
bench and the reset-switch fault each run at three corners, simulated a 3.6 us ramp for all
sixteen codes. It now runs 2.6 us ramps for the end codes and 1000 and walks from the code that a
straight line through them gives, five ramps at each corner of the sign-off run, with the same
codes and trimmed gains at ss_cold and ff_hot and a range 0.002 % smaller at ss_cold. The wake
deck now stops at 18 us, 0.7 us after its last read (the settled conversion's comparator edge at
ss_cold, 17.3 us), not 20 us. A first cut at 17.2 us was made from the last ramp read alone and
lost that edge at ss_cold in a clean-clone CI run.

**Unit devices doubled the channel deck's time.** With the bias and ramp drawn from 0.2 um units
the extracted channel holds about 330 more transistors, and the channel deck took 8.4 min at tt
against 3.6 to 4.5 min (`make channel-tt`). The model's and the agreement's commands now run
their offset, noise and channel decks beside the trim, ramp and delay chain. The power-up deck
took 10 min a corner at ff_hot and ss_cold and over 30 min at tt in the sign-off run, so it moved
from sign-off to `make supply-crossings`.

**The ramp deck broke the deck-order test.** Measuring the channel's own step with the same
script as the loads' put a control block that sets the script's variables between its two
includes, and the test that every deck ends with its measurement scripts failed. The test now
allows a control block of set commands between two includes.

**Wake and power-down decks past their time-outs on a slower host.** A clean-clone run of .ci/run
at the commit that bounded the datasheet's trim, shared-bias, tracking and wake statements, whose
circuits and benches equal the last passing run's, took 72 minutes on a slower host. Its channel
deck took 16 min at tt and 21 min at ff_hot, where `make channel-tt` had taken 8.4. The wake deck
ran past its 20 minutes at all three corners and the power-down deck past 30 minutes at tt, so
their rows gave no value and the channel's verdict was FAIL. Run on that host with at most one
other deck beside them, the wake deck at tt took 22 minutes and the power-down deck at tt
29.5 minutes, and both gave the sign-off run's figures (0.041 LSB and 0.98 nA). The wake and
channel decks now have 45 minutes and the power-down deck 60, so a run that has not hung still
finishes under CI's load.

## Level shifters

**A pull-up gated by VDDD alone leaked.** The detector's first pull-up, a PMOS from VDDA gated by
VDDD, leaked 3 to 13 nA at ff_hot with VDDD 0.24 V below VDDA, and stacks of two or three 0.3/2 um
devices 4 to 7 nA. Its source now sits one NMOS diode below VDDA, which leaves about 0.55 nA
(shift_alone, extracted).

**A PMOS diode asserted late at ss_cold.** With the pull-up's source a PMOS diode below VDDA, a
falling VDDD asserted out only at 0.13 V, 0.31 us late, since the diode leaves little headroom at
1.08 V. An NMOS diode doubles the pull-up (0.18 V, 0.22 us late).

**A slow pair.** With 0.3/1 um pair devices the pd line fell 1.75 ns after the input at ss_cold,
with a 0.56 ns edge. At l = 0.5 um it is 1.04 ns and 0.41 ns (schematic).

**Static current summed wrongly.** The first shifter deck read VDDD's current with the wrong sign,
and the load's own leakage counted in VDDA because the load shared the cell's supply. Each supply
pin of the cell has an ammeter of its own.

**The shifters draw microamperes while VDDD rises.** With VDDD rising 10 us after VDDA the
channel drew 17.7 uA in the worst 1 us window at ff_hot (powerup deck, extracted shifters).
Three currents add up to it: in the smp shifter, whose input is low in power-down, xresetn pulls
latch low while the detector still forces outb low, and the pair fights it (7.9 uA at VDDD
0.53 V); in every shifter the detector's keeper fights its VDDD-gated pull-down (3.6 uA each near
0.46 V); and after the release the pull-up and pull-down overlap (235 nA each, down to 25 nA at
0.79 V). A PMOS header on the pair, gated by a full-swing copy of absent, with a keeper fed
through a VDDD-gated device, still drew 0.6 and 4.0 uA at ff_hot and 5.2 uA at ss_cold, and left
the pair's latch node charged at ss_cold, so it resolved wrong at release (schematic, one
shifter). Both pair nodes must be held in a known state while VDDD is down.

**A third design came within three times the budget.** Gating xresetn with present, a detector
fed from the diode through a minimum present inverter, and a pull-up chain of four 0.15/20 um
devices brought one shifter's worst 1 us window to 74 and 33 nA at ff_hot with its input low and
high, and 33 and 2.4 nA at ss_cold (schematic), about 150 nA for the channel by estimate. The
pair still spends about 35 fC at its flip while present rises over 20 ns, the present inverter
conducts while absent sags, and the pull-up is some 20 times stronger at ff_hot than at ss_cold.
It released only at 1.03 V of VDDD at ss_cold and asserted 1.55 us after VDDD dropped, so it was
not drawn, and the row stays open. Gating xresetn removes the fight only if the release comes
above the pair's flip at every corner, and in this kit long devices have lower thresholds and
tunnel through the gate (an NMOS leaks about 7 nA/um2 at 1.32 V and 70 C), so weak devices must
be short and stacked.

## Layout

**Off-grid contacts in the preamp.** Contact positions along the poly buses were computed by
division and left 120 contacts off the 5 nm grid. The scripts snap every shape to 5 nm.

**Ideal capacitors refused by LVS.** The wire-load estimates could not be drawn, so LVS refused the
schematics that still held them. They were removed from each block once it was drawn, as
extraction now gives the real loads.

**Pin wider than its wire in stage 2.** A 0.2 um pin on a 0.16 um drain strip broke Pin.e. The
label sits on the wider drain jog.

**Preamp output coupled to the mirror gate.** The output track of the second mirror row first
crossed the diode node's gate line. It now leaves over the row's top edge, which cut that
coupling from 1.77 to 1.48 fF.

**Via stack enclosure in the storage cell.** A Metal5 pad of 0.70 x 0.61 um under TopVia1 broke
TV1.c. The pad is 0.70 x 0.70 um wherever the stack goes on to TopMetal1.

**Metal1 tie of the bias shield track.** The vss track's Metal1 tie at x = 0.2 um stood 0.175 um
from a pd via (M1.b). It sits at x = 0.15 um.

**TopMetal2 shield needed slits.** A single 71 x 65 um TopMetal2 plate over the storage cell broke
Slt.c.TM2 (30 um without slits). The shield is a comb of three 20 um strips, whose 5 um gaps no
TopMetal2 line can use.

**Metal1 pad and Metal3 notch in the ramp.** The first ramp layout broke M1.d at the cascodes'
gate contact (a 0.26 x 0.29 um pad) and M3.b where two via pads 0.09 um apart sat on a 0.3 um
jog. The pad is 0.38 x 0.33 um, and the jogs are drawn at the via pads' 0.38 um.

**Long reset switch shorted the ramp to the bottom plates.** The planted fault's 10/2 um switch
moved its drain column, and the ramp's Metal4 column with it, onto the bottom plates' Metal4
column. That column now stands 1 um further out, clear of either switch, and the reset switch
sits outside the switch row with its gate taken out beside its drain, so the fault resizes it in
place.

**Two fault builds raced in the kit's PCell library.** Once the ramp's planted fault rebuilt its
layout, sign-off built it beside the stage-2 fault's layout, and the kit's PCell library, which
writes and removes one fixed file under /tmp as it loads, failed in one of them
(FileNotFoundError for /tmp/via_stack_code_pre.py), so the stage-2 fault counted as an error and
the channel's CI verdict was FAIL at f9aa8b5. layout/shapes.py holds a file lock while the
library loads.

## Planted faults

**The cascode fault of the plan is not caught.** With the ramp cascodes' gates tied to vbp, the
ramp's curvature moved only from 0.026 to 0.035 LSB at tt and its slope by -1.6 %, because the
cascodes run in weak inversion (Vsg 0.36 V against 0.49 V on the sources) and still cascode with
their gates on vbp. Bypassing the cascodes altogether gave 0.35 LSB. The circuit fault that the
model must catch is a long, wide reset switch instead (10u/2u), whose off current bends the ramp
at ff_hot: the model's INL went from 0.26 to 2.99 LSB there.

**A halved bias was caught too narrowly.** Leaving out the second device of the 1:2 bias mirror
raised the model's DNL from 0.37 to 0.504 LSB at tt only, because the halved tail current also
shrinks the charge each load gives to the ramp. It was not kept as a planted fault.

**The stage-2 cut-off fault shows in the stage's own share.** Without its cut-off switch, stage 2
leaks 11.6 nA at ff_hot against 1.5 nA, which leaves the channel's power-down current inside its
50 nA limit. The fault is caught by the stage-2 share of 5 nA.

**The reset-switch fault gave no figure.** Once the model stopped on a sweep short of 406 mV, the
long, wide reset switch of the planted fault moved the map so far (top 401.1 mV at tt, 395.6 mV at
ff_hot) that the model bench exited before printing INL, and sign-off counted no value rather
than a failed row (`signoff run signoff/channel.toml`). The range is now its own row,
model_range, and the model prints its figures whatever its range; the fault then gave an INL of
2.23 LSB at tt (`signoff sim signoff/channel.toml model --corner tt` on the patched copy).

**A comment edit broke a fault's patch.** Correcting the start level in the start resistor's
comment changed a context line of the reset-switch fault's patch, which then failed to apply in a
clean-clone CI run, so the fault counted as an error. The patch was made again from the current
cell, and every patch in tests/faults was then applied to the tree with `patch --dry-run`.
