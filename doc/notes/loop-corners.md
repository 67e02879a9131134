# Transistor loop at the corners

The whole transistor loop costs about 70 CPU minutes a corner (`cpu-time.md`), so the loop bench
(`bench/loop.py`) runs the specification's two-run form at every corner. Both runs start from the
same preset codes with a phase error and are fitted or measured at the same corner in the same
bench.

1. The settling run is the loop model (`model/`), fitted to the line and detector benches that the
   bench runs first. It starts in TRACK from the presets and runs 200 core cycles. It counts as
   locked when the lock flag rises, never falls, no loss of lock is flagged and the last 32 line
   delays after lock lie within 12 ps of T.
2. The transistor run is the whole core as transistors with the logic through d_cosim, from the
   same presets, with the line's filtered rail started at its settled voltage and div4 and the
   detector latch in one start-up state (`startup.md`). Reset is released at 2 ns, as in the
   model, and the presets load on the first core clock after it. A crossing probe in the deck (q
   asking for a longer line, armed four core cycles after reset release, when the presets have
   raced) halts the deck, which then holds ten reference cycles from the next reference edge
   and one period more.
3. The same deck then runs two 25 MHz ripple periods of 10 mV pp on the supply, started by an
   `alter` of the parked ripple source one period after the held cycles, with the loop tracking
   on its own lock point. Up to commit 34b757a the ripple ran in a second deck from the lock codes
   (`cpu-time.md`).

`locked` is 1 when the model locked and the transistor run crossed before its latest settle
(three core clocks and 24 decisions after release), gave exactly 30 output rising edges in the
ten held cycles, and moved its codes against the sign of the line error at every decision taken
while that error exceeded 12 ps, with at least three such decisions. The line error of the held
cycles is judged by `static_error` (|mean| over the ten cycles), and `held_error_max_ps` and
`held_within_limit` report its largest value. Duty is the worse of the held cycles' and the
ripple span's worst output cycle, power the mean over the held cycles, and supply jitter the TIE
of the output over the ripple. The bench fails when the supply in the ripple span departs from
the 10 mV pp sine started at its time by more than a tenth of its swing. `model_error_pct` compares the settling times of the two runs,
each from its first decision (the third core clock after reset release) to the first time the
line error reaches the detector's trip after trim (the race's `trip_after_ps`), because a
bang-bang loop comes to rest on its trip, which can lie on one side of zero. Runs up to r10 timed
settling to the first zero crossing, and runs up to r6 from reset release.

The first fit is made on the rail that a prior per corner expects at lock, and kept when the
rail run at the fitted lock code lands within 0.25 mV of it; otherwise the line is refitted on
the rail run's voltage (at most two rail runs).

## Line on its filtered rail

The segments run behind the line's supply low-pass in the loop, and the line bench runs them on the
main rail. Before the model is fitted, the bench therefore runs the core with every segment held
on the code that a first fit (main rail) gives for T/6, for ten reference periods with no logic
(`rail_deck`). The settled voltage of the filtered rail is extrapolated from three period means
three periods apart, because the filter's RC (about 11 ns) does not settle within the run. The
line is then measured again with its segments on a rail at that voltage (`line.sweep` with
`segment_supply`), and the model and the presets come from that fit. On the rail run of the tt
check, the period means were 1798.8 mV in the first period and 1786.9 mV in the tenth, and
spacings of 2, 3 and 4 periods gave the same settled voltage within 4 uV (1786.3 mV).

The fit on the lower rail can move the lock code, and the line's current depends on the code (at
tt in run r5 the rail run at (4, 14) dropped 2.5 mV less than the loop locked at (3, 49)). Where
the refitted lock code differs from the rail run's code, the bench therefore runs the rail again
at the refitted code and fits the line once more. It makes at most two rail runs. The model and
the presets come from the last fit, and the rail preset from the last rail run.

