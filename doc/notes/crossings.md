# Blocks at the crossings

Every block's shortest bench was run once, outside CI, at the two crossings of supply and
temperature that the specification's ranges allow beyond the three corners: slow devices cold (ss,
1.71 V, -40 C, passives high) and fast devices hot at low supply (ff, 1.71 V, 125 C, passives low).
The line's range and overlap at both crossings and its fine steps are also rows of the line bench in
CI (`coarse_overlap_cold`, `coarse_overlap_hot_low`, `fine_monotonic_cold`, `fine_monotonic_hot_low`).
The divider with its quarter-duty output was run at both crossings as well; its figures are in
`bbpd-div4.md`. Passives at the other extreme were not run for any block.

## Line and segment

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

The segment of commit 7b35d5e (shorter long inverters in the high sections, ld sampled at the rise
of out) was run at both crossings by `signoff sim signoff/kawa.toml line --corner ss` and
`--corner ff` (schematic, guard 27, the whole fine range swept at the lock code):

| crossing | fmax (MHz) | fmin (MHz) | overlap (%) | LSB (ps) | coarse step (ps) | smallest fine step (LSB) |
|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 C | 268.8 | 94.3 | 92.9 | 1.26 | 65.4 to 80.6 | 0.90 |
| ff, 1.71 V, 125 C | 378.0 | 133.5 | 163.9 | 1.19 | 28.4 to 56.4 | 0.71 |

fmax is taken at fine 27 here and at fine 12 in the table above. Every table code passed the bench's
neighbour check and all 127 fine steps were measured, so every code latch loaded at both crossings.

An earlier cut of this segment missed the overlap at ss and -40 C (32.5 % in
`signoff sim signoff/kawa.toml line --corner ss`, schematic), because the high-select sections were
one inverter pair too long and the steps at their boundaries grew to 114 ps. The sections were cut to
three pairs with one long inverter each, which gives the figures above.

### Bit 6 at ff and 125 C

With bank drivers of 0.1 um of nmos a unit and a pull-up of half that width, the step from fine 63 to
64 at ff, 1.71 V and 125 C was only 0.18 of the mean step (commit e200fdc), below the 0.25 that the
specification asks. A stored 1 is held by the nmos feedback switch at vdd less one threshold, which
at ff and 125 C leaves the wide pull-up of the bit-6 driver partly on against its nmos, and the
channel of the 64 units then sits above ground while `fn` falls. The drivers of bits 3 to 6 now have
0.16 um of nmos a unit and a minimum pull-up (the off state needs no strength), and the smallest step
at that crossing became 0.61 of the mean step.

## Detector, divider, combiner and output driver

Each block's shortest bench was run once, outside CI, at the two crossings of supply and
temperature that the specification's ranges allow beyond the three corners:

| crossing | process | supply | temperature | passives |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot | ff | 1.71 V | 125 C | low |

The header is the corner's `kit.header` with `.temp` and `vdd` replaced (`pdrace.corner_header`, and
the same table in `bench/combiner.py`). Every figure below is a schematic run at commit 3d5217b,
except where a table names another commit. Nothing stopped working at that commit and no figure was
missed, so no block was changed for the crossings.

### Detector race

    .venv/bin/python bench/pdrace.py --corner ss_cold     # and ff_hot

