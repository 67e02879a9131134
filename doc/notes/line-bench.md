# Line testbench

## Design

The line testbench (`bench/line.py`) measures the segment delay against coarse and fine code on transistors, with every measured tap loaded by the same circuits as in `kawa_top`. The reference comes from a 50 ohm source with 100 ps edges into refbuf (tap0). A second refbuf drives the launch net with its six star arms and div4, as in the top level. The segments under test form a chain from tap0, and one more segment follows the last measured tap, so every measured tap drives a real segment input mux.

| load on every tap | instance in the deck |
|---|---|
| next segment's input mux | a real `segment` |
| one channel of each detector mux | a real `bbpd`, mux A on tap0 and mux B on tap6 (tied low) as in tracking |
| combiner input | a real `combiner` channel, its outputs into `outdrv` and 200 fF |
| routing | 5 fF, the `cw_tap*` of `kawa_top` |

Codes reach the segments as the logic applies them. The code bits change 350 ps after a reference edge, inside a window in which ld is low. ld falls 200 ps before the bits change and rises 200 ps after them. At that time no segment is quiet, because the first output has not risen yet and the last input has fallen. Each segment takes the new code in its quiet interval after that edge, so the code times the next edge.

The bench does not assume this. It reads the quiet intervals (input and output high) from the tap waveforms and intersects them with the ld-high stretches. A segment is taken to hold a code only after 0.9 ns of quiet interval under ld with that code on its bus, and a shorter overlap with another code marks its code as unknown until the next full load. The first two periods last 6.4 ns, so the latches leave whatever code the operating point gave them. Every delay is a rising tap edge to the next rising tap edge at vdd/2, from the simulator's own time points with a 20 ps step ceiling.

### Delay table

The table holds D(c, 0) and D(c, 127) for every coarse code c, with D(0, 12) and D(15, 115) for the range rows. Two segments share one code bus and the second one is measured, so its input edge comes from a segment on the same code, as in the loop. One code is applied per reference period at 250 MHz. A code that does not load there, or whose two segments differ by more than 15 ps (a sign of a partial load), is measured again in a second transient with a 6.4 ns period, where a quiet interval of 0.9 ns allows segment delays up to 2.3 ns. The figures `fmin_mhz`, `fmax_mhz` and `overlap_pct` are taken at the guarded codes (guard 12) as before.

### Fine steps

The coarse code of lock at 250 MHz is the one whose guarded fine range holds T/6, nearest its middle. Where no code reaches T/6 the nearest one is swept and `lock_reached = 0` is printed. At that code three segments step through overlapping thirds of the fine range (0 to 42, 42 to 85 and 85 to 127), one code per reference period at 250 MHz, so every step is measured inside one segment and all 127 steps come from one transient of 47 periods. The predecessor of each measured segment steps with it, as the loop's segments move together. `fine_step_min_lsb` is the smallest step divided by the mean step of that code, (sum of the 127 steps) / 127.

`delay_table.csv` in the run folder holds every measured code. The table codes are the measured delays. The 128 fine codes of the lock coarse code are D(c, 0) from the table plus the measured steps, because the sweep's absolute delays carry the input edges of neighbours on other codes. `fine_end_error_ps` prints the anchored D(c, 127) less the table's, as a check of the two transients against each other.

The segments of the bench take their supply from the main rail. The line's supply low-pass (in `line.spice`) is not in the deck, so the range figures leave out its DC drop.

## Results

All figures below are schematic. The run on the redesigned segment (branch `segment` at e200fdc, merged) is `bench/line.py --header HEADER --netlist CELLS --dir DIR` at tt, with HEADER the tt header that `signoff sim signoff/kawa.toml line --corner tt` writes and CELLS the six leaf cells of the merged tree, on the bench as of commit 502842b. That revision still measured the first code of each third right after a slow period, which reads about 0.6 ps short, so the steps from fine 0, 42 and 85 came out about 0.5 LSB low (0.52 at 42 and 0.53 at 85). Commit d5da63b drops that edge and has not been rerun.

| figure | tt |
|---|---|
| `fmin_mhz` | 120.72 |
| `fmax_mhz` | 370.10 |
| `overlap_pct` | 157.0 |
| `lsb_ps` (largest mean step of a coarse code) | 1.172 |
| coarse step (ps) | 50.1 to 56.1 |
| `lock_coarse` at 250 MHz | 3 (lock near fine 58) |
| `fine_lsb_mean_ps` | 1.137 |
| `fine_step_min_lsb` | -0.48, step 123 to 124 |
| `fine_end_error_ps` | -3.16 |
| `bench_cpu_s` | 1088.6 |

