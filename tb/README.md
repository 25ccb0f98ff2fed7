# Logic testbench

rs_control_tb.sv runs rs_control in Icarus with the real-number model (model/rs_model.sv)
standing for the analog part. The clock is 62.5 MHz. The held input is taken when smp falls,
the model's ramp starts when rst falls, and cmp rises at the model's latch time for that input.
cmp falls 20 ns after the ramp reset, or stays high where the input lies below the ramp's
start. The model's parameters come from tests/cases/logic.params, whose short comparator delay
lets the stimulus reach code 0. Noise is off, so every case lands where it is aimed.

`make -s logic-bench` compiles and runs it. A compile error, a run that stops early and a
stimulus that misses a code all end with a non-zero exit status.

## Checks

Every conversion's code and ovf are compared with the code that the model computes directly
from the latch time. A latch within 0.5 ns of a clock edge may take the count on either side of
that edge, so only there the two neighbouring codes are accepted (1023 and overflow at the
closing edge 1024). Each conversion's sequence is checked as well: two clocks of hold, the end of
the window (three edges after the trip, or edge 1024), the result three clocks after the window
and the tracking time before it. A conversion that misses any check counts as one failure,
and so does a broken start, enable or reset rule.

The reset test holds rst_n low with en, start and cmp unknown, then releases it with known
inputs, and later pulls it low in the middle of a conversion. Every output bit must be known
1 ns after rst_n falls and at each of the 20 clock edges after its release, and the outputs in
reset must be pd and rst high with the rest low.

| cases | conversions |
|---|---|
| every code 0 to 1023, latch in mid-count, start held high | 1024 |
| codes 1020 to 1023 late in the count | 4 |
| trips in the closing count (1023) | 3 |
| latches 0.2 ns before, at and 0.2 ns after edges 1, 2, 255, 256, 511, 512, 1000, 1022, 1023 and 1024 | 30 |
| overflow: latch after the window, no trip in the window, input below the ramp | 4 |
| code 100 | 1 |
| random inputs from 0 to 420 mV | 200 |
| one start pulse, a start pulse in the wake-up, recovery after en low and after a reset | 4 |

Comparator chatter (three more rising edges within 31 ns of the trip) follows every third
conversion of the code sweep and half of the others. The logic ignores it, and
tests/faults/latch_rearm.patch, which re-arms the latch on every cmp edge, makes those
conversions fail.

## Figures

| figure | meaning |
|---|---|
| failures | conversions that missed a check, and broken start, enable or reset rules |
| unknowns | output bits found unknown after a reset |
| conversions | conversions checked |
