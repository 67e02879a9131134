# Combiner and output driver: duty, edges and power

These figures come from the schematic netlists `spice/combiner.spice` and `spice/outdrv.spice`, simulated by `bench/combiner.py` with ngspice 45, for example `.venv/bin/python bench/combiner.py --corner ss`. The tt and crossing rows of the first table were run at commit f6c9bb5 and the ss and ff rows at commit 6ef2ae8, which differs only in a check that the start code reaches T/6 and in a printed label.

The testbench drives t0 to t5 from real segments on the code whose delay is nearest T/6, each tap loaded as in `kawa_top` by the next segment, both detector channels and 5 fF of routing (`combiner-taps.md`). Each tap duty (45, 50 and 55 %) is its own deck, with the reference period set to six segment delays, so the taps lie exactly 60 degrees apart at about 250 MHz (750 MHz out). The output driver works into 200 fF. Duty is taken at the 200 fF load at half supply over nine output cycles after two settling reference periods, and the table gives the worst cycle of the three tap duties. Edges are 20 to 80 % and the worst of nine. The pulse width is the low time of `pn` at half supply, the longest of the six channels. Power is the mean supply power over three reference periods at 50 % tap duty. The tap load is the charge into t0 over one rising tap edge divided by the supply.

| corner | supply, temperature | code | reference, MHz | duty, % | rise, ps | fall, ps | pulse, ps | combiner, mW | outdrv, mW | tap load, fF | CPU, s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 V, 25 C | 4/21 | 249.80 | 49.57 | 40.8 | 40.5 | 100.8 | 0.24 | 1.08 | 1.99 | 1065 |
| ss | 1.71 V, 125 C | 1/21 | 250.12 | 50.12 | 48.8 | 52.3 | 125.0 | 0.22 | 0.99 | 1.99 | 823 |
| ff | 1.89 V, -40 C | 7/57 | 249.98 | 49.42 | 33.6 | 30.3 | 82.0 | 0.26 | 1.19 | 2.01 | 2137 |
| ss cold | 1.71 V, -40 C | 0/63 | 250.15 | 49.12 | 51.6 | 44.8 | 133.9 | 0.21 | 0.98 | 1.91 | 876 |
| ff hot | 1.71 V, 125 C | 4/64 | 249.52 | 49.70 | 42.8 | 45.4 | 93.5 | 0.22 | 1.01 | 2.07 | 1137 |

The limits checked by the testbench are a duty of 45 to 55 %, edges of 60 ps or less and a pulse of 70 to 150 ps. Every row passes. Every rising tap edge lay within 0.5 ps of tap0 + k T/6 (0.40 ps at most, at ss). CPU covers every ngspice run of the bench, the calibration passes included, with two benches running side by side on a shared machine. The stand-in bench took 10 to 12 s.

tap0 carries the selected channel of detector mux A, so its rising edge is slower than the others (75.4 ps against 72.1 to 72.2 ps, 20 to 80 %, at ss cold). The set channel on t0 then fires a little later than the channels on t2 and t4, and the output period spreads over 1330.6 to 1334.6 ps at ss cold and 50 % tap duty (`period_min_ps`, `period_max_ps`), against 0.01 ps on the stand-in taps. The duty is taken over one whole output cycle, so this pattern moves it by less than 0.1 %.

## Stand-in taps

The rows below are the earlier figures, with each tap from a 50 ohm source with 100 ps edges through an inverter pair (0.42/0.84 then 1.26/2.52 um) into 10 fF, at exactly 4 ns. The tt, ss and ff rows were run at commit 274deb8 and the two crossing rows at commit 3d5217b, and `bench/combiner.py` of commit a611a18 reproduced every figure but CPU (10 to 12 s a corner).

| corner | duty, % | rise, ps | fall, ps | pulse, ps | combiner, mW | outdrv, mW | tap load, fF |
|---|---|---|---|---|---|---|---|
| tt | 49.6 | 40.7 | 40.4 | 100.6 | 0.24 | 1.08 | 2.0 |
| ss | 50.1 | 48.7 | 52.2 | 124.8 | 0.22 | 0.99 | 2.1 |
| ff | 49.5 | 33.6 | 30.3 | 81.9 | 0.26 | 1.18 | 2.0 |
| ss cold | 49.2 | 51.6 | 44.9 | 134.2 | 0.21 | 0.98 | 2.0 |
| ff hot | 49.7 | 42.7 | 45.3 | 93.5 | 0.23 | 1.01 | 2.1 |

## Reference duty

Only rising tap edges reach the latch, so the reference duty does not reach the output. With the segment taps the worst-cycle output duty moved by 0.01 % or less across the three tap duties at every corner, and the pulse by less than 0.1 ps. The testbench fails if the output duty moves by more than 0.5 %.

## 200 MHz

At a 200 MHz reference (`--ref-mhz 200`, 600 MHz out) the stand-in taps gave a duty of 49.7 % at tt, 50.1 % at ss and 49.6 % at ff, with the same edges and pulse widths, and power fell to 0.19 and 0.86 mW at tt (commit 274deb8). This case has not been run on the segment taps.

## Not covered

Mismatch and extracted layout have not been run. The segments run on the ideal supply, not on the line's filtered rail. The duty row of the specification is held by the transistor loop, so these figures are the block-level check only.