The fine bank of the redesigned segment is not monotonic at tt. The steps below half an LSB at coarse 3 are 93 to 94 (0.17 ps), 110 to 111 (0.11 ps), 119 to 120 (-0.17 ps) and 123 to 124 (-0.55 ps), all in the upper third of the range, so `fine_monotonic` (0.25 LSB) fails at tt. ss, ff and the two crossings have not been run on the redesigned segment. The segment of 262ae0d (bank drivers of bits 3 to 6 resized, a larger line filter capacitor) came after these runs and has not been run here.

On the segment before the select redesign the same bench (commits da4f649 to 502842b, schematic) gave at tt fmin 103.8 MHz, fmax 266.6 MHz, overlap 78.7 % and `fine_step_min_lsb` -1.02 at step 31 to 32 (coarse 0; 7 to 8 gave 0.02 ps, 63 to 64 -0.25 ps, 95 to 96 -0.61 ps), and at ss fmin 76.7 MHz, fmax 196.7 MHz and overlap 73.1 %, where no coarse code reached T/6 and the fine sweep did not load (see below).

## Agreement with the loop's line

The loop's line was compared with the bench by holding every code of `kawa_top` on ideal sources for ten periods at 250 MHz (scratch decks of `kawa_top` on the segment of 2026-12-20 before the select redesign, schematic, 20 ps step ceiling). The loads then were those of the loop except tap6, which carried a smaller mux copy and a 1.0/0.5 inverter.

| corner | code | previous line bench (ps) | kawa_top segments 1 to 6 (ps) | mean (ps) |
|---|---|---|---|---|
| tt | (1, 60) | 725.9 | 726.0, 727.2, 726.9, 727.3, 727.4, 722.5 | 726.2 |
| ff | (4, 41) | 668.5 | 663.7, 669.3, 668.7, 670.9, 670.6, 665.5 | 668.1 |

Segments 2 to 5 agree with the previous bench within 1.5 ps at tt (1.3 LSB) and 2.4 ps at ff (2.6 LSB of 0.92 ps). Segment 6 was 4 to 5 ps fast because of its light termination, which the segment's own tap6 load and the combiner channel now added to `kawa_top` replace. A segment without a next segment on its output is 9 ps fast at tt (segment 3 of a scratch three-segment deck, 718.5 ps against 727.5 ps), which is why the bench always carries a real next segment. No comparison has been run on the redesigned segment.

## The 51 ps gap at ff

The first loop run at ff started 40.1 ps short of a period from a preset two codes (about 11 ps) long, so the loop's line was about 51 ps shorter than the line bench predicted. On the transistors of the same day the gap does not come from the line or its loads:

| ff, schematic, segment before the select redesign | line at (4, 41) (ps) |
|---|---|
| previous line bench, 6 x D(4, 41) | 4011.1 |
| `kawa_top`, codes from ideal sources from the start | 4008.7 |
| `kawa_top`, codes switched from the reset code (0, 12) to (4, 41) through 1 kohm at 10 ns | 4006.7, from the first period after the switch |

The ideal 2 fF detector loads and the small combiner inverter of the previous bench therefore account for at most 0.7 ps a segment at ff, against the 8.5 ps a segment of the gap, and the change from the reset code loads within one period. The rest of the gap lies in the loop run itself (the code drive of the logic, the time at which the presets are loaded or the window in which `bench/loop.py` takes its initial error), none of which these decks contain. The loop bench has to print its initial error again on the present circuit to close R15.

## Load time of the code latches

On the segment before the select redesign a code change was lost or mixed when the quiet interval under ld was shorter than about 0.75 ns at tt (coarse change after a segment delay of 1.25 to 1.4 ns at 250 MHz: segment 1 read 1066 ps for (12, 0) against 1297 ps measured in a 6.4 ns period) and 0.72 ns at ss (a segment at coarse 0 with fine codes from 85 stopped loading). A segment whose latches leave the operating point on a long code can then never load at 250 MHz. The bench's 0.9 ns threshold and slow first periods follow from this. The redesigned segment has not been checked for it.

## CPU time

The tt run above took 1,089 CPU seconds, about 18 minutes against the 4-minute aim: roughly 6 minutes for the table at 250 MHz, 3 minutes for the long codes at 6.4 ns and 9 minutes for the fine sweep (193 ns of four segments with their loads). The deck costs about 2.7 CPU seconds per simulated ns. The 20 ps step ceiling cannot be relaxed: the same line with a 100 ps ceiling gave segment delays scattered by 10 ps from period to period, and `trtol=1` with a 200 ps ceiling took more time points than the 20 ps ceiling and scattered by 0.7 ps, while the 20 ps ceiling repeats to 0.01 ps. Five CI settings of this bench come to about 90 CPU minutes, which the CI budget cannot carry, so the bench needs a cheaper form (fewer table codes at 6.4 ns, or the table and the sweep in one transient) before it is run in CI at every setting.
