# Logic testbench

rs_control_tb.sv runs rs_control in Icarus with the real-number model (model/rs_model.sv)
standing for the analog part. The clock is 62.5 MHz. The storage cell is an RC with the time
constant of the slow cold corner (0.21 us, a 34 kohm switch at a 400 mV input and 6.2 pF at the
capacitor's wcs corner). Its level follows vin exponentially while smp is high and is held when
smp falls, which is exact because vin only steps. The model's ramp starts when rst falls, and
cmp rises at the model's latch time for the held level if the trip comes while the ramp still
runs. cmp returns to its level for the held input 20 ns after the ramp reset, so it stays high
where that input lies below the ramp's start. The model's parameters come from
tests/cases/logic.params, whose short comparator delay lets the stimulus reach code 0. Noise is
off, so every case lands where it is aimed.

`make -s logic-bench` compiles and runs it. A compile error, a run that stops early and a
stimulus that misses a code all end with a non-zero exit status.

## Checks

Every conversion's code and ovf are compared with the code that the model computes from the
held level. A latch within 0.5 ns of a clock edge may take the count on either side of that edge,
so only there the two neighbouring codes are accepted (1023 and overflow at the closing edge
1024). Each conversion's sequence is checked as well: two clocks of hold, the end of the window
(three edges after the trip, or edge 1024), and the result three clocks after the window.

smp must fall on the edge that the start rules give (Conversion control, section Sequence).
That is N_SAMPLE clocks after the conversion's last start if smp was high at that start, and
otherwise N_SAMPLE clocks after smp rose, which is exactly N_SAMPLE clocks after DONE in the
back-to-back sweeps. The first conversion after an enable never holds before the end of WAKE.
A conversion that a start asked for must also hold the vin of its last start within 0.1 LSB
(39.1 uV). A start in the cases below switches vin half a clock before the edge that samples it.

Each case with starts counts the holds and the results that follow it over long enough for one
more conversion. A conversion that misses any check counts as one failure, and so does a broken
count, start, enable or reset rule.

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
| random inputs from 0 to 420 mV, vin switched as smp rises | 200 |
| one start pulse, a start pulse in the wake-up, recovery after en low and after a reset | 4 |
| start in IDLE, vin switched from 50 to 70 mV and from 50 to 400 mV | 2 |
| start at SAMPLE clock 60 and in the last SAMPLE clock, each merged with the start before | 2 |
| start in HOLD, CONVERT, CLOSE and DONE, each held for the next conversion | 8 |
| two starts while converting, and one while converting with one in the next SAMPLE | 4 |
| start 20 and 130 clocks into WAKE, and in the IDLE that follows WAKE | 3 |
| en low in CLOSE and in DONE (no result), enable with no start (no conversion), a start after each | 2 |

The sweeps aim vin so that the cell holds the wanted level after exactly N_SAMPLE clocks. The
random inputs and every start case give vin as it is, and the cell holds what it reaches.

Comparator chatter (three more rising edges within 31 ns of the trip) follows every third
conversion of the code sweep and half of the others. The logic ignores it, and
tests/faults/latch_rearm.patch, which re-arms the latch on every cmp edge, makes those
conversions fail.

## Tracking

With a 0.21 us time constant, 120 clocks (N_SAMPLE) of tracking settle a step to 1.1e-4 of its
size, which holds a 350 mV step within 0.1 LSB. With 96 clocks the 50 to 400 mV start from IDLE
missed the check by 0.574 LSB, and an 87 mV step by 0.145 LSB, so N_SAMPLE was raised to 120.

## Figures

| figure | meaning |
|---|---|
| failures | conversions that missed a check, and broken count, start, enable or reset rules |
| unknowns | output bits found unknown after a reset |
| conversions | conversions checked |
