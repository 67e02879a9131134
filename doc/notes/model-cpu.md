# CPU time of the model bench

The model bench (`bench/model.py`, signoff bench `model`) runs in CI at tt, ss and ff and at 200,
225 and 250 MHz, nine runs, and nine more for the model fault. Each run races the detector, times
div4, measures the line on transistors at its corner, builds the per-code model and starts it from
reset once (`model-loop.md`). CI has 150 core-minutes for everything.

Nearly all of the time is ngspice on the transistor decks. A deck's cost follows its simulated time
at the step ceiling, and parsing the kit's models costs about 3 s a deck.

## Per-code bench

A run makes five transistor decks and two model decks:

| part | deck | simulated |
|---|---|---|
| detector race | `model/race.py`, bisection at trim codes 0 and 16 from the prior's brackets | 6 races |
| div4 | refbuf and div4, ten divided cycles at 4 ns, 10 ps ceiling | 161 ns |
| line table | 32 codes, two segments in a chain, slots sized to 1.2 times the prior, 20 ps ceiling | 131 ns (tt) |
| fine sweep | 128 codes at c*, four segments on tap0, 10 ps ceiling | 115 ns |
| table check | one model segment through the 160 measured codes | digital |
| cold start | the model from reset to 128 decisions after lock | digital |

The prior (`model/prior.py`) now holds the line tables' delays at fine 0 and 127 of every coarse
code at each corner (the CSV files in `tests/cases`, commit a6931a5), so every table slot is sized
to its own code.

### Results

Runs c1 (tt), c2 (ss) and c3 (ff): `bench/model.py --corner C --fref-mhz 250 --dir DIR` on the
kit's corner headers, at commits 8bce1d2 (tt), b8d13e4 (ss) and 45cfcc9 (ff), schematic. The three
commits build the same decks. Each ran beside one other bench of this work and several other
ngspice processes on the machine.

| figure | c1, tt | c2, ss | c3, ff |
|---|---|---|---|
| cold_lock | 1 | 1 | 1 |
| cal_fail | 0 | 0 | 0 |
| lock time after reset (ns) | 2621.4 | 2893.5 | 2589.3 |
| lock coarse code, c* | 3, 3 | 0, 0 | 7, 7 |
| largest line error in the last 32 cycles (ps) | 0.60 | 0.88 | 2.05 |
| table_error_ps (code) | 0.00009 (12, 0) | 0.00009 (15, 0) | 0.00001 (7, 32) |
| coarse step, smallest and largest (ps) | 43.3, 56.2 | 65.6, 77.3 | 32.7, 44.5 |
| fine LSB at c* (ps) | 1.197 | 1.539 | 0.991 |
| div4 toggle 1, toggle 2, nor, phase buffer (ps) | 174.6, 109.0, 81.7, 128.0 | 218.6, 143.9, 107.7, 173.7 | 143.3, 83.9, 60.3, 95.7 |
| race CPU (s), 6 races | 45.9 | 35.9 | 39.1 |
| div4 CPU (s) | 4.2 | 5.1 | 3.7 |
| line table CPU (s), simulated (ns) | 111.8, 130.7 | 112.1, 153.7 | 95.9, 114.6 |
| fine sweep CPU (s), simulated (ns) | 400.2, 115.3 | 393.8, 115.6 | 443.7, 115.0 |
| table check CPU (s) | 0.1 | 0.1 | 0.1 |
| model deck CPU (s) | 9.2 | 8.9 | 11.4 |
| bench_cpu_s | 571.6 | 556.0 | 594.0 |

Every trim was within 2 codes of the trim the model's own line needs (for example -10 and 10
against -11 and 10 at tt). table_error_ps is limited by the ten digits of the event times that
`eprint` writes.

