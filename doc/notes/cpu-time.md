# CPU time of CI

CI (`.ci/run`) runs `make test`, which is the unit tests beside `signoff run signoff/kawa.toml`.
The signoff run makes every bench at every setting of its rows and then reruns the rows that each
`[[fault]]` names in a patched copy of the project. `.ci/run` prints its wall time, its CPU total
(user and system time of every finished child process) and each bench's `bench_cpu_s` and
`bench_wall_s`. The budget is 200 core-minutes, and the benches below must take 130 (7,800 s) or
less so that the trim bench fits beside them. Running benches side by side shortens the wall time
only, so the CPU is set by each bench's form: the simulated time of its decks, the CPU that a
simulated ns costs in each deck, and the number of runs.

CPU seconds depend on the load of the machine. The ff loop bench of 34b757a took 2,486 CPU s here
beside two to six other ngspice processes and 3,170 s in the CI rehearsal of 7911b62 with eight
jobs at once, so figures measured here are multiplied by 1.28 where a CI total is estimated.

## Cost of every bench

| bench and deck | runs in CI | simulated a run (ns) | CPU a simulated ns (s) | CPU a run (s) | source |
|---|---|---|---|---|---|
| loop: detector race (`bench/pdrace.py`, 21 races of 5.8 ns) | 3 | 122 | 0.6 to 0.7 | 68 to 85 | L1, L3 |
| loop: div4 | 3 | 161 | 0.03 | 4 to 6 | L1 |
| loop: line table of the model fit, two transients (the first at coarse 4) | 3 | 121 to 163 | 1.0 to 1.1 | 131 to 160 | L1, L3 |
| loop: rail run, 6 periods (10 before) | 3 | 25 (41) | 6.2 to 7.1 with the operating point (5.4) | 156 to 178 (220) | L1 to L3 |
| loop: model's settling run | 3 | 3,200 | digital | 3 to 5 | L1 |
| loop: transistor deck, step, ten held cycles and two ripple periods | 3 | 286 to 346 | 2.3 to 3.9 | 795 to 1,127 | L2, TT3, SS3 |
| loop: ripple deck of its own (before) | 3 | 194 | 4.1 | 800 | L1 |
| line: table transient | 5 | about 160 | about 1.0 | 150 to 200 | `line-bench.md` (0ea61fd) |
| line: rail runs at fmax and fmin (not at the crossings) | 3 | 53 and 68 | about 1.0 | 115 to 150 | `line-bench.md` |
| line: fine sweep, 10 ps ceiling | 5 | 115 | 1.5 to 1.7 | 173 to 196 | `line-bench.md` |
| line: predecessor transient, 10 ps (not at the crossings) | 3 | | | 94 at ss | `predecessor.md` (S1) |
| line: power-up transient | 5 | | | not yet measured | |
| model: race (6 races), div4, one or two table transients, model deck | 9 | table 62 to 82 | table 0.7 to 1.2 | 67 to 178 | `model-fine-curve.md` (p1 to p6, r5) |
| model fault: the same on the patched segment | 9 | two tables, 70 and 32 | 1.0 | 130 at ff, 250 MHz; 149 at tt | F1, `model-fine-curve.md` |
| logic bench and its fault | 1 | | | 96 in CI | CI 7911b62 |
| unit tests | 1 | | | about 256 in CI | CI 7911b62, the rest of its total |
| trim bench, a seed (estimate) | 23 | race or fitted die, then about 28 of spur deck | 0.7 and 2 to 7 | 130 to 310 | below |

Runs: L1 is `signoff sim -j 1 signoff/kawa.toml loop --corner ff` at 34b757a. L2 is the same at
af87a1b, which holds the one-deck form, the six-period rail run and the reset input of f9ee6d4
(and a detector race and fit from the corner's prior, since taken out, below). L3 is the same at
c9d4f07 (the branch merged with main 73ad153), which stopped in the model's settling run (below).
T2 and S2 are L2 at tt and ss, TT3 and SS3 L3 at tt and ss. F1 is `signoff sim -j 1
signoff/kawa.toml model --corner ff --at fref_mhz=250` in a copy of af87a1b with
`tests/faults/segment_fine_bit.patch` applied. All are schematic, beside two to six other ngspice
processes on the machine.

| bench | CI 7911b62 (CPU s) | expected with the cuts (CPU s) |
|---|---|---|
| loop, tt / ss / ff | 2,384 / 1,716 / 3,170 (7,270) | 1,525 / 1,358 / 1,998 (4,881) |
| line, five settings | 2,892 | 3,250 with the predecessor transient, the power-up transient not counted |
| model, nine runs | 1,416 | 1,416 |
| model fault, nine runs | 1,282 | 1,282 |
| logic and its fault | 96 | 96 |
| unit tests | 256 | 256 |
| all | 13,212 (220 core-minutes) | 11,184 (186 core-minutes) |

The expected loop figures are TT3 and SS3, and at ff L3's tables with L2's deck, multiplied by
1.28. With the cuts of this note CI stays about 56 core-minutes over 130, before the trim bench
and the power-up transient.

### Trim bench and extracted combiner (estimates)

A trim bench seed needs its die's trims and then the trimmed line into the combiner and driver.
The trims come either from one race deck on that die's netlist (21 races, 68 to 85 s at ff
in L1 and L3) or from a model fitted to that die (6 races and one table transient, 67 to 115 s in
the model runs at 250 MHz). The spur part needs the rail started at its level, two periods
to settle and two windows of two periods (line 12 ps long, then 12 ps short) with one period
between them, about 28 ns. As the whole core with the codes held and no logic, like the rail run
(6 to 7 CPU s a simulated ns with its operating point), that is 170 to 200 s; with the line,
refbuf, combiner and driver alone it is estimated at 60 to 90 s. A seed then costs 130 to 310 s
here, and the 23 runs (ten seeds at tt and ss, three nominal corners) 3,800 to 9,100 s in CI's
load (64 to 152 core-minutes), against the 70 core-minutes that 130 leaves. Only the cheaper end
fits: a fitted die or a race deck of the model's 6 races, and a spur deck without the detector
and divider. Each further window period costs 10 to 30 s a seed.

