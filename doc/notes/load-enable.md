# Load enable and segment code timing

kawa_ctrl changes the coarse and fine codes only on rising edges of clk_core and drives the load
enable `ld = load_q & clk_phase`. load_q is a flop set after an edge on which any code changed.
clk_phase is div4's second toggle, buffered and brought out as the `phase` port of div4 and the
`clk_phase` port of kawa_top and of the logic. Every segment takes its code through its own strobe,
which is transparent while ld is high and the segment is quiet, that is while its input and its
output are both high.

clk_core is high for the first reference period of the core cycle and clk_phase for the second and
third, so ld rises about one reference period after a code change and falls about one reference
period before the next one. No strobe is open while a code bit moves, for any clock-to-output
delay of the code flops up to about one reference period, and the codes have been stable for about
a period when ld rises. load_q changes only while clk_phase is low, so ld has no glitch, and the
gate needs no timing exception in the logic flow.

## Divider phases

The toggle sequence is that of the netlist (`spice/div4.spice`): h1 toggles on falling reference
edges (rising edges of the inverted launch), h2 on rising edges of h1, and clk_core is their NOR.

| reference period from the rise of clk_core | h1 | h2 | clk_core | clk_phase | ld after a code change |
|---|---|---|---|---|---|
| 1 | low | low | high | low | low |
| 2 | high | high | low | high | high |
| 3 | low | high | low | high | high |
| 4 | high | low | low | low | low |

h2 rises and falls just after h1 rises, so clk_phase lags the fall of clk_core by the h2 toggle and
the buffer, and falls about the same delay after the reference edge that starts the fourth period.
h2 floats while h1 is low. The buffer is two inverters, the first of minimum size, so the
dynamic node sees one small gate.

## Core cycle

T is the reference period and t_div the delay from a falling edge of the launch clock to the rise
of clk_core. Times are counted from the tap0 rising edge that precedes the rising edge of
clk_core on which the codes change. Segment k (1 to 6) is quiet from kT/6 to kT/6 + T/3 after
every tap0 edge, because its input rises at (k - 1)T/6, its output at kT/6 and its input falls
T/2 after it rose.

| event | time | 250 MHz (ns) | 200 MHz (ns) |
|---|---|---|---|
| clk_core rises, q is captured, the codes change after t_cq | phi0 = T/2 + t_div | 2.32 | 2.82 |
| clk_core falls | phi0 + T + 0.08 | 6.40 | 7.90 |
| ld rises | phi0 + T + t_rise | 6.75 | 8.25 |
| second reference period after the change starts | 2T | 8.00 | 10.00 |
| compared edge is launched | 3T | 12.00 | 15.00 |
| ld falls | phi0 + 3T + t_fall | 14.69 | 18.19 |
| race of the compared edge at tap6 against tap0 | 4T | 16.00 | 20.00 |
| clk_core rises, next capture, the codes change | 4T + phi0 | 18.32 | 22.82 |

t_div and the clk_core high time are the schematic tt figures of div4 (`bbpd-div4.md`). ld
rises t_rise (0.43 ns) after the end of the core cycle's first reference period, T after the rise
of clk_core, and falls t_fall (0.38 ns) after the end of the third, T - t_fall before the next
rise of clk_core. Both are schematic tt figures at 250 and 200 MHz of the transistor divider with the
logic's gate modelled by a kit standard cell (code loading note). At ss, 1.71 V and -40 C and
250 MHz they are 0.62 and 0.52 ns.

Within ld, every segment loads in its window of the second reference period. The compared edge,
launched at 3T, enters segment k at 3T + (k - 1)T/6, which is 5T/6 after that window opens.

| segment | window in the second period | 250 MHz (ns) | 200 MHz (ns) | compared edge enters (250 / 200 MHz, ns) |
|---|---|---|---|---|
| 1 | 2T + T/6 to 2T + T/2 | 8.67 to 10.00 | 10.83 to 12.50 | 12.00 / 15.00 |
| 2 | 2T + T/3 to 2T + 2T/3 | 9.33 to 10.67 | 11.67 to 13.33 | 12.67 / 15.83 |
| 3 | 2T + T/2 to 2T + 5T/6 | 10.00 to 11.33 | 12.50 to 14.17 | 13.33 / 16.67 |
| 4 | 2T + 2T/3 to 3T | 10.67 to 12.00 | 13.33 to 15.00 | 14.00 / 17.50 |
| 5 | 2T + 5T/6 to 3T + T/6 | 11.33 to 12.67 | 14.17 to 15.83 | 14.67 / 18.33 |
| 6 | 3T to 3T + T/3 | 12.00 to 13.33 | 15.00 to 16.67 | 15.33 / 19.17 |

