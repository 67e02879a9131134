# Load enable and segment code timing

kawa_ctrl changes the coarse and fine codes only on rising edges of clk_core and drives the load
enable `ld = load_q & ~clk`. Every segment takes its code through its own strobe, which is
transparent while ld is high and the segment is quiet, that is while its input and its output are
both high. clk_core comes from div4 and is high for one reference period in four, so after a code
change ld is high from the falling edge of clk_core to the next rising edge, three reference
periods. A code set on one rising edge is therefore in every segment before the edge that the next
capture compares, and the loop keeps one decision of latency.

## Core cycle

T is the reference period and t_div the delay from a falling edge of the launch clock to the rise
of clk_core. Times are counted from the tap0 rising edge that precedes the rising edge of
clk_core on which the codes change. Segment k (1 to 6) is quiet from kT/6 to kT/6 + T/3 after
every tap0 edge, because its input rises at (k - 1)T/6, its output at kT/6 and its input falls
T/2 after it rose.

| event | time | 250 MHz (ns) | 200 MHz (ns) |
|---|---|---|---|
| clk_core rises, q is captured, the codes change after t_cq | phi0 = T/2 + t_div | 2.32 | 2.82 |
| clk_core falls, ld rises | phi0 + t_high | 6.40 | 7.90 |
| second reference period after the change starts | 2T | 8.00 | 10.00 |
| compared edge is launched | 3T | 12.00 | 15.00 |
| race of the compared edge at tap6 against tap0 | 4T | 16.00 | 20.00 |
| clk_core rises, ld falls, next capture | 4T + phi0 | 18.32 | 22.82 |

t_div and the high time t_high are the schematic tt figures of div4 (0.32 ns and T + 0.08 ns, in
`bbpd-div4.md`).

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

Segments 2 to 6 also load in the part of their window in the first reference period that follows
the rise of ld. The codes have been stable since phi0 + t_cq, and the segment is quiet, so the
earlier load only brings the new code forward to the edge launched at 2T, which no capture
compares. In CAL every segment fires from the launch edge and is quiet from T/6 to T/2, which lies
within ld in the second period as well.

In reset and while the release synchroniser runs, ld is high in every low phase of clk_core, so
the segments take the RESET codes or the presets within one core cycle.

## Hazard at the fall of ld

ld falls with the rising edge of clk_core, at 4.5T + t_div, and the codes change on the same
edge. At that moment segments 2 and 3 are inside their windows (from 4T + T/3 and from 4.5T), so
their strobes are open. The strobe must close before the first code bit moves:

t_cq(code flops, minimum) > t_gate(ld, maximum) + t_close(strobe, maximum)

where t_gate is the delay of the AND that makes ld and t_close the delay from the fall of ld to the
closing of the segment's strobe (its ld inverter and strobe gate). A latch that takes part of the
next code holds a mixed code until its window within the next ld, so the output edges can move by
up to a coarse step for up to two reference periods. This is a timing exception of the logic flow,
a minimum delay from clk to the code outputs against a maximum delay from clk through ld into the
line. A deck that drives the line from the logic must give the code bits a clock-to-output delay
of at least 200 ps, and the logic testbench fails when a code changes while ld is high.

The rise of ld has no such hazard, because the codes have been stable for a reference period by
then.

## Failure with a 50 % clk_core

div4 first gave a 50 % clk_core, high for two reference periods. ld then rose at 2.5T + t_div,
t_div after segment 1's window of the second period had closed (2T + T/2). Segment 1 loaded only
in its window of the third period, from 3T + T/6, after the compared edge had passed it (3T to
3T + T/6). A step on segment 1 reached the capture one decision late. When the lock point put the
dither on segment 1, one pointer position in six, the loop ran +++--- with 2 sign changes in 8
decisions and lock never rose. The run rule is not armed before lock, so lol stayed low as well.

No edge of a 50 % clk_core both follows the code change and leaves segment 1's window of the
second period inside ld, so the fix was made in div4, whose output now falls one reference period
after it rises. The logic and its ports are unchanged.

| case (dither with presets, behavioural line) | 50 % clk_core | 25 % clk_core |
|---|---|---|
| dither_segment1 | 2 sign changes in 8, no lock, static error 1.65 ps | 7 in 8, lock, 0.55 ps |
| dither_segment2 to dither_segment6 | 7 in 8, lock, 0.55 ps | 7 in 8, lock, 0.55 ps |

Both columns come from `vvp -n kawa_ctrl_tb.vvp +case=dither_segmentN` (Icarus 13.0, built by
`tests/test_logic.py`), the 50 % column from a copy of the testbench with `always #8 clk = ~clk`.
Each case also checks that its dither toggles the named segment alone. The line is the
testbench's behavioural model, not a schematic. The closed transistor loop has not been run with
the new divider.
