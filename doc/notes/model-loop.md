# Loop model

The loop model is an ngspice deck built by `model/deck.py`. Every analog block is replaced by
XSPICE digital elements, so each edge time is an exact event time and no analog time step limits
the resolution. The logic is kawa_ctrl itself, compiled by Verilator for d_cosim
(`build/cosim/kawa_cosim.so`).

## Equations

The reference is a `d_osc` at f_ref with a 50 % duty cycle and its first rising edge at 1 ns.
tap0 and the calibration launch are one node, because the two reference buffers add the same
delay to both.

Segment k passes its input to tap k after a delay set by its latched code (c, f):

    in_k  = cal ? tap0 : tap(k-1)
    tap_k(t) = in_k(t - D_k)
    D_k = D(c, f) + offset_k
    D(c, f) = L(c) + F(f) + (R(c) - R(c*)) * f / 127
    R(c) = H(c) - L(c)

L(c) and H(c) are the line bench's table delays at fine 0 and fine 127 of coarse code c. F(f) is
the fine curve at the lock coarse code c*, taken less its value at fine 0, with F(127) = R(c*). It
is measured at fine 0 and 127 and on both sides of every carry into bit 4 and above that CAL can
cross (below), and is straight between measured codes. D(c, f) is exact at every measured code. At
another coarse code the fine curve keeps the shape of c* and its range is stretched linearly in f
to that code's own range. A coarse code that is not measured takes L(c) by linear interpolation
between measured codes and the range of the nearest measured code.

CAL races each segment against segment 1 at fine 64 before the trims are centred, so a raw trip
lies within 64 +/- 2 TRIM_LIMIT (`rtl/kawa_pkg.sv`). The measured fine codes are both sides of
every carry into bit 4 within one code more of that, 64 +/- 44 for TRIM_LIMIT 21: fine 31, 32, 47,
48, 63, 64, 79, 80, 95 and 96 (`model.fit.carry_points()`). Within that window only bits 0 to 3
change between two measured codes, so the curve runs backwards only where the measured codes do,
and a wrong weight of an upper bit reaches every code that has the bit. Below fine 31 and above
fine 96 the curve is straight across the carries into 16 and 112.

Rising and falling edges take the same delay. In the deck a segment is a base buffer followed by
nine stages in series: one for L(c), one for F(f), and one for each fine bit i that adds
(R(c) - R(c*)) * 2^i / 127 when bit i is set. In each stage the code bits steer the edge down a tree
of and gates into one buffer a value, and the buffers meet in an or. A branch whose values are all
equal (the zero half of a fine-bit stage) ends in one buffer, lengthened by the gates it skips. The
code is loaded while ld, the segment's input and its output are all high (the strobe of the
transistor segment, from the output rise to the input fall), and is applied to the trees once the
input and output are both low again. It therefore takes effect at the next rising edge, as in the
transistor segment, and only the branch of the applied code carries an edge, so a code never cuts
an edge in flight. Segment 1, whose strobe closes with the fall of tap0, loads one reference period
later than the others, as the logic's sequence note describes.

The logic is driven as in the transistor loop deck (`bench/loop.py`). Its outputs leave d_cosim
100 ps after its clock edge. The code bits pass the 300 ps code flops and the dac bridge, whose
100 ps ramp reaches mid-rail 50 ps later, so they reach the segments 450 ps after the clock edge,
and ld reaches them after 150 ps. clk_core, clk_phase and q reach the logic through 20 ps adc
bridges. The 1 kohm drive resistors and the pin loads are left out (a few ps on a bus that moves
far from any strobe). ld is the logic's load flag gated by the divider's second toggle (clk_phase),
so it falls about one reference period before the clk_core edge that moves the codes
(`code-loading.md`).

The detector compares the edges of its mux outputs A = tap(pd_sel_a) and B = tap(pd_sel_b):

    q = 1   if  t_B - t_A < theta(p) - r/2
    q = 0   if  t_B - t_A > theta(p) + r/2
    q held  otherwise
    theta(p) = theta0 + p * s

p is the trim code pd_trim, theta0 the trip skew at code 0, s the trim step per code and r the
resolution. B is sampled as a level at the A edge, so a B edge more than T/2 early reads as low,
as in the transistor flop. Both muxes are ideal one-hot gates.

div4 is two toggles on the inverted launch and their nor, with the second toggle buffered as
clk_phase. Its four delays are measured at the corner of the run (below).