No layout exists yet, so the extracted combiner was not run. An extraction of capacitance only
adds capacitors to the combiner's nets and no transistors, and the combiner holds 64 of the loop
deck's transistors (about 4 %), so it is estimated at a few per cent more CPU in each deck that
holds a combiner (loop, rail run, detector race, line decks and the trim bench), about 5 % of the
total or 6 to 9 core-minutes.

## Cuts in the loop bench

The transistor step deck and the supply ripple are now one deck. The ripple source is parked at
t = 1 s and started with `alter` one period after the ten held cycles, and the deck stops two
ripple periods later, so the ripple costs 80 ns of the step deck instead of a second deck of
194 ns with its own operating point (about 60 s at ff). The rail run of the model fit runs six periods
instead of ten and extrapolates from periods 1, 3 and 5: on the ff rail of L1 that gives 15.592
mV of drop against 15.595 mV from ten periods (`tests/cases/rail_means_ff.txt`), 0.01 ps of line.

| part at ff | L1, before | L2, after |
|---|---|---|
| detector race | 21 races, 68 s | 14 races, 61 s (prior's brackets, since taken out) |
| line table of the fit | two transients, 120.6 ns, 131 s | one transient and a re-measurement, 70.0 ns, 79 s (prior's slots, since taken out) |
| rail run | 41 ns, 219.6 s | 25 ns, 156.2 s |
| tables in all | 423.8 s | 300.9 s |
| step deck | 309.8 ns, 47,391 time points, 1,256.7 s (4.06 s a ns) | step, held cycles and ripple: 285.9 ns, 43,952 time points, 1,126.5 s (3.94 s a ns), the ripple span 28 % of the written points |
| ripple deck | 194.0 ns, 29,569 time points, 800.3 s (4.13 s a ns) | none |
| bench CPU, wall (s) | 2,485.9, 1,689.6 | 1,432.5, 1,434.8 |

| figure at ff | L1 | L2 |
|---|---|---|
| lock code, fine LSB (ps), rail drop (mV) | (7, 44), 0.936, 15.60 | (7, 40), 0.935, 15.44 |
| pd_trim, trip after trim (ps) | 17, +0.10 | 17, +1.16 |
| preset error in the model, initial error on transistors (ps) | 35.89, 48.73 | 36.65, 26.98 |
| settling, model and transistors (ns); decisions | 151.5, 212.5; 14 | 135.6, 109.0; 7 |
| locked | 1 | 1 |
| static error (ps) | 1.20 | 0.90 |
| duty (%) | 48.91 | 49.04 |
| supply jitter (ps pp) | 18.37 | 19.62 |
| power (mW) | 3.70 | 3.71 |
| model_error_pct | 28.69 | 24.34 |

The supply jitter moved by +1.25 ps and the duty by 0.13 points when the ripple moved from a deck on
the model's lock codes to the loop's own lock point after its held cycles. The other moves at ff
are not from the one-deck form. The reset input of f9ee6d4 moved the fitted lock code to (7, 41)
and the model's preset to 40.36 ps (a run of f9ee6d4's own tables, `bench/loop.py --timing-ns 1`),
and at ss to (0, 57) and 62.89 ps, against (0, 58) and 51.4 ps in r11.

Two further cuts were tried in L2, T2 and S2 and taken out again. The detector race centred its
first two searches on the corner's prior (`model/prior.py`) in brackets of +/-3.1 ps, and the fit
passed the corner to `model/blocks.py`, so that the first table transient sat at the prior's lock
coarse code with slots sized to 1.2 times the prior's delays. Together they took 123 s off the ff
tables, but the race's trip at the chosen code moved by 1.06 ps at ff and the trim code moved from
16 to 15 at tt, because a trip of the 20 ps race moves by about 1 ps with the place of its
bisection points. The fitted line at ss came out about 1 ps a segment longer than f9ee6d4's own
tables gave it (59.88 ps of preset error at (0, 62) against 62.89 ps at (0, 63), where one fine
code is 9.1 ps of line), the slot dependence listed as `table-low-time` in `signoff/pending`,
and that opened the gap between model and transistors there.

| figure (L2 form, T2 and S2) | tt | ss | ff |
|---|---|---|---|
| tables, deck, bench CPU (s) | 161.6, 798.3, 965.8 | 121.4, 594.5, 719.2 | 300.9, 1,126.5, 1,432.5 |
| deck simulated (ns), CPU a ns (s) | 346.0, 2.31 | 298.3, 1.99 | 285.9, 3.94 |
| static error (ps), duty (%), supply jitter (ps pp), power (mW) | 2.83, 49.07, 18.25, 3.24 | 6.38, 49.45, 17.19, 2.82 | 0.90, 49.04, 19.62, 3.71 |
| initial gap, transistors less model (ps) | +3.67 | -21.96 | -9.67 |
| model_error_pct | 16.67 | 30.37 | 24.34 |

The branch's present form (the one-deck transistor run and the six-period rail run, with the
race and fit of main) was run as L3, TT3 and SS3 on main 73ad153, which measures the model's carry
codes (`model-fine-curve.md`), and the reset input of f9ee6d4:

