# The model's fine curve where CAL turns

The loop model's segment follows the line bench's delays per code (`model-loop.md`). Its fine curve
at the lock coarse code c* was the sum of bit weights: the low group from fine 15 split in binary,
and each upper bit from the code that holds it alone (16, 32, 64), with what the measured codes
differ from that sum interpolated between fine 0, 15, 16, 32, 64, 96 and 127. Across a carry of
bit 4 and above, the bit sum stacks the errors of the low group and of every lower bit weight, and
the curve can run backwards where the bank does not.

CAL starts its search at fine 64 and races each segment against segment 1 before the trims are
centred, so a raw trip lies anywhere within 64 +/- 2 TRIM_LIMIT, across the carries 31/32 to 95/96.
Where the model's curve runs backwards there, the binary search and the code nearest to what the
offsets need part, and the model's CAL writes trims one or two codes off.

## Runs before the change

Runs b1 to b3: `bench/model.py --corner C --fref-mhz 250 --dir DIR` at commit 34b757a, schematic,
the kit's corner headers. Their curves were compared with the line bench's fine sweep of every fine
code at c* by `tools/fine_curve_check.py --steps` with the sweeps of runs k1 to k3 below.

| figure | tt (b1, k1) | ss (b2, k2) | ff (b3, k3) |
|---|---|---|---|
| c* | 3 | 0 | 7 |
| steps of the model's curve that run backwards | 0 | 3 | 3 |
| largest curve error once the table and sweep disagreement at measured codes is taken out (LSB, code) | 0.45 (63) | 2.91 (63) | 2.75 (63) |
| trims written by CAL | -10 10 -11 10 -11 10 | -7 8 -9 8 -9 8 | -11 13 -13 13 -13 13 |
| trims the offsets need on the model's line | -11 10 -11 10 -11 10 | -8 7 -8 7 -8 7 | -13 12 -13 12 -13 12 |
| largest difference (codes) | 1 | 1 | 2 |

At ff the model's fine 63 lay 3.47 ps above the sweep, where the fine LSB is 0.95 ps.

## Fix

The model run measures both sides of every carry into bit 4 and above within 64 +/- (2 TRIM_LIMIT +
2): fine 31, 32, 47, 48, 63, 64, 79, 80, 95 and 96 at c*, in the same table transient as the other
codes (`model.fit.carry_points()`, which reads TRIM_LIMIT from `rtl/kawa_pkg.sv`). The fine curve is
exact at every measured code and straight between neighbouring ones. Inside the window only bits 0
to 3 change between two measured codes, so the curve runs backwards only where the measured codes
do, and a wrong weight of an upper bit reaches every code that has the bit. Fine 15, 16 and the
bit sum are gone. Below 31 and above 96 the curve is straight across one carry (16 and 112).

The bench prints `trim_error_codes`, the largest difference over the six segments between the trim
that CAL wrote and the centred trim that the offsets need at c* (`model-loop.md`), for the limits
row cal_trim_error.

## Table slots that could not load

In each of runs b1 to b3 the first table transient failed to measure (15, 0), and at ss (0, 15)
as well, so each was measured again in one or two further transients (18 to 42 ns). The first
segment of the table deck loads the next code while its slot is high, and its falling edge already
takes that code. After the short (0, 0), tap1 fell through the long (15, 0) (1.39 ns at tt), so
the second segment's quiet interval ran past the next bus change. At tt and ss the
bench read that load as mixed. At ff the second segment took the next code, (6, 0), and read 574
ps against the first segment's 925 ps, which the neighbour check rejected. After a long code such
as (1, 127) at ss, the short (0, 15) brought tap1 down early and cut the second segment's load to
0.88 ns, below the 0.9 ns of a clean load.

The model's own schedule (`model.blocks.table_schedule()`) now sizes each slot for its own code and
for the next one: high for the longer of the two loads, and low for the longer of the two codes.
The codes also run from the shortest to the longest, so a code change is small and the sizing adds
little. After the change no model run has measured a code twice.

`predecessor.md` traced the same two slots at ss and found the same sizing. The new order and slot
lengths moved some codes by up to 2 ps: (0, 127) at ss read 755.98 ps after a 2.57 ns low in the
slot of (15, 0) and 754.04 ps after a 1.51 ns low in the slot of (0, 96), and (3, 127) at tt 744.50 ps against 745.83 ps. Two runs with
the same order agreed within 0.11 ps at every code. A segment reads longer the longer its input was
low before the edge (`predecessor.md`), and each slot's low time still follows the delay bounds
rather than the loop's half period (listed as `table-low-time`).

## Runs after the change

