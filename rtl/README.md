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
| N_WAKE | 144 | clocks of WAKE, which the first conversion tracks |
| N_SAMPLE | 120 | tracking clocks after a start, or after DONE, before the hold |

## Ports

| port | width | dir | meaning |
|---|---|---|---|
| clk | 1 | in | 62.5 MHz count clock |
| rst_n | 1 | in | asynchronous reset, active low |
| en | 1 | in | 0 powers the channel down |
| start | 1 | in | conversion request, a rising edge or held high |
| cmp | N_CHANNELS | in | comparator outputs, asynchronous |
| pd | 1 | out | power-down of the analog blocks |
| smp | 1 | out | storage switch, 1 = track |
| rst | 1 | out | ramp reset, 1 = held |
| code | 10 N_CHANNELS | out | binary code, channel c in code[10c+9:10c] |
| ovf | N_CHANNELS | out | overflow |
| valid | 1 | out | code and ovf hold a result |
| ready | 1 | out | wake-up done |

en and start are sampled on the rising edge of clk, and cmp is asynchronous to it. start and en
drive the sequencer's next state directly, with no input register, so a start sampled on an edge
acts on that same edge.

## Sequence

| state | pd | smp | rst | length | next |
|---|---|---|---|---|---|
| OFF | 1 | 0 | 1 | while en is low | WAKE |
| WAKE | 0 | 1 | 1 | N_WAKE clocks | HOLD on a request tracked for N_SAMPLE clocks, SAMPLE on a request tracked for fewer, else IDLE |
| IDLE | 0 | 1 | 1 | until a request | SAMPLE |
| SAMPLE | 0 | 1 | 1 | N_SAMPLE clocks after it began or after its last start | HOLD on a request, else IDLE |
| HOLD | 0 | 0 | 1 | 2 clocks | CONVERT |
| CONVERT | 0 | 0 | 0 | at most 1024 clocks | CLOSE |
| CLOSE | 0 | 0 | 1 | 2 clocks | DONE |
| DONE | 0 | 0 | 1 | 1 clock | SAMPLE |

The channel leaves OFF one clock after the first clk edge that sees en high, and the first
conversion samples during WAKE. With start high at that edge, or rising within the first
N_WAKE - N_SAMPLE + 1 clocks (25) after it, the conversion starts (rst falls) N_WAKE + 3 clocks
after that edge, which is 2.352 us at 16 ns. ready rises at the end of WAKE and stays high until
en falls. The clk edge that samples en low puts the channel in OFF, clears the request, discards
a conversion in progress and takes valid low, so no result is loaded after it.

A start is a clk edge that samples start high after one that sampled it low, with en high. The
channel holds one request. A start while smp is high asks for the conversion being tracked and
restarts its N_SAMPLE count, and a start while the channel is busy is held for the SAMPLE that
follows DONE. Further starts merge with the request, so starts that fall in one tracking period
or in one busy period give one conversion, of the input at the last of them. start held high is a
request wherever a conversion can begin, so the channel converts back to back, each hold
N_SAMPLE clocks after the previous valid rise.

| state before the start | the start | smp falls |
|---|---|---|
| OFF, en low | is ignored | |
| OFF, on the edge that first sees en high | asks for the first conversion | at the end of WAKE |
| WAKE | asks for the first conversion and restarts the count | N_SAMPLE clocks after the start, or at the end of WAKE if that is later |
| IDLE | asks for a conversion and enters SAMPLE | N_SAMPLE clocks after the start |
| SAMPLE, last clock included | asks for the conversion being tracked and restarts the count | N_SAMPLE clocks after the start |
| HOLD, CONVERT, CLOSE, DONE | is held as the request, merged with any earlier start of the same busy period | N_SAMPLE clocks after the next valid rise |

The input is sampled on the clk edge where smp falls. VIN must be stable from the clock period
in which start is raised until that edge, and a readout may switch VIN and raise start in the
same clock period. A later start moves that edge, as the table gives, and VIN must then stay at
the value of the later start. smp is not a pin of the macro, so a readout finds the edge as
follows:

- For every conversion but the first after en rises (or after rst_n is released), valid is high
  until the hold and falls on the same edge as smp, so VIN may change once valid has fallen.
- For the first conversion after en rises, valid is already low. smp then falls N_SAMPLE edges
  after the edge that sampled the last start, or on the edge where ready rises if that is later.
  With start high when en rises, that is the edge where ready rises.

The code of a request is loaded with the first valid rise after smp falls for it. From IDLE, the
code comes at most N_SAMPLE + 1029 clocks (1149) after the start.

## Conversion

The counter is cleared in HOLD and holds count n from the n-th to the (n+1)-th clk edge after
rst falls. It stops at 1023 and never wraps. Each channel latch takes the Gray count on the
first rising edge of its cmp in CONVERT and ignores every later edge, such as comparator
chatter after the trip. Only the done flag is gated by arm: the bits take the count on every
cmp edge while done is clear, and done alone closes them. The Gray count is steady across both
edges of the window, so a cmp edge that races the fall of arm gives either its whole count with
done set or no done at all (1023 with ovf), never done with bits half taken. The latch sees each
Gray flip-flop through its own hold multiplexer only, so a latch taken while one bit moves is at
most one code off. The latch's done flag crosses into clk through two flip-flops.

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
hold check on either crossing. The result reads the latch three clocks after the window
closes, when it no longer moves.

## Gate level

`make flow-bench` ends with a run of the routed netlist in Icarus, with the kit's Verilog cell
models and the flow's SDF at its slow and fast Liberty corners (tb/rs_control_gates_tb.sv). It
converts with cmp rising at 10 ps steps over 1 ns either side of three clock edges: a count edge
(512), the last count (1023) and the window's close. Each result must be one of the two counts
next to the edge, with the right flag (1022 or 1023 at the close, or 1023 with ovf), and the
codes must rise with the cmp time. flow/gates.py gives every instance a plain name (Icarus splits
SDF names at dots, even escaped ones), copies the cell models at 1 ps precision, and leaves out
the SDF's COND entries, which Icarus does not read; each cell keeps its unconditional IOPATH.
Icarus also drops the models' `ifnone` edge paths and every timing check, so set-up and hold are
not checked here; sign-off timing checks them. The run fails on any other SDF or compile
message.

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
