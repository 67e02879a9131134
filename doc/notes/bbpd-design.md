# bbpd: bang-bang phase detector

The detector races one tap (mux A) against another (mux B) and tells which came first. Mux A clocks a
StrongARM flop and mux B is its data. A NAND latch holds the result on q and qb. q = 1 means that B was
already high at A's rising edge, which in tracking (A = tap0, B = tap6) means that the line is too short.

## Ports

| port | direction | function |
|---|---|---|
| t0..t6 | in | taps, one NAND input pair per mux |
| a0..a6 | in | one-hot select of mux A (high selects t_i) |
| b0..b6 | in | one-hot select of mux B |
| k0..k4 | in | skew trim of path A, binary, higher code is more delay on A |
| q, qb | out | decision, held by the latch while the flop precharges |
| vdd, vss | supply | |

## Structure

Each mux channel is a private NAND of its tap and its select, followed by a private pfet onto the
mux's shared node. The shared node is a wired OR with a weak nfet load (0.42/1), and two inverters
take it to the mux output net (12 fF estimated). In the NAND the tap device (1.68/0.25) is on top,
so its source sits at vss through the wide select device (2.52/0.15) and the tap device alone sets
the discharge of the private node n. A minimum pfet on the tap restores n after the tap falls, and a
minimum pfet on the select holds n high in an unselected channel, so an unselected tap never reaches
the shared node. The channel pfet is 5.04/0.15.

The trim on path A is five binary-weighted pfet MOS capacitors (unit 0.84/0.22, m = 1 to 16) with
their gates on the mux A output and their channels on the buffered code. Each bit passes through a
minimum inverter and then an inverter scaled with the bit. Path B carries the same capacitors tied
at code 19, so the trim can move the trip either way (code 16 before the tail precharge, `bbpd-precharge.md`). The pfet bank's step grows 1.20 times from tt
to ss against 1.30 for the earlier nfet bank, so one range covers a 40 ps offset of either sign at
ss without too coarse a step at tt (detector trim range note): 2.49 ps a code at tt, 3.02 at ss and
2.19 at ff, trips of -36.3 to 40.9 ps at tt. Path B also has a fixed inverter pair that cancels most of the flop's
sampling delay.

The flop compares the B path's data with its own complement (the node one inverter earlier) and is
precharged while its clock is low, its tail included, so no decision depends on the one before
(see bbpd-precharge). Two small bleeder nfets from the internal nodes to the tail keep
both sides discharging while the clock is high (see bbpd-flop). Each flop output drives the latch
through two inverters (see bbpd-hysteresis).

| group | devices |
|---|---|
| two muxes (7 channels of 5, a load and two inverters each) | 80 |
| trim, two code inverters a bit and twin | 30 |
| path buffers (A 4, B 8) | 12 |
| StrongARM flop with bleeders and tail precharge | 14 |
| latch drivers | 8 |
| NAND latch | 8 |
| total | 152 |

## Channel matching

Calibration swaps the flop's inputs, which cancels the flop's offset but not the channels. A
segment's trim is off by half the difference of the (A + B) channel delay sums of its tap and tap1,
so the delay difference of two channels of one mux is held to 1.5 ps sigma or less at ss.

The kit's mismatch is a threshold shift alone, 3.36 mV um for nfet_01v8 and 5.86 mV um for
pfet_01v8 over the square root of the gate area. For the nfet the shift is further multiplied by
short, narrow and small-area terms, which give a 1.26/0.15 device 16.4 mV of sigma against the 7.7 mV
of the area term alone, and the 1.68/0.25 tap device 8.1 mV. The tap device is therefore longer
rather than wider, because the same gate area at l = 0.25 has less of that penalty and less overlap
capacitance. The pfet's threshold shift has no such terms, so the channel pfet (6.7 mV) can be short.

In the first mux every channel was a stacked tap and select nfet pair (1.26/0.15) discharging the
shared collector node with all seven channels' drains on it. The tap device's mismatch then acted
over the whole slow discharge. In the present mux the tap device discharges only its own node n,
and the wide channel pfet moves the shared node quickly, so both devices act over a short edge.

### Measurement

`bench/bbpd_mismatch.py` places three copies of the detector in a deck, each with all seven taps of
both muxes on one edge from two reference buffers in parallel, so the edge is about as fast as on a
loaded tap of the line. The selects step through the seven channels in one transient (a 2.5 ns window
each, after a warm-up edge), and the delay from the tap to clk and to din is taken at half supply.
Each copy's mean and each channel's mean over all copies are removed, and the rest gives the sigma
of a two-channel difference with 6 degrees of freedom a copy and mux. The bench also prints the
sigma of half the difference of two (A + B) sums, which is what enters a segment's trim. Each seed
is one deck run with `.options seed=N`. Note that `set rndseed=N` (in the deck or in .spiceinit)
did not repeat a draw in ngspice 45 here, while `.options seed=N` did, also across `reset`.

    .venv/bin/python bench/bbpd_mismatch.py --corner ss --seeds 1,2,3,4,5,6,7,8,9,10

A deck of three copies costs about a minute of CPU. Larger decks cost more per copy, because every
copy's edges land at slightly different times and the time step must resolve all of them.