Runs a1 to a3: `bench/model.py --corner C --fref-mhz 250 --dir DIR` at commit abe7093, schematic.

| figure | tt (a1) | ss (a2) | ff (a3) |
|---|---|---|---|
| cold_lock | 1 | 1 | 1 |
| c* | 3 | 0 | 7 |
| trims written by CAL, and needed | -11 10 -11 10 -11 10 | -8 8 -8 8 -8 8 | -14 13 -14 13 -14 13 |
| trim_error_codes | 0 | 0 | 0 |
| table_error_ps | 7e-6 | 4e-6 | 9e-7 |
| static error (ps) | 0.59 | 0.65 | 1.18 |
| table transients, simulated (ns) | 1, 69.6 | 1, 62.0 | 1, 68.5 |
| table transients before the change (runs b1 to b3), simulated (ns) | 2, 70.9 | 3, 86.2 | 2, 70.0 |

Runs r1 to r6 are the same bench at 200 and 225 MHz at each corner (commit abe7093, schematic).
With a1 to a3 they cover the nine settings of cold_lock and cal_trim_error:

| corner | 200 MHz: c*, cold_lock, trim_error_codes | 225 MHz | 250 MHz |
|---|---|---|---|
| tt | 6, 1, 0 | 5, 1, 0 | 3, 1, 0 |
| ss | 3, 1, 0 | 1, 1, 0 | 0, 1, 0 |
| ff | 12, 1, 0 | 9, 1, 0 | 7, 1, 0 |

Through signoff, `signoff sim -j 1 --out DIR signoff/kawa.toml model --corner tt` at commit
da0d658 (run s1, schematic) judged cold_lock met (1 at 200, 225 and 250 MHz) and cal_trim_error met
(0 codes at each), with bench_cpu_s 84.8, 90.6 and 77.2.

The measured carry steps agree with the sweep's single steps within 0.18 ps at tt and ss (for
example 63 to 64: 1.24 against 1.28 ps at tt, 1.76 against 1.88 ps at ss). At ff they do not: 31
to 32 reads 0.26 ps in the table and 1.17 ps in the sweep, 95 to 96 reads 3.46 against 1.02 ps. At
ff (-40 C) the table transient's 20 ps ceiling does not resolve a single fine step, as the line
bench found (`line-bench.md`), and each measured code carries an error of up to about 2 ps. The
model's curve is exact at those codes as the table reads them, and it is still monotonic there.

The fault of `tests/faults/segment_fine_bit.patch` is still caught. Run f1: `bench/model.py --corner
tt --fref-mhz 250` in a copy of commit abe7093 with the patch applied, schematic. The search ended
at coarse 2 after a second table transient (the patched line is longer), fine bit 4 read 44.8 ps,
and CAL wrote trims of -5, 10, -13, 10, -13 and 10 where the model's line needs -8, 7, -8, 7, -8
and 7: cold_lock 0 and trim_error_codes 5, in 148.8 CPU s. The line itself locked within 2.2 ps.

## Cost

The table transient now holds ten fine codes at c* in place of five, and no code is measured
again. Runs p1 to p6 ran the bench before (commit 34b757a) and after (commit f857300) side by side
at each corner at 250 MHz, two processes at a time, so that both saw the same load on the machine
(`bench/model.py --corner C --fref-mhz 250`, schematic).

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| table transients | 2 | 1 | 3 | 1 | 2 | 1 |
| table simulated (ns) | 70.9 | 69.6 | 86.2 | 62.0 | 70.0 | 68.5 |
| table time points | 7,156 | 7,428 | 7,082 | 5,553 | 8,759 | 9,158 |
| table CPU (s) | 60.5 | 56.6 | 67.4 | 40.8 | 80.4 | 81.4 |
| race, div4 and model deck CPU (s) | 25.3 | 23.0 | 26.2 | 26.0 | 36.0 | 33.7 |
| bench_cpu_s | 85.9 | 79.6 | 93.6 | 66.8 | 116.4 | 115.1 |

At tt and ff the run costs about what it did, and at ss, where two codes were measured again in two
further transients, 29 % less. The same runs, made one corner after another beside other work on
the machine (b1 to b3 and a1 to a3), cost 93.8, 84.4 and 134.7 s before and 115.8, 71.6 and 126.7
s after, with the detector race alone moving from 18.8 to 26.9 s between two runs of one deck, so
only side-by-side runs are compared.

At ff and 200 MHz (run r5, 178.0 CPU s) the prior's guess of c* was one code low and a second table
transient ran (55.7 ns). The prior's ff delays (`model/prior.py`, from the line tables of commit
a6931a5) now lie 7 to 13 ps above the measured ones at coarse 10 to 13, so its guess at the guard
code falls on the wrong side of T/6 there. The prior was not changed here.

