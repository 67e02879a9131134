# CPU time of the model bench

The model bench (`bench/model.py`, signoff bench `model`) runs in CI at tt, ss and ff and at 200,
225 and 250 MHz, nine runs in all. Each run measures the detector race and the line on transistors
at its corner, fits the model and starts it from reset once. The aim is 150 CPU seconds a run on
this machine, so that the nine runs stay within their share of CI on a machine 1.7 times slower.
The model deck itself takes 3 to 6 s. The rest is ngspice on the transistor decks, whose cost
is set by the simulated time at the 10 ps (race) and 20 ps (line) step ceilings.

## Profile before the change

Run b0: `bench/model.py --corner tt --fref-mhz 250 --dir DIR` at commit e80faaf, tt, schematic,
on a lightly loaded machine (wall time within 2 % of CPU time, so the parts below are wall times
taken from the run folder).

| part | content | simulated | CPU (s) |
|---|---|---|---|
| detector race | 35 races of 2.4 ns, each from its own `reset` | 84 ns | 226 |
| line_coarse | codes (0,0), (1,0), (2,0), (4,0), (8,0) | 41.8 ns | 123 |
| line_ends | codes (5,0), (4,12) | 29.8 ns | 78 |
| line_fine | codes (4,15), (4,16), (4,32), (4,64) | 37.8 ns | 114 |
| model deck | cold start, 900 core cycles | | 6 |
| whole bench | | | 543 |

One race cost 5.4 s of analysis (257 time points at the 10 ps ceiling) and about 1 s more to
reload the circuit after `reset`. Every line transient carries 21.8 ns that measure nothing (the
first nanosecond, two warm slots of 6.4 ns, a dropped slot and a trailing slot of 4 ns) and then
4 ns a code. The model never reads coarse bit 3 at tt 250 MHz, because the search ends at code 4.

## Changes

The race now keeps one parsed circuit and sets the skew and trim code with `alter`. On three races
at tt this gave the same q levels and tap edges as `reset` and cut their CPU from 18.2 to 15.2 s.
The race is 1.8 ns long instead of 2.4 ns (`bbpd-trip.md` gives the decision times). The bit-by-bit
code search is replaced by a prediction from the trips at codes 0 and 16, so a preset trim costs
17 races, or 21 when the neighbouring code must be raced as well. At ss the direct iteration for
the operating point failed in every race and the gmin ladder after it took about 10 s a race, so
the ss race cost 312 s in a run at commit acb4534 (`--corner ss --fref-mhz 200`). The race now
starts with gmin stepping (`noopiter`), which gave the same trips at ss in 86 s.

The line is measured at (0,0), (4,0) and (0,127) in a first transient, which predicts the end code
of the search, and at the end code, the code above it and the four fine codes in a second one
(`model-loop.md`). At tt 250 MHz that is 8 codes in 2 transients (75.6 ns) against 12 codes in 3
(109.4 ns).

## Tried and dropped

- A 20 ps step ceiling in the race cut the CPU of twelve races from 86.5 to 64.4 s, but the trip
  at code 11 moved from -0.68 to +0.10 ps, more than the 0.39 ps resolution.
- KLU in the race cut three races from 15.2 to 12.9 s of CPU, but tap6 rose 1.9 ps earlier and the
  race at -0.5 ps skew changed its decision.

Both were scratch copies of the race deck at tt, schematic.

## Results

Runs f1 and f2: `bench/model.py --corner tt --fref-mhz 250 --dir DIR` and `--corner ss --fref-mhz 200`
at commit c88ed21, schematic. Run b0 is the profile above. CPU seconds on this machine vary by
about 20 % with the load of other jobs, and f1 and f2 ran beside six other ngspice processes.

| figure | b0, tt 250 MHz | f1, tt 250 MHz | f2, ss 200 MHz |
|---|---|---|---|
| detector race CPU (s) | 226 | 89.5 | 87.5 |
| line CPU (s) | 315 | 180.9 (2 transients) | 202.8 (2 transients) |
| model deck CPU (s) | 6.3 | 4.3 | 6.0 |
| bench_cpu_s | 543.4 | 274.7 | 296.4 |
| cold_lock | 1 | 1 | 1 |
| lock time after reset (ns) | 2001.4 | 2081.4 | 3101.9 |
| largest line error in the last 32 cycles (ps) | 1.56 | 2.43 | 1.44 |
| fine_coarse | 4 | 4 | 3 |
| pd_trim | 11 | 12 | 15 |
| trip at code 0 (ps) | -16.21 | -16.02 | -25.39 |
| trim step (ps) | 1.391 | 1.363 | 1.704 |
| trim residual (ps) | 0.32 | 0.20 | 0.20 |
| line_base_ps | 433.90 | 433.90 | 558.34 |
| fine_lsb_ps | 1.2367 | 1.2359 | 1.5946 |
| coarse bit 0, 1, 2, 3 (ps) | 54.96, 106.94, 215.92, 433.59 | 54.25, 108.50, 215.94, 434.01 | 75.40, 150.80, 301.60, 603.20 |
| coarse_correction_ps | 0.38 | 1.07 | 5.54 |

Between b0 and f1 these fitted figures moved by more than their resolution:

- Coarse bits 0, 1 and 3 are no longer measured alone at tt 250 MHz. They take the mean step of
  code 5 (54.25 ps), the highest code measured, so they moved by 0.7, 1.6 and 0.4 ps. The largest
  correction is now that of code 5 against these weights (1.07 ps). The fitted delays at codes
  0, 4 and 5 are measured as before, and the search, which ends at 4, passes codes 1 to 3 at
  least 55 ps below T/6.
- The trips at codes 0 and 16 are bisected to 0.78 ps instead of 0.39 ps, and both moved by less
  than that (0.19 and 0.27 ps). The trim step moved by 0.03 ps, inside its resolution of 0.05 ps.
- pd_trim moved from 11 to 12. In b0 the trips of codes 11 and 12 were -0.59 and +0.59 ps, equally
  near zero at the 0.39 ps resolution, and the earlier race kept the lower code. The present race
  predicts code 12, finds its trip within half a step of zero, and does not race code 11.
- The lock time grew by 80 ns (five core cycles), from the trip and step that the model's own PDCAL
  works with.

The fine weights moved by 0.08 ps at most, which is the spread of one code's delay between two
line transients.

## What remains

Neither run reached the 150 s aim. The two line transients cost about 180 to 200 s, and each
carries the same 21.8 ns of warm-up, dropped and trailing slots as before, so the cost per
transient of `line.sweep` sets most of what is left. A copy of commit c88ed21 with `bench/line.py`
of commit fd03523 (branch linefast, slots sized to each code's delay, one warm slot, KLU; not
merged here) took 226.1 s in the same tt 250 MHz run: 120.1 s of race, 40.8 and 58.7 s for the
two line transients and 6.5 s of model, with cold_lock 1, fine_coarse 4 and pd_trim 12. That run
met a heavier load than f1, where the same race took 89.5 s.

The detector race is then the largest part. Its cost is the analysis itself, 17 races of about
180 time points at the 10 ps ceiling, which a wider ceiling or KLU would cut only by moving the
trips. At ff the race alone took 137 s (`bbpd-trip.md`, run p3), and an operating point there
took 2.8 s of the 9 s of a race. The whole bench was not run at ff.
