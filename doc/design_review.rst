Design review of the channel plan
=================================

The plan was read against the specification before any circuit was designed, by reviewers who had
no part in it. They worked concrete cases by hand and from the PDK's files and simulated nothing.
Each row is a failing case they showed, the change made to the plan, and the run that now covers
it.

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
     - Minimum-length switch, hold capacitor of at least 5 pF, 96 clocks of tracking.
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
     - channel codes at 50 and 70 mV; model transfer at 400 mV with 3 sigma of offset either way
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
     - Code 1000 is nominal, step 1.75 % (-14 to +12.25 %), mirror devices of at least 50 um2.
     - trim bench, gain error after trim at each corner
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
