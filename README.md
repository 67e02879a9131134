# kawa-edge

kawa-edge is a clock-multiplying delay-locked loop for SKY130. It gives a pipelined ADC its
sampling clock at three times a 200 to 250 MHz reference (600 to 750 MHz) with no oscillator, so no
jitter accumulates past one reference period. The reference launches a line of six matched delay
segments that is locked to one period, which puts rising tap edges every 60 degrees. An edge
combiner sets its output on the 0, 120 and 240 degree taps and resets it on the 60, 180 and 300
degree taps, so the fundamental and second harmonic of the reference cancel at the output. Tracking
logic clocked at a quarter of the reference rate keeps the line at one period from the decisions of
a bang-bang phase detector.

```
 ref --50R--+--> [refbuf] --tap0--> [seg1]-tap1->[seg2]-tap2-> ... ->[seg6]-tap6--> terminations
            |                         ^ cal launch (star) into every segment's input mux
            +--> [refbuf] --launch----+--> [div4 TSPC] -> clk_core (f_ref/4, high one period in four), clk_phase
                  tap0..tap5 ------------------------> [combiner] -> [outdrv] -> 200 fF
                  tap0..tap6 --> [bbpd: mux A -> skew trim -> clk, mux B -> data] -> q
 segments on a filtered rail (poly resistor, MOS capacitor)
 kawa_logic (SystemVerilog): kawa_ctrl on clk_core, kawa_regs on the APB clock, watchdog
      -> coarse[3:0] and fine[6:0] per segment, ld, cal, pd_sel_a/b, pd_trim[4:0], lock
```