Every window lies inside ld at both ends of the reference range, so a code set on one rising edge
of clk_core is in every segment before the edge that the next capture compares, and the loop keeps
one decision of latency. In CAL every segment fires from the launch edge and is quiet from T/6 to
T/2, which lies within ld in the second period as well.

The segments whose windows are open at the rise of ld also load in that part of their window. The
codes have been stable for a reference period, so the load only brings the new code forward to
the edge launched at 2T, which no capture compares. At the fall of ld (segments 2 and 3 are then
quiet at 250 MHz) the codes have been stable for two periods and stay so for about one more.

In reset and while the release synchroniser runs, load_q is high and ld follows clk_phase, so the
segments take the RESET codes or the presets within one core cycle.

## Short strobe at the rise of ld

The quiet intervals of the six segments overlap, so ld always rises inside the window of some
segment that closes within T/6. That segment's strobe is open for less than a full window, with
the bits stable for a reference period. In the code loading runs this was segment 3 in three of
the four settings. At tt and 250 MHz it was open for about 0.6 ns and took part of the coarse
change from (0, 127) to (1, 0) and back: the edge launched at 2T was 17.5 and 14.5 LSB short of
the old code, a half-changed code for that one period. At 200 MHz (tt, and ss at 1.71 V and
-40 C) it took the new code but left that edge 0.6 to 1.5 LSB off it. The full window of the
second period then loaded the new code before the compared edge in every trial, so the loop's
decisions are not affected, but the combiner uses the edge launched at 2T.

The gate that times ld cannot remove this, because some window always closes within T/6 of any
instant. The segment therefore samples ld at the rise of its output and opens its strobe only when
ld was high at the start of the quiet interval (`segment-strobe.md`). With it the same four
settings loaded no mixed code (`code-loading.md`, commit 7b35d5e).

## Failure with ld gated by clk

ld was first `load_q & ~clk`, high in the three low periods of clk_core, and it fell with the rising
edge of clk_core that also moved the codes. At 250 MHz that edge falls 2.32 ns after tap0, inside
the windows of segments 2 and 3, so their strobes were open when the new bits started to move, and
only the delay of the code flops against the ld gate and the strobe's closing kept the old code.
The code-loading runs at tt needed the first bit to move at least 230 ps after ld fell. The closing
edge is slower at ss (one 0.42 um pfet against about 22 gates, scaled by the ss/tt ratio of 1.36,
is an estimate of 310 to 320 ps), and a straddled carry from 63 to 64 loads as fine 0, about 70 ps
on taps 2 to 6 with lock high. The fix is the gate by clk_phase above, which moves the fall of ld
about one reference period ahead of the code change.

## Failure with a 50 % clk_core

div4 first gave a 50 % clk_core, high for two reference periods, with ld high in its low phase. ld
then rose at 2.5T + t_div, t_div after segment 1's window of the second period had closed
(2T + T/2). Segment 1 loaded only in its window of the third period, from 3T + T/6, after the
compared edge had passed it (3T to 3T + T/6). A step on segment 1 reached the capture one decision
late. When the lock point put the dither on segment 1, one pointer position in six, the loop ran
+++--- with 2 sign changes in 8 decisions and lock never rose. The run rule is not armed before
lock, so lol stayed low as well. The fix was made in div4, whose output now falls one reference
period after it rises.

| case (dither with presets, behavioural line) | 50 % clk_core | 25 % clk_core |
|---|---|---|
| dither_segment1 | 2 sign changes in 8, no lock, static error 1.65 ps | 7 in 8, lock, 0.55 ps |
| dither_segment2 to dither_segment6 | 7 in 8, lock, 0.55 ps | 7 in 8, lock, 0.55 ps |

Both columns come from `vvp -n kawa_ctrl_tb.vvp +case=dither_segmentN` (Icarus 13.0, built by
`tests/test_logic.py`), the 50 % column from a copy of the testbench with `always #8 clk = ~clk`.
The line is the testbench's behavioural model, not a schematic.