| figure | TT3 | SS3 | L3 (ff) |
|---|---|---|---|
| tables CPU (s) | 283.9 | 259.8 | 429.0 |
| deck: simulated (ns), CPU (s), CPU a ns (s) | 334.0, 903.8, 2.71 | 346.3, 795.1, 2.30 | not run |
| bench CPU (s) | 1,191.6 | 1,060.9 | stopped after the tables |
| lock code, model's preset error (ps), pd_trim | (3, 47), 39.54, 16 | (0, 58), 51.75, 16 | (7, 43), 37.45, 17 |
| crossing (ns), decisions to the trip | 206.0, 10 | 218.3, 10 | |
| static error (ps), duty (%), supply jitter (ps pp), power (mW) | 1.14, 49.28, 16.74, 3.24 | 6.36, 49.44, 17.12, 2.82 | |
| initial gap, transistors less model (ps) | +6.69 | +7.79 | |
| model_error_pct | 13.53 | 11.42 | |
| locked | 1 | 1 | |

Every figure at tt and ss is met, against CI 7911b62's 17.3 and 9.5 % of model error and 19.42
ps of supply jitter at both. L3 stopped in the model's settling run: the model's line came to rest
dithering between +0.79 and +1.75 ps and never reached the race's trip at pd_trim 17, +0.10 ps.
The model's detector trips on the line through its raced trips at codes 0 and 16, which puts code
17 at about +1.27 ps, 1.2 ps from the race's own trip there. Main alone (its tables and settling
run with its own cells, `bench/loop.py --timing-ns 1` at 73ad153) fitted (7, 40), where its model
did reach the trip, so the stop appears where f9ee6d4 and 73ad153 meet, and any loop whose model
rests on the far side of a detector trip that is not on that line stops the same way.

## Model fault

