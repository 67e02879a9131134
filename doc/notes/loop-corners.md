# Transistor loop at the corners

The loop bench (`bench/loop.py`) starts the tracking logic in TRACK from preset codes through the
preset word, with every segment 6 fine codes above the lock code that the line table gives. The
logic drives the core's ld, and the code bits reach the core 300 ps after ld through an XSPICE
d_buffer that stands in for the code flops' clock-to-output delay. The run stops at the lock flag
(or at the latest lock), runs 33 reference cycles for the static window and then two periods of
10 mV pp ripple at 25 MHz. The model then runs the same preset at the same corner.

## Results

Run r2 is `signoff sim signoff/kawa.toml loop --corner tt`, schematic, on branch commit 9ff67f6
(merged: ctrl 22ae66f, model e8ec48e; segment, segchecks and bbpd as of 32f3a76), with trtol 1, a
20 ps ceiling and KLU. The logic left reset at 2 ns, because the line had no supply filter yet.

| figure | tt (r2) |
|---|---|
| locked | 0 |
| lock flag rises (ns) | 555.9 (halt at 370.0) |
| static error (ps), last 32 cycles before the ripple | 7.3 (12.1 at most) |
| duty cycle (%), worst after lock | 48.8 |
| supply jitter (ps pp) | 38.2 |
| power (mW) | 3.01 |
| preset error (ps), line table | 40.3 |
| initial error (ps), loop | 46.0 |
| settling time after reset release (ns), transistors | 187.0 (9 decisions) |
| settling time (ns), model | 188.9 |
| model error (%) | 1.05 |
| lock code, preset code, pd_trim | coarse 0 fine 49, fine 55, 11 |
| simulated time (ns), timepoints | 582, 65,952 |
| CPU (s): tables and race, deck, model, bench | 136, 3,955, 1.4, 4,175 |

The preset error is 6 times the line table's delay at the preset code, less T. The initial error
is the line error of the last cycle that ran wholly on the preset codes before the first decision.

The loop settled as planned: the line error crossed zero 9 decisions after the preset, and the
initial error was 5.7 ps above the preset's, within 2 LSB a segment (13 ps). It then dithered in
runs of three to four decisions each way between -4.4 and -9.4 ps, which gives two sign changes in
eight decisions, so the lock flag stayed low until the ripple moved the line at 556 ns. The
detector therefore trips about 7 ps short of T in the loop with a dead band of about 5 ps,
although the race trimmed its trip to -0.7 ps. The same runs of four were seen in the first loop
(`bbpd-hysteresis.md`). The supply jitter includes the code steps of that dither and the lock
transition, so it is no clean measure of the line's supply sensitivity in this run.

ss and ff were not run on this state, and no corner was run after the merge of the segment
redesign (540b1fe, with the line's supply filter), the line bench with real tap loads (da4f649)
and the resized detector muxes (1d23877). A whole run took 70 CPU minutes at tt, and runs
were made one at a time.

## Earlier run

Run r1 (`bench/loop.py` at tt, schematic, vld tied high, trtol 7 and a 50 ps ceiling) started 80.6
ps long against a preset error of 40.3 ps, crossed zero after 17 decisions and raised the lock
flag at 395.9 ns, after its halt at 360 ns, so it gave `locked = 0`. Its static error was 0.4 ps
(7.2 ps at most in the window), duty 51.6 %, supply jitter 35.1 ps pp and power 3.02 mW. The
check against a tighter run (`cpu-time.md`) showed that those options lengthen the line by about
35 ps, which accounts for most of the gap between its initial and preset errors, so r1's figures
are not used.
