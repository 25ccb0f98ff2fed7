Design review of the channel plan
=================================

The plan was read against the specification before any circuit was designed, apart from its
making. Concrete cases were worked by arithmetic and from the PDK's files, and nothing was
simulated. Each row is a failing case shown there, the change made to the plan, and the run that
now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A cmp edge in count 1022 reaches the second synchroniser flip-flop on the edge where the
       count passes 1023, so 1022 reads as overflow; an edge in count 1023 gives a false
       overflow. Two more clocks in CONVERT let the count wrap and overrun 16.4 us.
     - blocks
     - The count saturates at 1023. On the edge that would pass it the latch is disarmed and the
       ramp is reset, and two clocks later a set flag gives its code, a clear flag 1023 with ovf.
     - logic bench, codes 1020 to 1023, a trip in the closing count, overflow
   * - DR2
     - One noise draw a conversion and 16 conversions a code give a largest DNL of 0.38 to
       0.62 LSB at 0.1 mV rms, from noise alone.
     - blocks
     - INL and DNL come from the static transfer with noise off, swept by code from 0 V to
       overflow. Noise is reported as transition noise, and the agreement run has noise off.
     - model bench; the linearity tests (ideal, bowed and missing-code transfers)
   * - DR3
     - The kit's off current at 70 C gives 10 to 90 pA for a minimum switch, which droops a
       0.45 pF hold node by 2 to 8 LSB over 16.4 us.
     - blocks
     - Minimum-length switch, hold capacitor of at least 5 pF, 96 clocks of tracking (120 since the start contract).
     - hold bench, droop with the input moved to either end, ff_hot
   * - DR4
     - Long NMOS mirror outputs and the stage-2 device stand off 1.32 V at Vgs = 0 in power-down,
       about 15 nA a square at ff_hot, 30 to 60 nA in all.
     - blocks
     - Every power-down path from VDDA is opened by a minimum-length switch, and every off device
       is budgeted at ff_hot.
     - powerdown bench at every corner
   * - DR5
     - A strongly inverted load comparator gives 5 to 9 fC to a 10 pF ramp when it trips, so
       the fifteen loads cost up to 7 LSB of INL, and a quadratic fit hides most of it.
     - blocks
     - 40 pF ramp, weak-inversion pair with its well on VDDA, the ramp bench measuring the
       unloaded ramp and the step a trip gives, INL taken as the worst of four load patterns.
     - ramp bench step per trip; model bench
   * - DR6
     - The floating hold node is moved by 1.4 to 4.4 mV by the pair's charge as the ramp
       approaches, a level-dependent error the model would not see.
     - blocks
     - Hold capacitor of at least 5 pF, and the trip shift against level measured with the
       storage cell driving inm through the real sample, hold and ramp sequence.
     - delay bench; agreement run
   * - DR7
     - Delay, offset and the ramp's starting level all move codes up, so a 400 mV input
       overflows in a channel with positive offset.
     - blocks
     - The code map is placed about 20 LSB low by starting the ramp near +8 mV, and the model is
       swept by code.
     - channel codes at 50 and 70 mV; rows code_map_top and code_map_bottom of the model
       bench, which convert 400 mV + 3 sigma at the slowest slope that the trim leaves and
       50 mV - 3 sigma at the fastest
   * - DR8
     - A plain NMOS mirror moves the ramp current by 5.6 % from tt to ff_hot, so the 50 to 70 mV
       step misses the 8 LSB row with the capacitor at bcs.
     - blocks
     - Cascoded NMOS mirror, untrimmed current spread of at most 2 %.
     - channel step error at every corner; bias bench
   * - DR9
     - Sixteen trim codes over +-12 % have no code at 0 %, and a mirror sigma of 2.6 % leaves
       parts that no code trims.
     - margin
     - Code 1000 is nominal, mirror devices of at least 50 um2. The step became 2.23 %
       (-17.8 to +15.6 %) with the true reference (R3, C2).
     - trim bench at each corner (rows trimmed_gain, trim_range_up and trim_range_down),
       and the 30-seed trim run of `make trim-spread`
   * - DR10
     - Wake settling was stated on vbp, where one LSB of ramp current is only 30 to 35 uV.
     - margin
     - The ramp current within 0.05 % and the trip point within 0.5 LSB by 2.0 us, measured
       as a current.
     - wake bench at every corner
   * - DR11
     - One count is one LSB, so 6 ns of delay spread is 0.375 LSB and the INL sum loses the
       0.5 LSB stretch goal.
     - margin
     - Trip shift within 3 ns of its best line at every corner.
     - delay bench at every corner
   * - DR12
     - The power-down sum and the kT/C figure at bcs were added up wrongly.
     - margin
     - Figures restated with DR3 and DR4.
     - hold and powerdown benches

