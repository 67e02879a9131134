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
            +--> [refbuf] --launch----+--> [div4 TSPC] -> clk_core (f_ref/4, high one period in four)
                  tap0..tap5 ------------------------> [combiner] -> [outdrv] -> 200 fF
                  tap0..tap6 --> [bbpd: mux A -> skew trim -> clk, mux B -> data] -> q
 segments on a filtered rail (poly resistor, MOS capacitor)
 kawa_logic (SystemVerilog): kawa_ctrl on clk_core, kawa_regs on the APB clock, watchdog
      -> coarse[3:0] and fine[6:0] per segment, ld, cal, pd_sel_a/b, pd_trim[4:0], lock
```

The logic starts from reset at minimum delay, searches the coarse code with every fine code at the
guard, nulls the detector's skew (PDCAL), equalises the segments with swapped races from the
calibration launch (CAL) and then tracks with a thermometer pointer, re-centring one segment at a
time as the temperature drifts. Every code change reaches the segments through the load enable
`ld`, which is high in clk_core's low phase, and each segment loads on its own quiet interval. The
sequence, the modes and the register map are in `doc/notes/logic-sequence.md` and
`doc/notes/logic-registers.md`.

## Results

Every row of the specification's limits file is listed. All figures come from schematic netlists
with estimated wire loads; no extracted layout exists yet. Line, model and logic figures come from
`.ci/run` on a clean clone of commit d9520cd (2026-12-20, `signoff run signoff/kawa.toml`). Loop
figures come from run r5 of the loop bench (`signoff sim signoff/kawa.toml loop --corner C` on
commit 51d93a8, the same bench as d9520cd), which runs the specification's two-run form at every
corner (`doc/notes/loop-corners.md`). A blank cell was not run. Rows marked unmet or unbuilt stand
in `signoff/pending` with their reasons.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| ref_range_low, fmin (MHz) | 200 or less | 120.4 | 89.7 | 156.4 | met |
| ref_range_high, fmax (MHz) | 250 or more | 372.1 | 289.4 | 477.9 | met |
| coarse_overlap (%) | 50 or more | 168.0 | 129.1 | 154.3 | met |
| coarse_overlap_cold, ss 1.71 V -40 C (%) | 50 or more | | 65.8 | | met |
| coarse_overlap_hot_low, ff 1.71 V 125 C (%) | 50 or more | | | 169.2 | met |
| fine_monotonic (LSB) | 0.25 or more | 0.71 | 0.71 | -0.27 | unmet at ff |
| fine_monotonic_cold (LSB) | 0.25 or more | | 0.83 | | met |
| fine_monotonic_hot_low (LSB) | 0.25 or more | | | 0.66 | met |
| spacing_trimmed, spacing_trimmed_corners, spacing_untrimmed | 6 ps or less | | | | unbuilt (trim bench) |
| ref_spur, ref_spur_corners, ref_spur_stretch | -30 (-35) dBc or lower | | | | unbuilt (trim bench) |
| lock_typical | 1 | 1 | | | met |
| lock | 1 | 1 | 1 | 0 | unmet at ff (the transistor line started 5.3 ps short of the preset's +31 ps) |
| static_error (ps) | 12 or less | 6.0 | 8.2 | 4.0 | met |
| duty_cycle (%) | 45 to 55 | 48.8 | 51.0 | 48.8 | met |
| supply_jitter (ps pp) | 30 or less | 26.1 | 24.0 | 24.0 | met |
| power (mW, tt) | 8 or less | 3.24 | 2.72 | 3.68 | met |
| model_agreement (%) | 20 or less | 25.1 | 19.6 | 32.8 | unmet at tt and ff |
| cold_lock at 200, 225, 250 MHz (model) | 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | met, with cal_fail set in every run (guard too small, see pending) |
| random_jitter, random_jitter_stretch (model estimate) | 5 (3.5) ps rms or less | | | | unbuilt (noise budget) |
| logic_bench (failures) | 0 | 1 | | | unmet: -40 ps detector offset beyond the trim range |
| logic_reset (unknown outputs) | 0 | 0 | | | met (Icarus) |
| flow_violations, slack_slow, slack_fast | 0, 0 ns, 0 ns | | | | unbuilt (OpenROAD flow script) |

Loop figures other than the lock come from ten reference cycles held on transistors after the
first crossing of the step response and from two ripple periods after them. The cold starts of
the model locked in 2.0 to 3.8 us. The line bench took 744 to 845 CPU seconds a setting, the model
bench 164 to 285 s a run and the loop bench 2,141 (ss) to 5,031 (ff) s a corner, so CI passes its
200 core-minute budget (listed in `signoff/pending`). The delay-against-code curve of the line at
tt is in `doc/plots/tuning_tt.png` and the step response of run r5 at tt in
`doc/plots/lock_tt.png`.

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
