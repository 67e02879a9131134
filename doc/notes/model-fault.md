# Circuit fault caught by the loop model

`tests/faults/segment_fine_bit.patch` gives bit 4 of the segment's fine bank the multiplier of
bit 6 (m=64 for m=16), the slip of a line copied from the bit above without its multiplier. The
[[fault]] entry in `signoff/kawa.toml` expects it to fail the row cold_lock.

The model sees the slip through its fit, because bit 4 is one of the codes the line bench
measures. Fine code 16 then lies about 29 ps above code 15 at tt, while the codes below 16 span
18 ps. Where the loop's lock point falls in that gap, every decision that moves a
segment across codes 15 and 16 moves the line by tens of ps, so the line never settles within
12 ps of one period. The slip also adds about 28 ps to the delay at code 0, because the larger
bank loads the chain node even when it is off.

| run | fine bit 4 | segment delay at code 0 | cold_lock at tt, 250 MHz | largest line error in the last 32 cycles |
|---|---|---|---|---|
| without the patch | 16.9 ps | 610.2 ps | 1 | 1.7 ps |
| with the patch | 46.5 ps | 638.7 ps | 0 | 25.1 ps |

The first row is the 250 MHz run of `bench/model.py --corner tt --sweep 200 250 25` at commit
5c7c729 (schematic, the kit's tt header). The second is `signoff sim signoff/kawa.toml model
--corner tt --at fref_mhz=250` in a copy of the project at commit 5036485 with the patch applied
(schematic). The fault was not run at the other corners and references. It is not caught at
every reference: with the model of commit e8ec48e it still locked at tt and 200 MHz, where the
lock point lies below code 16.

With the cheaper model bench (the line fit from an estimate and the end code, `model-cpu.md`),
`bench/model.py --corner tt --fref-mhz 250` in a copy of commit 51d93a8 with the patch applied
(schematic) still failed its cold start: the line settled at 1.006 periods, a static error of
22.2 ps, in 200 CPU seconds. The [[fault]] entry reruns the model bench at all nine settings, about
30 CPU minutes in CI.

## With the per-code model

The per-code model measures a few codes around the lock coarse code c* (`model-loop.md`). With
its fine curve taken linear between fine 0, 32, 64, 96 and 127, the patched line was measured
only at codes whose bit 4 is clear (and at 127), so the model's curve missed the 29 ps of every
code with bit 4 set, and the cold start calibrated and locked: cold_lock 1 at tt, 250 MHz
(`bench/model.py --corner tt --fref-mhz 250` in a copy of commit 9ef78a6 with the patch
applied, schematic). The fine curve is now the bit sum of the low group (fine 15) and of each
upper bit alone (16, 32, 64), with what the measured codes differ from that sum interpolated
between them, so a wrong bit weight reaches every code that has the bit. The same run on commit
7fb9627 gave cold_lock 0: cal_fail low, but the trims written by CAL (through the patched bank)
lie more than 2 codes from the trims that the model's own line needs, at every segment, in 197
CPU s. The line itself locked within 1.7 ps.

## A leaf one rounding short of a gate

In the CI rehearsal of a2cab5a the model fault's runs at ss, 225 and 250 MHz stopped with
`delay 1.000 ps is below one gate`, so signoff saw no value there and counted the fault as not
caught, although the other seven runs gave cold_lock 0. A leaf of the model deck's code tree at
the stage's smallest value was built as one gate plus its value, less the smallest value, and for
values near 0.5 ns the sum lost the last bits of the gate. The leaf now adds the gate last
(`model/deck.py` tree_stage, test in `tests/test_model_codes.py`), and in the rehearsal of 7911b62
the fault was caught at all nine settings.
