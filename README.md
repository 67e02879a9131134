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
die and the trims leave the line's length alone. In CAL segment 6 keeps the tap6 termination while taps 1 to 5 lose the next segment's input, so its trim also holds that load, which the loop model, with one delay a code in both modes, does not carry. The guard is 27 codes and a centred trim may reach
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
| CI ef0b809 | `.ci/run` on a clean clone with an empty HOME (rehearsal): `signoff run signoff/kawa.toml`, every row below unless another run is named | ef0b809 |
| loop m6 | `signoff sim -j 1 --corner C signoff/kawa.toml loop` (`doc/notes/loop-corners.md`), the sixth attempt at model_agreement at ff, with the same figures as CI ef0b809 | ba18051 |
| coldlock a4ac6a1 | `make coldlock` (`bench/model.py --sweep 200 250 0.5` at each corner, `doc/notes/model-coldlock.md`) | a4ac6a1 |
| fine curve k7 to k9 | `tools/fine_curve_check.py` at each corner, second attempt (`doc/notes/model-fine-curve.md`) | 82e1a2e |

| row | limit | tt | ss | ff | status | run |
|---|---|---|---|---|---|---|
| ref_range_low, fmin on the filtered rail (MHz) | 200 or less | 123.5 | 91.8 | 161.8 | met | CI ef0b809 |
| ref_range_high, fmax on the filtered rail (MHz) | 250 or more | 345.7 | 269.3 | 442.8 | met | CI ef0b809 |
| coarse_overlap (%) | 50 or more | 167.1 | 151.2 | 175.9 | met | CI ef0b809 |
| coarse_overlap_cold, ss 1.71 V -40 C (%) | 50 or more | | 78.2 | | met | CI ef0b809 |
| coarse_overlap_hot_low, ff 1.71 V 125 C (%) | 50 or more | | | 163.6 | met | CI ef0b809 |
| fine_monotonic (LSB) | 0.25 or more | 0.86 | 0.74 | 0.87 | met | CI ef0b809 |
| fine_monotonic_cold (LSB) | 0.25 or more | | 0.95 | | met | CI ef0b809 |
| fine_monotonic_hot_low (LSB) | 0.25 or more | | | 0.73 | met | CI ef0b809 |
| powerup_load (segments on the reset code after power-up on (15, 127)) | 6 or more | 6 | 6 | 6 | met | CI ef0b809 |
| powerup_load_cold, ss 1.71 V -40 C | 6 or more | | 6 | | met | CI ef0b809 |
| powerup_load_hot_low, ff 1.71 V 125 C | 6 or more | | | 6 | met | CI ef0b809 |
| spacing_trimmed, spacing_trimmed_corners | 6 ps or less | | | | unmet as built (CAL loads segment 6 more than the others); trim bench not built | |
| spacing_untrimmed | 6 ps or less | | | | unbuilt (trim bench) | |
| ref_spur, ref_spur_corners, ref_spur_stretch | -30 (-35) dBc or lower | | | | unbuilt (trim bench) | |
| lock_typical | 1 | 1 | | | met | CI ef0b809 |
| lock | 1 | 1 | 1 | 1 | met | CI ef0b809 |
| static_error (ps) | 12 or less | 0.7 | 6.5 | 1.0 | met | CI ef0b809 |
| duty_cycle (%) | 45 to 55 | 49.1 | 49.4 | 49.0 | met | CI ef0b809 |
| supply_jitter (ps pp) | 30 or less | 18.3 | 16.7 | 18.5 | met | CI ef0b809 |
| power (mW, tt) | 8 or less | 3.25 | 2.82 | 3.71 | met | CI ef0b809 |
| model_agreement (%) | 20 or less | 11.7 | 2.3 | 11.9 | met | CI ef0b809 |
| cold_lock at 200, 225, 250 MHz (model) | 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | met, every run calibrated (cal_fail 0) | CI ef0b809 |
| cal_trim_error at 200, 225, 250 MHz (model, codes) | 1 or less | 0, 1, 1 | 0, 0, 0 | 1, 0, 1 | met | CI ef0b809 |
| random_jitter, random_jitter_stretch (model estimate) | 5 (3.5) ps rms or less | | | | unbuilt (noise budget) | |
| logic_bench (failures) | 0 | 0 | | | met | CI ef0b809 |
| logic_reset (unknown outputs) | 0 | 0 | | | met (Icarus) | CI ef0b809 |
| flow_violations, slack_slow, slack_fast | 0, 0 ns, 0 ns | | | | unbuilt (OpenROAD flow script) | |

