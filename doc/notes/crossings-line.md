# Line at the crossings

The segment's range, overlap, fine steps and code loading were run once at the two crossings that
the specification's ranges allow, slow devices cold (ss, 1.71 V, -40 C, res and cap high) and fast
devices hot at low supply (ff, 1.71 V, 125 C, res and cap low). The runs are scratch runs of
segment 2 in the line bench deck of `bench/line.py` (its `sweep` and `figures` functions, schematic),
with the kit header of the corner edited for temperature and supply. Each run swept every coarse
code at fine 0 and 127, D(0, 12) and D(15, 115), then 21 fine codes around the binary carries at the
coarse code of lock at 250 MHz (coarse 0, fine 77 cold and coarse 4, fine 72 hot). The fine steps were not swept
over all 127 codes at the crossings. The range columns come from commit e200fdc and the fine-step
column from the present file.

| crossing | fmax (MHz) | fmin (MHz) | overlap (%) | LSB (ps) | coarse step (ps) | smallest fine step (LSB) |
|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 C | 283.4 | 93.0 | 73.5 | 1.21 | 63.6 to 87.4 | 0.90 |
| ff, 1.71 V, 125 C | 405.0 | 131.6 | 131.9 | 1.04 | 35.6 to 55.5 | 0.61 |

Every code latch loaded at both crossings. Each coarse code lengthened the segment and the fine range
of every coarse code was within 5 % of the others, which a latch that failed to load would break (the
first segment at ss and -40 C gave equal delays at fine 0 and 127).

An earlier cut of this segment missed the overlap at ss and -40 C (32.5 % in
`signoff sim signoff/kawa.toml line --corner ss`, schematic), because the high-select sections were
one inverter pair too long and the steps at their boundaries grew to 114 ps. The sections were cut to
three pairs with one long inverter each, which gives the figures above.

## Bit 6 at ff and 125 C

With bank drivers of 0.1 um of nmos a unit and a pull-up of half that width, the step from fine 63 to
64 at ff, 1.71 V and 125 C was only 0.18 of the mean step (commit e200fdc), below the 0.25 that the
specification asks. A stored 1 is held by the nmos feedback switch at vdd less one threshold, which
at ff and 125 C leaves the wide pull-up of the bit-6 driver partly on against its nmos, and the
channel of the 64 units then sits above ground while `fn` falls. The drivers of bits 3 to 6 now have
0.16 um of nmos a unit and a minimum pull-up (the off state needs no strength), and the smallest step
at that crossing became 0.61 of the mean step.
