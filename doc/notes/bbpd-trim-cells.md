# bbpd trim cells: non-monotonic code

The first trim bank drove the channels of its MOS capacitors from minimum-size code inverters. The
inversion charge of the larger bits had to flow through those inverters within the edge, so the
channel node followed the output and the large bits added far less delay than their weight, and the
code was not monotonic at the bit 3 and bit 4 carries. Each code inverter was then scaled with its
bit (m = 1 to 16), and the unit capacitor was shortened to 0.84/0.22 for a finer step.

The runs that showed the fault were not kept, so their figures are not given here.

## Present bank

The capacitors are now pfets (0.84/0.22) with their gates on ya, for a wider range
(`bbpd-trim-range.md`). A pfet capacitor is on when its channel is high, so each bit is driven
through two inverters. The first is minimum size and loads only the code input. The second is
scaled with its bit (m = 1 to 16), as before, because it carries the inversion charge.

Monotonicity was rechecked over all 32 codes at tt, ss and ff with a sweep of every code in a
working copy of the race deck (schematic, commit 15b2416, not kept). The smallest steps were 2.36,
2.85 and 1.97 ps and the largest 2.68, 3.20 and 2.43 ps at tt, ss and ff.
