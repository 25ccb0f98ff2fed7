# Rutile-slope channel datasheet

Rutile-slope is one channel of a 10-bit single-slope digitiser for a particle-detector readout
chip, on IHP SG13G2 with sg13_lv devices. The input is held on a 5.6 pF storage capacitor, a ramp
rises past it at 24.414 mV/us, and the comparator's rising edge latches a Gray-coded count of the
62.5 MHz clock. One LSB is 390.625 uV and one count of 16 ns, so the 1024 counts of a conversion
take 16.384 us and span 400 mV. The ramp and the counter are meant to be shared by sixteen
channels, and the channel's testbenches load the ramp with fifteen more comparators. The
technique, a modified single-slope conversion per channel with a shared ramp and a Gray-code
counter that allows asynchronous latching, follows Kleinfelder, Levi and Milgrome, "Toward a
62.5 MHz Analog Virtual Pipeline Integrated Data Acquisition System", sections 6 and 7.

The figures below come from the sign-off run tabulated in [Figures](figures.md), which is
generated from the reports of `signoff run` on each configuration and from its testbenches' logs,
unless a figure names another run. In that run every analog block is simulated from its extracted
layout. Linearity comes from the real-number model. The supplies apart are in [Supply
crossings](supply-crossings.md), and the other crossings of the specification's ranges that the
sign-off corners leave out are in [Crossings](crossings.md), from an earlier run whose commit it
names, before the blocks were drawn and the level shifters added.

## Blocks

| cell | contents |
|---|---|
| rs_bias | a PMOS common-gate stage at the reference pin that also opens the path in power-down, a self-cascode 1:2 NMOS mirror (5/10 um devices, common-centroid with dummies) into a PMOS diode of 47 of the ramp's source units (vbp) with a resistor drop to the cascode bias (vbpc), a comparator leg of its own into a 4.2/11 um PMOS diode (vbc), power-down switches, and a self-timed pull-down that helps vbp down at wake-up |
| rs_ramp | 52 repeated 0.2/13.01 um PMOS source units in one common-centroid column with dummies (base 37 units, trims of 1, 2, 4 and 8), cascoded, into 16 cap_cmim units (40 pF) inside a ring of 20 dummy units, a 20 kohm rppd start resistor in the capacitor's bottom-plate return, and a 0.3/0.13 um NMOS reset switch with a dummy of its size for its charge |
| rs_hold | a 0.3/0.13 um NMOS switch and one 61 x 61 um cap_cmim (5.6 pF), top plate on the hold node, under a TopMetal2 comb on vss |
| rs_preamp | PMOS pair 9/0.4 um (four 2.25 um fingers each, ABBA over BAAB) in weak inversion with its wells on VDDA, a 4.2/4 um PMOS tail from vbc (1.2 uA at tt), a 6/8 um NMOS mirror load in two fingers |
| rs_stage2 | NMOS common-source stage (2/2 um) with a minimum-length cut-off switch and a 1/4 um PMOS load from vbc (0.25 uA), then three inverters |
| rs_shift | level shifter from VDDD into VDDA: an inverter on VDDD, minimum NMOS pull-downs under a cross-coupled PMOS pair on VDDA, an output inverter, and a detector that holds the output asserted while VDDD is down |
| rs_channel | the analog top: the blocks above, three rs_shift for pd, smp and rst, and a kit buffer on VDDD for cmp |
| rs_control | conversion control in synthesisable SystemVerilog, mapped to sg13g2_stdcell by the stock OpenROAD flow |

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| vdda | supply | | analog supply, 1.08 to 1.32 V |
| vddd | supply | | logic supply, 1.08 to 1.32 V, independent of vdda |
| vss | supply | | ground |
| iref | input | VDDA | 500 nA reference current, sourced into the pin from VDDA; in power-down the path is open and the pin rises to VDDA; the wake figures hold for a line of 1 pF |
| trim0 to trim3 | input | VDDA | static slope trim, trim3 the most significant, 1000 nominal; tied to vdda or vss, never driven from VDDD |
| vin | input | analog | held input, 50 to 400 mV |
| ramp | output | analog | the ramp, for the channels that share it |
| clk | input | VDDD | 62.5 MHz count clock |
| rst_n | input | VDDD | asynchronous reset, active low |
| en | input | VDDD | 0 powers the channel down |
| start | input | VDDD | conversion request, a rising edge or held high |
| code[9:0] | output | VDDD | binary code |
| ovf | output | VDDD | overflow, with code 1023 |
| valid | output | VDDD | code and ovf hold a result |
| ready | output | VDDD | wake-up done |

