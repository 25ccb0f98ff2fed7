# Conversion control

rs_control sequences the channel from power-down through wake-up, sampling and conversion. It
contains the 10-bit Gray counter that the channels share, one latch a channel clocked by that
channel's comparator, and the Gray-to-binary conversion of the result. Every output is a
flip-flop with an asynchronous reset, so no output glitches and every output is known while
rst_n is low.

| file | contents |
|---|---|
| rs_control.sv | sequencer, request logic and result register |
| rs_gray_counter.sv | saturating Gray counter |
| rs_channel_latch.sv | channel latch, done flag and its two-stage synchroniser |
| rs_control_pkg.sv | code width and the Gray conversions |
| rs_control_cosim.sv | one-vector wrapper for d_cosim |

## Parameters

| parameter | default | meaning |
|---|---|---|
| N_CHANNELS | 1 | channels sharing the ramp and the counter |
| N_WAKE | 144 | clocks from power-up to the first hold |
| N_SAMPLE | 96 | tracking clocks between conversions |

## Ports

| port | width | dir | meaning |
|---|---|---|---|
| clk | 1 | in | 62.5 MHz count clock |
| rst_n | 1 | in | asynchronous reset, active low |
| en | 1 | in | 0 powers the channel down |
| start | 1 | in | conversion request |
| cmp | N_CHANNELS | in | comparator outputs, asynchronous |
| pd | 1 | out | power-down of the analog blocks |
| smp | 1 | out | storage switch, 1 = track |
| rst | 1 | out | ramp reset, 1 = held |
| code | 10 N_CHANNELS | out | binary code, channel c in code[10c+9:10c] |
| ovf | N_CHANNELS | out | overflow |
| valid | 1 | out | code and ovf hold a result |
| ready | 1 | out | wake-up done |

en and start are sampled on the rising edge of clk, and cmp is asynchronous to it.

## Sequence

| state | pd | smp | rst | length | next |
|---|---|---|---|---|---|
| OFF | 1 | 0 | 1 | while en is low | WAKE |
| WAKE | 0 | 1 | 1 | N_WAKE clocks | HOLD on a request, else IDLE |
| IDLE | 0 | 1 | 1 | until a request | HOLD |
| HOLD | 0 | 0 | 1 | 2 clocks | CONVERT |
| CONVERT | 0 | 0 | 0 | at most 1024 clocks | CLOSE |
| CLOSE | 0 | 0 | 1 | 2 clocks | DONE |
| DONE | 0 | 0 | 1 | 1 clock | SAMPLE |
| SAMPLE | 0 | 1 | 1 | N_SAMPLE clocks | HOLD on a request, else IDLE |

The first conversion samples during WAKE. Its conversion starts (rst falls) N_WAKE + 3 clocks
after the first clk edge that sees en high, which is 2.352 us at 16 ns. ready rises at the end
of WAKE and stays high until en falls. en low at any time returns the channel to OFF within two
clocks, clears any pending request and discards a conversion in progress.

A rising edge of start is one request. It is kept until a conversion begins, so a pulse of one
clock or longer gives exactly one conversion at the end of WAKE or SAMPLE, or at once in IDLE.
While start is held high, conversions follow each other back to back, each after N_SAMPLE
clocks of tracking. A request made while a conversion runs is served by the next one.

## Conversion

The counter is cleared in HOLD and holds count n from the n-th to the (n+1)-th clk edge after
rst falls. It stops at 1023 and never wraps. Each channel latch takes the Gray count on the
first rising edge of its cmp in CONVERT and ignores every later edge, such as comparator
chatter after the trip. The latch sees each Gray flip-flop through its own hold multiplexer
only, so a latch taken while one bit moves is at most one code off. The latch's done flag
crosses into clk through two flip-flops.

CONVERT ends on the edge where the count would pass 1023, or on the third edge after the trip
of the last channel, and the latches are disarmed and the ramp reset on that edge. After the
two clocks of CLOSE, the result is loaded at the end of DONE: a channel whose done flag has
crossed gives its latched code in binary, and one whose flag is clear gives 1023 with ovf. The
counting window is therefore 1024 clocks (16.384 us) at most. valid rises with the result and
falls when the next conversion enters HOLD or the channel goes to OFF, and code and ovf hold
until the next result.

An input below the ramp's starting level leaves cmp high from before the conversion, so no
rising edge comes and the channel reads overflow.

## Timing constraints

cmp is a clock of its own in the SDC (flow/rs_control.sdc). Paths from clk to the latch (the
Gray bits, the arm and the clear) are bounded to 4 ns, and paths from the latch to clk (the
done flag into its synchroniser, the latched code into the result) to one period, with no
hold check on either crossing. The result reads the latch two clocks after the window closes,
when it no longer moves.

## d_cosim wrapper

rs_control_cosim holds one channel with exactly one input vector and one output vector, as
d_cosim needs. In a d_cosim instance the first node of a vector is its most significant bit
and the last node is bit 0. tests/rs_control_cosim.cir checks this order with ngspice 45 and
Icarus 13 (`make test`).

| bit | inputs | outputs |
|---|---|---|
| 0 | clk | code[0] |
| 1 | rst_n | code[1] |
| 2 | en | code[2] |
| 3 | start | code[3] |
| 4 | cmp | code[4] |
| 5 | | code[5] |
| 6 | | code[6] |
| 7 | | code[7] |
| 8 | | code[8] |
| 9 | | code[9] |
| 10 | | ovf |
| 11 | | valid |
| 12 | | ready |
| 13 | | rst |
| 14 | | smp |
| 15 | | pd |

`make rtl` compiles it to build/rtl/rs_control_cosim.vvp. An instance in a deck:

```
adut [dcmp dstart den drst_n dclk] [dpd dsmp drst dready dvalid dovf
+ dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rs_control_cosim.vvp"]
```

In that test deck, with bridge delays of 1 ps, the outputs changed about 1.3 ns after the clk
edge crossed mid-supply.