| parameter | symbol | source |
|---|---|---|
| segment delay at fine 0 | L(c), c = 0..15 | line bench table transient, every coarse code |
| segment delay at fine 127 | H(c), c = 0..15 | line bench table transient, every coarse code |
| fine curve | F(f), f = 0..127 | line bench table transient at fine 0, 127 and the carry codes at c*, straight between |
| lock coarse code | c* | search of the measured table at the guard code, or given |
| first toggle | t1 | div4 transient, launch fall to h1 |
| second toggle | t2 | div4 transient, h1 rise to h2 |
| output nor | t_nor | div4 transient, the h1 or h2 edge before each clk_core edge |
| phase buffer | t_phase | div4 transient, h2 to clk_phase |
| logic output, code flop, dac midpoint, adc bridge | 100, 300, 50, 20 ps | the transistor loop deck's drive |
| trip skew at trim 0 | theta0 | detector race, trim code 0 |
| trim step | s | detector races at codes 0 and 16, difference / 16 |
| resolution | r | bisection bracket of the race, 200 ps / 2^10 |
| segment offsets | offset_k | +12, -12, +12, -12, +12, -12 ps for cold_lock |

## Fit

`model/blocks.py` runs the block benches at the corner of the run, through `$SIGNOFF_HEADER`
and `$SIGNOFF_NETLIST`:

1. the detector race (`model/race.py`);
2. a div4 transient (`model/divider.py`): refbuf from a 50 ohm source with 100 ps edges drives
   div4, whose outputs carry the 5 fF of their routes in `kawa_top`, for ten divided cycles at a
   4 ns reference and a 10 ps ceiling. The first two divided cycles are dropped, each delay is
   taken between mid-rail crossings and averaged over the rest, and a run in which h1, h2,
   clk_core or clk_phase has fewer than three edges of each sense fails;
3. one table transient of the codes around the lock coarse code c* with `line.sweep()`'s deck, two
   segments in a chain on each code and the second measured: fine 0 and 127 of c* and of its two
   neighbours, the carry codes of c* above, and fine 0 of coarse 0 and 15. The codes run from the
   shortest to the longest. Each slot is sized to the corner's prior (`model/prior.py`, 1.2 times
   the line tables' delays) for its own code and for the code after it, because the first segment's
   falling edge already takes the next code (`model-fine-curve.md`). A code that does not load
   cleanly in its slot is measured again in 6.4 ns slots, and a missing code fails the run;
4. c* is the highest coarse code whose delay at the guard code lies below T/6, which is where the
   logic's search ends. The first transient is centred on the prior's guess, and where the fitted
   search ends elsewhere, the codes around that code are measured in a further transient.

`table_error_ps` is measured, not computed. `model/run.py` builds one model segment with the same
deck code as the loop (`deck.code_delay()`), steps it through every measured code (two edges
each, the second measured) from a `d_source`, and prints the largest difference between the
segment's delay in that transient and the measured table, with the code where it lies. A code that
gives no edge fails the run. Its transient costs about 0.1 CPU s.

`model.blocks.measure()` keeps its arguments. `race` skips the race, `coarse` fixes c*, `span`
takes c* at the middle of the two periods, and `segment_supply` runs the table on a rail of its
own. The line fit it returns keeps `fine_coarse` (c*) and the bit-weight keys
(`base`, `coarse`, `fine`, `corrections`) for the figures, and `fit.segment_delay()` gives D(c, f)
for it. It also returns `divider`, which `deck.build()` now needs.

## Runs

`bench/model.py` is the bench `model`. It fits the model, then starts it from reset at
`SIGNOFF_FREF_MHZ` with the segment offsets above and prints `cold_lock`. A cold start passes when
all of the following hold:

- the logic's outputs show COARSE (the coarse code moves), PDCAL (both detector muxes on tap1),
  CAL (cal high) and TRACK (cal low, muxes on tap0 and tap6) in that order;
- lock rises in TRACK and stays high to the end of the run, at least 256 reference periods later,
  and lol never rises;
- each of the last 32 line delays after lock, traced from tap0 through every tap, is within 12 ps
  of one period;
- with cal_fail low, every trim is within 2 codes of the trim that equalises the fitted segment
  with segment 1 at fine 64, and with cal_fail high every trim is zero.

A calibration that fails falls back to zero trims and still locks, flagged. Such a lock is not a
cold lock, and the reason line says so. The trims are read from the fine codes at TRACK entry,
which are the guard plus each trim.