The fine sweep is 70 % of a run and the line table 20 %. A run costs about 560 CPU s, against about
50 s for the bench of fitted bit weights (one race and one line transient of 32 ns), so the 18 CI
runs of the model bench would take about 170 core-minutes, more than the whole CI budget. No
measurement was cut to fit. The cheaper choices, none of them made here, are:

- a 14 ps ceiling in the fine sweep, about 19 % of the sweep, with single steps moved by up to
  0.08 ps (`line-bench.md`);
- the fine sweep over the codes the loop can reach from c* in tracking and re-centre only;
- the model fault at one reference instead of three.

The bench no longer sweeps the fine codes: the table transient measures the codes around c* and
the carry codes of the fine curve, shortest first, and its costs before and after that change are
in `model-fine-curve.md`.

The model deck costs about 9 CPU s a cold start, of which about 4 s is reading its 5,000 elements.
The first per-code deck, with every path of a stage running and an and-or picking one, cost 20 s
(run m0, `bench/model.py --corner tt --fref-mhz 250` on an uncommitted draft of commit b8d13e4
with the same table and fine sweep, schematic, which cost 94.2 and 402.3 s there).

## Earlier bench (fitted bit weights)

The sections below describe the bench before the per-code model. The detector is raced by `model/race.py`, which runs pdrace's circuit with a control block of its
own. It bisects the trip at trim codes 0 and 16 only, the two trips that the fit uses. Each
bisection starts from a bracket of +/-3.125 ps around the corner's prior trip (`model/prior.py`)
and reaches 0.78 ps, the resolution of pdrace's own races at these codes, in three races. When the
trip ends in an outer cell of that bracket, the code is raced again over pdrace's wide bracket
(seven races at code 0, six at code 16). A corner without a prior gets the wide brackets alone. The
trim code is predicted from the two trips as pdrace predicts it and is not raced, so the bench
prints no trim_residual_ps. The loop bench still passes its own `preset_trim()` result.

The end code of the coarse search is guessed from the prior's segment delays at fine 12. One line
transient then measures seven codes: (0, 0), the end code and the code above it at fine 0, and
fine 15, 16, 32 and 64 at the end code. Its slots are sized to 1.2 times the prior delay of each
code, with 2 ps a fine code, in place of `line.delay_bound()`, which covers the slowest setting. A
code that does not load cleanly in its slot is measured again by `line.sweep()`. When the fitted
search ends at another code, that code's codes are measured in a further transient, up to three
transients in all. The estimate transient of (0, 0), (4, 0) and (0, 127) runs only for a corner
without a prior, for `--sweep` and for the loop bench.

A cold start ends 128 decisions after the lock flag first rises, twice the hold that the judge
needs, in place of 900 core cycles. A lock that falls later than that is no longer seen. A run
whose lock flag never rises still runs 900 core cycles.

A wrong prior costs races or a transient and does not change a fitted figure beyond its
resolution. The priors are listed below.

| corner | trip at code 0 (ps) | trim step (ps) | first coarse code | segment delay at fine 12 from that code up (ps) |
|---|---|---|---|---|
| tt | -16.0 | 1.36 | 2 | 555.3, 610.4, 664.5, 718.5, 770.9, 827.8, 882.8 |
| ss | -25.4 | 1.70 | 0 | 575.8, 650.7, 720.4, 795.3, 878.1, 952.8 |
| ff | -12.9 | 1.07 | 7 | 638.9, 677.4, 716.5, 758.7, 800.9, 839.3 |

The trips come from runs p2 and p1 below and from run f2 at ss (`bench/model.py --corner ss
--fref-mhz 200` at commit c88ed21, schematic, the same trips as run p2 of `bbpd-trip.md`). The
delays come from ladder runs l1 to l3, one `line.sweep()` of the codes (c, 12) on the kit's corner
header at commit 10aeb44, schematic, which cost 71.6 s (tt), 51.5 s (ss) and 80.1 s (ff).

### Profile before the earlier change

