# Segment-to-segment delay mismatch and the fine guard

## Bench

`bench/segment_mismatch.py` runs the line testbench deck (three segments in a chain after refbuf, a real next segment, and the real detector, combiner and routing loads on every tap) with the kit's mismatch models, `kit.header(corner, mismatch=True)`. The seed is set with `set rndseed=N` in the run's `.spiceinit`, because the mismatch parameters are drawn while the netlist is read. Every seed is one transient with all three segments on the corner's 250 MHz lock code, so the segments are compared inside one run and no `alterparam` or `reset` redraws them. The lock code and its mean fine step come from `line.lock_codes` on nominal devices (table slots, 20 ps ceiling). The mismatch transients run at the 10 ps ceiling of the fine sweep, because at 20 ps one code reads up to 2 ps apart from period to period. A run with nominal devices gives each position's own delay, which is subtracted, so the different input edge of the first segment does not count as mismatch.

```
bench/segment_mismatch.py --corner tt --dir DIR           # one corner, writes DIR/segment_delays.csv
bench/segment_mismatch.py --combine TT.csv SS.csv FF.csv  # the guard over the corners, no simulation
```

Each seed is one die. The three deviations of a die are pooled about their own mean, which gives sigma_segment with 2 degrees of freedom a die (20 over ten seeds, so sigma is known to about 16 %). The difference of two segments has sqrt(2) sigma_segment. CAL centres the trims on the mean of the six segments of a die, so a trim must cover a segment's offset from that mean, whose sigma is sqrt(5/6) sigma_segment (0.645 of the difference's sigma). The window of a corner is the larger of 4 sigma of that offset and the 12 ps of the cold-lock case, rounded up to codes of that corner's fine step. The guard is the window plus one code for the search, 2 LSB and the gear (4), and the constant in `rtl/kawa_pkg.sv` must cover the largest guard of any corner.

## Results

Runs of `bench/segment_mismatch.py --corner C --dir build/mismatch/C` on commit d681bf0 (segment as on main), fixed seeds 1 to 10, schematic.

| figure | tt | ss | ff |
|---|---|---|---|
| lock code (coarse, fine) | 3, 57 | 0, 69 | 6, 87 |
| mean fine step (ps) | 1.205 | 1.535 | 0.987 |
| sigma of a segment (ps) | 6.54 | 6.40 | 4.95 |
| sigma of a difference, ps (LSB) | 9.24 (7.67) | 9.05 (5.89) | 6.99 (7.09) |
| sigma of the offset from the die mean, ps (LSB) | 5.97 (4.95) | 5.84 (3.80) | 4.51 (4.58) |
| 4 sigma of the offset (ps) | 23.9 | 23.4 | 18.1 |
| window, codes (ps) | 20 (24.1) | 16 (24.6) | 19 (18.7) |
| guard (codes) | 27 | 23 | 26 |
| CPU (s) | 799 | 767 | 876 |

The mismatch sets the window at every corner, and the cold-lock case (12 ps, 13 codes at ff) does not. The guard is 27, set by tt. Taking the largest sigma (tt) at the smallest step (ff) instead would give 32, but a die at ff has the spread measured at ff. The crossings were not run with mismatch. At ss, -40 C (step 1.24 ps) and at ff, 1.71 V, 125 C (about 1.13 ps) the same 24 ps would need 20 and 22 codes.

The spread is larger than in the earlier runs on the segment of e200fdc (5.73 ps for a difference at tt, 7.36 ps at ss, 20 ps ceiling). Two variants were run with the same bench and seeds (`--netlist` with the variant segment, commit d681bf0, schematic), and they show that ten seeds do not resolve a change of this size:

| segment | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|
| present | 9.24 | 9.05 | 6.99 |
| e200fdc | 6.63 | | |
| present, pull-ups of bits 3 to 6 at half the nmos width | 6.49 | 11.80 | 10.92 |

The figures are the sigma of a difference. The pull-up variant would set a guard of 37 at ff. Its single steps at coarse 4 at ff, 1.71 V, 125 C kept bit 6 (63 to 64 read 1.26 LSB against 2.54 on the present segment, 10 ps ceiling), but it is not a way to less mismatch. A guard that holds with confidence needs more seeds (the sigma of ten seeds is known to about 16 % only if the three segments of a die are independent and normal).

## Trim schemes

