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
