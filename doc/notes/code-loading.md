# Code loading across the strobe close and the fall of ld

A segment latches its eleven code bits while ld is high and the segment is quiet (input and output
high). ld is `load_q & clk_phase`, where clk_phase is div4's second toggle, so ld falls about one
reference period before the rising edge of clk_core that moves the codes and rises about one
period after it (load enable note). The benches below show that a bus moving at that edge is never
loaded half changed, find a short strobe at the rise of ld that can still load part of a code, and
give the timing of the strobe itself.

## Failure with ld gated by clk

With `ld = load_q & ~clk`, ld fell on the same clk_core edge that moved the codes. At 250 MHz that
edge lies inside the quiet intervals of segments 2 and 3 (the runs below place it 161 ps and 602 ps
before their input falls at tt), so their strobes were open when the first bit moved, and only the
flops' clock-to-output delay against the ld gate and the strobe's closing edge kept the old code.
The strobe runs at the end of this note needed the first bit 230 ps or more after the fall of ld at
tt, and a bit taken in that time leaves a mixed code (a 63 to 64 carry loads as fine 0, up to 64 LSB
for a period). The fix gates ld by div4's second toggle in place of clk, so the strobes close
about one reference period before any bit moves, whatever the logic's clock-to-output delay.

## Bench with the logic's timing

`bench/codeload.py` (mode `core`, the default) runs a chain of three segments in the line
testbench deck of `bench/line.py`: refbuf shaping from the 50 ohm source, segment 1 on a fixed code
(coarse c, fine 64), segments 2 and 3 on the tested bus, a real next segment, and the real
detector, combiner and routing loads on every tap. The codes are chosen near a sixth of the period,
so the segments sit where they sit in the locked line. div4 runs from a launch buffer of its own on
the same reference, loaded like the launch net of kawa_top. ld comes from clk_phase through the
kit's standard cell `sky130_fd_sc_hd__and2_2`, with its other input high for load_q, into 20 fF.

div4 starts from its operating point, so a short first run finds the rising edges of clk_core. The
trial run then moves the bus at each of them, one bit every 30 ps from the least significant fine
bit to the coarse bits, with no clock-to-output delay. Each code is held for one core cycle after
its trial, which gives its reference delays. The segment is about one LSB faster while ld is low,
so every edge is compared with the reference of the same code at the same level of ld. An edge is
classed as old or new within 0.5 LSB of that reference and as mixed otherwise.

| edge of the trial cycle | launched | must carry |
|---|---|---|
| 0 | before the clk_core rise | the old code |
| 1 | T later, ld low | the old code |
| 2 | 2T later, after ld has risen | the old or the new code |
| 3 | 3T later (the compared edge) | the new code |

The trials are the carries 31 to 32 and 63 to 64, each back again, the coarse change (c, 127) to
(c + 1, 0) and back, and the moves from 31 to 63 and 63 to 127 between them, on both segments. The bench also reports where the clk_core rise falls in the
quiet interval of each tested segment and fails when it falls outside either, because the trial
would then not test an open window. It prints the time from the fall of ld to the first bit's 50 %
crossing and from the last bit to the rise of ld, for every trial.

### Results

Every run is `bench/codeload.py --header HEADER --netlist CELLS --dir DIR --coarse C --frequency F`
at commit 827c2bf, schematic, with the corner header of `pdrace.corner_header` (tt from
`tools/kit.py`, and ss with `.temp -40` and `vdd=1.71`) and a netlist that includes the six cell
files of `spice/`.

| setting | tt, 250 MHz | ss, 1.71 V, -40 C, 250 MHz | tt, 200 MHz | ss, 1.71 V, -40 C, 200 MHz |
|---|---|---|---|---|
| coarse code c | 0 | 0 | 2 | 2 |
| clk_core rise in segment 2's quiet interval, after its output rise / before its input fall (ps) | 1318 / 161 | 1142 / 211 | 1601 / 386 | 1365 / 516 |
| the same for segment 3 (ps) | 847 / 602 | 519 / 793 | 1024 / 1055 | 602 / 1404 |
| LSB of segments 2 and 3 (ps) | 1.230, 1.246 | 1.293, 1.300 | 1.232, 1.241 | 1.291, 1.285 |
| fall of ld to the first bit, least over 8 trial cycles (ps) | 3633.2 | 3492.4 | 4633.7 | 4491.8 |
| fall of ld to the clk_core rise (ps) | 3623.0 | 3482.3 | 4623.5 | 4481.8 |
| last bit to the rise of ld, least (ps) | 4213.3 | 4399.3 | 5213.0 | 5399.7 |
| edges 0 and 1, largest distance from the old code (LSB) | 0.21 | 0.18 | 0.10 | 0.21 |
| edge 3 | new in 16 of 16 | new in 16 of 16 | new in 16 of 16 | new in 16 of 16 |
| edge 2 classed mixed (`mixed_core`) | 2 | 0 | 2 | 3 |
| CPU (s) | 554.9 | 505.6 | 619.0 | 629.2 |

