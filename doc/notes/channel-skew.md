# Combiner channel skew

## Testbench

`bench/channel_skew.py` is the command bench `combiner` of `signoff/combiner.toml`. It measures the
delay of each of the six combiner channels, from the tap's rising edge to the output edge it causes
at the 200 fF load, and prints `channel_skew_ps`, the larger of the spread among the set channels
(t0, t2, t4, output rising) and the spread among the reset channels (t1, t3, t5, output falling).
The specification's limit is 1.0 ps at tt, ss and ff.

Each tap is driven from its own ideal pulse source through 50 ohm into a `refbuf`, the segment
output pair with a replica fine bank. The sources have 100 ps edges and 50 % duty at 250 MHz, and
source k crosses half supply exactly k T/6 after source 0 (T = 4 ns). Every tap carries the same
load, so a measured skew belongs to the combiner.

| load on every tap | instance in the deck |
|---|---|
| next segment's input channel | the tap6 load of `line.spice` (`xdn`, `xdp`, `xdgn`, `xdgp`, `cw_dum`), read from that file |
| one channel of each detector mux | a real `bbpd` with no channel selected and trim at mid code (16), its t6 tied low |
| combiner input | the combiner under test (`$SIGNOFF_NETLIST`) |
| routing | 5 fF, as `cw_tap*` in `kawa_top` |

In `kawa_top` tap0 also carries the selected channel of detector mux A. That channel is left
unselected here, because a heavier tap0 would show as a channel 0 skew that is not the combiner's.
The latch nodes drive the schematic `outdrv` (`spice/outdrv.spice`), whose output drives 200 fF.

The deck uses `.options method=trap rshunt=1e12 klu` with a 2 ps step ceiling and runs 17 ns,
a little over four reference periods. The waveforms of t0 to t5 and the output are written with `wrdata` and measured
in Python (`measure/channel_skew.py`, tests in `tests/test_channel_skew.py`). All crossings are
taken at half supply.

## Measurement

The latch comes out of the operating point near its metastable point, so nothing is counted before
the output has crossed half supply twice, nor in the first reference period. Counting starts at the
next rising edge of t0 and covers three whole periods. Tap edges must follow each other in channel
order, and between one tap edge and the next the output must cross exactly once, in the direction of
that tap's channel. Any other pattern, a missing edge or an unreadable waveform file stops the
bench with a non-zero exit. Each channel's delay is the mean of its three edges.

| figure | meaning |
|---|---|
| `channel_skew_ps` | larger of `set_spread_ps` and `reset_spread_ps` |
| `set_spread_ps`, `reset_spread_ps` | largest minus smallest delay among channels 0, 2, 4 and among 1, 3, 5 |
| `delay_chK_ps` | channel K, tap K's rise to the output's crossing |
| `tap_delay_chK_ps` | tap K's rise after its own source edge, so that a driver difference shows |
| `tap_spread_ps` | largest minus smallest `tap_delay_chK_ps` |
| `cycle_spread_max_ps` | largest spread of one channel's delay over the three periods |
| `bench_cpu_s` | CPU of the ngspice run |

## Results

The figures come from the schematic (`spice/combiner.spice` with its `cw_*` wire estimates),
simulated by ngspice 45 at commit 0892576 with one run at a time:

    signoff sim signoff/combiner.toml combiner --corner tt --schematic     # and ss, ff

| corner | skew (ps) | set channels 0 / 2 / 4 (ps) | reset channels 1 / 3 / 5 (ps) | tap delay (ps) | tap spread (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt, 1.80 V, 25 C | 0.0008 | 280.5804 / 280.5812 / 280.5812 | 275.3987 / 275.3987 / 275.3987 | 303.61 | 0.0003 | 16.7 |
| ss, 1.71 V, 125 C | 0.0006 | 360.7710 / 360.7716 / 360.7716 | 362.3071 / 362.3071 / 362.3071 | 386.79 | 0.0010 | 16.0 |
| ff, 1.89 V, -40 C | 0.0006 | 218.6276 / 218.6282 / 218.6282 | 211.2855 / 211.2855 / 211.2855 | 242.68 | 0.0002 | 16.3 |

The schematic channels are identical, so the skew is numerical only. The limit will be judged on the
extracted combiner once its layout exists.

## Checks

Step ceiling. The tt run was repeated with a 1 ps ceiling (`--step 1e-12`) on the header and netlist
of signoff's tt run folder, at commit 0892576. The skew stayed at 0.0008 ps, and every channel delay
moved by the same 0.034 ps (280.5468 and 275.3646 ps). The 2 ps ceiling is therefore kept. The 1 ps
run took 31.3 CPU s.

Wire estimates. With the 20 `cw_*` lines removed from a scratch copy of the schematic netlist, the
tt run at commit 0b2572e gave a skew of 0.0006 ps, with set delays of 267.49 ps and reset delays of
261.99 ps. The bench needs no node of the combiner other than its ports.

Sensitivity. In a scratch copy of the netlist, channel 2's outb pull-down (`xdn2`) was widened from
1.5 to 1.6 um. At tt (commit 0b2572e) the bench read a set spread of 1.9127 ps (channel 2 at
278.7157 ps against 280.62 ps) and a skew of 1.9127 ps, so a drawn asymmetry of that size is seen
and fails the row.

The scratch runs use the same script directly:

    .venv/bin/python bench/channel_skew.py --header HEADER --netlist NETLIST --dir FOLDER --corner tt

No simulation or measurement failure was met while the bench was built.
