# Combiner and output driver: duty, edges and power (R7 run)

These figures come from the schematic netlists `spice/combiner.spice` and `spice/outdrv.spice`, simulated by `bench/combiner.py` with ngspice 45. Each run is one ngspice session per corner, for example `.venv/bin/python bench/combiner.py --corner ss` (and `--ref-mhz 200` for the 200 MHz figures). The tt, ss and ff rows and the 200 MHz figures were run at commit 274deb8, the two crossing rows at commit 3d5217b (`crossings.md`). The combiner, driver and testbench are the same in both.

The testbench drives t0 to t5 at exactly 60 degrees of a 250 MHz reference (750 MHz out). Each tap comes from a 50 ohm source with 100 ps edges through a copy of the segment output pair (0.42/0.84 then 1.26/2.52) and carries the segment's 4 fF wire and 6 fF of other tap loads. The output driver works into 200 fF. Duty is taken at the 200 fF load at half supply over nine output cycles after two settling reference periods, and the table gives the worst cycle. Edges are 20 to 80 % and the worst of nine. The pulse width is the low time of `pn` at half supply, the same in all six channels to 0.1 ps. Power is the mean supply power over three reference periods.

| corner | supply, temperature | duty, % | rise, ps | fall, ps | pulse, ps | combiner, mW | outdrv, mW | tap load, fF |
|---|---|---|---|---|---|---|---|---|
| tt | 1.80 V, 25 C | 49.6 | 40.7 | 40.4 | 100.6 | 0.24 | 1.08 | 2.0 |
| ss | 1.71 V, 125 C | 50.1 | 48.7 | 52.2 | 124.8 | 0.22 | 0.99 | 2.1 |
| ff | 1.89 V, -40 C | 49.5 | 33.6 | 30.3 | 81.9 | 0.26 | 1.18 | 2.0 |
| ss cold | 1.71 V, -40 C | 49.2 | 51.6 | 44.9 | 134.2 | 0.21 | 0.98 | 2.0 |
| ff hot | 1.71 V, 125 C | 49.7 | 42.7 | 45.3 | 93.5 | 0.23 | 1.01 | 2.1 |

The limits checked by the testbench are a duty of 45 to 55 %, edges of 60 ps or less and a pulse of 70 to 150 ps. Every row passes, and the total at tt is 1.32 mW against the 2.1 mW budget of the two blocks.

## Reference duty

Each corner was also run with the source duty at 45 % and 55 %, which puts 45.2 % and 55.2 % on tap0 at tt. The output duty moved by 0.01 % or less at every corner, and edges and pulse width by less than 0.1 ps. Only rising tap edges reach the latch, so the reference duty does not reach the output. The testbench fails if the output duty moves by more than 0.5 % across the three tap duties.

## 200 MHz

At a 200 MHz reference (`--ref-mhz 200`, 600 MHz out) the duty is 49.7 % at tt, 50.1 % at ss and 49.6 % at ff, with the same edges and pulse widths. Power falls to 0.19 and 0.86 mW at tt.

## Not covered

Mismatch and extracted layout have not been run. The duty row of the specification is held by the transistor loop, so these figures are the block-level check only.
