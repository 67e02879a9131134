# Latch nodes over the rail and the cost of the loop deck

## Failure

With the sampled-ld strobe (`segment-strobe.md`, commit 7b35d5e) the closed transistor loop deck
became many times slower at the default abstol of 1 pA. In the CI rehearsal of d64850e none of the
three loop benches finished inside its 120 minutes, and CI was stopped at its own limit. At abstol
1e-10 the tt deck ran (1,407 CPU s for 266 ns), but the ff deck took about 40 CPU minutes to its
first crossing and then stopped with `Too many iterations without convergence`, and the ss deck had
not reached its crossing after 43 minutes (`cpu-time.md`).

## Search

Scratch pieces of the tt loop deck of the d64850e rehearsal (the same presets, rail and logic,
default abstol, trtol 1, schematic, one ngspice each), with only the segment's strobe changed. The
30 ns pieces:

| segment | Newton iterations | time points | transient CPU (s) |
|---|---|---|---|
| 2c7f03f: NAND of ld, x and out, former inverter lengths | 15,391 | 3,498 | 92.8 |
| B: NAND of ld, x and out, present lengths | 16,536 | 3,505 | 104.2 |
| G: B with the present x and out inverters hung on as loads | 17,959 | 3,504 | 82.8 |
| H: NAND of ld, x, and out through two inverters | 14,959 | 3,428 | 98.8 |
| I: NAND of ld, x through two inverters, and out | 104,939 | 5,053 | 645.7 |
| present (1847b35): ld latch, NOR of lb, xb and ob | 204,945 | 7,372 | 1,222.4 |

Three more variants, each stopped unfinished after 6 to 10 CPU minutes: the present strobe with
the ld latch taken out (lb the inverse of ld), with ld buffered before the latch, and with a full
feedback gate in the ld latch alone. Every slow variant strobes from x through an inverter; the
fast ones take x directly.

The 10 ns pieces were then rerun with every node saved:

| segment | Newton iterations | time points | transient CPU (s) |
|---|---|---|---|
| G | 4,640 | 1,102 | 25.3 |
| present | 76,179 | 2,590 | 377.2 |
| present, with full feedback gates in the eleven code latches and the ld latch | 8,771 | 1,086 | 25.9 |

## Cause

In the present segment the storage node of every code latch that held a 1 (`fs0`, `fs1`, `fs3`
and the like, at the codes of the run) sat more than 80 mV above vdd for 15 to 34 % of the 10 ns,
up to 0.23 V over it, and the ld latch's `ls` for 16 to 27 %, up to 0.27 V. No such node did in G.
A latch held its 1 through an nfet feedback switch, a threshold below vdd. When the strobe closes,
`stbb` rises under the pfet pass device and the feedback switch, and their gate overlap lifts the
node. The NAND strobe raised `stbb` first, while the nfet pass device was still on and held the node
at its input; the NOR strobe drops `stb` first, so nothing holds the node as it is lifted, and an
nfet cannot pull a node above its own source. The node then floats over vdd, discharged only
through a pfet's drain junction and rshunt: a current that settles to 1 pA slowly, in every cycle
and every segment. Why the NAND of variant I, which raises `stbb` first too, is slow was not traced.

## Fix

Each feedback switch is now a transmission gate: a minimum pfet gated by `stb` beside the nfet gated
by `stbb` in the eleven code latches, and a pfet gated by `ob` beside the nfet gated by `oc` in the
ld latch (commit 0122d39, spice/segment.spice). Every stored level is then driven both ways
and sits on a rail, and no latch node is over the rail in the 10 ns piece. The feedback is still open
while the latch is transparent (R11). It adds 12 minimum pfets a segment and eleven gates on `stb`.

## Runs

The scratch decks above were run from build/bis and are not committed. Benches on the segment of
commit 0122d39, schematic, one ngspice each:

| run | figures | CPU (s) | before (7b35d5e segment) |
|---|---|---|---|
| `signoff sim -j 1 signoff/kawa.toml line --corner tt` | fmin 122.9 MHz, fmax 349.1 MHz, overlap 172.0 %, fine_monotonic 0.80 LSB | 499.7 | 772.0 (CI rehearsal of d64850e) |
| `signoff sim -j 2 signoff/kawa.toml line --corner ss` (ss, and ss at -40 C) | fmin 91.7 and 92.9 MHz, fmax 271.6 and 262.8 MHz, overlap 154.3 and 91.9 %, fine_monotonic 0.72 and 0.90 LSB | 529.5 and 549.0 | 743.0 and 766.4 |
| `bench/codeload.py --coarse 0 --frequency 250e6`, tt | mixed_core 0, ld shift -0.22 to -0.04 LSB, LSB 1.230 and 1.244 ps | 332.1 | 628.2 |
| the same, ss 1.71 V -40 C | mixed_core 0, ld shift -0.07 to +0.05 LSB, LSB 1.293 and 1.307 ps | 297.9 | 619.3 |
| `bench/codeload.py --mode strobe --coarse 0`, ss 1.71 V -40 C | mixed_close 12, mixed_ld 2 (the coarse change with its first bit 60 and 200 ps after ld falls), LSB 1.263 ps | 159.7 | mixed_close 12, mixed_ld 1, 272 and 276 |
| `tools/line_tables.py --corners tt,ss,ff` | every tabulated delay within 0.52 ps of the tables of 7b35d5e | 1,226.0 | |

The `--corner ss` line run also ran the ff crossing's setting on the ss process (1.71 V, 125 C),
which is the ss corner itself. The loop decks on this segment are in `latch-startup.md` and
`cpu-time.md`.
