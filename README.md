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
 ref --50R--+--> [refbuf] --tap0--> [seg1]-tap1->[seg2]-tap2-> ... ->[seg6]-tap6--> dummy load
            |                         ^ cal launch (star) into every segment's input mux
            +--> [refbuf] --launch----+--> [div4 TSPC] -> clk_core (f_ref/4)
                  tap0..tap5 ------------------------> [combiner] -> [outdrv] -> 200 fF
                  tap0..tap6 --> [bbpd: mux A -> skew trim -> clk, mux B -> data] -> q
 kawa_ctrl (SystemVerilog, clk_core): tracking, lock and loss of lock
      -> coarse[3:0] and fine[6:0] per segment, pd_sel_a/b, pd_trim[4:0], cal, lock
```

## Results

Every row of the specification's limits file is listed. A figure names the run that made it. All
figures so far come from schematic netlists with estimated wire loads (no extracted layout exists
yet).

Line figures come from the line bench (`bench/line.py`, run by `signoff run` in CI at each corner,
2026-12-20). Loop figures come from the loop bench (`bench/loop.py`, the same run), which measures
the line and races the detector at the corner and then runs the whole transistor deck at 250 MHz
from preset codes with a phase error. A blank cell was not run. Rows marked unbuilt or unmet stand
in `signoff/pending` with their reasons.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| ref_range_low, fmin | 200 MHz or less | 104.0 | 77.0 | 135.9 | met |
| ref_range_high, fmax | 250 MHz or more | 266.7 | 196.8 | 359.3 | unmet at ss |
| coarse_overlap | 50 % or more | 73.1 | 64.6 | 97.1 | met |
| spacing_trimmed (10 seeds at tt and ss) | 6 ps or less | | | | unbuilt (trim bench) |
| spacing_trimmed_corners | 6 ps or less | | | | unbuilt (trim bench) |
| spacing_untrimmed (reported) | none | | | | unbuilt (trim bench) |
| ref_spur (10 seeds at tt and ss) | -30 dBc or lower | | | | unbuilt (spur bench) |
| ref_spur_corners | -30 dBc or lower | | | | unbuilt (spur bench) |
| ref_spur_stretch | -35 dBc or lower | | | | unbuilt (spur bench) |
| lock_typical | 1 | 1 | | | met (lock at 236 ns) |
| lock | 1 | 1 | no run | 1 | unmet at ss (fmax row); at ff the flag rose at 263.8 ns, inside the 264 ns window by 0.2 ns |
| static_error | 12 ps or less | 4.7 | | 1.9 | met at tt and ff, not measured at ss |
| duty_cycle | 45 to 55 % | 49.0 | | 48.9 | met at tt and ff, not measured at ss |
| supply_jitter | 30 ps pp or less | 33.8 | | 29.2 | unmet at tt (line supply sensitivity), not measured at ss |
| power (tt only) | 8 mW or less | 3.03 | | | met |
| model_agreement | 20 % or less | | | | unbuilt (loop model) |
| cold_lock (model) | 1 | | | | unbuilt (loop model, sequencer, calibration) |
| random_jitter (model estimate) | 5 ps rms or less | | | | unbuilt (noise budget) |
| random_jitter_stretch | 3.5 ps rms or less | | | | unbuilt (noise budget) |
| logic_bench | 0 failures | | | | unbuilt (bench around the model) |
| logic_reset | 0 unknown outputs | 0 | | | met (Icarus, `bench/logic.py`) |
| flow_violations | 0 | | | | unbuilt (OpenROAD flow script) |
| slack_slow | 0 ns or more | | | | unbuilt (OpenROAD flow script) |
| slack_fast | 0 ns or more | | | | unbuilt (OpenROAD flow script) |

At ss the loop bench stops before the deck, because no coarse code reaches T/6 at 250 MHz within
the fine guard (the fmax row). Every figure is from the schematic with estimated wire loads.

The lock transient of the CI run at tt is in `doc/plots/lock_tt.png`. The preset line was 16.6 ps
(15 LSB) long at tt and 40.1 ps short at ff, the detector trim came from the race at the same
corner (code 11 at tt, 12 at ff), and at tt the loop settled with a 1.4 ps dither. Power at ff was
3.46 mW. The delay-against-code curve of the line at tt is in `doc/plots/tuning_tt.png`
(`bench/line.py --plot` at tt, schematic, 2026-12-20, before the launch buffer was added, which
moved fmax by less than 0.1 MHz).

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
| `make loop` | the transistor loop at tt (line table, detector race, then the whole deck from preset codes), printing its figures and writing the lock transient to `build/lock_tt.png` |
| `make test` | unit tests (edge measurements, logic in Icarus, d_cosim), then `signoff run signoff/kawa.toml` |

`make loop CORNER=ss` runs another corner. `make tables` rebuilds the gm/ID and inverter delay
tables that the sizes were taken from.

## Tree

| path | contents |
|---|---|
| `spice/` | one subcircuit a block (`refbuf`, `segment`, `bbpd`, `div4`, `combiner`, `outdrv`), and the levels above (`line`, `kawa_top`) |
| `bench/` | the loop bench, line bench, detector race, combiner bench and the d_cosim port map |
| `rtl/` | `kawa_ctrl` (tracking logic) and the d_cosim wrapper |
| `measure/` | edge, duty, line-error, TIE and spur measurements and the ngspice output reader |
| `model/` | the loop model |
| `tools/` | corner headers and the sizing tables |
| `tests/` | unit tests, logic testbench, test inputs (`cases/`) |
| `doc/` | design review record, notes on each design failure and run |

## Packages

numpy, matplotlib and pytest come from PyPI (`requirements.txt`). ngspice 45 with XSPICE and
d_cosim, Verilator, Icarus Verilog and the sky130A PDK under `$PDK_ROOT` are expected on the
machine, and `.ci/run` installs Icarus Verilog and Verilator from Debian where they are missing.