The fault reruns the model bench at the nine settings of `cold_lock`, 1,282 CPU s in CI 7911b62
(109 to 187 s a run). F1 caught it at ff and 250 MHz (cold_lock 0, every trim more than 2 codes
from the offsets) in 129.8 CPU s: race 18.8 s, div4 3.8 s, two table transients 69.6 and 30.5 s
(the patched line ends the search one coarse code from the prior's guess) and the model 6.9 s.
Signoff reruns every setting of the row that a fault names, and every model row of the limits file
(`cold_lock`, `cal_trim_error`) has the same nine settings, so no honest form of this fault is
cheaper here. The patch also makes the fine steps at 31 to 32, 63 to 64 and 95 to 96 negative
(bit 4 then weighs more than bit 5), so the one setting of `fine_monotonic_cold` (line bench at ss, 1.71 V,
-40 C, about 340 s) would catch it, but that is a row of the line and not of the model, and it
was not run.

## What remains over the budget

The loop's step deck is near its floor: three core clocks of start-up (48 ns), 8 to 14
decisions of step response, twelve reference periods held and the two ripple periods, 286 to 346
ns at 2.3 to 3.9 CPU s a ns here. The held cycles could run under the first ripple period (40 ns
a corner), but the static error would then be measured under a ripple that its row does not name,
so that was not done. What else would cut CI, none of it made here:

| candidate | saving in CI (estimate) | what it costs |
|---|---|---|
| loop: no rail run; the fit on the prior's rail and the bench failing when the loop deck's held rail lies more than 0.25 mV from it | 60 to 180 s a corner, about 7 core-minutes | a stale prior fails CI until it is renewed |
| loop: the fit's table transient at the prior's lock coarse code with slots sized to the prior, as in the model bench | 50 to 130 s a corner | moved the fitted line by about 1 ps a segment at ss (S2) until the slot dependence of `table-low-time` is settled |
| model and model fault: one operating point a trim code in the race instead of one a race | about a third of a race, 100 to 300 s in all | `bench/pdrace.py` and `model/race.py` |
| line: rail runs started at a level (the loop's `.ic`) instead of the operating point | about 80 s a setting at three settings | `bench/line.py` |
| line: fine sweep at a 14 ps ceiling | about 19 % of the sweep, 35 s a setting | single steps move by up to 0.08 ps |

Together these are about 20 core-minutes, so CI would still stand near 160 core-minutes before
the trim bench.

## The whole transistor loop

The loop bench runs the whole core as transistors (1,277 kit devices in the first loop) with the
logic through d_cosim and 90 output bridges, from preset codes until the lock flag rises. It then
runs 33 reference cycles for the static window and two 25 MHz ripple periods, and stops. The line
table, the detector race, the model fit and the model's step response run first at the same corner.
The aim is 25 CPU minutes a corner on a machine 1.7 times slower than this one, so about 14.5 CPU
minutes (870 s) here for the whole bench. The whole transistor run does not fit that aim at any
corner with the deck options that keep its edges accurate (see below).

## Schedule

| phase | length |
|---|---|
| reset, held for 5 RC of the line's supply filter | 63 ns |
| presets into the line through ld | about 30 ns |
| settling from a preset 6 fine codes long in every segment (36 pointer steps) | 9 decisions at the gear of 4 |
| lock count (4 sign changes in the last 8 decisions) | 4 to 8 decisions |
| static window, after the lock flag | 33 reference cycles (132 ns) |
| supply ripple, 10 mV pp at 25 MHz | 2 periods (80 ns) |

A decision takes one core cycle (16 ns at 250 MHz). The control block stops the transient at the
lock flag with `stop when`, starts the ripple 33 cycles later with `alter` and resumes, so no spare
time is simulated before the window. The bench's limit is simulated time. The transient halts at the
latest lock, 368 ns after reset release (three core clocks of start-up, 10 decisions to settle, 8
for the lock count and 2 spare), even if the flag has not risen, so no run is longer than 644 ns. A
loop that locks after the halt is reported with its lock time and `locked = 0`. The line's supply
filter (about 31 ohm and 400 pF at ss) started at the full supply, so the logic was held in reset
for 5 RC (62 ns) up to run r5, and the rail is now preset instead (below). Run r2 below was made
before the filter was merged and released reset at 2 ns. The signoff entry keeps a 120-minute outer
guard only, because a whole run took 70 CPU minutes at tt on this machine.

The line table needs 6 codes in 3 decks: coarse 0 and 15 at mid fine to interpolate the coarse
code, both fine ends of that code (and of a neighbour if the target falls in the guard), then the
lock estimate and the preset code for one secant step and the preset's own delay. With the old
table of all 16 coarse codes, table and race took about 200 s at tt. With the new one they took
147 s of CPU in run r1 and 136 s in r2. The detector race is unchanged (45 races), because the model fit uses its
trips at trim codes 0 and 16.

## Deck options

ngspice lowers trtol from 7 to 1 when XSPICE devices are present. Restoring 7 (`set xtrtol=7`)
with a 50 ps ceiling cut the timepoints by three, but it moved the line delay by about 35 ps. KLU
replaced the default sparse solver and was kept. All runs below are at tt, schematic, from the
same presets (coarse 0, fine 55, pd_trim 11), on a machine shared with five to seven other ngspice
processes, so CPU seconds can vary by about 20 %.

| run | solver | trtol | ceiling | simulated (ns) | timepoints | CPU (s) |
|---|---|---|---|---|---|---|
| start-up | sparse | 1 | 20 ps | 10 | 1,019 | 89 |
| start-up | KLU | 1 | 20 ps | 10 | 1,051 | 56 |
| start-up | KLU | 1 | 20 ps | 20 | 2,184 | 124 |
| start-up | KLU | 7 | 50 ps | 20 | 737 | 47 |
| ripple from 20 ns, vld tied high | KLU | 7 | 50 ps | 100 | | 206 |
| same | KLU | 7 | 100 ps | 100 | | 234 |
| ripple from 20 ns, ld from the logic | KLU | 7 | 50 ps | 100 | 3,702 | 224 |
| same | KLU | 1 | 20 ps | 100 | 11,325 | 743 |

The last two runs are the same deck and differ only in trtol and ceiling. The logic made the same
decisions in both, but the loose run's line was 32 ps longer on average (40 ps at most), its
output edges moved by up to 44 ps and its output duty by up to 2.6 points. Only the supply power
agreed (3.025 and 3.023 mW). The loose options were therefore dropped. The bench runs with trtol
1 and a 20 ps ceiling, which agreed with a 5 ps ceiling to 0.15 ps of line error in the first
loop, and with KLU. KLU and the sparse solver gave tap0 edges within 0.64 ps in the first 10 ns,
where they started from different operating points of the divider and latches. No tighter run of
KLU alone was made.

## Whole runs

| run | options | simulated (ns) | timepoints | deck CPU (s) | bench CPU (s) |
|---|---|---|---|---|---|
| r1, tt, `bench/loop.py`, vld tied high | KLU, trtol 7, 50 ps | 572 | 20,908 | 1,119 | 1,266 |
| r2, tt, `signoff sim signoff/kawa.toml loop --corner tt` | KLU, trtol 1, 20 ps | 582 | 65,952 | 3,955 | 4,175 |

Run r2 halted at the latest lock because its lock flag stayed low (`loop-corners.md`), so it ran
the longest schedule. It cost 6.8 s per simulated ns, and the bench took 70 CPU minutes, of which
136 s were the line table and race and 1.4 s the model's step response. Run r1 used the loose
options and is kept only for its CPU figures. Its line started 80 ps long against the 40 ps that
the line table gave for the preset, and 35 ps of that gap was the integration error found above.

After the merge of the redesigned segment with its supply filter, the line bench with real tap
loads and the resized detector (branch commit 74e5d8b), only a check run was made:
`bench/loop.py --timing-ns 5` at tt, schematic. It found coarse 3, fine 55 (preset 61, preset
error 41.65 ps, LSB 1.167 ps) and pd_trim 12, and ran 5 ns of the deck through the operating point
with the filter (521 timepoints, 43 s). The line table and race took 408 s of CPU there, because
every sweep of the new line bench is a three-segment deck with the real tap loads. No whole run
was made on this state.

## Decision

With accurate options the deck costs about 7 CPU seconds per simulated ns here, so even a run that
locks on time (about 480 ns) needs close to 55 CPU minutes at tt before the tables and the model,
against 14.5. No change of schedule closes that: the static window and the ripple are
212 ns by themselves. The bench therefore runs the specification's two-run form at every corner
(`loop-corners.md`): the model settles and locks from the presets, and the transistor deck keeps
only what the two-run form and the model comparison need from transistors, namely the step
response to the first crossing, ten held reference cycles and the two ripple periods.

| phase of the transistor deck | length |
|---|---|
| reset, with the line's filtered rail preset to its settled voltage | 2 ns |
| start-up and presets through ld | 3 core clocks (48 ns) |
| step response from a preset 6 fine codes long (36 pointer steps) | 9 decisions at the gear of 4 (144 ns) |
| held cycles after the crossing | 11 reference cycles (44 ns) |
| supply ripple, 10 mV pp at 25 MHz | 2 periods (80 ns) |

That is about 320 ns, or about 40 CPU minutes at tt here, against 70 for the whole run. It does not
meet 14.5 minutes. Up to run r5 the logic was held in reset for 5 RC of the line's supply filter (63
ns), because the rail started at the full supply. The deck now starts the rail at the voltage of the
rail run with an `.ic` on its capacitor node, which is the only node of the filter with a long time
constant, and releases reset at 2 ns (`loop-corners.md`). That saves 61 ns of the deck, about 450
CPU seconds at tt (7.4 s a ns in the CI rehearsal below) and 870 at ff (14.2 s a ns in the reset
phase, below). A ceiling of 40 ps in place of 20 ps gave the same number of time points on a 40 ns
piece of the deck (4,881 against 4,742, `bench/loop.py` deck at tt from coarse 3, fine 55,
schematic), so the step is set by the edges and the tolerance, not by the ceiling.

The line bench, the model bench and the loop's own block benches were made cheaper in the same
step: one line transient for every table code, a detector race by `alter` with a predicted trim
code, and a line fit from eight codes (`line-bench.md`, `model-cpu.md`). The line bench's fine
sweep now runs at a 10 ps ceiling, because at 20 ps one code read up to 2 ps apart from period to
period (`fine-bank.md`), which costs about 600 s of its 850 to 920 s a setting. The sweep on tap0
(commit c07dd30) costs about the same, 620 to 660 s of 850 to 960 s (`line-bench.md`).

Run r6 (`loop-corners.md`, commit 60bd332, schematic) ran the bench with the preset rail and up
to two rail runs at tt and ff. Both corners ran at the same time on this machine.

| corner | deck: simulated (ns), time points, CPU (s) | CPU a ns (s) | rest of the bench (s) | second rail run (s) | bench CPU (s) |
|---|---|---|---|---|---|
| tt (r5) | 338.0, 40,194, 2,765 | 8.2 | 421 | none | 3,186 |
| tt (r6) | 274.0, 32,661, 1,957 | 7.1 | 590 | 139 | 2,547 |
| ff (r5) | 251.0, 40,884, 4,501 | 17.9 | 530 | none | 5,031 |
| ff (r6) | 193.8, 30,681, 2,880 | 14.9 | 724 | 166 | 3,604 |

The rest of the bench is its CPU less the deck's: the line tables, the detector race, the rail
runs, the fits and the model. The deck was 64 ns shorter at tt and 57 ns at ff, mostly the reset
that the rail preset removed, and cost 808 s less at tt and 1,621 s less at ff. The second rail run
and the second fit added about 170 s at tt and 190 s at ff to the rest of the bench (the
difference of those figures, which also carry the load of the shared machine), so the bench saved
639 s at tt and 1,427 s at ff. At ff the crossing came at the arming time in both runs, so the
deck is as short as the schedule allows there. Neither corner meets the 870 s aimed at, and the
second rail run costs about a fifth of what the preset saves at tt.

The CI rehearsal on a clean clone of commit d9520cd (`.ci/run`, eight cores) took 5,439 s of wall
time and 17,584 CPU seconds (293 core-minutes). The loop benches took 2,872 (tt), 1,952 (ss) and
4,662 (ff) CPU seconds, the five line settings 744 to 845 s each, the nine model runs 164 to 285 s
each and the two faults 547 s of wall time.

## Cost of the ff deck

In the CI rehearsal of commit d9520cd, with the loop bench and circuits of run r5, the ff deck cost
16.6 CPU seconds a simulated ns against 7.4 at tt (loop CPU over simulated time), and ngspice
reported 8.8 Newton iterations a time point at ff against 5.2 at tt and 4.1 at ss. Short pieces of
the loop deck were profiled with `rusage all` to find where the difference lies. Every piece is the
rehearsal's deck of that corner (schematic, trtol 1, 20 ps ceiling, KLU, `rshunt=1e12`) on this
machine shared with other ngspice processes, with the changes named in the table. Analysis time is
the transient's CPU time as ngspice gives it.

| piece | corner | simulated (ns) | time points | rejected | iterations | iterations a point | analysis time (s) |
|---|---|---|---|---|---|---|---|
| reset held, on the reset codes | ff | 20 | 2,843 | 779 | 20,702 | 7.3 | 283 |
| rail preset to the held level of r5, release at 2 ns, presets from 4 ns | ff | 20 | 2,893 | 782 | 24,688 | 8.5 | 332 |
| same with `itl4=40` | ff | 20 | 2,893 | 782 | 24,688 | 8.5 | 351 |
| same with `.temp 25`, for diagnosis only | ff | 20 | 2,505 | 637 | 9,785 | 3.9 | 114 |
| rail preset to the held level of r5, release at 2 ns, presets from 16 ns | tt | 30 | 3,508 | 894 | 14,546 | 4.1 | 196 |

On the preset codes, ff takes 1.2 times the accepted points a ns of tt and twice the iterations a
point, and each iteration costs the same (13.4 ms), with three quarters of it in device loads. About
a quarter of the time points are rejected at both corners, by the truncation error test or at XSPICE
events and none by Newton failures, because raising the Newton limit `itl4` from 10 to 40 gave the
same points, iterations and line errors to the last digit. The extra points are spread over the
whole reference cycle (57 to 64 points in each half ns of the first 2.5 ns of the cycle at ff,
against 41 to 52 at tt) and the median step is 8.7 ps at ff against 11.0 ps at tt, so no single
edge, source or XSPICE event causes them. Only 5 % of the steps at ff reach the 20 ps ceiling,
against 15 % at tt. The rshunt option adds 1 pS to each node and was left alone. The cause is the
temperature. The same ff piece at 25 C took 3.9 iterations a point and 5.7 s a ns, less than the 6.5
s of tt, so the ff models at -40 C need twice the Newton iterations and 13 % more accepted points
than at 25 C under the same tolerances. No option change was kept, because the tolerances that would
cut it moved the line by 35 ps. Note that the reset phase at ff cost 1.4 times the points a ns of
the later phases in the rehearsal, which the preset rail removes.

## The ff deck with every deck at trtol 1

With the line decks at trtol 1 the fit puts the ff preset where the transistor line starts, so the
ff transistor run has a whole step to settle (`line-ff-gap.md`). Branch `split` ran the supply
ripple in a deck of its own beside the step deck, so the step deck stops after its held cycles,
and fitted the line first on the rail that a prior expects (`loop-corners.md`, runs r9 and r10).
At tt that bench took 3,870 CPU s and 2,320 s of wall time (run r10). At ff the ripple deck alone
took 4,047 CPU s for 194 ns (20.9 s a ns, 11.0 Newton iterations a point against 4.8 at tt, with
four to six ngspice processes on the machine), and the step decks of r9 and r10 had not finished
after 98 and 112 minutes, when signoff stopped the benches at their 120-minute limit. The ff step
with its held cycles is 230 to 338 ns, so the bench needs 90 minutes or more before CI's own load,
against CI's 120 minutes for everything, and the branch is not merged. The iterations a point of the ff deck also rise from 5.6 over its first 20 ns to 11.0
over the ripple deck; the devices that need them were not traced.

Where the ff deck spends its time was measured once on the ripple deck of r9 (commit b7b1e8d,
lock codes (7, 42), pd_trim 16, rail preset 1.8752 V), run to 120 ns with a halt every 10 ns and
ngspice's transient time and time points at each halt (scratch deck, same machine load):

| interval (ns) | time points | transient CPU (s) | CPU a ns (s) |
|---|---|---|---|
| 0 to 10 | 1,260 | 61 | 6.1 |
| 10 to 20 | 3,769 | 1,247 | 124.7 |
| 20 to 50 | 4,921 | 1,055 | 35.2 |
| 50 to 120 | 11,212 | 1,000 | 14.3 |

A twelfth of the 120 ns took over a third of the CPU. The interval lies 8 to 18 ns after reset
release, on the first core clocks, with the line on codes near lock; what the circuit does there
and which devices need the time were not traced. The first 20 ns
of the step deck of the CI rehearsal of 4fed913 (presets 6 codes long, at ff) took 185 s, so the
cost is not the same on every deck at that time.

## Loop deck with the sampled-ld segment

With the segment that samples ld at the rise of its output (`segment-strobe.md`), the closed
transistor deck at the default abstol of 1 pA became several times slower. In the CI rehearsal of
d64850e the three loop decks had each run over 80 CPU minutes without finishing, against 2,256 s
for the whole tt bench in CI 07cd664. Scratch pieces of the tt deck of that rehearsal (the same
deck, presets and rail, schematic, one ngspice each on the same machine) gave:

| deck | stop | time points | Newton iterations | transient CPU (s) |
|---|---|---|---|---|
| segment of 2c7f03f, default abstol | 30 ns | 3,498 | 15,391 | 92.8 |
| present segment, default abstol | 30 ns | not finished after about 4.5 CPU minutes, stopped | | |
| present segment, default abstol | 160 ns | not finished after 40 CPU minutes, stopped | | |
| present segment, abstol 1e-10 | first crossing, 142.0 ns | 16,689 | 107,598 | 663.6 |
| present segment, abstol 1e-10, whole deck | 266.0 ns (crossing, held cycles, ripple) | 31,203 | | 1,407.3 |

The whole tt deck at abstol 1e-10, read with the loop bench's own `figures`, held lock with 30
output edges in the ten held cycles, 4 corrections of the right sign and none of the wrong one,
a static error of 1.44 ps (largest held 2.81 ps), duty 49.1 %, supply jitter 18.7 ps pp and
3.25 mW, from an initial error of 24.4 ps against the model's 45.6 ps preset (the trtol gap of the
line decks). The same deck at the default abstol had not finished in the rehearsal, so the edges of
the two were not compared.