Runs p1 and p2: `bench/model.py --corner ff --fref-mhz 200 --dir DIR` and `--corner tt
--fref-mhz 250` at commit 10aeb44, schematic, the kit's corner headers.

| part | p1, ff 200 MHz | p2, tt 250 MHz |
|---|---|---|
| detector race | 17 races, 107.3 s | 17 races, 93.6 s |
| estimate transient, (0, 0), (4, 0), (0, 127) | 20.2 ns, 1,280 points, 41.3 s | 20.2 ns, 1,228 points, 34.7 s |
| first end transient | end 12, six codes, 43.5 ns, 2,594 points, 79.7 s | end 4, five codes, 30.0 ns, 1,806 points, 47.7 s |
| second end transient | end 11, five codes, 37.2 ns, 2,230 points, 76.7 s | not run |
| model deck, 900 core cycles | 7.3 s | 4.0 s |
| bench_cpu_s | 312.3 | 180.0 |

Run p1 costs more than the runs at 225 and 250 MHz for two reasons. The estimate puts the end at
coarse 12 from the mean step up to code 4, but the segment at coarse 12 is 7.9 ps longer than that
step predicts (827.8 against 819.9 ps at fine 0), so code 12 at fine 12 lies above T/6 (833.3 ps).
The fitted search then ends at 11 and a third transient runs. The end codes at ff 200 MHz are also
the highest of the nine settings, and `line.delay_bound()` grows by 90 ps a coarse code, so each
slot there is about 1.4 ns longer than at coarse 4.

### Runs after the earlier change