The candidates were run as scratch variants of the segment in table slots of the line testbench (`line.table_schedule`, `line.simulate`, 20 ps ceiling, ideal rail, commit d681bf0, schematic). Coarse 0 at ss and ss, -40 C, coarse 15 at ff, and the lock coarse code at each corner were measured at fine 0, 127 and a few guarded codes. At ss, -40 C the largest coarse steps lie at the high-section boundaries (coarse 3 to 4 and 11 to 12, 90 ps against 65 to 75 ps elsewhere). The lock code stays in the guarded range only if R >= s + 2m at every boundary. The coarse_overlap rows read the bare overlap (R - s) / s, which does not depend on the guard. Every guard m below comes from the measured spread above, divided by the candidate's own step at each corner.

| scheme | m | D(0, m) at ss (ps) | D(0, m) at ss, -40 C (ps) | fmax at ss / ss, -40 C (MHz) | R - s - 2m at ss, -40 C (ps) | overlap at ss, -40 C (%) | D(15, top - m) at ff (ps) | tracking step at tt / ss / ff (ps) |
|---|---|---|---|---|---|---|---|---|
| (a) present bank, centred trims | 27 | 599.9 | 618.8 | 277.8 / 269.3 | -0.1 | 73.8 | 1050.7 | 1.20 / 1.54 / 0.99 |
| (a) with shorter high-section inverters | 27 | 599.9 | 618.8 | 277.8 / 269.3 | 8.3 | 91.7 | 1032 | 1.20 / 1.54 / 0.99 |
| (b) unit 0.63 um (step x 1.46) | 21 | 636.9 | 654.2 | 261.7 / 254.8 | 56.5 | 143.6 | 1129.4 | 1.76 / 2.25 / 1.43 |
| (b) unit 0.48 um (step x 1.15) | 25 | 610.4 | 628.6 | 273.0 / 265.1 | 14.4 | 90.1 | 1074.1 | 1.38 / 1.76 / 1.12 |
| (c) eighth bit, 128 units | 29 | 685 | 703 | 243.3 / 236.9 | 141.9 | 243.3 | 1216 | 1.13 / 1.47 / 0.94 |
| (d) 6-bit trim bank at code 32 | 7 | 663.2 | 678.3 | 251.3 / 245.7 | 41.8 | 67.3 | 1125.1 | 1.16 / 1.44 / 0.95 |
| (d) 5-bit trim bank at code 16 | 7 | 616.3 | 636.1 | 270.4 / 262.0 | 39.0 | 58.6 | 1098.0 | 1.18 / 1.49 / 0.97 |

fmax is 1 / (6 D(0, m)). The line will also carry the filter's drop. With the segments on a rail 18 mV low, D(0, 27) of (a) read 611.2 ps at ss and 635.6 ps at ss, -40 C, so the line is 3.667 and 3.814 ns (272.7 and 262.2 MHz). For (b) and (d), D(0, 0) already grows at ss, -40 C by 29 ps for the 0.63 um unit and by 86 ps for the 6-bit trim bank at its middle code with its latches, which uses up most of the guard they save. The 5-bit trim bank covers only +/-16 codes against the 21 that its step needs. Both (c) figures at m = 29 are extrapolated one code from m = 28. In (c) top is 255, and in the others it is 127. The row with shorter inverters takes D(0, m) from (a), because its D(0, 0) is the same to 0.01 ps, and D(15, 100) at ff is interpolated between fine 0 and 127. The table of (a) at ss, -40 C gives an overlap of 73.8 % where the CI line bench of 07cd664 gave 65.8 %, because the extra codes move every table slot on the 20 ps grid.

Single fine steps at coarse 6 at ff (10 ps ceiling) stayed positive at the carries into bits 2, 5 and 6 for (a) (0.70, 1.85 and 2.97 ps) and for the 0.63 um unit, whose bit 2 driver was scaled with its unit (1.95, 3.59 and 2.79 ps). The cost of the schemes outside (a) and (b) goes beyond the delay:

| scheme | devices a segment | ports a segment | logic |
|---|---|---|---|
| (c) eighth bit | one latch (7 devices) and 128 units, strobe on 12 latches instead of 11 | f7 | 8-bit fine codes, pointer and registers |
| (d) 6-bit trim bank | six latches (42 devices) and 63 units, strobe on 17 latches instead of 11 | t0 to t5 | a trim register a segment, CAL writes it, guard 2 + gear + 1 = 7 |

No inverter pair can be cut to pay for (b), (c) or (d). At coarse 0 the path holds only the input mux, one entry of each select level, the bank driver and the output pair.

## Choice