The transistor run starts the filter's capacitor node (`xcore.xline.vline`) at the last rail run's
voltage with an `.ic` and no `uic`, so the operating point holds it there. The filter's resistor has
no node of its own, so that node is the only one with a long time constant. The rail does not stay
at the preset until the presets load, because the line draws no switching current before the first
reference edge and less on the reset codes than on the lock codes. On a 30 ns piece of the tt deck
of the CI rehearsal of d9520cd (r5 presets, rail preset to r5's held level of 1783.83 mV, schematic)
the rail had risen by 2.3 mV at the release, reached 1787.8 mV by the preset load at 16 ns and was
2.0 mV above the preset at 29 ns, falling with a time constant of about 15 ns. At ff the first core
clock came at 3.5 ns (the divider starts in another state at tt), so the presets load sooner. The
bench reports the rail at release (`rail_release_mv`) and in the cycle of the initial line error
(`rail_initial_mv`), each against the rail's mean over the held cycles, and the run fails when the
second lies more than 1 mV away, which moves the line by about 4 ps.

## Results

Run r6 is `signoff sim signoff/kawa.toml loop --corner tt` and `... --corner ff` at commit
60bd332 (the ff run in a copy of that commit, both at the same time), schematic, trtol 1, 20 ps
ceiling, KLU, with the rail preset, reset released at 2 ns and up to two rail runs. The ss corner
was not run.

| figure | tt (r6) | ff (r6) |
|---|---|---|
| first rail run: code, drop (mV) | (4, 14), 13.67 | (7, 40), 14.80 |
| second rail run: code, drop (mV) | (3, 49), 16.33 | (7, 34), 14.51 |
| rail drop in the held cycles of the loop (mV) | 16.16 | 14.59 |
| rail against the held cycles, at release and in the initial error's cycle (mV) | 2.18, 0.46 | 2.35, 0.53 |
| lock code (coarse, fine), preset fine | 3, 48, 54 | 7, 34, 40 |
| fine LSB (ps) | 1.269 | 0.917 |
| pd_trim, trip after trim (ps, race) | 12, 0.53 | 12, -0.25 |
| model: locked, lock after release (ns), static error (ps) | 1, 353.4, 0.17 | 1, 385.4, 0.06 |
| preset error, model (ps) | 48.5 | 28.6 |
| presets loaded in the transistor run (ns) | 16.1 | 4.0 |
| initial error, transistors (ps) | 26.9 | -5.4 |
| crossing, transistors (ns) | 150.0 | 69.8 (at the arming time) |
| settling, transistors (ns after release, decisions) | 130.6, 6 | 140.3, 7 |
| settling, model (ns after release) | 185.1 | 174.7 |
| model error (%) | 41.7 | 24.5 |
| corrections of the right sign | 4 of 4 | none judged |
| output edges in the ten held cycles | 30 | 30 |
| static error over the held cycles (ps) | 4.2 | 3.8 |
| largest line error in the held cycles (ps) | 9.41 | 7.61 |
| duty (%), worst | 48.9 | 48.9 |
| supply jitter (ps pp) | 24.7 | 21.6 |
| power (mW) | 3.24 | 3.68 |
| locked | 1 | 0 |
| transistor deck: simulated (ns), time points, CPU (s) | 274.0, 32,661, 1,957 | 193.8, 30,681, 2,880 |
| tables, race and rail runs CPU (s) | 589 | 722 |
| bench CPU (s) | 2,547 | 3,604 |

At both corners the fit on the first rail moved the lock code, so the bench ran the rail again at
the refitted code. The second rail run then agreed with the loop's held cycles to 0.17 mV (tt) and
0.08 mV (ff), and the second fit kept the lock code at ff and moved it by one fine code at tt. The
rail in the initial error's cycle was within 0.53 mV of the held level at both corners, and the
rail check passed.

The transistor line still started shorter than the fitted line on the same rail, by 21.6 ps at tt
and 34.1 ps at ff. The tt gap was 13.4 ps in run r5, when the loop's rail sat 2.5 mV below the rail
run's and so lengthened the loop's line by about 10 ps (3.96 ps/mV, `line-segment.md`), close to the
8.2 ps by which the gap grew. The gap at tt is therefore not caused by the rail, and it has the sign
and about two thirds of the size of the gap at ff. Its cause is not traced. It causes the model
error at tt, where the model, started 21.6 ps longer, took 185 ns to settle against 131 ns, and at
ff the transistor line again started short, so no decision was judged and `locked` is 0.

The transistor divider starts from its operating point, and its first rising edge came at 15.6 ns
at tt and 3.5 ns at ff, against 3.3 ns in the model, so the transistor presets loaded 12.8 ns
later than the model's at tt. That delay is part of the transistor settling time at tt. The rail
rose by 2.2 to 2.4 mV before release (`Line on its filtered rail`).

## Run r8

Run r8 is `signoff sim signoff/kawa.toml loop --corner tt` at commit b43b6af (pfet trim bank, line
decks at trtol 7, settling timed from the first decision), schematic. The rail runs held (4, 14)
at 13.67 mV and (3, 49) at 16.33 mV of drop, lock came at (3, 48) with preset fine 54 and an
LSB of 1.269 ps, and pd_trim was 15 (1.15 ps after trim). The model's preset error was 48.5 ps
and the transistor line started at 27.2 ps, 21.4 ps short, which is the trtol gap of
`line-ff-gap.md`. The transistors crossed at 146.0 ns and settled 85.6 ns after the first
decision in 6 decisions, against 151.8 ns for the model, so the model error is 77.4 %. The lock
held with 4 of 4 corrections of the right sign, 30 output edges, static error 4.3 ps (largest
9.1 ps), duty 49.0 %, supply jitter 20.5 ps pp and power 3.23 mW. The deck simulated 270 ns in
1,678 CPU seconds, and the bench took 2,232.

## Every deck at trtol 1 (CI rehearsal of 4fed913)

Commits f3bd5ec and 4fed913 ran the line bench, the rail run and the detector race at trtol 1, as
the loop deck runs (`line-ff-gap.md`), with the pfet trim bank of the detector and the settling
timed from the first decision. `.ci/run` on a clean clone of 4fed913 gave, schematic:

| figure | tt | ss |
|---|---|---|
| rail runs: code, drop (mV) | (4, 16) 13.79, (3, 52) 16.48 | (1, 22) 16.73, (1, 15) 16.28 |
| lock code, preset fine, LSB (ps) | 3, 51, 57, 1.269 | 1, 15, 21, 1.610 |
| pd_trim, trip after trim (ps) | 15, 0.71 | 16, 0.90 |
| preset error, model; initial error, transistors (ps) | 47.65; 49.33 | 60.98; 71.90 |
| settling from the first decision, model and transistors (ns) | 152.4, 162.9 | 150.4, 165.1 |
| model error (%) | 6.4 | 8.9 |
| corrections of the right sign | 9 of 9 | 10 of 10 |
| static error, largest held error (ps) | 2.7, 6.6 | 5.0, 8.3 |
| duty (%), supply jitter (ps pp), power (mW) | 48.8, 25.1, 3.23 | 50.8, 20.5, 2.70 |
| locked | 1 | 1 |
| deck: simulated ns, CPU (s); bench CPU (s) | 338.0, 2,348; 3,294 | 318.2, 1,750; 2,553 |

At ff the fit put the preset far enough from lock that the transistor run had a whole step to
settle, and the deck had run 97 minutes without finishing when signoff stopped the bench at its
120-minute limit. The change was therefore taken out again (ad84157, b43b6af), and the figures
of the results table above stand.

## Sixth attempt: run m6

Run m6 is `signoff sim -j 1 --corner C signoff/kawa.toml loop` at commit ba18051, the three
corners side by side, schematic. Since r11 the segment has its reset input and no deck sets a
latch by `.ic` (`latch-startup.md`), the ripple runs in the step deck after its held cycles, the
rail run holds six periods (`cpu-time.md`), the model's fine curve is measured on both sides of
every carry within CAL's reach with table slots low for half the period (`model-fine-curve.md`),
and the model's detector passes through the trip raced at the applied trim code.

The last change is the one that let ff run. The model's detector is a line through the trips raced
at trim codes 0 and 16, and at ff that line put code 17 at about +1.27 ps, where the race gave
+0.10 ps. The model's line came to rest dithering between +0.79 and +1.75 ps, never reached the
race's trip, and the bench stopped in the model's settling run (run L3 of `cpu-time.md`). The line
now keeps its slope and is moved to the raced trip where the trim code was raced, which the loop
bench's race does and the model bench's does not.

| figure | tt | ss | ff |
|---|---|---|---|
| rail runs, drop (mV) | 1, 17.05 | 1, 18.97 | 1, 15.55 |
| lock code, fine LSB (ps) | (3, 47), 1.176 | (0, 58), 1.505 | (7, 42), 0.939 |
| pd_trim, trip after trim (ps) | 16, +1.41 | 16, -0.35 | 17, +0.10 |
| preset error, model; initial error, transistors (ps) | 41.11; 45.82 | 57.97; 59.22 | 29.57; 37.37 |
| settling, model and transistors (ns); decisions | 135.6, 153.7; 10 | 151.4, 155.0; 10 | 137.2, 155.7; 10 |
| model_agreement (%) | 11.73 | 2.34 | 11.87 |
| crossing (ns) | 202.0 | 218.3 | 201.9 |
| static error (ps), duty (%) | 0.65, 49.12 | 6.54, 49.44 | 0.97, 49.00 |
| supply jitter (ps pp), power (mW) | 18.35, 3.25 | 16.71, 2.82 | 18.54, 3.71 |
| locked | 1 | 1 | 1 |
| tables, deck, bench (CPU s); deck CPU a simulated ns | 262, 1,736, 2,002; 5.26 | 217, 743, 966; 2.15 | 397, 1,281, 1,684; 3.88 |

The loop locked and model_agreement was met at every corner, the sixth attempt at ff. The tt deck
cost twice its CPU a simulated ns of TT3 (2.71) on the same form; its operating point now needs
dynamic gmin stepping (`latch-startup.md`), and the cause of the rest was not traced.

## Fifth attempt: run r11

Run r11 is `signoff sim signoff/kawa.toml loop --corner C` in clones of commit 9ef78a6, one a
corner, run side by side, schematic. Every compared deck is at `kit.DECK_OPTIONS` (abstol 1e-10,
trtol 1) and a 20 ps ceiling, the dummy and fine-bank nodes are held, div4 and the detector latch
start in one state, the ripple runs in its own deck, and settling is timed to the detector's trip
after trim. The model is the per-code model of that commit, whose fine curve was still linear
between fine 32, 64 and 96 (`model-fault.md`).

| figure | tt | ss | ff |
|---|---|---|---|
| rail runs, drop (mV) | 2, 17.09 | 2, 18.90 | 2, 15.50 |
| lock code, fine LSB (ps) | (3, 48), 1.166 | (0, 58), 1.509 | (7, 42), 0.936 |
| pd_trim, trip after trim (ps) | 16, +1.41 | 16, -0.35 | 17, +0.10 |
| preset error, model; initial error, transistors (ps) | 44.73; 53.38 | 51.40; 59.13 | 35.48; 40.01 |
| settling from the first decision, model and transistors (ns) | 150.9, 183.3 | 140.6, 155.2 | 139.3, 164.6 |
| model_agreement (%) | 17.7 | 9.5 | 15.4 |
| crossing (ns), decisions to the trip, corrections of the right sign | 230.0, 12, 10 of 10 | 218.3, 10, 8 of 8 | 205.8, 11, 8 of 8 |
| static error, largest held error (ps) | 1.08, 2.47 | 6.38, 8.64 | 0.62, 2.38 |
| duty (%), supply jitter (ps pp), power (mW) | 49.19, 19.42, 3.24 | 49.46, 19.46, 2.82 | 48.99, 18.40, 3.70 |
| mean line error under the ripple (ps) | -0.08 | -3.85 | -1.16 |
| locked | 1 | 1 | 1 |
| step deck: simulated (ns), Newton iterations a point, CPU (s), CPU a ns | 278.0, 3.97, 1,045, 3.76 | 266.3, 3.68, 746, 2.80 | 253.8, 4.13, 1,064, 4.19 |
| ripple deck: simulated (ns), iterations a point, CPU (s), CPU a ns | 194.0, 3.97, 795, 4.10 | 194.0, 3.68, 547, 2.82 | 194.0, 4.12, 839, 4.32 |
| tables, race and rail runs; bench (CPU s) | 585; 2,429 | 517; 1,817 | 951; 2,858 |

The loop locked at every corner and model_agreement was met at every corner, the fifth attempt
of both rows. At ff the deck cost 4.2 CPU s a simulated ns, against 15 to 21 before, with 4.1
Newton iterations a point. Each corner needed two rail runs because the rail priors of the split form lay 0.6 to 2.6 mV
from the rail at lock with the changed cells. The priors are now those of r11, so
one rail run and one fit are expected. Every step and ripple deck reported a failed Newton solve
only at its first stop, from the operating point's gmin stepping (`newton-report.md`).

### In CI

The CI rehearsals of a2cab5a and 7911b62 (schematic, the same figures in both) ran the model with
its fine curve built from bit weights (`model-fault.md`) and the first fit on the r11 rail
priors, one rail run a corner. The loop locked at every corner. model_agreement was 17.3 % at tt
and 9.5 % at ss, and 28.7 % at ff, where the lock code moved from (7, 42) to (7, 44) and the
transistor line started 12.8 ps longer than the model's preset meant (4.5 ps in r11): settling
212.5 ns on transistors against 151.5 ns in the model. Which of the two changes opened the gap is
not separated. Static error 1.08, 4.75 and 1.20 ps, duty 49.19, 49.40 and 48.91 %, supply jitter
19.42, 19.42 and 18.37 ps, power 3.24, 2.82 and 3.70 mW; bench CPU 2,384, 1,716 and 3,170 s in
7911b62.

## Step and ripple in two decks (branch split, fourth attempt)

Branch `split` held a fourth attempt at the ff rows. Its form was rebuilt on main for the fifth
attempt below, and the branch itself is no longer kept. It puts every deck at trtol 1 again
(4d700c1, 94d8044) and makes the ff step shorter in wall time:

- b7b1e8d: the supply ripple runs in a second transistor deck, started on the model's lock codes
  with the same rail preset, beside the step deck in its own ngspice process. Its two 25 MHz
  periods start seven core clocks after release (114 ns) and the deck stops at 194 ns. The step
  deck stops one period after its ten held cycles. The latest settle is three core clocks and 15
  decisions.
- 4579f9d: the first fit is made on the rail that a per-corner prior expects at lock (16.48 mV of
  drop at tt, 16.28 at ss, 14.80 at ff), and it is kept when the rail run lands within 0.25 mV.
- 384afdd: both runs settle where the line error first reaches the detector's trip after trim. At
  4579f9d the model at tt came to rest dithering between +0.50 and +1.75 ps around a trip of
  +0.71 ps, never crossed zero, and the bench stopped without figures at tt and at ff.

All runs are `signoff sim -j 1 signoff/kawa.toml loop --corner C` in a detached copy of the
commit, schematic, with four to six ngspice processes on the machine at once.

| figure | r10 tt (384afdd) | r10 ff (384afdd) | r9 ff (b7b1e8d) |
|---|---|---|---|
| rail runs, drop (mV); first fit kept | 1, 16.42; yes | 1, 14.84; yes | 2, 15.22 and 14.80; no |
| lock code, preset fine, LSB (ps) | (3, 51), 57, 1.269 | (7, 42), 48, 1.008 | (7, 42), 48, 1.023 |
| pd_trim, trip after trim (ps) | 15, 0.71 | 16, 0.90 | 16, 0.90 |
| tables, race and rail runs, CPU (s) | 431 | 485 | 1,310 |
| preset error, model; initial error, transistors (ps) | 45.38; 49.17 | 36.99; not reached | 39.69; not reached |
| settling from the first decision, model and transistors (ns) | 141.0, 162.0 | | |
| model error (%) | 12.9 | | |
| corrections of the right sign | 9 of 9 | | |
| static error, largest held error (ps) | 6.16, 11.35 | | |
| duty (%), supply jitter (ps pp), power (mW) | 48.8, 25.4, 3.23 | | |
| step deck: simulated (ns), time points, CPU (s) | 262.0, 30,756, 1,882 | not finished after about 6,600 s (112 minutes), when the bench was stopped at its limit | not finished after about 5,900 s (98 minutes) |
| ripple deck: time points, Newton iterations, CPU (s) | 23,039, 111,406, 1,556 | 33,006, 363,002, 4,047 | not finished after about 5,900 s |
| locked | 1 | | |

At tt the split form locked and met model_agreement at 12.9 %, and the first fit on the prior's
rail cut the bench's tables from 944 CPU seconds (CI rehearsal of 4fed913) to 431, and at ff from
1,310 (r9) to 485. At ff the ripple deck alone
needed 4,047 CPU seconds for its 194 ns, 20.9 s a simulated ns, with 11.0 Newton iterations a time
point against 4.8 at tt. The step decks of r9 and r10 had run 98 and 112 minutes when signoff
stopped the benches at their 120-minute limit. At the ripple deck's rate the ff step with its held
cycles needs 80 minutes (about 230 ns, crossing on time) to 118 minutes (338 ns, halted at the
latest settle) before CI's own load, so the branch cannot land within CI's 120 minutes. Whether
the step decks had crossed is not known, because a stopped deck writes no waveforms. The iterations
rise after the start: the first 20 ns of the ff deck of the CI rehearsal of 4fed913 took 5.6 a point
(15,480 iterations, 2,780 points, 185 s of transient), and the same deck at 27 C took 3.9
(9,975, 2,576). Its operating point at -40 C took 5,196 iterations (direct iteration and both gmin
ladders failed, source stepping converged), about 80 s a deck. Which devices need the iterations
was not traced.

The ripple deck was also run on its own on the fits of the CI rehearsal of 4fed913 (tt: lock (3,
51), pd_trim 15, rail 1.78352 V; ss: (1, 15), 16, 1.69372 V), built by `loop.deck(part="ripple")` of
b7b1e8d: supply jitter 25.9 ps at tt and 26.6 ps at ss, duty 48.8 and 51.0 %, mean line error over
the ripple -5.5 and +11.1 ps, 1,271 and 985 CPU s. In that rehearsal's single deck, where the
ripple followed the held cycles, they were 25.1 and 20.5 ps.

## Run r5

Run r5 is `signoff sim signoff/kawa.toml loop --corner C` at commit 51d93a8 (the ss and ff runs in
copies of that commit), schematic, trtol 1, 20 ps ceiling, KLU, with reset held for 63 ns and one
rail run.

| figure | tt (r5) | ss (r5) | ff (r5) |
|---|---|---|---|
| rail code, rail drop from the rail run (mV) | (4, 14), 13.67 | (1, 22), 16.73 | (7, 40), 14.80 |
| rail drop in the held cycles of the loop (mV) | 16.17 | 16.04 | 14.60 |
| lock code (coarse, fine), preset fine | 3, 49, 55 | 1, 14, 20 | 7, 34, 40 |
| fine LSB (ps) | 1.266 | 1.617 | 0.923 |
| pd_trim, trip after trim (ps, race) | 12, 0.53 | 15, 0.37 | 12, -0.25 |
| model: locked, lock after release (ns), static error (ps) | 1, 369.4, 0.48 | 1, 257.4, 0.11 | 1, 353.4, 0.14 |
| preset error, model (ps) | 47.0 | 57.9 | 31.0 |
| initial error, transistors (ps) | 33.6 | 61.3 | -5.3 |
| crossing, transistors (ns) | 214.0 | 214.3 | 127.0 (at the arming time) |
| settling, transistors (ns after release, decisions) | 147.4, 8 | 211.8, 12 | 139.2, 7 |
| settling, model (ns after release) | 184.4 | 170.2 | 184.8 |
| model error (%) | 25.1 | 19.6 | 32.8 |
| corrections of the right sign | 6 of 6 | 8 of 8 | none judged |
| output edges in the ten held cycles | 30 | 30 | 30 |
| static error over the held cycles (ps) | 6.0 | 8.2 | 4.0 |
| largest line error in the held cycles (ps) | 12.06 | 11.42 | 7.43 |
| duty (%), worst | 48.8 | 51.0 | 48.8 |
| supply jitter (ps pp) | 26.1 | 24.0 | 24.0 |
| power (mW) | 3.24 | 2.72 | 3.68 |
| locked | 1 | 1 | 0 |
| transistor deck: simulated (ns), time points, CPU (s) | 338.0, 40,194, 2,765 | 338.3, 32,498, 1,752 | 251.0, 40,884, 4,501 |
| bench CPU (s) | 3,186 | 2,141 | 5,031 |

At tt the rail run held the segments at (4, 14), where the first fit put T/6, and the fit on the
lower rail then moved lock to (3, 49). The loop drew more current there, so its rail sat 2.5 mV
lower than the rail run's, and the transistor line started 13.4 ps shorter than the model's
preset error. The model, started longer, settled 37 ns later, which is the 25 % model error at
tt. A lower rail lengthens the line, so the rail did not cause the short start, and run r6 shows
that it hid part of it. The lock flag was still low at the end of every transistor run, which end
ten held cycles after the crossing, before the logic's lock count can fill.

At ff the transistor line started 5.3 ps short, against the model's preset error of +31.0 ps, so
the detector asked for a longer line as soon as the crossing detector was armed. No decision was
taken against an error above 12 ps, the sign check had nothing to judge, and `locked` is 0 at ff.
The cause of the 36.3 ps gap is not traced. It is of the size of the gap between the line bench
and the loop's line that was seen at ff before (R15, `line-bench.md`). The ff deck also cost 17.9
CPU seconds a simulated ns, against 8.2 at tt (`cpu-time.md`).

## Run r3

Run r3 (commit cbd4e9c, the model fitted on the main rail, 14 decisions to the crossing) showed
the rail's effect first. Both corners reached the latest settle before the crossing, so their
held cycles fell before the crossing and the ripple overlapped the end of settling.

| figure | tt (r3) | ss (r3) |
|---|---|---|
| lock code (coarse, fine), preset fine | 4, 14, 20 | 1, 21, 27 |
| preset error, model's fit (ps) | 47.4 | 60.7 |
| initial error, transistors (ps) | 93.9 | 130.7 |
| settling, transistors (ns, decisions) | 321.1, 18 | 326.6, 19 |
| settling, model (ns) | 183.7 | 186.0 |
| model error (%) | 42.8 | 43.1 |
| duty (%), supply jitter (ps pp), power (mW) | 48.8, 26.7, 3.00 | 51.2, 24.2, 2.72 |
| tables and race CPU (s) | 527 | 822 |

## The rail's drop in run r3

The transistor line started 46.6 ps (tt) and 70.0 ps (ss) longer than the fitted line said. The
line bench runs its segments on the main rail, and the line of `kawa_top` runs behind its supply
low-pass. The gap is the filter's DC drop times the line's supply sensitivity: 0.58 mA at ss
drops 18 mV across 31 ohm, and 18 mV x 3.92 ps/mV is 70.6 ps (`line-segment.md`); at tt
46.6 ps / 3.96 ps/mV is 11.8 mV. So the model's line is about 8 ps a segment short at tt, its
preset error is half the transistors', and the transistors need twice the decisions to settle,
which is the whole of the 43 % model error at both corners. The rail run above was added for it,
and the transistor run is given 24 decisions to cross.

## Detector trip in the loop

After the crossing at tt in r3 the detector still said "long" at -10.3 ps and said "short" at
-13.2 ps, although the race had trimmed its trip to -0.6 ps. The 25 MHz ripple was already on in
that part of r3, so the figure is not clean. In r5 the held cycles, free of ripple, gave a static
error of 6.0 ps at tt and 8.2 ps at ss. The trip of repeated cycles lies 2.0 to 4.6 ps below
the race's from the operating point (`loop-dither.md`), which explains part of it. Run r2 (older
divider, no ripple) dithered between -4.4 and -9.4 ps. The rest is not traced yet. An offset of
that size takes most of the 12 ps static error limit.

## Earlier runs

Run r2 was the whole transistor loop at tt on commit 9ff67f6, with the earlier segment, no supply
filter and a core clock high for two reference periods. It settled in 9 decisions (model error
1.05 %), its static error was 7.3 ps, duty 48.8 %, supply jitter 38.2 ps pp and power 3.01 mW.
Its lock flag stayed low, because the two-period clock delayed segment 1's step by a decision
and the loop dithered in runs of three (`loop-dither.md`). Run r1 used loose deck options and its
figures are not used (`cpu-time.md`).