The time went into the storage nodes of the code latches and the ld latch, which the closing strobe
lifted up to 0.27 V over vdd, where nothing held them (`latch-overshoot.md`). With full feedback
gates in the latches (commit 0122d39) a 10 ns piece of the same deck at the default abstol took
25.9 CPU s, against 377.2 s before and 25.3 s for the NAND strobe. The loop deck keeps abstol 1e-10;
the line, race, rail and model decks keep the defaults, so the decks that are compared still differ
in their tolerances (listed with the trtol gap under deck-tolerances).

## Loop benches on the latch fix

`signoff sim -j 1 signoff/kawa.toml loop --corner C` at commit a6931a5 (full feedback gates, latches
started on their bus code, loop deck at abstol 1e-10), schematic, the three corners side by side on
one machine:

| corner | tables (CPU s) | transistor decks (CPU s) | bench (CPU s) | locked | static error (ps) | model_agreement (%) |
|---|---|---|---|---|---|---|
| tt | 455.1 | 973.8 | 1,429.5 | 1 | 1.52 | 48.9 |
| ss | 442.3 | 918.7 | 1,361.7 | 1 | 6.59 | 8.0 |
| ff | 774.3 | 883.6 | 1,658.7 | 0 | 2.34 (held 0) | 132.5 |