| corner | trip at code 0 (ps) | trip at code 16 (ps) | trim step (ps) | pd_trim | trip after trim (ps) | repeated trip at code 16 (ps) | single-race trip at code 16 (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | -50.39 | -2.50 | 2.993 | 17 | 0.30 | -2.35 | -2.45 | 347 |
| ff_hot | -33.20 | 6.88 | 2.505 | 13 | -0.83 | 7.12 | 7.02 | 363 |

Both rows are schematic runs at commit 1b55de0, with the flop's tail precharged, the twin at code 19
and every race read on the third reference edge (`bbpd-precharge.md`). Both races ran to their end.
The trip at code 0 at ss_cold lies 24.6 ps above the lower end of the code-0 bracket (-75 to
+25 ps). The trip after trim is within half a step of zero, and the trip at code 16 in single races
from the operating point is within 0.1 ps of the trip in repeated cycles at both crossings. No race
was left undecided. The ff_hot code (13) is the one furthest from the middle of the range.

The same command before the tail precharge, with single races and the code-0 bracket of +/-50 ps,
gave pd_trim 12 and -1.04 ps after trim at ff_hot, and at ss_cold it found pd_trim 17 and then
stopped, because the trip at code 0 lay below -50 ps (commit 15b2416, `bbpd-trim-range.md`). With
the first trim bank (commit 3d5217b) it gave pd_trim 18 at ss_cold and 7 at ff_hot.

### Detector and divider power deck

`bench/bbpd_power.sp`, run in a folder as in `bbpd-design.md` with the crossing's header. The deck
now carries the quarter-duty divider, whose own crossing runs are in `bbpd-div4.md`.

| corner | detector power (mW) | tap0 to q (ns) | div4 power (mW) | clk_core period (ns) | clk_core after tap0 (ns) | tap load, selected in A / selected in B / neither (fF) |
|---|---|---|---|---|---|---|
| ss_cold | 0.230 | 0.83 | 0.017 | 16.0 | 2.31 | 7.34 / 5.85 / 3.98 |
| ff_hot | 0.235 | 0.59 | 0.021 | 16.0 | 2.21 | 7.98 / 6.28 / 4.19 |

Both rows are schematic runs of the deck of commit 1b55de0 (tail precharge, twin at code 19). The
earlier runs at commit 3d5217b, with the first trim bank and the divider of 50 % output, gave 0.234
and 0.240 mW and 0.83 and 0.60 ns. tap0 to q at ss_cold (0.83 ns) is the slowest of all five cases,
and clk_core samples q 2.31 ns after the tap0 edge, so q is captured with about 1.5 ns to spare.

### Combiner and output driver

    .venv/bin/python bench/combiner.py --corner ss_cold     # and ff_hot

The taps come from real segments on the code nearest T/6, each loaded as in `kawa_top`, and the
reference period is set to six segment delays so that they lie exactly 60 degrees apart
(`combiner-taps.md`). Both rows are schematic runs at commit f6c9bb5, with two benches running
side by side.

| corner | duty (%) | rise (ps) | fall (ps) | pulse (ps) | combiner (mW) | outdrv (mW) | tap load (fF) | code | reference (MHz) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 49.12 | 51.6 | 44.8 | 133.9 | 0.21 | 0.98 | 1.91 | 0/63 | 250.15 | 876 |
| ff_hot | 49.70 | 42.8 | 45.4 | 93.5 | 0.22 | 1.01 | 2.07 | 4/64 | 249.52 | 1137 |

Each row holds for tap duties of 45, 50 and 55 %, with every tap edge within 0.33 ps of k T/6, and
the testbench's limits (duty 45 to 55 %, edges of 60 ps or less, pulse 70 to 150 ps) pass. The
pulse at ss_cold is still the longest of all corners, 16.1 ps below the 150 ps limit. The slowest
tap edges at ss_cold are 75.4 ps rising (tap0, which carries the selected detector channel) and
82.6 ps falling, 20 to 80 %.

The earlier rows came from stand-in taps (a 0.42/0.84 and 1.26/2.52 um inverter pair into 10 fF,
exactly 4 ns), first run at commit 3d5217b. `bench/combiner.py` of commit a611a18 reproduced
every figure but CPU, and the table gives that run's CPU (24 and 28 s at 3d5217b):

| corner | duty (%) | rise (ps) | fall (ps) | pulse (ps) | combiner (mW) | outdrv (mW) | tap load (fF) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 49.21 | 51.6 | 44.9 | 134.2 | 0.21 | 0.98 | 1.95 | 10 |
| ff_hot | 49.72 | 42.7 | 45.3 | 93.5 | 0.23 | 1.01 | 2.11 | 12 |

### Rows and lists

The crossings have no row of their own in the locked limits for these blocks. They should stay listed
here rather than become rows, with two exceptions that are worth a row because a change elsewhere can
move them:

- The detector race at ss_cold and ff_hot, because its codes (17 and 13 of 0 to 31) lie furthest
  from the middle of the range and the loop's preset depends on them. A row would hold pd_trim
  inside 2 to 29 and the trip after trim within one trim step.
- The combiner pulse at ss_cold (133.9 ps against 150 with taps from real segments), which is the
  smallest margin of any figure here.

The divider and the detector power have wide margins at both crossings and can stay listed.

### Not run

Passives at the other extreme (ss with low, ff with high passives) were not run for these blocks.
They hold no kit resistor or capacitor, so only the junction and wire estimates would change.
Mismatch was not run at the crossings.