## Operation

While en is low the analog blocks are powered down: vbp, vbpc and vbc are pulled to VDDA, the
NMOS mirror gates are grounded, and the reference path is open, so the reference draws only the pin's
leakage and its line charges to VDDA. At 500 nA a 1 pF line takes about 5 us to get there after
the supplies come up. The wake figures are for that 1 pF line. A larger line holds more charge at
VDDA, which overdrives the mirror at wake-up, and a 10 pF line leaves the bias unsettled at the
first conversion start. The wake figures are taken from a settled power-down, while the channel
deck wakes 0.5 us after the supplies, with the line still charging. When en rises the channel tracks
its input for 144 clocks, holds it for two, and releases the ramp. With start high when en rises,
the first conversion starts 147 clocks (2.352 us) after the first clock edge that sees en high.
The counter counts from the ramp's release, and the channel's latch takes the Gray count on the
first rising comparator edge and ignores later ones. The conversion ends three clocks after the
trip or when the count would pass 1023, the ramp is reset, and the code appears with valid three
clocks later. The channel then tracks its input for 120 clocks (N_SAMPLE) and holds it for the
next conversion if one was asked for, or goes on tracking in IDLE. The ports of the logic and its
timing constraints are given in Conversion control, the description of the logic beside its
sources.

### Supplies

VDDA and VDDD are independent, each anywhere from 1.08 to 1.32 V. pd, smp and rst reach the
analog blocks through level shifters (rs_shift) into VDDA, and cmp returns through a kit buffer on
VDDD. While VDDD is below about 0.6 V (0.8 V at ss_cold) with VDDA up, each shifter holds its
output high, so pd and rst stay asserted and the channel stays powered down whatever order the
supplies come up in, and if VDDD drops. A shifter whose output was low is asserted within 0.22 us
after VDDD has fallen below 0.3 V. While VDDD passes 0.4 to 0.55 V the shifters draw microamperes
from VDDA for about 2 us of a 10 us ramp (see Known limits). TRIM[3:0] must be tied to VDDA or
VSS, since a high from VDDD below VDDA leaks through the trim switches.

With the supplies 0.24 V apart either way at ff_hot and ss_cold ([Supply
crossings](supply-crossings.md), every block extracted), the channel draws 15.0 nA in power-down
at ff_hot with VDDA at 1.32 V and VDDD at 1.08 V (11.0 nA the other way, 0.35 and 0.23 nA at
ss_cold), wakes with its trip point and ramp within 0.09 LSB of their settled values at the first
conversion start, and converts 50 and 70 mV with a step error of 4.8 to 6.2 LSB at trim 1000,
within the 8 LSB of the corners.

### Starting a conversion

A start is a clock edge that samples start high after one that sampled it low. Every conversion
tracks its input for at least 120 clocks after the start that asks for it, so a readout may
switch vin and raise start in the same clock period. vin must then stay stable until smp falls
for that conversion, which is the edge the table gives. The channel holds one request, and
further starts before that conversion begins merge with it, so the conversion takes the input of
the last of them.

| state at the start | the start | vin must hold until |
|---|---|---|
| WAKE | asks for the first conversion and restarts the tracking count | 120 clocks after the start, or the end of WAKE if later |
| IDLE | asks for a conversion and enters SAMPLE | 120 clocks after the start |
| SAMPLE | merges with the request and restarts the tracking count | 120 clocks after the start |
| HOLD, CONVERT, CLOSE, DONE | is held for the SAMPLE that follows DONE | 120 clocks after the next valid rise |

The 120 clocks of tracking take a 50 to 400 mV step of vin, from a 2 kohm source, either way, to
within 0.029 LSB at ss_cold and far less at tt and ff_hot (row hold_tracking), and the ramp starts
within 0.009 LSB of the same level after a full-scale conversion, an overflow or a long reset (row
ramp_memory), so no code depends on the conversion before it.

valid falls on the edge where smp falls, and the code of a request comes with the first valid
rise after that. From IDLE a code comes at most 1149 clocks (18.4 us) after its start. start held
high gives conversions back to back. en low at any time returns the channel to OFF on the edge
that samples it, clears the request and discards a conversion in progress.