Against CI 07cd664 (2,256, 1,878 and 3,168 CPU s) every corner is cheaper. At ff the transistor line
started 15.1 ps short against the preset's 38.8 ps long (the trtol gap of the line decks), so the
loop was not held there; that row stays pending.

## One option set for every compared deck

The line bench's decks, the kawa_top line, the detector races and the decks that the model fit
runs through them now take their options and step ceiling from `tools/kit.py`
(`kit.DECK_OPTIONS`, `.options method=trap rshunt=1e12 klu abstol=1e-10 trtol=1`, and
`kit.STEP_CEILING`, 20 ps). The loop deck must carry the same line. The fine sweep keeps its own 10 ps ceiling (below). The set was checked once
against the defaults on two decks, schematic, one ngspice process each on a machine shared with
four to six other ngspice processes, so CPU seconds can vary by about 20 %.

The line deck is `line.sweep` at codes (0, 0), (0, 127), (7, 0), (7, 127), (15, 0) and (15, 127),
with the cells of a611a18 and the bench code of 6b74a1e, `kit.DECK_OPTIONS` replaced for each
set (scratch runs). "trtol 1" is the default set with trtol 1 alone, so it separates the two
tolerances.

| corner | set | time points | Newton iterations | CPU (s) | largest delay change against the default (ps) | against trtol 1 (ps) |
|---|---|---|---|---|---|---|
| tt | default (trtol 7) | 2,200 | 9,323 | 38.4 | | |
| tt | trtol 1 | 3,542 | 13,689 | 40.0 | -8.19 | |
| tt | abstol 1e-10, trtol 1 | 3,543 | 13,579 | 45.7 | -7.97 | 0.34 |
| ss | default (trtol 7) | 3,627 | 14,697 | 54.9 | | |
| ss | trtol 1 | 4,992 | 19,050 | 53.9 | -3.58 | |
| ss | abstol 1e-10, trtol 1 | 4,992 | 18,901 | 68.4 | -3.58 | 0.003 |
| ff | default (trtol 7) | 2,263 | 10,536 | 29.8 | | |
| ff | trtol 1 | 4,264 | 16,947 | 49.8 | -21.13 | |
| ff | abstol 1e-10, trtol 1 | 4,261 | 16,860 | 52.9 | -21.44 | 0.31 |