The line bench also prints `predecessor_spread_ps`, the spread of fine 63 and 64 at the lock
coarse code after predecessors 32, 62, 65 and 96 with one and eight periods of settling at
250 MHz: 0.062, 0.056 and 0.034 ps at tt, ss and ff in CI ef0b809. A segment's delay does not
remember the code before it, but it grows with the time its input was low before the edge, so
every table and fine-sweep slot is low for half the period it stands for (`doc/notes/predecessor.md`;
the longest codes of the range table are listed as `table-low-time`). The model's fine curve
against every fine code of the line bench's sweep is 0.83, 2.47 and 1.04 LSB off at tt, ss and ff,
against the plan's 0.5 (fine curve k7 to k9, listed as `model-fine-curve`).

Every compared deck (line, races, model fit, loop) runs at one option set, `kit.DECK_OPTIONS`
(abstol 1e-10, trtol 1), and a 20 ps ceiling, the line bench's fine sweep at 10 ps. The tap6
termination's dummy outputs and the fine bank's channel nodes are held both ways, and the loop and
rail decks start div4 and the detector latch in one state (`doc/notes/startup.md`). The code
latches start through the line's reset input `rstn`, which holds every strobe open while the
logic's reset is asserted (`doc/notes/latch-startup.md`), and no deck sets them by `.ic`. fmin and fmax are measured on three segments fed through the filter's own
devices at the code's own period; the overlap comes from the table on the main rail (listed).

The loop model's segment is exact at every code that its run measures around the lock coarse
code, with the coarse codes between interpolated. Its fine curve is measured on both sides of
every carry into bit 4 and above that CAL can cross (fine 31/32 to 95/96) and is straight between
measured codes (`doc/notes/model-loop.md`, `doc/notes/model-fine-curve.md`). `table_error_ps`,
the largest difference between the model deck's segment and those measured delays, was below
7e-6 ps in every model run of CI ef0b809 but one, and 0.91 ps at ff and 200 MHz, where the search
ended on another coarse code than the one measured and its fine points are interpolated. The whole table (every
coarse code, every fine code) cost about 570 CPU s a run and is not measured in CI (listed as
`model-per-code`).

The transistor loop bench starts in tracking from the model's preset codes with every trim at 0
and runs no CAL and takes pd_trim from a race of tap0 against tap6, not from PDCAL's race of tap1
against tap1, so static_error counts no PDCAL error, and its lock figures count no calibration
(listed as `loop-lock-uncalibrated`); calibration is shown by the model's cold starts only, until the trim bench is built. Loop figures
other than the lock come from ten reference cycles held on transistors after the first crossing
of the step response, and the supply jitter from two ripple periods that the same deck runs
after those cycles. Settling is timed from the first decision to the detector's trip
after trim. With the model's detector passing through the trip raced at the applied trim code,
model_agreement was met at every corner in CI ef0b809 (11.7, 2.3 and 11.9 %), the sixth attempt
at ff (`doc/notes/loop-corners.md`).

CI's CPU is over its budget (listed as `ci-cpu-budget`): the rehearsal of ef0b809 printed 191
core-minutes in 2,962 s of wall time on 8 cores (loop benches 2,391, 1,131 and 1,976 CPU s at tt,
ss and ff with the supply ripple in the step deck, line benches 349 to 813 s a setting, model
benches 80 to 251 s a run), against 220 in the rehearsal of 7911b62 (`doc/notes/cpu-time.md`,
which costs every bench). The
delay-against-code curve of the line at tt is in `doc/plots/tuning_tt.png` and the step response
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
| `make fine-curve` | the model's fine curve against the line bench's fine sweep of every fine code, at each corner |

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