The bench exits with status 1 where `mixed_core` is not 0, so the runs at tt, 250 MHz, tt, 200 MHz
and ss, -40 C, 200 MHz fail. Every mixed edge is edge 2 of segment 3, whose strobe the rise of ld
opens shortly before its quiet interval ends (load enable note).

No bit movement at the clk_core edge reached a segment. In every trial of every run edges 0 and 1
read the old code within 0.21 LSB and edge 3, the one the capture compares, the new code. The
margin from the fall of ld to the first bit is T less 0.37 ns at tt and T less 0.51 ns at ss and
-40 C, against the 230 ps or more that the strobe runs below need, and it does not depend on the
logic's clock-to-output delay, which here is zero.

The mixed edges come from the short strobe at the rise of ld, with the bits long stable:

| run | trial | edge 2 on segment 3 | from the new code |
|---|---|---|---|
| tt, 250 MHz | (0, 127) to (1, 0) | 17.5 LSB below the old code | 62.6 LSB (78.0 ps) |
| tt, 250 MHz | (1, 0) to (0, 127) | 14.5 LSB below the old code | -94.6 LSB (-117.9 ps) |
| tt, 200 MHz | (2, 63) to (2, 127) | new code, short | -1.08 LSB (-1.34 ps) |
| tt, 200 MHz | (3, 0) to (2, 127) | new code, short | -1.47 LSB (-1.83 ps) |
| ss, -40 C, 200 MHz | (2, 63) to (2, 64) | new code, long | +0.62 LSB (+0.79 ps) |
| ss, -40 C, 200 MHz | (2, 127) to (3, 0) | new code, short | -0.60 LSB (-0.76 ps) |
| ss, -40 C, 200 MHz | (3, 0) to (2, 127) | new code, long | +1.16 LSB (+1.49 ps) |

At tt and 250 MHz the strobe of segment 3 was open for about 0.6 ns before its input fell and took
part of the coarse change, a half-changed code for one period on the edge launched at 2T, which no
capture compares but the combiner uses. The fine carries were not taken in that strobe at all. At
200 MHz the short strobe took the new code but left the edge 0.6 to 1.5 LSB off it, the size of
the shift with the level of ld below. At ss, -40 C and 250 MHz the strobe of segment 3 did not
open before its window closed. Segment 4, whose window is open at the rise of ld in that setting,
is not a tested column of this bench. Only a strobe that opens when ld is already high at the start
of the quiet interval removes the case. The segment now samples ld at the rise of its output
(`segment-strobe.md`), and the same four settings at commit 7b35d5e gave `mixed_core` 0.

With ld low a segment was 0.5 to 1.9 LSB faster than with ld high on the same code (edge 0 against edge 2 of the same code in the held cycles and fine trials at tt and at ss, -40 C, 250 MHz). Every edge passes some segments with ld low, with either gate of ld, so the
output edges of the four periods of a core cycle differed by a few LSB of line delay. The strobe
gate sat directly on the segment's input and output, and its charge depended on ld. With the strobe
inputs taken through inverters the shift is within 0.2 LSB (`segment-strobe.md`), and the bench
prints it as `segmentN_ld_shift_lsb`.

## Loop model and transistor top deck