abstol moves no line delay by more than 0.34 ps. trtol 1 shortens the segment by up to 8 ps at
tt, 3.6 ps at ss and 21 ps at ff (coarse 15), which is the gap to the loop deck that
`line-ff-gap.md` describes, and it costs about 1.6 times the time points.

The loop piece is the loop deck of the CI rehearsal of a611a18 at each corner
(`bench/loop.py`, presets in its `preset.hex`), copied with the files it includes and run to 20 ns
(`tran 20p 20n`, `ngspice -b loop.sp`). Its own options differ only in abstol, because the XSPICE
devices set trtol 1 in both runs. Every tap0, tap6 and out crossing of vdd/2 was paired with the
nearest crossing of the other run.

| corner | abstol | time points | Newton iterations | CPU (s) | tap0 (ps) | tap6 (ps) | out (ps) |
|---|---|---|---|---|---|---|---|
| tt | 1e-12 (default) | 2,310 | 11,100 | 156.0 | | | |
| tt | 1e-10 | 2,306 | 9,688 | 115.3 | 0.02 | 0.35 | 0.68 |
| ss | 1e-12 (default) | 1,918 | 7,608 | 70.5 | | | |
| ss | 1e-10 | 1,903 | 7,339 | 72.2 | 0.12 | 0.09 | 0.64 |
| ff | 1e-12 (default) | 2,795 | 13,153 | 124.8 | | | |
| ff | 1e-10 | 2,797 | 11,717 | 108.7 | 0.22 | 4.40 | 2.30 |
| ff | 1e-11 | 2,803 | 12,146 | 118.2 | | | |
| ff | 1e-13 | 2,863 | 20,673 | 291.8 | | | |

At tt the output latch came out of the operating point in the other state at abstol 1e-10, so
that run has one more out edge (at 1.53 ns) and its next edge lies 1.53 ps from the default's. The
out column leaves out that start-up. At tt and ss every other edge agrees within 0.7 ps.

At ff every edge agrees within 0.02 ps up to the first code load (about 12 ns), and the taps
after the first segment differ by several ps from then on. This is not a bias of abstol 1e-10
alone. Against the run at abstol 1e-13, the default run's tap2 to tap6 edges after the load are
off by up to 3.2 ps and those of abstol 1e-10 by up to 7.5 ps, in both directions from one edge to
the next, and at abstol 1e-11 by up to 5.0 ps. The ff check therefore fails its 1 ps bound at every abstol tried. In the ff table
deck's transient the inner nodes of the select stacks whose devices are both off (for example
eb2_2, eb3_2 and st_2) spend 50 to 70 % of the time between 0.2 and 0.8 of vdd, held only by
leakage (`node-drive.md`), and they are the suspected cause. It was not traced further.

The fine sweep was run at 10 ps and at 20 ps with the shared options (scratch runs of
`line.simulate` on `line.fine_schedule` at coarse 3, tt, cells of 63c1979, schematic). Its 127
steps differ by 0.088 ps rms and 0.21 ps at most (at step 48 to 49), so a single step moves by
less than 0.2 LSB, and the 20 ps run took 10,671 time points and 359 CPU s against 13,280 and
415 s.

| ceiling | fine_step_min_lsb | at step | fine_lsb_mean_ps |
|---|---|---|---|
| 10 ps | 0.852 | 123 | 1.154 |
| 20 ps | 0.764 | 107 | 1.156 |

The whole line bench at 20 ps (below, commit 65a15fd) read the smallest step at tt, -40 C as
0.46 LSB (step 36 to 37, 0.49 ps). The same sweep at 10 ps (scratch run as above with `.temp -40`,
cells of 63c1979, 13,811 time points, 470 CPU s) reads that step as 1.15 ps, every step between
0.96 and 1.26 ps, and `fine_step_min_lsb` 0.893 (step 67). Its steps differ from the 20 ps bench
by 0.25 ps rms and 0.66 ps at most, so at -40 C a 20 ps sweep does not resolve single steps. The
sweep therefore stays at 10 ps (commit 2dc7f61).

