# Delay after a code change

A segment's delay at one code must not depend on the code it held before, or on how long ago it
loaded, because CAL races the first edge after a load and the model's fit compares codes measured
in different slots. At the loop's own period it does not, to within 0.06 ps at ss. It does depend
on how long the segment's input was low before the edge, which the table transients vary from slot
to slot, and that is what made two readings of one code differ by 2 ps.

## Predecessor measurement

The line bench measures one segment at fine 63 and 64 of its lock coarse code after each of the
predecessors fine 32, 62, 65 and 96 (`bench/predecessor.py`, called from `bench/line.py`). The
segment takes its input from tap0 and its tap ends in the line's tap6 load, as in the fine sweep.
After one 6.4 ns warm slot the reference runs at 250 MHz, high for half of every period, so every
edge sees the loop's own high and low times. For each predecessor and target the predecessor is
held for one period, then the target is loaded and held for eight. Settling 1 is the first edge on
the new code, the edge CAL would race, and settling 8 the eighth. All 16 cases take 73 slots and
one transient of 295 ns at the fine sweep's 10 ps ceiling.

| figure | meaning |
|---|---|
| `predecessor_spread_ps` | the larger of the two targets' widths, each the largest less the smallest of its eight delays |
| `predecessor_T_after_P_settleS_ps` | delay of fine T after fine P at settling S |
| `predecessor_cpu_s`, `predecessor_ns`, `predecessor_timepoints` | cost of the transient |

A case whose slot does not hold its target code, as the bench reads it from the quiet intervals
under ld, fails the bench. The transient is left out at a crossing, as the rail runs are. ld rises
after each slot's window, so the segment strobes its latches every period, where the loop's ld
stays low after the two periods of a load.

One segment on tap0 costs less than the table's chain. With the predecessor held two periods, the
schedule cost 75 CPU s on one segment and 200 s as a chain of two segments with a third behind,
and both gave the same spread within the time step's scatter (0.22 and 0.21 ps, scratch runs of
`line.simulate` on this schedule at commit 34b757a, ss, schematic).

## Results

All runs are schematic, on the kit's corner headers and the cells of `spice/`. P1 to P7 are scratch
runs of this schedule through `line.simulate` at the ceiling given, on commits 4234ad0 to 419d708,
which build the same deck. S1 is the ss setting of `signoff sim -j 1 --corner ss signoff/kawa.toml
line` on commit a7f7661.

| run | corner, coarse | ceiling (ps) | `predecessor_spread_ps` | CPU (s) | time points |
|---|---|---|---|---|---|
| P1 | ss, 0 | 20 | 0.243 | 73.1 | 21,819 |
| P2 | ss, 0 | 10 | 0.056 | 105.6 | 33,120 |
| P3 | ss, 0 | 5 | 0.057 | 176.7 | 61,277 |
| P4 | tt, 3 | 20 | 0.134 | 79.6 | 24,158 |
| P5 | ff, 7 | 20 | 0.554 | 114.0 | 27,870 |
| P6 | ff, 7 | 10 | 0.034 | 124.6 | 36,575 |
| P7 | ff, 7 | 5 | 0.032 | 168.3 | 62,405 |
| S1 | ss, 0 | 10 | 0.056 | 93.8 | 33,120 |

At 20 ps the delays of one code fall on two levels about 0.22 ps apart (663.90 and 664.13 ps for
fine 63 in P1), in no order of predecessor or settling, and at ff one edge (fine 63 after 62,
first edge) read 0.53 ps short of the other seven. That is the time step's place against the edge,
so the bench runs at 10 ps, where the spread agrees with 5 ps. At 5 ps every case of fine 63 at ss
lies between 663.373 and 663.430 ps, and every case of fine 64 between 665.231 and 665.252 ps. The
delays fall slowly through the transient, the first case highest and the last lowest, by 0.06 ps
at ss and 0.03 ps at ff in all, and the first and eighth edge after a load differ by at most
0.031 ps. The circuit needs no settling after a load, and CAL's race of the first edge after its
load needs no change.

In S1 the whole bench took 432.2 CPU s at ss, of which the predecessor transient took 93.8 s, the
table 127.1 s, the two rail runs 39.1 and 37.5 s and the fine sweep 134.7 s, with other benches
on the machine. At 20 ps the transient would cost about 70 s.

## Low time before the edge

A segment reads longer the longer its input was low before the rising edge. The high time does
not matter. Two segments in a chain on one code were run through groups of three slots, each group
with its own high and low times (scratch runs of `line.simulate`, commit 34b757a, schematic); the
table gives the second segment's delay as the mean of the last two edges of each group, and on the
first edge after the warm slot.

