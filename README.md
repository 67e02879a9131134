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
 ref --50R--> [refbuf] --tap0--+--> [seg1]-tap1->[seg2]-tap2-> ... ->[seg6]-tap6--> dummy load
                               |      ^ cal launch (tap0, star) into every segment's input mux
                               |  tap0..tap5 ------------------------> [combiner] -> [outdrv] -> 200 fF
                               |  tap0..tap6 --> [bbpd: mux A -> skew trim -> clk, mux B -> data] -> q
                               +--> [div4 TSPC] -> clk_core (f_ref/4)
 kawa_ctrl (SystemVerilog, clk_core): tracking, lock and loss of lock
      -> coarse[3:0] and fine[6:0] per segment, pd_sel_a/b, pd_trim[4:0], cal, lock
```

## Results

Every row of the specification's limits file is listed. A figure names the run that made it. All
figures so far come from schematic netlists with estimated wire loads (no extracted layout exists
yet).

RESULTS_TABLE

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
| `make loop` | the transistor loop at tt (line table, detector race, then the whole deck from preset codes), printing its figures and writing `build/signoff/.../lock.png` |
| `make test` | unit tests (edge measurements, logic in Icarus, d_cosim), then `signoff run signoff/kawa.toml` |

`make loop CORNER=ss` runs another corner. `make tables` rebuilds the gm/ID and inverter delay
tables that the sizes were taken from.

## Tree

| path | contents |
|---|---|
| `spice/` | one subcircuit a block (`refbuf`, `segment`, `bbpd`, `div4`, `combiner`, `outdrv`), and the levels above (`line`, `kawa_top`) |
| `bench/` | the loop bench, line bench, detector race, combiner bench and the d_cosim port map |
| `rtl/` | `kawa_ctrl` (tracking logic) and the d_cosim wrapper |
| `model/` | edge, duty, line-error, TIE and spur measurements and the ngspice output reader |
| `tools/` | corner headers and the sizing tables |
| `tests/` | unit tests, logic testbench, test inputs (`cases/`) |
| `doc/` | design review record, notes on each design failure and run |

## Packages

numpy, matplotlib and pytest come from PyPI (`requirements.txt`). ngspice 45 with XSPICE and
d_cosim, Verilator, Icarus Verilog and the sky130A PDK under `$PDK_ROOT` are expected on the
machine, and `.ci/run` installs Icarus Verilog and Verilator from Debian where they are missing.