The detector race (`model.race.trips`, trips at trim codes 0 and 16 bisected to 0.78 ps) was run
with the cells of a611a18 under the bench code of a611a18 (default options, 10 ps) and of 4ac40c3
(shared options, 20 ps), scratch runs, schematic:

| corner | options | trip at code 0 (ps) | trip at code 16 (ps) | predicted trim | CPU (s) |
|---|---|---|---|---|---|
| tt | default, 10 ps | -37.89 | 2.19 | 15 | 86.1 |
| tt | shared, 20 ps | -37.89 | 1.41 | 15 | 53.0 |
| ss | default, 10 ps | -48.05 | -0.16 | 16 | 91.0 |
| ss | shared, 20 ps | -48.83 | -0.16 | 16 | 44.9 |
| ff | default, 10 ps | -33.98 | -0.16 | 16 | 97.9 |
| ff | shared, 20 ps | -36.33 | -0.94 | 16 | 69.9 |

Every trip moves by at most one bisection cell, except the trip at code 0 at ff, which moves by
2.35 ps (three cells), and no predicted trim changes.

The whole line bench was run before and after the change, `signoff sim signoff/kawa.toml line
--corner tt` on a611a18 and on 65a15fd (which also holds the bank and termination changes of
`node-drive.md`), schematic, the three settings side by side:

| setting | commit | codes (CPU s) | codes time points | rails (CPU s) | fine sweep (CPU s) | fine time points | bench (CPU s) |
|---|---|---|---|---|---|---|---|
| tt | a611a18 | 102.3 | 9,676 | 71.5 | 394.9 | 12,610 | 568.7 |
| tt | 65a15fd | 267.9 | 15,947 | 177.9 | 425.2 | 10,848 | 870.9 |
| tt, -40 C | a611a18 | 99.3 | 9,759 | 74.2 | 401.5 | 12,474 | 575.0 |
| tt, -40 C | 65a15fd | 288.8 | 17,484 | 199.9 | 456.9 | 11,562 | 945.5 |
| tt, 125 C, 1.71 V | a611a18 | 80.1 | 9,554 | 64.4 | 378.9 | 12,746 | 523.5 |
| tt, 125 C, 1.71 V | 65a15fd | 237.7 | 13,972 | 156.1 | 407.6 | 9,279 | 801.4 |
| tt | 1495c6e | 178.8 | 15,947 | 173.1 | 431.8 | 13,155 | 783.8 |
| tt | 0ea61fd | 160.9 | 15,947 | 126.0 | 196.4 | 13,142 | 483.4 |
| ss, -40 C | 1495c6e | 160.7 | 15,691 | 154.1 | 439.7 | 13,059 | 754.4 |
| ss, -40 C | 0ea61fd | 169.7 | 15,691 | not run | 173.2 | 13,065 | 342.9 |
| ss | 1495c6e | 162.9 | 13,523 | 114.1 | 430.6 | 12,840 | 707.5 |
| ss | 0ea61fd | 151.1 | 13,523 | 150.5 | 178.8 | 12,838 | 480.5 |

trtol 1 costs the table and rail transients about 1.6 to 1.8 times the time points, and the
bench about 1.5 times the CPU. The 20 ps fine sweep takes fewer time points than the 10 ps sweep
did, but not less CPU.

The 1495c6e and 0ea61fd rows are the runs under CPU of the bench in `line-bench.md` (schematic,
two benches at a time on the shared machine). In 0ea61fd each tap of the fine sweep ends in the
tap6 load of `line.spice` instead of a real next segment, and a crossing setting leaves out the
two rail runs, which no row judges there. No printed table or rail figure moves, and the fine steps
move by at most 0.059 LSB at tt, 0.039 LSB at ss and 0.021 LSB at ss, -40 C. With ff taken as
tt and the ff crossing as the ss crossing (not run), the five settings of CI cost about 36
core-minutes of line bench against about 63 (estimated from these runs). The table slots keep their lengths,
because slots sized to a scaled bound moved table codes by up to 1.27 ps.

## CI with every compared deck at one option set

The CI rehearsal of 7911b62 (`.ci/run` on a clean clone with an empty HOME, schematic, 8 cores)
printed 13,212 s of CPU, 220 core-minutes, in 2,720 s of wall time, against 132 core-minutes for
bcbe8c4; that of a2cab5a, with the same benches, printed 229. The loop bench now runs the ripple
in a deck of its own beside the step deck, and the model bench measures a per-code table around
the lock coarse code.

| bench | 7911b62 (CPU s) | a611a18 rehearsal (CPU s) |
|---|---|---|
| loop, tt / ss / ff | 2,384 / 1,716 / 3,170 | 1,219 / 1,101 / 1,389 |
| line, five settings | 451 to 770, 2,892 in all | 507 to 570, 2,718 in all |
| model, nine runs | 118 to 236, 1,416 in all | 44 to 58, 465 in all |
| model fault, nine runs | 109 to 187, 1,282 in all | 64 to 96, 716 in all |
| logic and its fault | 96 | 83 |

The ff loop's step and ripple decks cost 4.7 and 5.4 CPU s a simulated ns in CI, against 4.2 and
4.3 in loop run r11 with fewer benches beside them, so part of the rise is the machine's load.
The loop bench's tables took one rail run at every corner (400 to 682 s). The total stays over
the budget (listed as `ci-cpu-budget`).