Runs n1 and n2 are p1 and p2 at commit 7f31c2e (four races a bracket, slots from
`line.delay_bound()`), and n3 is p1 at commit 033ef75 (the present bench). Between these runs the
machine carried five to seven other ngspice processes, and the race's CPU time divided by its
races (the deck's parse included) varied from 4.8 to 9.3 s.

| part | n1, ff 200 MHz | n2, tt 250 MHz | n3, ff 200 MHz |
|---|---|---|---|
| detector race | 8 races, 65.9 s | 8 races, 55.7 s | 6 races, 56.1 s |
| line transient | 43.2 ns, 2,636 points, 85.4 s | 35.6 ns, 2,173 points, 68.3 s | 34.7 ns, 2,210 points, 74.5 s |
| model deck | 1.9 s | 1.0 s | 2.3 s |
| bench_cpu_s | 153.3 | 125.0 | 132.9 |
| cold_lock | 1 | 1 | 1 |

Between p1 and n3 (ff 200 MHz) these figures moved:

| figure | p1 | n3 |
|---|---|---|
| trip at code 0 (ps) | -12.89 | -13.29 |
| trim step (ps) | 1.069 | 1.094 |
| pd_trim | 12 (raced) | 12 (predicted) |
| coarse bit 2 (ps) | 161.09 | 163.69 |
| fine bits 0 to 3 together, (11, 15) less (11, 0) (ps) | 13.81 | 12.09 |
| fine bits 4, 5 and 6 (ps) | 17.54, 30.25, 64.37 | 16.43, 31.21, 63.34 |
| lock time after reset (ns) | 3,761.9 | 3,881.9 |
| largest line error in the last 32 cycles (ps) | 0.67 | 0.97 |

The trips moved by less than their 0.78 ps resolution, because the new brackets put the cells
elsewhere. Coarse bit 2 now takes the mean step of code 12, because (4, 0) is no longer measured.
The delays at codes 0, 11 and 12 at fine 0 agree within 0.8 ps between the three runs. The fine
codes at coarse 11 read up to 3.3 ps apart between p1 and n1, whose slots are the same, and up to
1.6 ps apart between n1 and n3, whose slots differ, so the slot sizing is not separated from the
spread of the 20 ps step ceiling. The lock time moved by six core cycles.

### Results of the earlier bench

Runs s1 (tt), s2 (ff) and s3 (ss): `signoff sim -j 1 --out DIR signoff/kawa.toml model --corner
CORNER` at commit 8635655, schematic, one run at a time beside five to seven other ngspice
processes. The line figures are the sums over the run's line transients.

| figure | tt 200 | tt 225 | tt 250 | ss 200 | ss 225 | ss 250 | ff 200 | ff 225 | ff 250 |
|---|---|---|---|---|---|---|---|---|---|
| cold_lock | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| lock time after reset (ns) | 2821.9 | 2668.3 | 2113.4 | 3141.9 | 2455.0 | 2129.4 | 3881.9 | 2970.5 | 2705.4 |
| lock coarse code | 7 | 5 | 4 | 3 | 2 | 1 | 11 | 9 | 7 |
| fine_coarse (end code) | 7 | 5 | 4 | 3 | 2 | 1 | 11 | 9 | 7 |
| cal_fail | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| largest line error in the last 32 cycles (ps) | 2.35 | 1.74 | 2.03 | 1.13 | 0.87 | 0.82 | 0.97 | 0.92 | 0.56 |
| trip at code 0 (ps) | -15.61 | -15.61 | -15.61 | -25.01 | -25.01 | -25.01 | -13.29 | -13.29 | -13.29 |
| trim step (ps) | 1.34 | 1.34 | 1.34 | 1.68 | 1.68 | 1.68 | 1.09 | 1.09 | 1.09 |
| pd_trim (predicted) | 12 | 12 | 12 | 15 | 15 | 15 | 12 | 12 | 12 |
| line_base_ps | 433.0 | 433.0 | 433.0 | 557.3 | 557.3 | 557.3 | 336.6 | 336.6 | 336.6 |
| fine_lsb_ps | 1.25 | 1.25 | 1.24 | 1.62 | 1.62 | 1.61 | 0.97 | 1.07 | 0.99 |
| static error (ps) | 1.10 | 1.13 | 0.81 | 0.31 | 0.08 | 0.03 | 0.16 | 0.38 | 0.07 |
| largest coarse correction (ps) | 0.07 | 0.93 | 0.33 | 6.73 | 2.64 | 0.00 | 4.31 | 1.43 | 2.26 |
| coarse bit 0 (ps) | 54.2 | 53.9 | 54.1 | 75.5 | 73.6 | 74.8 | 40.9 | 40.7 | 41.0 |
| coarse bit 1 (ps) | 108.5 | 107.8 | 108.3 | 151.1 | 144.5 | 144.8 | 81.8 | 81.5 | 82.0 |
| coarse bit 2 (ps) | 217.0 | 215.6 | 216.2 | 302.2 | 294.3 | 289.6 | 163.7 | 162.9 | 164.0 |
| coarse bit 3 (ps) | 433.9 | 431.2 | 433.1 | 604.4 | 588.6 | 579.2 | 327.4 | 325.9 | 328.0 |
| fine bit 0 (ps) | 1.25 | 1.21 | 1.22 | 1.64 | 1.58 | 1.59 | 0.81 | 1.08 | 0.96 |
| fine bit 1 (ps) | 2.49 | 2.42 | 2.45 | 3.27 | 3.16 | 3.17 | 1.61 | 2.16 | 1.92 |
| fine bit 2 (ps) | 4.99 | 4.83 | 4.89 | 6.54 | 6.31 | 6.35 | 3.23 | 4.31 | 3.85 |
| fine bit 3 (ps) | 9.98 | 9.67 | 9.79 | 13.1 | 12.6 | 12.7 | 6.45 | 8.63 | 7.70 |
| fine bit 4 (ps) | 20.3 | 20.3 | 20.0 | 26.5 | 25.9 | 25.9 | 16.4 | 18.0 | 15.8 |
| fine bit 5 (ps) | 40.2 | 40.7 | 39.9 | 51.6 | 52.2 | 51.8 | 31.2 | 33.2 | 33.1 |
| fine bit 6 (ps) | 79.6 | 79.5 | 79.5 | 103.2 | 103.5 | 103.1 | 63.3 | 68.4 | 62.5 |
| trims 1 to 6 | 0 0 0 0 0 0 | 0 0 0 0 0 0 | 0 0 0 0 0 0 | 0 0 0 0 0 0 | 0 0 0 0 0 0 | 0 0 0 0 0 0 | 0 0 0 0 0 0 | 0 0 0 0 0 0 | 0 0 0 0 0 0 |
| expected trims 1 to 6 | 0 19 0 19 0 19 | 0 19 0 19 0 19 | 0 19 0 19 0 19 | 0 15 0 15 0 15 | 0 15 0 15 0 15 | 0 15 0 15 0 15 | 0 25 0 25 0 25 | 0 22 0 22 0 22 | 0 25 0 25 0 25 |
| races | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 |
| race CPU (s) | 37.3 | 34.3 | 41.2 | 46.1 | 38.5 | 41.4 | 48.7 | 48.6 | 49.9 |
| line transients | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| line simulated (ns) | 35.1 | 33.5 | 32.8 | 34.8 | 33.7 | 32.6 | 34.7 | 33.5 | 32.4 |
| line CPU (s) | 56.1 | 51.3 | 58.9 | 60.2 | 55.1 | 51.4 | 76.7 | 70.9 | 67.9 |
| model deck CPU (s) | 1.22 | 1.62 | 1.72 | 1.79 | 1.46 | 1.79 | 2.83 | 1.71 | 2.61 |
| bench_cpu_s | 94.7 | 87.2 | 101.9 | 108.1 | 95.1 | 94.6 | 128.3 | 121.2 | 120.3 |

Every run guessed its end code and ran one line transient, and every trip lay inside its narrow
bracket. Every run set cal_fail, so the trims fell back to zero (`model-coldlock.md`). The nine runs took 87 to 128 CPU seconds, 951 s together, against 164 to 285 s a run in
the CI rehearsal of commit d9520cd (`cpu-time.md`).

The model fault was run at tt only: `signoff sim -j 1 signoff/kawa.toml model --corner tt` in a
copy of commit 033ef75 with `tests/faults/segment_fine_bit.patch` applied, schematic. The fault
lengthens the segment at fine 0 by about 25 ps, so the prior's guess was one code off at every
reference and a second line transient ran.

| reference | cold_lock | reason | static error (ps) | largest line error in the last 32 cycles (ps) | bench_cpu_s |
|---|---|---|---|---|---|
| 200 MHz | 0 | line settled at 0.995 periods | 24.3 | 51.2 | 135.5 |
| 225 MHz | 0 | line settled at 1.001 periods | 2.9 | 30.1 | 126.4 |
| 250 MHz | 0 | line settled at 1.005 periods | 18.2 | 45.1 | 122.7 |

### Tried and dropped

- A 20 ps step ceiling in the race cut the CPU of twelve races from 86.5 to 64.4 s, but the trip
  at code 11 moved from -0.68 to +0.10 ps, more than the resolution.
- KLU in the race cut three races from 15.2 to 12.9 s of CPU, but tap6 rose 1.9 ps earlier and the
  race at -0.5 ps skew changed its decision.

Both were scratch copies of the race deck at tt, schematic.

### What remained

The race and the line transient now cost about the same. A race's operating point is about a third
of it, and it is found again for every race although it changes only with the trim code. The line
transient carries about 10 ns that measure nothing (the first nanosecond, the 6.4 ns warm slot and
the dropped slot). Neither was changed here, because both sit in `bench/pdrace.py` and
`bench/line.py`, which the loop bench shares.

The prior at tt 250 MHz guesses coarse 4, whose delay at fine 12 lies 2.2 ps below T/6, so a run
there can end at coarse 3 and then run a second transient. The fault was not run at ss and ff.
`make coldlock` (`--sweep`) was not run with the present bench.
