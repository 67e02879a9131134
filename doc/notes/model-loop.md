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
    D_k = D0 + sum(c_j * S_j, j = 0..3) + sum(f_i * w_i, i = 0..6) + offset_k

Rising and falling edges take the same delay. Each weight is one stage of two buffers and a mux.
A stage takes its code bit only while both of its paths are high and ld is high, which is the
segment's quiet interval. A code therefore never cuts an edge in flight, and a code that changes
outside ld is never loaded, as in the transistor segment.

The logic's outputs leave d_cosim 100 ps after its clock edge. The code bits pass through a
further 300 ps buffer, so they move 300 ps after ld falls. This is the timing exception that the
logic states for its code flops.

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
| fine bit weights | w_3..w_6 | line bench, (c*, 8) .. (c*, 64) less (c*, 0) |
| fine bits 0 to 2 | w_0..w_2 | line bench, (c*, 7) less (c*, 0), split 1:2:4 |
| trip skew at trim 0 | theta0 | detector race, trim code 0 |
| trim step | s | detector races at codes 0 and 16, difference / 16 |
| resolution | r | bisection bracket of the race, 200 ps / 2^10 |
| segment offsets | offset_k | +12, -12, +12, -12, +12, -12 ps for cold_lock |

## Fit

`model/blocks.py` runs the block benches at the corner of the run, through `$SIGNOFF_HEADER`
and `$SIGNOFF_NETLIST`. The line's delay per code comes from `line.sweep()` on ten or eleven codes.
The coarse codes 0, 1, 2, 4 and 8 at fine 0 give D0 and the coarse weights. The fine codes 0, 7,
8, 16, 32 and 64 are then measured at c*, the highest coarse code whose fine-0 delay lies below
T/6, which is where the coarse search ends. The delay of any other code is the sum of its bit
weights. The three smallest fine bits are measured together and split 1:2:4, because each is
close to the resolution of the bench's measure. The detector comes from `pdrace.preset_trim()`,
which races tap0 against tap6 through the loaded muxes.

The bench prints every weight, the fine LSB, the coarse residual (the measured (c*, 0) less the
sum of its coarse weights, zero when c* is a single bit) and the trim residual (the race's trip
after trim less theta at that code).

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
and returns the settling time after reset release. The line errors are counted from the first
decision (the third core clock after release), and `measure.edges.settle_time()` takes the first
zero crossing, interpolated between two cycles. The crossing exists only when the initial error
and the loop's settled error (the detector's residual trip, under 1 ps at tt) lie on opposite
sides of zero.

## What the model leaves out

- supply, temperature and device noise;
- channel mismatch of the detector muxes and the segments' input muxes;
- metastability beyond the hold band of width r;
- any interaction of coarse and fine codes beyond the additive weights;
- a difference between rising and falling delays, and the reference's duty cycle error;
- the combiner and output driver, which are outside the loop.
