# Nodes outside the rails

Every node of the segment and of the top level should be driven both ways or tied, so that rshunt
only gives it a DC path and never sets its level. A node held one way only drifts past a rail at
ff and -40 C and costs Newton iterations there. Two such groups were found and fixed, and the
nodes that still leave the rails are listed at the end.

The figures below come from scratch runs at ff (1.89 V, -40 C) and tt of two decks with every node
saved, schematic: the line bench's table deck (`line.deck` on `line.table_schedule` of codes (0, 0),
(0, 127), (15, 0), (15, 127) and (7, 0)) and the kawa_top line (`line.top_deck` at code (7, 0), four
reference periods). Each node's excursion is its largest rise over vdd or fall below ground after
the first 0.5 ns. The runs before the fixes used the files of a611a18; the runs after them used
those of 63c1979.

## Tap6 termination

tap6 ends in one combiner channel, so it carries the same load as the other taps. Its two outputs
had a pull-up (`dm_out`) or a pull-down (`dm_outb`) only, and rshunt held them in between. At ff
`dm_out` reached 2.13 V and `dm_outb` -0.26 V, and at tt they sat at 2.03 V and -0.21 V.

The outputs now carry the combiner latch's keepers (two weak inverters, l = 0.5 um), so each is
driven both ways. With the keepers alone the pull-up's gate still kicked `dm_out` to 2.01 V,
because a lone dummy node carries far less than the real latch node. Tied-off devices now add the
drain load of the latch node's other five drivers. At ff `dm_out` then stays below 1.98 V (90 mV
over the rail) and `dm_outb` above -61 mV. tap6's load is unchanged, because the keepers and
tied-off devices hang on the channel's outputs only.

The operating point starts the keepers at their balance point (0.73 V at ff), and the first tap6
edge sets them. The real latch starts the same way.

## Fine bank channel nodes

At fine code 0 each channel node (fb0 to fb6) is held high by its latch's forward pfet, and every
rise of `fn` couples into it through the units' overlap capacitance. The pfet was minimum in every
bit, so bits with many units per pfet followed `fn`:

| node | units | pfet (um) | rise over vdd, a611a18 (mV) | pfet (um) | rise over vdd, 63c1979 (mV) |
|---|---|---|---|---|---|
| fb2 | 4 | 0.42 | 80 | 0.42 | 75 |
| fb3 | 8 | 0.42 | 144 | 0.84 | 76 |
| fb4 | 16 | 0.42 | 234 | 1.68 | 74 |
| fb5 | 32 | 0.42 | 340 | 3.36 | 72 |
| fb6 | 64 | 0.42 | 445 | 6.72 | 70 |

The figures are from the ff table deck (first segment). In the kawa_top line at ff fb6 also fell
0.5 V below the line's rail on each fall of `fn`, and now stays within 0.1 V of it. The pfets of
bits 3 to 6 are now 0.1 um a unit. A node held firmly adds its whole overlap capacitance to the
off-state load of `fn`, so the fine range and LSB were measured again on the line bench
(`line-bench.md` and the table below).

| cells | options, fine sweep ceiling | fmin (MHz) | fmax (MHz) | fine LSB (ps) | fine_step_min_lsb | step 63 to 64 (ps) |
|---|---|---|---|---|---|---|
| a611a18 | defaults, 10 ps | 122.86 | 349.09 | 1.2003 | 0.803 (step 123) | 3.05 |
| a611a18 | shared, 20 ps | 123.56 | 349.61 | 1.2021 | 0.703 (step 70) | 3.34 |
| 63c1979 | shared, 20 ps | 123.50 | 345.75 | 1.1478 | 0.781 (step 123) | 1.21 |

The rows are `signoff sim signoff/kawa.toml line --corner tt` at tt, schematic: on a611a18, on a
copy of a611a18 with `bench/line.py` and `tools/kit.py` of 4ac40c3, and on 65a15fd. Every range and
monotonicity row stays met at all three settings of the bench. The held channel nodes cost 3.9 MHz
of fmax (1.1 %) and 4.5 % of the fine LSB at tt, because the off-state load of `fn` grew. They
also remove the long carry steps. The steps at the carries into bits 5 and 6 (31 to 32 and 63 to
64) read 2.2 and 3.1 ps before, because the weakly held bits carried less than their binary
weight of off-state load. The largest step is now 1.47 ps (step 7 to 8). At -40 C the bank change
gave 1.0775 ps against 1.1166 ps, and at 125 C, 1.71 V, 1.2652 ps against 1.317 ps.

## Nodes still outside the rails

The scan found no other node held one way only. These still leave the rails by more than 100 mV
at ff:

| nodes | block | excursion at ff (mV) | cause |
|---|---|---|---|
| ea0_1, ea0_2, ea2_2, eb0_1, eb0_2, eb2_1, eb2_2, eb2_m, eb1_m, st_1 | segment | 200 to 330 | inner node of a series stack whose devices are both off, kicked through the gate overlaps |
| b1_3, b2_3, b3_3, b1_0, b2_0, b3_0 | segment | 150 to 250 | output of a long inverter kicked through its own Miller capacitance by a fast input |
| s1n1, s1a, s1b, s2a, s2b, s2n1, on1 | div4 | 180 to 220 | inner stack nodes, as above |
| lqm, lbm, x1 | bbpd | 170 to 190 | inner stack nodes, as above |

Each of these is driven both ways while its stack conducts, and none is held by rshunt alone.
They were not changed.