| low before the edge (ns) | high (ns) | ss, (0, 15), 20 ps (ps) | ss, (0, 15), 5 ps (ps) | ff, (7, 44), 5 ps (ps) |
|---|---|---|---|---|
| 1.0 | 3.0 | | | 656.15 |
| 1.3 | 1.7 | 587.78 | 587.38 | 656.50 |
| 1.3 | 3.0 | 587.84 | 587.31 | |
| 2.0 | 2.0 | 588.79 | 588.30 | 656.88 |
| 2.5 | 2.0 | | | 657.05 |
| 2.6 | 1.7 | 589.34 | 588.81 | 657.08 |
| 2.6 | 3.0 | 589.33 | 588.84 | 657.09 |
| 3.2 | 3.2 (warm slot) | 589.79 | 589.30 | 657.27 |

From 1.3 ns to the 2.0 ns of a 250 MHz period the delay grows by 0.9 ps at ss and 0.4 ps at ff,
and by another 0.5 ps at ss to 2.6 ns, about the 2.5 ns of 200 MHz. Only the one low time before
the edge counts, and the first edge of a group reads as the last edge of the group before it.

The node voltages of the second segment at the end of a 2.0 ns and of a 3.2 ns low (ss, (0, 15),
20 ps, the same scratch deck with every inner node saved) differ most at the middle nodes of the
two selected entries. `eb0_m` sits between the entry's pfet on `y` and the pfet on `b1_5` that
passes it to `z`, and falls from 0.605 to 0.533 V. `ea0_m` sits below the nfet on `a1_1` that
passes it from `y`, and rises from 1.080 to 1.124 V. Each is charged through a pass device to a
threshold from its rail and then creeps on by subthreshold current for as long as the input stays
low, so the next edge must move more charge. Every other node, the bank's channel nodes included,
differs by 11 mV or less. The same structure sits in every entry, so other coarse codes are
expected to behave alike (not run). The entries were not changed, because in the loop every
segment sees the same low time in every period.

## The disagreement of R39

The model bench's table at ss (lock coarse 0) was run again as a scratch run of `blocks.sweep` on
`fit.lock_codes(0)` with the ss prior, commit 34b757a, schematic. It read fine 15 at coarse 0 as
589.75 ps from the third transient, whose 6.4 ns slots hold a 3.2 ns low, and a table transient of
that code alone read 587.87 ps with a 1.28 ns low. The 1.9 ps between them is the low-time effect
above, not the predecessor.

The same run shows why codes needed a second and a third transient. In the first, code (15, 0)
came after (0, 0), whose slot was 1.67 ns high and 1.27 ns low. The first segment loads (15, 0) in
that slot, so its falling edge already takes the longer code, and tap1 fell 1.85 ns after tap0. The
second segment's quiet interval, opened under ld, then ran into the next slot's ld-low window, and
it took part of the following code (0, 127) and read 752.8 ps. Fine 15 at coarse 0 came after
(1, 127), and the second segment's quiet interval was 0.889 ns, short of the 0.9 ns of a full
load, because its input fell at the shorter new code's delay. In the second transient fine 15 came
after (15, 0) and did not load either. A slot sized to both codes, its low time on the longer of
its own and the next code's bound and its high time grown by the excess of its own bound over the
next, gives the second segment a full load in both cases. In a scratch transient of the same codes
in the same order with slots sized so (commit a7f7661, ss, schematic) every code loaded, in 47.7 ns
and 31.1 CPU s, where the three transients before took 33.6, 19.2 and 14.7 s. It read (15, 0) as
1645.76 ps and fine 15 at coarse 0 as 588.77 ps after a 1.60 ns low.

The table slots held their codes at low times set by their delay bounds (1.3 to 1.6 ns for the
model's codes at ss), not at half the period of the loop that uses them, so their delays read about
0.5 to 0.9 ps a segment short of the loop's at ss and 250 MHz and 0.9 to 1.4 ps short at 200 MHz,
and a code measured again in 6.4 ns slots read about 1.0 ps long against 250 MHz (5 ps figures of
the table above).

## Table slots at the loop's low time

Every table slot is now low for half the period the table stands for: the reference period that
a model run models, and the 4 ns lock period in the line bench, its fine sweep and a code measured
again. A code too long to end its load within that time stays low until it has, and the loop at
that period never holds it. The model's runs at 250 MHz read every code within CAL's reach after
a 2.0 ns low (runs n1 to n3 of `model-fine-curve.md`, commit 3ac4c6e, schematic). Runs p7 and p8
ran the model bench at ss and 250 MHz side by side before the change (commit 73ad153) and after it
(commit f2f2919, the same bench code as 3ac4c6e), schematic. Every code within CAL's reach read
0.66 to 1.26 ps longer after it, (1, 127) 1.56 ps longer and (15, 0) 0.49 ps shorter, as the low
times above predict. The trims and trim_error_codes did not change (-8 and 8, 0).

The line bench's range table holds codes from (9, 0) and (6, 127) up, which stand for references
below 250 MHz, at the low time that their load needs (2.0 to 2.85 ns), short of half their own
period (up to 5.6 ns at (15, 127) at ss). At ss a segment reads 0.5 ps longer from 2.6 to 3.2 ns
of low time (the table above), while the overlap and the range rows read steps of 35 to 90 ps.