The code is the count at the comparator's edge. The ramp starts at about 21.5 mV at tt (17.5 to
26.5 mV over the corners at their trim codes, the ramp current through the 20 kohm start
resistor), and the comparator's delay of 81 to 143 ns (5 to 9 counts) moves every code up, so at
tt a held input v converts to about (v - 21.5 mV)/LSB + 7. The code map is judged with the model
at the slope that a mismatched part keeps when trimmed at its own supply and temperature, 1.25 %
either side of the nominal (see Trim): 406 mV, which is 400 mV with 3 sigma of the 2 mV offset
budget, converts at code 993 to 1014 at the slowest slope, and 44 mV converts 44 to 65 codes above
the code of an input at the ramp's start at the fastest (rows code_map_top and code_map_bottom).
An input below the ramp's start reads as overflow, because the comparator is already high when
the ramp is released.

## Trim

The ramp's sources are 52 repeated units, so the four trim pins add 1, 2, 4 and 8 units to a base
of 37 and set the ramp current alone, in steps of exactly 1/45 (2.22 %) of the code-1000 current,
from -17.8 % (0000) to +15.6 % (1111). The bias block's PMOS diode is built from the same unit,
so the units track it over the corners. The trim bench searches the codes at each corner (the end
codes, 1000, and a walk from the code that a straight line through them gives) and reports the
slope error left after trim (row trimmed_gain), and the range that the end codes leave beyond the
nominal slope (rows trim_range_up and trim_range_down, each at least three sigma of the ramp
current's mismatch). The untrimmed slope at 1000 is +0.46 % at tt, -10.2 % at ss_cold and
+11.9 % at ff_hot, mostly from the capacitor's corners (trim bench, extracted layouts).

| corner | code | error after trim | range left beyond the nominal slope |
|---|---|---|---|
| tt | 1000 | +0.45 % | +16.1 % and -17.4 % |
| ss_cold | 1101 | -0.21 % | +3.78 % at 1111 |
| ff_hot | 0011 | -0.51 % | -7.94 % at 0000 |

Each code is chosen at the corner's own supply and temperature. The ramp current moves with
VDDA, so a code chosen once at 27 C and 1.2 V and held does not keep the error within 0.9 %, and
at ss_cold such a part is more than 0.9 % slow.

Over 30 fixed mismatch samples of the channel's own devices with the former, non-unit sources
(`make trim-spread`, schematic, recorded in [Trim over mismatch](trim-spread.md) with its
commit), the slope at 1000 had a sigma of 0.70 % at ss_cold and 0.84 % at ff_hot, and the error
after trim lay between -1.08 % and +0.95 %. The unit sources were not run over mismatch; by their
areas the sources alone add about 0.46 % of sigma where the former ones added 0.27 % (operating
point over 30 seeds at tt, 1.17 % against 1.11 % with the bias included). The code map is judged
at 1.25 % either side of the nominal slope (see Operation). A reference that loses 5.5 % in a
20 Mohm shunt, a crossing at tt, was trimmed to +1.02 % only with the former sources, since a code
falls up to half a step from any slope that is not one of the nominal corners'.

## Linearity and noise

INL and DNL come from the real-number model swept in 1/16 LSB steps with noise off, against a
best-fit line over codes 128 to 1023, worst over four patterns of the fifteen load comparators
(spread from 50 to 400 mV, and all at 50, 225 and 400 mV). These figures hold with the load
comparators biased apart from the channel's own comparator, as in the testbenches. Comparators
that share one vbc move each other's trip when several trip together, which the model leaves
out. Each load that trips takes about 7.6 uV from the ramp at tt (5.9 to 10.1 uV over the
corners), so fifteen loads tripping together leave a DNL of 0.25 to 0.43 LSB, the largest term.
The channel's own comparator, which takes its bias from the block that biases the ramp, gives the
ramp the same step as a load to within 0.05 uV, since its tail and load hang on vbc rather than on
the ramp's vbp (ramp bench, ramp_own_step_uv), and the model takes the larger of the two. The
model's parameters are taken at each corner from the block benches (the ramp's start,
slope, curvature and step per load, and the comparator's offset, delay and held-node shift
against level), and the model is held within 1 LSB of the transistors on the channel's two
conversions. The comparator's input-referred noise, an estimate from .noise over 1 kHz to 1 GHz,
is reported by the model as a transition noise of about 0.2 LSB rms.

![Static linearity at tt](linearity.png)

![Comparator delay against level](delay.png)

## Power

The analog supply draws 4.29 uA while converting at tt (3.99 uA at ss_cold, 4.75 uA at ff_hot):
the 500 nA reference drawn from VDDA, the bias block's own 1.5 uA with its comparator leg, the
ramp's 1.0 uA, the preamp's 1.2 uA and stage 2 up to 0.3 uA once tripped (channel deck). In
power-down each block stays under 5 nA at every corner, the reference path is open so the
reference adds only the pin's leakage, and the channel draws 0.98 nA at tt, 0.24 nA at ss_cold and
13.4 nA at ff_hot (powerdown deck). These currents are read 7 to 9 us after the supplies come up,
once the reference line has charged to VDDA. With the supplies 0.24 V apart either way the
figures are in [Supply crossings](supply-crossings.md).