`trim_error_codes` is the largest difference, over the six segments, between the trim that CAL
wrote and the centred trim that the offsets need at the lock coarse code, with the segment where
it lies (`trim_error_segment`). The needed trim of segment k is the fine code at which the model's
segment with offset_k comes nearest to segment 1 at fine 64 with offset_1, less 64, and the six are
centred as the logic centres them (`model.run.expected_trims()` and `trim_error()`). The limits
row cal_trim_error holds it to 1 code. Each of CAL's two races ends on the last code short of the
trip, so a raw trip can lie one code below the nearest code. A calibration that failed writes zero
trims and reads the whole needed trim.

The line delay is traced tap by tap because every segment is shorter than T/2. Pairing tap6 with
the next tap0 edge, as the transistor loop bench does, cannot tell a line of two periods from one.

The bench also prints the lock time (from reset release), the trims with their expected values,
the coarse code of lock, the static error, the model's CPU time, `table_error_ps` with its code,
the div4 delays, and the CPU time and simulated time of every transistor deck. Its figures at tt,
ss and ff at 250 MHz are in `model-cpu.md`.

The model fault (`tests/faults/segment_fine_bit.patch`, fine bit 4 with the multiplier of bit 6) is
still caught. `bench/model.py --corner tt --fref-mhz 250` in a clone of commit 8bce1d2 with the
patch applied (schematic) measured fine bit 4 at 70.1 ps and bit 5 at 39.0 ps, so the fine curve
rises by 52.3 ps from code 15 to 16 and falls by 48.4 ps from 31 to 32. The logic's search ended at
coarse 2 and its calibration wrote trims of -5, 10, -13, 10, -13 and 10 where the model's line
needs 8, -8, 8, -8, 8 and -8, so the run gave cold_lock 0 (605.2 CPU s). The line itself locked
within 1.3 ps.

`model.run.step()` runs the model in TRACK from preset codes, as the transistor loop bench does,
and returns the settling time after reset release. A bench that has raced the detector already
passes its `preset_trim()` result and its lock coarse code to `model.blocks.measure()` (`race`
and `coarse`), which then sweeps the fine codes at that code and skips the race. The package
must come ahead of `bench/` on the path, because `bench/model.py` has the same name.

The line errors of a step are counted from the first decision (the third core clock after
release), and `measure.edges.settle_time()` takes the first zero crossing, interpolated between
two cycles. The crossing exists only when the initial error and the loop's settled error (the
detector's residual trip, under 1 ps at tt) lie on opposite sides of zero.

## Temperature ramp

`model/ramp.py` runs the model through a temperature ramp with the logic tracking. It takes the
fit files of three `bench/model.py --corner C --temp T` runs, coldest first, and builds the deck
from the coldest, with two further groups of stages in every segment:

    D(c, f, theta) = D1(c, f) + w1(theta) * (D2 - D1)(c, g) + w2(theta) * (D3 - D2)(c, g)
    g = 16 * floor(f / 16) + 8
    w1 = (theta - T1) / (T2 - T1),  w2 = (theta - T2) / (T3 - T2),  each held within 0 to 1

D1, D2 and D3 are the per-code delays at T1, T2 and T3. Each weight is a 6-bit code, one stage a
bit, and each stage is a tree over the coarse code, the top three fine bits and its weight bit, so
the change between two temperatures is taken at the middle code of each group of 16 fine codes.
A segment applies its weight bits as it applies its code, while its input and output are low, and
the six segments step a sixth of a weight code apart, so no two move on the same edge. The detector,
div4 and the segment offsets (zero) stay as they are at T1.

The model starts from reset at T1, is held there for 5 us, then ramps linearly to T3 over 40 us
and holds for 2 us. The script prints every coarse change after TRACK starts (a re-centre), with
the temperature, the fine codes on both sides and the largest single-tap error in the 64 decisions
that follow, and the largest of them. A single-tap error is t(tap k) - t(tap 0) - k T/6 for k = 1
to 6 on one launch, traced tap by tap (tap 6 gives the line error).

## What the model leaves out

- supply, temperature and device noise;
- channel mismatch of the detector muxes and the segments' input muxes;
- metastability beyond the hold band of width r;
- the shape of the fine curve away from c*, which follows c*'s shape stretched to each code's
  range;
- a difference between rising and falling delays, and the reference's duty cycle error;
- the drive resistors of the logic's outputs and their pin loads;
- the combiner and output driver, which are outside the loop.