The logic starts from reset at minimum delay, searches the coarse code with every fine code at the
guard, nulls the detector's skew (PDCAL), equalises the segments with swapped races from the
calibration launch (CAL) and then tracks with a thermometer pointer, re-centring one segment at a
time as the temperature drifts. CAL measures every segment against segment 1 and then takes the
rounded mean of the six trims from each, so a trim covers a segment's offset from the mean of its
die and the trims leave the line's length alone. The guard is 27 codes and a centred trim may reach
+/-21 codes before cal_fail is set; both live in `rtl/kawa_pkg.sv`, which the benches and the model
read. Every code change reaches the segments through the load enable `ld`, which is high in the
second and third reference periods of a core cycle (gated by the divider's second toggle), so it
falls one reference period before the codes move again. Each segment samples ld at the rise of its
output and loads on its own quiet interval. The sequence, the modes and the register map are in
`doc/notes/logic-sequence.md` and `doc/notes/logic-registers.md`.

## Results

Every row of the specification's limits file is listed. All figures come from schematic netlists
with estimated wire loads; no extracted layout exists yet. A blank cell was not run. Rows marked
unmet or unbuilt stand in `signoff/pending` with their reasons. The runs are:

| run | command | commit |
|---|---|---|
| CI bcbe8c4 | `.ci/run` on a clean clone with an empty HOME (rehearsal): `signoff run signoff/kawa.toml`, every row below unless another run is named | bcbe8c4 |
| CI 07cd664 | `.ci/run` on a clean clone: `signoff run signoff/kawa.toml` | 07cd664 |
| coldlock a4ac6a1 | `make coldlock` (`bench/model.py --sweep 200 250 0.5` at each corner, `doc/notes/model-coldlock.md`) | a4ac6a1 |
| loop r5, r6, r8 | `signoff sim signoff/kawa.toml loop --corner C` (`doc/notes/loop-corners.md`); r8 at tt alone, with the pfet trim bank | 51d93a8, 60bd332, b43b6af |
| loop r9, r10 | the same on branch `split` (every deck at trtol 1, the ripple in a second deck), not merged; r9 at ff, r10 at tt and ff | b7b1e8d, 384afdd |

| row | limit | tt | ss | ff | status | run |
|---|---|---|---|---|---|---|
| ref_range_low, fmin on the filtered rail (MHz) | 200 or less | 122.9 | 91.7 | 159.2 | met | CI bcbe8c4 |
| ref_range_high, fmax on the filtered rail (MHz) | 250 or more | 349.1 | 271.6 | 447.3 | met | CI bcbe8c4 |
| coarse_overlap (%) | 50 or more | 172.0 | 154.3 | 172.6 | met | CI bcbe8c4 |
| coarse_overlap_cold, ss 1.71 V -40 C (%) | 50 or more | | 91.9 | | met | CI bcbe8c4 |
| coarse_overlap_hot_low, ff 1.71 V 125 C (%) | 50 or more | | | 163.7 | met | CI bcbe8c4 |
| fine_monotonic (LSB) | 0.25 or more | 0.80 | 0.72 | 0.82 | met | CI bcbe8c4 |
| fine_monotonic_cold (LSB) | 0.25 or more | | 0.90 | | met | CI bcbe8c4 |
| fine_monotonic_hot_low (LSB) | 0.25 or more | | | 0.70 | met | CI bcbe8c4 |
| spacing_trimmed, spacing_trimmed_corners, spacing_untrimmed | 6 ps or less | | | | unbuilt (trim bench) | |
| ref_spur, ref_spur_corners, ref_spur_stretch | -30 (-35) dBc or lower | | | | unbuilt (trim bench) | |
| lock_typical | 1 | 1 | | | met | CI bcbe8c4 |
| lock | 1 | 1 | 1 | 0 | unmet at ff (the line bench reads the line long at ff, see below) | CI bcbe8c4 |
| static_error (ps) | 12 or less | 1.5 | 6.6 | 2.3 | met | CI bcbe8c4 |
| duty_cycle (%) | 45 to 55 | 49.1 | 49.5 | 49.0 | met | CI bcbe8c4 |
| supply_jitter (ps pp) | 30 or less | 19.7 | 18.9 | 18.6 | met | CI bcbe8c4 |
| power (mW, tt) | 8 or less | 3.26 | 2.82 | 3.71 | met | CI bcbe8c4 |
| model_agreement (%) | 20 or less | 48.9 | 8.0 | 132.5 | unmet at tt and ff | CI bcbe8c4 |
| cold_lock at 200, 225, 250 MHz (model) | 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | met, every run calibrated (cal_fail 0, trims as the offsets need) | CI bcbe8c4 |
| random_jitter, random_jitter_stretch (model estimate) | 5 (3.5) ps rms or less | | | | unbuilt (noise budget) | |
| logic_bench (failures) | 0 | 0 | | | met | CI bcbe8c4 |
| logic_reset (unknown outputs) | 0 | 0 | | | met (Icarus) | CI bcbe8c4 |
| flow_violations, slack_slow, slack_fast | 0, 0 ns, 0 ns | | | | unbuilt (OpenROAD flow script) | |

The rows of CI bcbe8c4 carry the segment with the shortened high sections, the sampled-ld strobe,
full feedback gates in its latches, and a guard of 27 codes. fmin and fmax are measured on three
segments fed through the filter's own devices at the code's own period, with drops of 18.1 mV at
the fmax code at ss and 14.5 mV at ss, -40 C (`doc/notes/line-bench.md`); the overlap still comes
from the table on the main rail (listed). `make coldlock` locked and calibrated at all 101
references of every corner. The latches' storage nodes had floated up to 0.27 V over vdd, which
cost the closed transistor deck most of its CPU (`doc/notes/latch-overshoot.md`); the loop deck
runs at abstol 1e-10, and the loop and rail decks start the code latches on their bus code,
because the latches have no start-up state of their own (`doc/notes/latch-startup.md`, listed).

The transistor loop bench starts in tracking from the model's preset codes with every trim at 0
and runs no CAL, so its lock figures count no calibration (listed as `loop-lock-uncalibrated`);
calibration is shown by the model's cold starts only, until the trim bench is built.

Loop figures other than the lock come from ten reference cycles held on transistors after the
first crossing of the step response and from two ripple periods after them. Settling is timed
from the first decision. At ff the model's line is fitted to line decks that run at trtol 7,
while the loop deck runs at trtol 1, and the line decks read a segment about 7 ps long there
(`doc/notes/line-ff-gap.md`), so in CI bcbe8c4 the ff transistor line started 15.1 ps short where
the model's preset meant 38.8 ps long, and the loop was not held. At tt it started 20.8 ps short
of the preset, which sets the model error there. With every deck at trtol 1 (CI rehearsal of commit 4fed913), tt and ss locked with model
errors of 6.4 % and 8.9 %, but the ff transistor deck then ran a whole ten-decision step and did
not finish within the bench's 120-minute limit, so that change is not in this commit. A fourth
attempt on branch `split` runs the supply ripple in a second transistor deck beside the step deck
and fits the line first on the rail that a prior expects. At tt it locked with a model error of
12.9 % (run r10), but at ff its decks needed about 21 CPU seconds a simulated ns and had not
finished within the bench's limit, so it is not merged (`doc/notes/loop-corners.md`). In the CI
rehearsal of bcbe8c4 the line bench took 536 to 589 CPU seconds a setting, the model bench 47 to
77 s a run and the loop bench 1,183 (tt), 1,098 (ss) and 1,326 (ff) s; CI took 1,667 s of wall
time on 8 cores and 132 core-minutes. CI 07cd664 had taken 3,959 s and 226 core-minutes on the CI
machine (listed in `signoff/pending`). The delay-against-code curve of the line at tt is in `doc/plots/tuning_tt.png` and the step response
of loop run r5 at tt in `doc/plots/lock_tt.png`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. Only a final line of
SIGNOFF PASS is signed off. The configuration is `signoff/kawa.toml`, which includes the locked
limits `signoff/kawa.limits.toml`. Rows and parts that are not met or not built yet are listed with
their reasons in `signoff/pending`, and `.ci/run` prints that list.

## Use

Two commands do all set-up on a fresh machine (Python packages go into `.venv`, the logic is built
for d_cosim with Verilator):

| command | what it does |
|---|---|
| `make loop` | the loop bench at tt in the two-run form (detector race, line fit on the filtered rail, the model's settling run and the transistor run from the same presets), printing its figures and writing the step response to `build/lock_tt.png` |
| `make test` | unit tests (measurements, logic in Icarus, d_cosim, model), beside `signoff run signoff/kawa.toml` |

| further target | what it does |
|---|---|
| `make tables` | gm/ID and inverter delay tables that the sizes were taken from |
| `make line-tables` | per-code delay tables of the logic bench (`tests/cases/line_table_*.csv`) |
| `make coldlock` | the model's cold start from 200 to 250 MHz in 0.5 MHz steps at each corner |

## Tree

| path | contents |
|---|---|
| `spice/` | one subcircuit a block (`refbuf`, `segment`, `bbpd`, `div4`, `combiner`, `outdrv`), and the levels above (`line`, `kawa_top`) |
| `bench/` | the loop, line, model and logic benches, the detector race and mismatch bench, the combiner bench, the code-loading and segment-mismatch benches, the d_cosim port map |
| `rtl/` | `kawa_ctrl` (sequencer, calibration, tracking), `kawa_regs` (APB3 registers), `kawa_logic` (top) and the d_cosim wrapper |
| `measure/` | edge, duty, line-error, settling, TIE and spur measurements and the ngspice output reader |
| `model/` | the loop model: fit, deck and runs |
| `tools/` | corner headers, the sizing tables and the logic bench's table generator |
| `tests/` | unit tests, logic testbenches, test inputs (`cases/`) and deliberate test bugs (`faults/`) |
| `doc/` | design review record, notes on each design failure and run, plots |

## Packages

numpy, matplotlib and pytest come from PyPI (`requirements.txt`). ngspice 45 with XSPICE and
d_cosim, Verilator, Icarus Verilog and the sky130A PDK under `$PDK_ROOT` are expected on the
machine, and `.ci/run` installs Icarus Verilog and Verilator from Debian where they are missing.