## The curve against the line bench's fine sweep

`make fine-curve` runs the model bench at each corner and then `tools/fine_curve_check.py`, which
sweeps every fine code at the model's c* with the line bench's fine sweep (`line.fine_schedule()`,
four segments on tap0 at the 10 ps ceiling) and anchors the steps at the model's L(c*), as the line
bench anchors its own table. It prints the largest difference from the model's curve in LSB of the
model's range at c*, the largest at the measured codes, and the largest once the difference at the
measured codes is taken out, straight between them (the shape error). With `--table` it also
measures every fine code at c* in one table transient built as the model's own (a chain of two
segments at the 20 ps ceiling) and compares the model with that. It is not part of CI.

Runs k1 to k3: `tools/fine_curve_check.py --corner C --fit FIT --dir DIR` at commit abe7093,
schematic, each sweeping c* of an earlier model run at that corner (the same c* as below), then the
same script with `--steps` of those sweeps on the fits of runs a1 to a3 at commit bc0b512. Run t1
is `--table --steps` on the fit of a1 at tt, commit bc0b512.

| figure | tt | ss | ff |
|---|---|---|---|
| fine LSB at c* (ps) | 1.167 | 1.491 | 0.936 |
| largest error against the sweep (LSB, code) | 1.07 (126) | 3.10 (127) | 2.13 (95) |
| largest error at a measured code (LSB, code) | 1.05 (127) | 3.10 (127) | 2.13 (95) |
| shape error, every code (LSB, code) | 0.27 (16) | 0.34 (17) | 0.24 (24) |
| shape error, fine 31 to 96 (LSB) | 0.16 | 0.21 | 0.12 |
| steps of the model's curve that run backwards | 0 | 0 | 0 |
| sweep's fine 127 less the table's (ps) | -1.23 | -4.62 | 0.38 |
| sweep CPU (s), simulated (ns) | 174.8, 115.1 | 133.8, 115.6 | 176.4, 114.4 |

Against every fine code of the sweep the largest error is 1.1 to 3.1 LSB, over the 0.5 LSB that
design review R37 asks for. All of it lies at the measured codes, where the model holds the table's
delay: the table and the sweep disagree there. At tt and ss the table reads each group of 15 codes
0.1 to 0.8 ps wider than the sum of the sweep's steps, so the two part steadily up the range (4.6 ps
at ss, where the line bench's own `fine_end_error_ps` read -3.9 to -4.7 ps). At ff the single codes
of the table are off by up to 2 ps, as above. Between measured codes the curve is within 0.34 LSB
of the sweep's shape, and within 0.21 LSB inside CAL's window. The largest shape errors lie below
fine 31, where the curve is straight across the carry into 16.

Against run t1, every fine code of c* in one table transient at tt (128 codes, 422 ns, 383 CPU
s), the model is within 0.64 LSB (0.75 ps at fine 76). That transient's own single steps run from
0.25 to 2.12 ps against 1.17 ps on average, so a table at the 20 ps ceiling is not a reference for
0.5 LSB either.

The 0.5 LSB is therefore not met against the sweep, and not for a reason in the curve: the model
takes its delays from the table, which is measured as the loop deck runs (a chain, the 20 ps
ceiling), and the sweep runs at 10 ps. The difference is listed (`model-fine-curve` in
`signoff/pending`). Closing it needs the table's codes at a finer ceiling, with the loop deck at the
same one, which `deck-tolerances` already lists.

## Second attempt

A segment reads longer the longer its input was low before the edge (`predecessor.md`), and the
loop holds its input low for half its period. Every table slot of the model run is now low for
half the period that the run models (2 ns at 250 MHz, half the middle period of a sweep of
references), and so is every slot of the line bench's table and fine sweep at its 4 ns lock period
(`line.table_schedule()`, `line.fine_schedule()`). The slot's high time and the order of the codes
follow the rule above. A code whose load cannot end within the half period stays low until it has.
The loop at that period never holds such a code, and in the model's runs only (15, 0) at tt and ss
does (2.06 and 2.57 ns at 250 MHz). The slot sizing lives in `line.table_schedule()` alone, and
`model.blocks` passes its bound and period to it.

Runs n1 to n3: `bench/model.py --corner C --fref-mhz 250 --dir DIR` at commit 3ac4c6e, schematic.
Runs k4 to k6: `tools/fine_curve_check.py --corner C --fit FIT --dir DIR` on the fits of n1 to n3,
same commit, each with a new sweep. Both ran three at a time beside other work on the machine.