The loop model (`model/deck.py`) now builds div4 as two toggles of 190 ps and their NOR 110 ps
later, and takes clk_phase from the second toggle through 120 ps. The code bits reach the segment
stages at the logic's output delay, with no added lag. `signoff sim signoff/kawa.toml model
--corner tt` at commit 970ab15 cold-started the model from reset to lock at every reference
(model, fitted to the schematic blocks):

| reference (MHz) | cold_lock | lock after reset (ns) | lock coarse | static error (ps) | largest error in the window (ps) | cal_fail |
|---|---|---|---|---|---|---|
| 200 | 1 | 2756.9 | 7 | 1.72 | 2.35 | 1 |
| 225 | 1 | 2681.6 | 5 | 1.13 | 1.74 | 1 |
| 250 | 1 | 2061.4 | 4 | 1.42 | 2.03 | 1 |

cal_fail is set in every run and the trims fell back to zero, because the offsets of the cold-lock
case need trims of 19 codes, beyond the present trim window. That is a limit of calibration, not
of the load timing.

A piece of the top deck of `bench/loop.py` was run at tt and 250 MHz on transistors: its `deck()`
with the settled rail set to 1.78 V, presets coarse 0 and fine 56, pd_trim 16, and a stop 48 ns
after the release of reset (commit 970ab15, schematic, 215 CPU s). The logic runs through d_cosim
with the bench's 300 ps code-flop delay.

| event (50 % crossings, ns) | 0 to 16 ns | 16 to 32 ns | 32 to 48 ns |
|---|---|---|---|
| clk_core rises | 15.611 | 31.611 | 47.611 |
| clk_phase high | 3.833 to 11.806 | 19.861 to 27.806 | 35.861 to 43.806 |
| ld high | 4.010 to 11.987 | 20.037 to 27.987 | 36.039 to 43.984 |
| code bits move | 16.091 (presets) | none | 48.088 (first decision) |

ld fell 4.10 ns before each code move and rose 3.95 ns after it, and it followed clk_phase while
the release synchroniser ran.

## Strobe timing of one segment


`bench/codeload.py --mode strobe` runs the segment on transistors in the line testbench deck: refbuf shaping from the 50 ohm source, a segment before the tested one on a fixed code, a real next segment, and the real detector, combiner and routing loads on every tap. A short first run at the same code finds the tested segment's quiet interval (output rise to input fall) relative to the reference edge. The trial run then takes one 250 MHz period per trial. In each trial the code bus of the tested segment moves from an old to a new code one bit every 30 ps, least significant fine bit first and coarse bits last, and goes back to the old code 600 ps after the close, while the segment is not quiet. The next edge's delay shows what was loaded. It is classed as old or new when it lies within 0.5 LSB of that code's delay, measured on reference periods of the same run, and as mixed otherwise.

Two kinds of trial are run for the carries 31 to 32 and 63 to 64 and for the coarse change 127 to (c + 1, 0):

| kind | ld | bit sequence placed against |
|---|---|---|
| close | high throughout | the fall of the segment's input (the end of its quiet interval) |
| ld | falls in the middle of the quiet interval, rises after the interval | the fall of ld |

The offset in the tables is the time of the first bit change after the event, so the last bit moves 150 ps (6 bits), 180 ps (7 bits) or 240 ps (9 bits) later.

### Results

Run `bench/codeload.py --coarse 3` (now `--mode strobe --coarse 3`) at tt on the redesigned segment (branch `segment` at e200fdc, merged), with the tt header that `signoff sim` writes, schematic, 629 CPU seconds. The quiet interval ran from 1.70 to 3.12 ns after the reference edge, the LSB was 1.148 ps and reference periods of one code repeated within 0.35 ps.

| first bit after the input fall (ps) | 31 to 32 | 63 to 64 | (3, 127) to (4, 0) |
|---|---|---|---|
| -450 | new | new | new |
| -300 | new | old (+0.15 LSB) | new |
| -200 | new | mixed (-2.2 LSB) | new |
| -120 | +0.27 LSB | mixed (-4.7 LSB) | new |
| -60 | mixed (-1.5 LSB) | mixed (fine 0) | mixed (436.6 ps) |
| 0 | mixed (-2.5 LSB) | mixed (fine 0) | mixed (436.5 ps) |
| +100 | mixed (fine 0) | mixed (fine 0) | mixed (505.9 ps) |

| first bit after the fall of ld (ps) | 31 to 32 | 63 to 64 | (3, 127) to (4, 0) |
|---|---|---|---|
| -300 | new | mixed (-1.5 LSB) | new |
| -150 | mixed (-1.1 LSB) | mixed (fine 0) | mixed (436.8 ps) |
| -60 | mixed (fine 0) | mixed (fine 0) | mixed (436.7 ps) |
| 0 | mixed (fine 0) | mixed (fine 0) | mixed (505.5 ps) |
| +60 | mixed (fine 0) | mixed (-34 LSB) | mixed (708.0 ps) |
| +200 | mixed (-0.97 LSB) | mixed (-0.94 LSB) | mixed (-0.96 LSB) |

A bus that changes while the strobe is open is loaded as whatever it shows when the strobe closes, so a change that straddles the close leaves a mixed code, here up to 64 LSB off for one cycle (fine 0 in place of 63 or 64). The segment cannot prevent that, and the timing of the logic has to. The run shows two things the timing must allow for:

- The latches stay open after the input falls. Bits that moved 100 to 250 ps after the 50 % crossing of the input were still taken in (31 to 32 at +100 ps loaded fine 0, so f0 to f4 were taken and f5 was not).
- The latches also stay open after ld falls. With the first bit 200 ps after the fall of ld, f0 (the first bit to move, 30 ps wide) was still taken in all three trials, which left the code 1 LSB short. The logic's rule that the bits change at least 200 ps after ld falls is therefore not enough at tt. A bit that moved 230 ps or more after the fall was not taken.

No trial with every bit 450 ps or more ahead of the close loaded anything but the new code, and 31 to 32 with the first bit 120 ps ahead read +0.27 LSB, between the two codes, which the 0.5 LSB test cannot resolve for a one-LSB change. ss, ff and the crossings were not run. The segment of 262ae0d (bank drivers of bits 3 to 6 resized, a larger line filter capacitor) came after these runs and has not been run here.

On the segment that samples ld at the rise of its output (commit 7b35d5e) the fall of ld no longer
closes an open strobe, so the ld trials load the new code, and a coarse change close to the input
fall is no longer taken cleanly at ss, 1.71 V, -40 C. Both strobes were run there and compared in
`segment-strobe.md`.
