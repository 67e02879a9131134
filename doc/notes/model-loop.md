# Loop model

The loop model is an ngspice deck built by `model/deck.py`. Every analog block is replaced by
XSPICE digital elements, so each edge time is an exact event time and no analog time step limits
the resolution. The logic is kawa_ctrl itself, compiled by Verilator for d_cosim
(`build/cosim/kawa_cosim.so`). A cold start of about 1,000 core cycles costs 4 to 6 CPU seconds.

## Equations

The reference is a `d_osc` at f_ref with a 50 % duty cycle and its first rising edge at 1 ns.
tap0 and the calibration launch are one node, because the two reference buffers add the same
delay to both.

Segment k passes its input to tap k after a delay set by its latched code (c, f):

    in_k  = cal ? tap0 : tap(k-1)
    tap_k(t) = in_k(t - D_k)
    D_k = D0 + sum(c_j * S_j, j = 0..3) + R_c + sum(f_i * w_i, i = 0..6) + offset_k

Rising and falling edges take the same delay. Each weight is one stage of two buffers and a mux.
A stage takes its code bit only while ld is high, the segment's input and output are both high
(the strobe of the transistor segment) and both of its own paths are high. A code therefore never
cuts an edge in flight, and segment 1, whose strobe closes with the fall of tap0, loads one
reference period later than the others, as the logic's sequence note describes.

The logic's outputs leave d_cosim 100 ps after its clock edge, and the code bits move then. The
divider is two toggles and a NOR, and ld is the logic's load flag gated by the divider's second
toggle (clk_phase), so ld falls about one reference period before the clk_core edge that moves
the codes (`code-loading.md`).

The detector compares the edges of its mux outputs A = tap(pd_sel_a) and B = tap(pd_sel_b):

    q = 1   if  t_B - t_A < theta(p) - r/2
    q = 0   if  t_B - t_A > theta(p) + r/2
    q held  otherwise
    theta(p) = theta0 + p * s

p is the trim code pd_trim, theta0 the trip skew at code 0, s the trim step per code and r the
resolution. B is sampled as a level at the A edge, so a B edge more than T/2 early reads as low,
as in the transistor flop. Both muxes are ideal one-hot gates.

div4 divides the inverted launch by four and adds 150 ps, so clk_core rises about T/2 after a
tap0 edge.

| parameter | symbol | source |
|---|---|---|
| segment delay at code 0 | D0 | line bench, (0, 0) |
| coarse bit weights | S_0..S_3 | line bench, (1, 0), (2, 0), (4, 0), (8, 0) less D0 |
| coarse corrections | R_c | line bench, (c, 0) less the sum of its bit weights, where the search can end |
| fine bit weights | w_4..w_6 | line bench, (c*, 16), (c*, 32), (c*, 64) less (c*, 0) |
| fine bits 0 to 3 | w_0..w_3 | line bench, (c*, 15) less (c*, 0), split 1:2:4:8 |
| trip skew at trim 0 | theta0 | detector race, trim code 0 |
| trim step | s | detector races at codes 0 and 16, difference / 16 |
| resolution | r | bisection bracket of the race, 200 ps / 2^10 |
| segment offsets | offset_k | +12, -12, +12, -12, +12, -12 ps for cold_lock |

A coarse code c with a correction R_c gets one more stage in each segment, selected by a decoder
of the coarse bits, so D_k carries R_c at that code alone.

## Fit

`model/blocks.py` runs the block benches at the corner of the run, through `$SIGNOFF_HEADER`
and `$SIGNOFF_NETLIST`, with `line.sweep()` and `pdrace.preset_trim()`. The line is measured at
8 codes in two transients:

1. Codes (0, 0), (4, 0) and (0, 127) give D0, a mean coarse step and a fine LSB. From these the
   end code c* is predicted, the highest coarse code whose delay at the guard code 12 lies below
   T/6, which is where the logic's search ends.
2. The codes c* and c*+1 at fine 0 and the fine bits at c* (fine 15, 16, 32 and 64) are measured.

The search of the fitted line at the guard code is then run again. When it ends at another code
than c*, that code's codes are measured in a further transient and the fit is repeated, up to
three times. A coarse bit measured alone takes its measured weight, and the other bits take the
mean step of the highest code measured at fine 0. Every other measured code at fine 0 gets its
correction, so the fitted delay is exact at 0, 4, c* and c*+1, and the fine weights hold at c*.
The codes between them, which the search passes on its way up, follow the mean step. The sweep
of `make coldlock` also measures every code at fine 0 where the search can end between 200 and
250 MHz, and the fine bits at the code for 225 MHz.

The detector race gives the trip skew at trim codes 0 and 16 and at the trim it chooses. The
trip is taken as linear in the code.

A comparison with the whole line table shows what the reduced set leaves out. The table came from
`bench/line.py` at tt on the kit's header (16 coarse codes at fine 0 and 127, schematic, segment
as of commit 32f3a76):

- the coarse codes do not add up. The sum of bit weights is short by up to 21.9 ps (coarse 15),
  3.3 ps at coarse 3 and 6.1 ps at coarse 6, hence the measured corrections where the search ends;
- the fine range depends on coarse bit 0. It is 139.9 to 140.9 ps at even coarse codes and 129.2
  to 130.0 ps at odd ones, so fine weights measured at c* are about 8 % off at c* plus or minus 1,
  where only the re-centre and the coarse step race of CAL run.

The bench prints every weight, the fine LSB, the largest coarse correction and the trim residual
(the race's trip after trim less theta at that code).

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

A calibration that fails falls back to zero trims and still locks, flagged, so cal_fail alone does
not fail a cold start. It is printed, with the reason line. The trims are read from the fine codes
at TRACK entry, which are the guard plus each trim.

The line delay is traced tap by tap because every segment is shorter than T/2. Pairing tap6 with
the next tap0 edge, as the transistor loop bench does, cannot tell a line of two periods from one.

The bench also prints the lock time (from reset release), the trims with their expected values,
the coarse code of lock, the static error and the model's CPU time.

`model.run.step()` runs the model in TRACK from preset codes, as the transistor loop bench does,
and returns the settling time after reset release. A bench that has raced the detector already
passes its `preset_trim()` result and its lock coarse code to `model.blocks.measure()` (`race`
and `coarse`), which then measures the fine bits at that code and skips the race. The package
must come ahead of `bench/` on the path, because `bench/model.py` has the same name.

The line errors of a step are counted from the first decision (the third core clock after
release), and `measure.edges.settle_time()` takes the first zero crossing, interpolated between
two cycles. The crossing exists only when the initial error and the loop's settled error (the
detector's residual trip, under 1 ps at tt) lie on opposite sides of zero.

## What the model leaves out

- supply, temperature and device noise;
- channel mismatch of the detector muxes and the segments' input muxes;
- metastability beyond the hold band of width r;
- the coarse corrections at codes that were not measured, and the change of the fine weights
  with coarse bit 0 away from c*;
- a difference between rising and falling delays, and the reference's duty cycle error;
- the combiner and output driver, which are outside the loop.