| figure | tt (n1, k4) | ss (n2, k5) | ff (n3, k6) |
|---|---|---|---|
| cold_lock | 1 | 1 | 1 |
| c* | 3 | 0 | 7 |
| trims written by CAL | -10 10 -10 10 -10 10 | -8 8 -8 8 -8 8 | -13 12 -13 12 -13 12 |
| trim_error_codes | 0 | 0 | 0 |
| static error (ps) | 1.16 | 1.05 | 1.66 |
| table simulated (ns), time points | 80.0, 7,993 | 70.4, 6,009 | 79.4, 9,828 |
| bench_cpu_s | 124.6 | 109.6 | 143.1 |
| fine LSB at c* (ps) | 1.161 | 1.490 | 0.934 |
| largest error against the sweep (LSB, code) | 0.56 (95) | 2.47 (127) | 1.45 (47) |
| largest error at a measured code (LSB, code) | 0.56 (95) | 2.47 (127) | 1.45 (47) |
| shape error, every code (LSB, code) | 0.25 (16) | 0.34 (17) | 0.23 (24) |
| steps of the model's curve that run backwards | 0 | 0 | 1 (47 to 48) |
| sweep's fine 127 less the model's (ps) | 0.00 | -3.67 | 0.67 |
| sweep CPU (s), simulated (ns) | 167.4, 136.0 | 152.0, 136.4 | 197.0, 135.7 |

The same runs were made again after the segment gained its reset input (runs n4 to n6 and k7 to
k9, commit 82e1a2e, schematic), and these are the figures of the second attempt:

| figure | tt (n4, k7) | ss (n5, k8) | ff (n6, k9) |
|---|---|---|---|
| cold_lock | 1 | 1 | 1 |
| trims written by CAL | -10 10 -11 10 -11 10 | -8 8 -8 8 -8 8 | -13 13 -13 13 -13 13 |
| trims the offsets need on the model's line | -10 10 -10 10 -10 10 | -8 8 -8 8 -8 8 | -14 13 -14 13 -14 13 |
| trim_error_codes | 1 | 0 | 1 |
| static error (ps) | 0.86 | 0.58 | 0.83 |
| bench_cpu_s | 130.5 | 106.5 | 155.8 |
| fine LSB at c* (ps) | 1.165 | 1.490 | 0.947 |
| largest error against the sweep (LSB, code) | 0.83 (95) | 2.47 (127) | 1.04 (127) |
| shape error, every code (LSB, code) | 0.25 (16) | 0.34 (17) | 0.23 (24) |
| steps of the model's curve that run backwards | 0 | 0 | 1 (47 to 48) |
| sweep's fine 127 less the model's (ps) | -0.52 | -3.68 | -0.98 |
| sweep CPU (s) | 194.2 | 205.3 | 188.6 |

Against the first attempt the error fell from 1.07 to 0.83 LSB at tt, from 3.10 to 2.47 at ss and
from 2.13 to 1.04 at ff, and all of it still lies at the measured codes. At ss the sweep's range
stays 3.7 ps short of the table's. At ff the table read fine 48 below fine 47 in both pairs of runs
(0.49 ps in n3), and the model's curve, exact at both, runs backwards there. CAL wrote trims one
code off at tt and ff in n4 and n6, within the 1 code of cal_trim_error. Between n1 and n4 the
error at tt moved from 0.56 to 0.83 LSB, which is the size of the 20 ps ceiling's scatter below.

The fault of `tests/faults/segment_fine_bit.patch` is still caught. Runs f2 and f3: `bench/model.py
--corner tt --fref-mhz 250` in copies of commits f2f2919 and 82e1a2e with the patch applied,
schematic. Both read fine bit 4 as 44.8 ps, wrote trims of -5, 10, -13, 10, -13 and 10 where the
line needs -8, 7, -8, 7, -8 and 7, and gave cold_lock 0 and trim_error_codes 5 (static error 26.1
and 26.5 ps, 154.6 and 156.5 CPU s).

### What separates the table from the sweep

Scratch transients x1 to x12 measured fine 0, 31, 32, 63, 64, 95, 96 and 127 at c* in table slots
of 4 ns with a 2 ns low, through `line.deck()` at commit 3ac4c6e (x10 and x11 at 4141944, which
added the driven segments below), schematic. Each row changes one thing against the table's chain.

