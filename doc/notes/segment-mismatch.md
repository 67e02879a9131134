# Segment-to-segment delay mismatch and the fine guard

## Bench

`bench/segment_mismatch.py` runs the line testbench deck (three segments in a chain after refbuf, a real next segment, and the real detector, combiner and routing loads on every tap) with the kit's mismatch models, `kit.header(corner, mismatch=True)`. The seed is set with `set rndseed=N` in the run's `.spiceinit`, because the mismatch parameters are drawn while the netlist is read. Every seed is one transient with all three segments on the 250 MHz lock code, so the segments are compared inside one run and no `alterparam` or `reset` redraws them. A run with nominal devices gives each position's own delay, which is subtracted, so the different input edge of the first segment does not count as mismatch.

Each segment's deviation from its nominal delay is taken about the mean of its die, which gives sigma_segment with (segments - 1) degrees of freedom per die. The difference of two segments has sqrt(2) of it. The guard follows the plan's rule, m = 4 sigma (in LSB) + 2 LSB + gear (4), rounded up, and the fine range must hold a coarse step plus 2m.

## Results

Run `bench/segment_mismatch.py --corner tt --coarse 3 --fine 59 --lsb-ps 1.16` on the redesigned segment (branch `segment` at e200fdc, merged), fixed seeds 1 to 10, schematic, 1,184 CPU seconds. Coarse 3, fine 59 is the 250 MHz lock code of the line testbench at tt.

| seed | segment 1 (ps) | segment 2 (ps) | segment 3 (ps) |
|---|---|---|---|
| nominal | 668.33 | 670.29 | 666.73 |
| 1 | 669.52 | 676.45 | 671.41 |
| 2 | 664.57 | 679.60 | 669.44 |
| 3 | 678.45 | 681.01 | 672.21 |
| 4 | 671.04 | 670.54 | 669.16 |
| 5 | 663.25 | 660.77 | 661.53 |
| 6 | 662.34 | 667.25 | 665.63 |
| 7 | 674.24 | 669.34 | 676.67 |
| 8 | 665.66 | 675.29 | 666.59 |
| 9 | 672.46 | 670.74 | 658.51 |
| 10 | 669.23 | 669.26 | 662.45 |

The sigma of a segment-to-segment difference is 5.73 ps at tt. In the mean fine step of coarse 3 that the line testbench measured (1.137 ps) it is 5.04 LSB, which gives m = 4 x 5.04 + 2 + 4 = 26.2, so 27 codes (26 with the 1.16 ps step given to the script). The plan's first estimate was 12. The fine range still holds a coarse step plus 2m at tt: the coarse step is 44 to 49 codes (50.1 to 56.1 ps), and 49 + 54 = 103 codes is within 127. A trim beyond m - 2 - gear = 21 codes would set cal_fail.

Run `bench/segment_mismatch.py --corner ss --coarse 0 --fine 70 --lsb-ps 1.53` used the netlist of the CI run of commit d9520cd (its segment is the one on main), fixed seeds 1 to 10, schematic, 569 CPU seconds. Coarse 0, fine 70 is the 250 MHz lock code of that run's line bench at ss, and 1.53 ps its mean fine step there.

| seed | segment 1 (ps) | segment 2 (ps) | segment 3 (ps) |
|---|---|---|---|
| nominal | 669.96 | 669.34 | 669.48 |
| 1 | 661.10 | 658.52 | 665.43 |
| 2 | 674.85 | 663.05 | 666.22 |
| 3 | 673.49 | 683.65 | 669.36 |
| 4 | 666.82 | 669.42 | 674.36 |
| 5 | 675.11 | 669.00 | 672.18 |
| 6 | 670.37 | 676.77 | 666.01 |
| 7 | 672.74 | 667.38 | 666.92 |
| 8 | 673.18 | 669.05 | 682.14 |
| 9 | 672.14 | 670.97 | 667.48 |
| 10 | 666.86 | 656.43 | 671.34 |

The sigma of a segment-to-segment difference is 7.36 ps at ss, or 4.81 LSB, which gives m = 26. In LSB the two corners agree within 5 %, because the fine step grows with the segment's delay. Ten seeds give sigma to about 20 %.

## Guard against overlap

A guard of 27 codes leaves 73 guarded fine codes. At ss, -40 C the coarse step is the largest share of the fine range, and the overlap there would fall from 65.8 % to about 20 % against the 50 % that coarse_overlap_cold needs, so the guard stays at 12 and the sizing is listed as unmet. Two ways out remain, and neither has been simulated: a fine step about twice as long (the same sigma in picoseconds is then about 2.5 LSB, m about 17, and the fine range covers twice the coarse step, at the cost of a larger fixed load on the shortest path and a 2 ps tracking step), or larger devices in the segment's delay path (sigma falls with the square root of their area, so m = 12 would need about five times the area and the power that goes with it). The segment of 262ae0d (bank drivers of bits 3 to 6 resized, a larger line filter capacitor) came after these runs and has not been run here.