The bounds are 95 % from the normal approximation to the chi-square distribution.

| design | corner | seeds | copies | two-channel difference, sigma (ps) | 95 % bounds (ps) | trim error, sigma (ps) |
|---|---|---|---|---|---|---|
| stacked pull-down (1.26/0.15) | tt | 1 to 5 | 15 | 2.67 | 2.39 to 2.96 | 2.06 |
| stacked pull-down (1.26/0.15) | ss | 1 to 5 | 15 | 4.66 | 4.16 to 5.16 | 3.60 |
| NAND and pfet (present) | tt | 1 to 10 | 30 | 1.03 | 0.95 to 1.10 | 0.80 |
| NAND and pfet (present) | ss | 1 to 10 | 30 | 1.40 | 1.30 to 1.50 | 1.07 |

All four rows are schematic runs of the bench of commit 1d23877, the first two on the detector
netlist of commit 32f3a76. The same bench with nominal models (`--nominal`, ss, present mux) gives
a channel-to-channel spread of 0.36 ps or less, which is the numerical floor of the delay measure
and is removed with the channel means. The flop and trim cells are common to every channel of a mux and drop out of these figures.
Mismatch of the flop itself is cancelled by the swapped races and has not been simulated.

## Tap load

The tap load is the charge that the detector draws on a rising tap edge, over the supply, from
`bench/bbpd_power.sp` (tap0 selected in mux A, tap6 in mux B, tap3 in neither). A selected channel
loads its tap more than an unselected one, because the tap device of a selected channel has its
source at vss and n falls under it. In tracking, tap0 and tap6 are selected and taps 1 to 5 are not.

| tap | first mux, tt (fF) | present mux, tt (fF) | change (fF) |
|---|---|---|---|
| selected in mux A, unselected in mux B | 4.94 | 7.69 | +2.75 |
| selected in mux B, unselected in mux A | 3.34 | 6.09 | +2.75 |
| selected in neither | 3.11 | 4.07 | +0.96 |

Both columns are schematic runs of the deck of commit 3d5217b at tt, the first on the detector netlist
of commit 32f3a76. The two selected rows differ by 1.6 fF in both designs, which was not traced.
Note that the difference between a selected and an unselected tap has grown from about 1.8 fF
to 3.6 fF. Calibration races each segment with its tap selected, while in tracking only tap0 and
tap6 are, so the line sees a different load pattern in the two modes. A working copy with the tap
device at the bottom of the stack gave 9.06, 7.46 and 7.10 fF in the same deck, which halves that
difference but adds 3 fF to every tap, and it was not pursued.

The effect on a tap's edge was taken from a working deck that was not kept: two taps, each driven
from the 50 ohm source through a reference buffer and loaded as in `bench/pdrace.py` (a segment, a
combiner input and 5 fF), one with its detector channel selected in mux A and one with none selected
(schematic, nominal models, commit 3d5217b netlists).

| figure | tt | ss |
|---|---|---|
| selected tap later than an unselected one, present mux (ps) | 1.04 | 1.44 |
| selected tap later than an unselected one, first mux (ps) | 0.00 | -0.04 |
| unselected tap delay from the source, present mux less first mux (ps) | 2.9 | 3.6 |

The first mux showed no such difference, because its shared collector node falls late in the tap's
edge. In the present mux n falls within the tap's edge.
In tracking, taps 1 to 5 are unselected while calibration raced each of them selected, so each of
segments 1 to 5 runs about 1 to 1.5 ps faster than when it was trimmed, and tap k lands about k/6 of
that early once the loop has closed on the line length. Every tap's edge is also about 3 ps slower
than with the first mux, so the six segments are together about 17 to 22 ps longer at the same codes.

## Figures

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| detector supply power at 250 MHz, q toggling (mW) | 0.262 | 0.213 | 0.332 | bench/bbpd_power.sp |
| tap0 rising edge to q (ns) | 0.63 | 0.80 | 0.50 | bench/bbpd_power.sp |
| trim step (ps) | 1.32 | 1.69 | 1.05 | bench/pdrace.py |
| trip skew at code 16, before trim (ps) | 5.66 | 1.76 | 4.10 | bench/pdrace.py |
| pd_trim after the race | 12 | 15 | 12 | bench/pdrace.py |
| trip skew after trim (ps) | 0.20 | 0.59 | 0.20 | bench/pdrace.py |

All are schematic runs at commit 3d5217b. The power deck drives tap0 every cycle and tap6 every other
cycle, so q toggles, and tap3 toggles in neither mux. The first mux drew 0.206 mW and gave 0.59 ns
from tap0 to q in the same deck at tt. The races are described in `bbpd-trip.md`, and the crossings
of supply and temperature are in `crossings.md`.

The power deck is run from a folder holding `header.sp` (the corner's `kit.header`), `bbpd.spice`
and `div4.spice`, for example:

    d=build/bbpd/power_tt; mkdir -p $d; cp spice/bbpd.spice spice/div4.spice bench/bbpd_power.sp $d/
    python3 -c "import sys; sys.path.insert(0, 'tools'); import kit; open('$d/header.sp', 'w').write(kit.header('tt'))"
    cd $d && ngspice -b bbpd_power.sp