## Layout

Every analog block is drawn by a klayout.db script in layout/ from the PDK's device cells and is
simulated from its extracted layout (capacitance only). The ramp's 52 source units stand in one
common-centroid column with a dummy at each end, and its 16 capacitor units form a 4 x 4 array
inside a ring of 20 dummy units on vss. The bias block's 1:2 NMOS mirror is placed dummy, A,
diode, B, dummy, and its PMOS diode is 47 of the ramp's source units with a dummy at each end.
The preamp's input pair is a common-centroid array (ABBA over BAAB) of 2.25 um fingers with
dummies at both row ends, its mirror load a 2 x 2 cross. A comb of three TopMetal2 strips on vss
covers the storage cell, so no line above can couple into the floating hold node.

| cell | width x height (um) | area (um2) |
|---|---|---|
| rs_ramp | 412.4 x 272.0 | 112,178 |
| rs_bias | 177.2 x 33.6 | 5,958 |
| rs_hold | 70.9 x 64.5 | 4,573 |
| rs_preamp | 19.1 x 25.5 | 488 |
| rs_stage2 | 14.9 x 9.9 | 148 |
| rs_shift (three are placed) | 20.1 x 9.9 | 200 |
| rs_control, routed by the OpenROAD flow | 164.0 x 164.0 | 26,889 |

The channel's floorplan (`make floorplan`, layout/floorplan.py) places the drawn cells and the
routed control as one macro: the ramp with its bias above it on the left, and on the right the
control with the storage cell, the comparator and a column of the three shifters above it, each
cell 2 um from the next for its straps. The channel is 578.4 x 307.6 um, 177,900 um2. The
placement, the cell outlines and the control are taken from the layouts, while the wiring between
the cells is not drawn and stands in the schematics as estimated wire loads, so the figure is a
lower bound that the straps between cells may grow. In a sixteen-channel array the ramp and bias
(126,900 um2 as placed) are shared, which is 7,930 um2 a channel beside the channel's own
8,450 um2 of storage cell, comparator and shifters. That share counts the whole bias block,
though the linearity figures hold only while no other comparator shares the channel's vbc (see
Linearity and noise). The array's control is not built yet, so its share is not given.

![Channel floorplan](rs_channel.png)

![rs_ramp](rs_ramp.png)

![rs_bias](rs_bias.png)

![rs_hold](rs_hold.png)

![rs_preamp](rs_preamp.png)

![rs_stage2](rs_stage2.png)

![rs_shift](rs_shift.png)

## Known limits

| item | state |
|---|---|
| wake-up stretch goal of 1.5 us | not met: 2.37 us, set by the 144 clocks of tracking at wake-up |
| bias wake-up | the ramp current settles within 0.05 % 2.24 us after power-down is released at tt (2.15 us at ss_cold, 2.41 us at ff_hot), against the 2.0 us planned, because the reference line stands at VDDA while the path is open and the unit diode puts 122 um2 of gate on vbp; at the first conversion start (2.37 us) the trip point and ramp are within 0.09 LSB of their settled values |
| VDDD rising after VDDA | pd and rst stay asserted, but while VDDD passes 0.4 to 0.55 V the three level shifters draw up to 17.7 uA from VDDA at ff_hot and 7.7 uA at ss_cold for about 2 us of a 10 us ramp (worst 1 us mean, sign-off run of the channel at commit 0b39d28), and 7.4 to 19.6 uA with the supplies apart ([Supply crossings](supply-crossings.md)), against the 50 nA of power-down; before and after the changeover the channel draws its power-down current |
| storage-cell droop at ff_hot | 0.34 LSB against the specification's 0.5 LSB, above the 0.25 LSB that was planned |
| trim over mismatch with the unit sources | not run; the 30-sample run is from the former sources |
| control logic in the channel decks | simulated as RTL through d_cosim; the routed netlist is simulated at gate level only in its own bench (Icarus with the kit's cell models and the flow's SDF, cmp swept across the window's edges), not inside the analog decks |
| checks not run | antenna rules on the drawn cells (the flow checks antennas on the routed control logic only), metal density, and wire resistance: the drawn cells are extracted with capacitance only |
| channel area | the wiring between the placed cells is not drawn, and the sixteen-channel array's control is not built |