| run | corner | deck | ceiling (ps) | fine 0 (ps) | fine 127 (ps) | range (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|
| x1 | ss | chain, second segment (the table) | 20 | 565.95 | 754.93 | 188.99 | 34.3 |
| x2 | ss | chain, second segment | 10 | 565.45 | 754.81 | 189.36 | 42.5 |
| x3 | ss | chain, the segment after on the same code | 20 | 565.95 | 755.00 | 189.06 | 29.9 |
| x2 | ss | chain, first segment (input from tap0) | 10 | 568.80 | 753.77 | 184.97 | |
| x4 | ss | one segment on tap0 | 10 | 569.27 | 754.83 | 185.55 | 14.6 |
| x5 | ss | four segments on tap0 (the sweep) | 10 | 605.95 | 791.55 | 185.61 | 53.6 |
| x6 | ss | four on tap0, each tap into a segment | 10 | 605.48 | 790.51 | 185.03 | 109.3 |
| x10 | ss | one segment fed by a segment on its code | 10 | 553.42 | 740.00 | 186.58 | 21.8 |
| x11 | ss | four segments so fed | 10 | 553.47 | 739.94 | 186.47 | 96.8 |
| x7 | tt | chain, second segment | 10 | 598.15 | 746.37 | 148.22 | 42.9 |
| x8 | ff | chain, second segment | 20 | 616.80 | 737.22 | 120.42 | 49.2 |
| x9 | ff | chain, second segment | 10 | 616.05 | 735.52 | 119.47 | 40.5 |
| x12 | ff | four segments on tap0 | 10 | 633.62 | 752.95 | 119.33 | 66.5 |

Two things separate them. The first is where the segment's input edge comes from. In the line and
in the table a segment is fed by a segment on the same code, whose output edge slows with the fine
code (20 to 80 %: 88.9 ps at fine 0 and 109.2 ps at fine 127 at ss, 58.3 and 68.0 ps at ff, x2
and x9), and the next segment's delay follows that edge. At ss this widens the range by 4.4 ps
(x2, second segment against first), at tt by about 0.8 ps (x7 against the sweep of k4) and at ff
by 0.1 ps (x9 against x12). The sweep's segments take tap0, whose edge does not move with the code.
Neither the rest of the tap0 load (x4 against x5), the segment after the measured one (x6, x3), nor
a segment on the same code in front of each swept segment with the tap6 load behind it (x10, x11)
gives the chain's range. A sweep with the line's own loads on both sides of every swept segment
would need three segments and a detector and combiner input for each, about three times the
sweep's CPU. The swept segments' input edges would then also move with the step of the segment in
front, which the sweep avoids on purpose (`line-bench.md`).

The second is the ceiling. Against 10 ps the table at 20 ps reads the eight codes 0.12 to 0.55 ps
long at ss (x1 against x2) and 0.28 to 2.15 ps long at ff (x8 against x9), and the excess changes
from code to code. At ff that alone is up to 2 LSB. The segment after the measured one makes no
difference (x3 against x1, within 0.19 ps at every code).

Measured this way, the table at 10 ps would cost 13 to 35 % more time points (x9 against x8, x2
against x1) and would model a line at 10 ps, while the loop deck runs at 20 ps, where the excess shifts every
segment (0.37 ps at ss and 1.3 ps at ff on average over the eight codes). Neither change was made.
The driven sweep of x10 and x11 was run as the check's reference at every corner (commit 4141944,
tt, ss and ff on the fits of n1 to n3) and gave 1.30, 2.00 and 1.83 LSB at 2.3 times the sweep's
CPU, so it was taken out again.

### Cost

The half-period low adds 14 to 16 % simulated time and 7 to 8 % time points to the model's table
transient (n1 to n3 against a1 to a3) and 18 % simulated time to the fine sweep (k4 to k6 against
k1 to k3). Side by side at ss (runs p7 and p8 of `predecessor.md`) the table took 44.2 s before
and 45.6 s after (5,553 and 6,009 time points), and the whole bench 78.6 and 76.2 s, within the
detector race's own scatter (25.5 and 20.9 s).

Runs l1 and l2 ran the line bench at tt side by side before the change (commit 73ad153) and after
it (commit f2f2919), schematic (`bench/line.py --corner tt`, headers of `kit.header()`):

| transient | simulated before, after (ns) | time points before, after | CPU before, after (s) |
|---|---|---|---|
| table (`codes`) | 163.4, 170.9 | 15,947, 16,357 | 141.4, 131.6 |
| fine sweep | 115.0, 136.0 | 13,142, 15,265 | 165.9, 197.7 |
| whole bench | | | 520.2, 529.1 |

Neither run needed the second table transient. The fine sweep costs about 32 s more a line bench,
or about 160 s over the five line benches of CI, and the model bench about 1 s more. No saving was
found beside it.
