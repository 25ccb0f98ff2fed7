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

## Storage cell

**No .noise result in the storage-cell bench.** The input source had no AC value, and a `.save` of
the hold node alone left the noise analysis nothing to save. The source carries `ac 1`, and the
hold node is saved only for the transient that follows.

**Droop bench stand-in read four times high.** A single PMOS gate with its source and drain tied
to 0.7 V gave 1.30 LSB of droop at ff_hot against 0.36 LSB with the real comparator, because the
inm device's gate leakage rises steeply with its source voltage and the real tail sits at 0.41 V
there. The block-alone bench now loads the hold node with the input pair and a tail of its own,
so the tail settles where the comparator puts it.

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