Centred trims on the present bank, GUARD = 27 (TRIM_LIMIT 21), with the long inverters of the high sections shortened (kb1_3 from 0.25 to 0.20 um, kb2_3 and kb3_3 from 0.34 to 0.28 um). It is the only scheme with both a positive R - s - 2m at ss, -40 C and the shortest D(0, m), and it keeps the tracking step, the ports and the logic. The shorter inverters leave coarse 0 unchanged (D(0, 0) at ss, -40 C is 583.76 ps either way) and bring the largest coarse step at ss, -40 C from 90.4 to 81.5 ps. Over every boundary, with m = 27 (scratch tables of all 32 codes, 20 ps ceiling, commit d681bf0, schematic):

| setting | smallest step (ps) | largest step (ps) | overlap (%) | R - s - 2m (ps) |
|---|---|---|---|---|
| tt | 49.0 / 42.8 | 57.4 / 56.3 | 166.0 / 171.7 | 30.4 / 31.4 |
| ss | 68.3 / 65.5 | 84.3 / 76.7 | 126.8 / 154.3 | 25.6 / 35.4 |
| ff | 37.6 / 33.7 | 47.9 / 48.2 | 157.0 / 172.1 | 22.9 / 27.2 |
| ss, 1.71 V, -40 C | 65.2 / 60.0 | 90.4 / 81.5 | 73.8 / 91.7 | -0.1 / 8.3 |
| ff, 1.71 V, 125 C | 32.4 / 28.9 | 56.1 / 57.4 | 169.4 / 159.9 | 30.7 / 28.4 |

Each cell gives the present segment first and the shortened one second. The margin of 8.3 ps at ss, -40 C is about the error of a 20 ps table step, and the guard of 27 rests on ten seeds. With the filter's drop, D(0, 27) at ss, -40 C exceeds the 3.80 ns target of the range plan by 14 ps, while ref_range_high (4.0 ns) holds.

### Line bench on the chosen segment

The line bench was run on the segment with the shortened inverters and the sampled ld strobe (`segment-strobe.md`), with GUARD = 27: `signoff sim signoff/kawa.toml line --corner C` for C = tt, ss and ff at commit 7b35d5e, schematic, bench/line.py as on main (a4e9bff). Each command also started the crossings of the limits file at its own corner. The tt crossings and the ss and ff settings that repeat the plain corner (ss at 125 C and 1.71 V, ff at -40 C) were stopped, so those rows read not measured. R - s - 2m is taken at every boundary of `delay_table.csv` as R(c) - s(c) - 27 (LSB(c) + LSB(c + 1)), with R(c) = D(c, 127) - D(c, 0), s(c) = D(c + 1, 0) - D(c, 0) and LSB(c) = R(c) / 127.

| setting | `fmin_mhz` | `fmax_mhz` | `overlap_pct` | `fine_step_min_lsb` (step) | `lsb_ps` | `step_min_ps` / `step_ps` | smallest R - s - 2m (ps, boundary) | lock coarse |
|---|---|---|---|---|---|---|---|---|
| tt | 124.34 | 356.46 | 172.1 | 0.810 (123) | 1.215 | 43.4 / 56.1 | 31.4 (10 to 11) | 3 |
| ss | 92.89 | 277.45 | 155.7 | 0.739 (3) | 1.547 | 65.9 / 76.5 | 35.3 (2 to 3) | 0 |
| ss, 1.71 V, -40 C | 94.29 | 268.81 | 92.9 | 0.895 (120) | 1.262 | 65.4 / 80.6 | 8.1 (3 to 4) | 0 |
| ff | 161.13 | 456.96 | 172.6 | 0.830 (99) | 1.001 | 30.8 / 45.4 | 27.3 (10 to 11) | 7 |
| ff, 1.71 V, 125 C | 133.45 | 378.00 | 163.9 | 0.713 (3) | 1.194 | 28.4 / 56.4 | 30.3 (14 to 15) | 4 |

Every row of the limits file measured in these runs is met: ref_range_low (at most 200 MHz), ref_range_high (at least 250 MHz), coarse_overlap, coarse_overlap_cold and coarse_overlap_hot_low (at least 50 %), and fine_monotonic, fine_monotonic_cold and fine_monotonic_hot_low (at least 0.25 LSB). The smallest R - s - 2m is 8.1 ps, at ss, 1.71 V, -40 C between coarse 3 and 4, within 0.2 ps of the scratch table above. D(0, 27) reads 466.6 ps at tt, 599.7 ps at ss and 619.1 ps at ss, -40 C. Every code latch loaded at both crossings, since every table code passed the bench's neighbour check and the fine sweep ran all 127 steps. `fine_end_error_ps` was -0.39, -4.69, -0.09, -1.55 and -3.99 ps in the order of the table. The segments of the bench sit on the main rail, so these range figures leave out the filter's drop.