Found sound on reading: the polarity from ramp to cmp, the converting current near 5 uA, the
16.384 us window, the wake time of 2.35 us, the preamp's headroom at 1.08 V, the ramp's headroom,
an offset near 2 mV with about 10 um2 a device, noise near 0.1 mV, the one-code error of a Gray
mid-transition, harmless chatter with first-edge capture, and the CPU time of the channel deck and
of the whole run.

Review of the first landed channel
==================================

The channel as it first signed off at three corners was read block by block, and each case was
worked in short runs of the project's decks, in Icarus, or by arithmetic where the row says so. The
rows below give the case, the fix and what covers it now. A fix that is not built yet is named
with its key on the list of open items (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - IDLE went to HOLD on a request, so smp fell one or two clocks after START. With the
       storage cell's 0.21 us time constant at ss_cold, a readout that switched VIN from 50 to
       70 mV and pulsed START got code 106 instead of 151 in Icarus. On transistors the held
       level was 60.8 mV and the code step 23.2 LSB short at tt.
     - blocks
     - A request from IDLE enters SAMPLE, so every conversion tracks for at least N_SAMPLE
       clocks after its START, and VIN may change in the clock of START.
     - logic bench with an RC storage cell; channel deck, second conversion from IDLE at
       every corner
   * - R2
     - The model's ramp ran at trim 1000 at every corner, so at ss_cold the sweep ended at
       369.7 mV and at ff_hot it ran 60 mV past the delay and shift fits.
     - blocks
     - The model bench runs the trim search at its corner and the ramp and delay decks at the
       code found, and the sweep fails unless it converts 400 mV plus 3 sigma of offset.
     - model bench at every corner
   * - R3
     - The trim search picked 1111 at ss_cold and 0001 at ff_hot, so a part one sigma slow at
       ss_cold had no code within the trimmed-gain row, and 400 mV plus 3 sigma at ff_hot came
       within 0.3 mV of overflow.
     - blocks
     - Trim range centred with 3 sigma of ramp mismatch to spare, code map placed lower, a
       30-seed trim run at ss_cold and ff_hot.
     - trim bench (rows trim_range_up and trim_range_down), the 30-seed trim run, and the
       model's code map (rows code_map_top and code_map_bottom)
   * - R4
     - Every bench shunted the 500 nA reference with 20 Mohm, which took 16 to 29 nA, so the
       design was centred on 477 nA at the pin.
     - blocks
     - A cascoded reference source of at least 1 Gohm in every bench, and the ramp recentred.
     - every bench; the 20 Mohm source is a crossing at tt (`make crossings`)
   * - R5
     - rs_bias sinks the whole reference in power-down, and the bench's source returns to
       ground, so the power-down current misses it (560 nA with the source on VDDA).
     - blocks
     - The reference path opened in power-down with its pin held inside the rails, and the
       benches' reference drawn from VDDA.
     - powerdown and bias benches, whose supply now carries the reference. Opening the path
       slowed the wake-up, since the reference line stands at VDDA in power-down (design
       notes, bias and ramp; row bias_wake on the list of open items)
   * - R6
     - pd, smp and rst reach buffers on VDDA at VDDD levels, so at ff_hot with VDDD at 1.08 V
       and VDDA at 1.32 V the channel draws 771 nA in power-down.
     - blocks at a supply split
     - Level shifters into VDDA, and crossings with the supplies split both ways.
     - rs_shift, three instances in rs_channel, and the split-supply crossings of `make
       crossings` (powerdown, powerup, wake and channel decks with VDDA and VDDD 0.24 V
       apart either way at ff_hot and ss_cold, doc/crossings.md)
   * - R7
     - After 96 clocks a 50 to 400 mV step at ss_cold leaves 0.18 LSB on the storage cell.
     - margin
     - A tracking row at ss_cold for both step directions, within 0.1 LSB.
     - hold bench at every corner (row hold_tracking)
   * - R8
     - The channel's own stage-2 load hangs on the ramp source's vbp, and its trip steps the
       ramp by 56 uV at tt, which sixteen channels would make 2.2 LSB.
     - margin, blocks the array
     - A bias leg of the comparators' own (vbc), and the ramp bench tripping the channel's
       own comparator.
     - rs_bias's comparator leg (vbc), and the ramp bench, whose third run trips the channel's
       own comparator and prints ramp_own_step_uv; the model takes the larger of that step
       and a load's (tests/test_characterise.py, either order)
   * - R9
     - In the routed netlist a cmp edge in the skew where arm falls at the closing edge could
       set done while bit 9 kept its cleared 0, so full scale read as code 0 (read from the
       netlist, not simulated).
     - margin
     - The latched bits are enabled by the done flag alone, and only done is gated by arm.
     - gate-level run of the routed netlist in the flow bench, cmp edges swept across the
       closing edge and count edges (row gate_level). The old latch, routed and run the
       same way at 1 ps steps, gave no wrong code, so the race stays a reading of the
       netlist and no planted fault guards the fix.
   * - R10
     - One request bit held every START, so pulses during CONVERT and SAMPLE gave one
       conversion with nothing said.
     - margin
     - One request is held while the channel is busy and a further one is merged with it, as
       the logic's description states.
     - logic bench, a START in every state
   * - R11
     - ramp.sp printed the best line's slope with v0 and curvature from the quadratic, so the
       model ramp was 0.45 LSB off at full scale at ff_hot.
     - margin
     - Start, slope and curvature from one quadratic fit, with a synthetic ramp as its
       known-answer test.
     - measurement tests (make test)
   * - R12
     - worst() taking the minimum of missing codes, step_v times 1000 and v0 times 2 each
       passed every test, and the agreement's worst was untested.
     - margin
     - Known-answer tests for every measurement the project writes, unequal values in both
       orders wherever a worst is taken.
     - make test, and the three mutations as planted faults
   * - R13
     - The README had no block diagram or table of results, the datasheet's trim margins were
       wrong, DR7's run did not exist, the reason given for no gate-level run was untrue, valid
       comes three clocks after the window, and the checks not run were not said.
     - untrue
     - Each corrected. The trim margins follow the trim bench, and the channel's area is on
       the list of open items.
     - README, datasheet, this table
   * - R14
     - `make layout` needs PDK_ROOT exported, `make datasheet` needs matplotlib, and the README
       does not say that `make all` must precede a bench.
     - missing
     - A set-up that a fresh machine runs from the README.
     - the Makefile exports PDK_ROOT, `make channel-tt` builds what it needs and runs the
       channel deck at tt, and `make datasheet` installs its plotting packages in a virtual
       environment of its own (doc/requirements.txt); the README gives the two commands
   * - R15
     - The schematic preamp pair is ng=2 and the mirror ng=1, while the layout draws four and
       two fingers.
     - margin
     - The drawn fingers and diffusions in the schematic.
     - rs_preamp's schematic (pair ng=4, mirror ng=2 with the drawn diffusions), and the
       drawn bias, ramp and shifter, whose schematics carry the drawn devices and dummies
   * - R16
     - The hold capacitor's top plate has nothing above it, so 1 fF from a logic line moves
       the held level by 0.55 LSB (by arithmetic).
     - margin
     - A TopMetal2 shield on vss, or a keep-out in the datasheet.
     - a TopMetal2 comb on vss over the storage cell in layout/rs_hold.py, with the extracted
       hold rows of rs_hold's own configuration and the channel's
   * - R17
     - The channel deck runs at reltol=1e-3, checked against the default at ff_hot only, while
       the agreement sat at its limit at ss_cold and ff_hot.
     - margin
     - One recorded comparison with reltol=1e-4 at all three corners.
     - design notes, solver tolerance of the channel deck

Review of the plan's changes
============================

The changes above were read against the specification apart from their making, by reading and
arithmetic only; nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A cross-coupled level shifter holds no state while VDDD is off, so with VDDA up and pd
       low the channel draws about 5 uA.
     - blocks
     - pd and rst held asserted while VDDD is low.
     - rs_shift's VDDD detector; the powerup deck (VDDD rising 10 us after VDDA, row
       pd_powerup) and rs_shift's power-sequence deck (shift_power), which drops VDDD and
       VDDA in turn
   * - C2
     - Four binary trim pins cannot give both the 3 sigma range and 0.9 % at once: the step
       must be at least 2.02 %.
     - margin
     - A step near 2.05 % that puts the nominal corners within 0.9 % of a code, the 3 sigma
       residual reported, and the code map placed for it.
     - trim bench and the 30-seed trim run. With the reference's common-gate stage the
       ramp current falls 1.6 % more at ss_cold than at tt, and the step that met both aims
       came out at 2.23 %
   * - C3
     - A START during SAMPLE switched VIN under the conversion being tracked, so that
       conversion took a half-settled input with no flag.
     - blocks
     - A START while smp is high restarts the N_SAMPLE count and is merged with the request
       being tracked. VIN must be stable from its START until smp falls for its conversion.
     - logic bench, a START early and late in SAMPLE with VIN switched
   * - C4
     - A trim bit driven from VDDD at 1.08 V against VDDA at 1.32 V leaks about 10 nA at
       ff_hot through the trim switch.
     - margin
     - TRIM[3:0] are static pins in the VDDA domain.
     - datasheet, pins table, and the split-supply crossings, where the trim pins stay
       tied to VDDA while VDDD is 0.24 V apart
   * - C5
     - The vbc leg's gate load at equal lengths adds about 2 us of wake-up.
     - margin
     - The ratio set by length, and the bias budget raised to 2 uA.
     - rs_bias's comparator leg: the 4.2/11 um diode gives the 4.2/4 um tail 2.75 times its
       current by length (bias bench, i_tail_ua, and rs_preamp's tail_current row)

Second review of the plan
=========================

These cases were found by reading the plan and the specification, and nothing was simulated
for them.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the start resistor in the reset path, 40 pF resets with a 0.33 us time constant,
       so after a full-scale conversion the next ramp starts 2.9 mV high and the next code
       reads about 7 LSB low.
     - blocks
     - The resistor returns the capacitor's bottom plates to vss and the reset switch shorts
       the capacitor alone (in the first channel, see the design notes).
     - ramp_memory bench at every corner (row ramp_memory): the three start levels lie
       within 0.1 LSB
   * - S2
     - A model run at trim 1000 at ss_cold ends its sweep near 368 mV, so a comparator whose
       delay grows above 370 mV passes INL, DNL and missing codes.
     - blocks
     - The model runs at each corner's trimmed code, and the row model_range holds its sweep
       up to 400 mV plus 3 sigma of offset.
     - model bench at every corner (rows inl, dnl, missing_codes and model_range)
   * - S3
     - A 20 LSB shift of the code map does not keep 400 mV with +3 sigma of offset and the
       slowest trimmed slope out of overflow.
     - blocks
     - The map placed lower, checked at every corner with the model.
     - the start resistor was raised to 20 kohm, and the model converts 406 mV at the
       slowest trimmed slope and 44 mV at the fastest at every corner (rows code_map_top and
       code_map_bottom)
   * - S4
     - START did not define when VIN is sampled, or what a request made while busy does.
     - blocks
     - The start contract of R1, R10 and C3.
     - logic bench, a START in every state
   * - S5
     - DNL from the spread load pattern alone misses fifteen loads tripping together.
     - margin
     - DNL and missing codes are already taken as the worst over the four load patterns.
     - model bench; linearity tests of the worst over patterns
