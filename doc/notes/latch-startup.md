# Start-up state of the code latches

## Failure

With the full feedback gates of `latch-overshoot.md` (commit 0122d39), the loop bench at ss
(`signoff sim -j 1 signoff/kawa.toml loop --corner ss`, schematic) stopped in its measurement with
`0 tap6 rising edges within T/2 of the tap0 edge at 5.437730e-09 s`. The transistor deck itself ran
to its end (190 ns in 443 CPU s). The line was 6.1 to 6.2 ns long in the first cycles, against the
4.06 ns of the preset.

## Cause

A 30 ns piece of that deck with every node saved (scratch, build/bis/SS) showed segments 2 and 4
on code (15, 127) from the operating point on, while the bus held (0, 27) and later (0, 66); the other
four loaded both codes. The code latches are bistable and the operating point leaves each in
whichever state the solver finds. A segment loads only in its quiet interval, while its input and
output are both high, which lasts half a period less the segment's delay. At ss and 250 MHz,
code (15, 127) delays a segment by about 2 ns, half the period, so segment 2 never had a quiet
interval; segment 4's strobe rose to 1.0 V of 1.71 in a quiet interval of about 0.3 ns and
wrote nothing. The strobe rises slowly there: about 0.6 ns from 10 to 90 % at ss on a normal code,
with the eleven feedback pfets now on `stb`.

With the nfet feedback switches the operating point of the tt scratch pieces put every latch on
(0, 0) (variant G of `latch-overshoot.md`); with the full feedback gates the same tt piece started
three segments on (0, 126), one on (15, 127), one on (0, 22) and one on (0, 0). Which states the earlier CI runs
started from was not read. The start-up state was never set by the design, and a segment that
powers up on a code longer than half the period can't load.

## Fix in the benches

The loop deck and the rail deck start each code latch on the code its bus holds at t = 0:
`.ic` on the eleven storage nodes of each segment (`latch_ic` in bench/loop.py), at the reset
code (0, GUARD) that kawa_ctrl drives from reset in the loop deck, and at the held code in the rail
deck (commit a6931a5, with tests in tests/test_loop_figures.py).

## Open

The circuit still has no start-up state. The fix to build is a reset input to the line that holds
every strobe open while the reset is asserted, so each latch follows its bus whatever its delay,
and a faster strobe edge. It is listed as `latch-startup` in signoff/pending, with the start-up
work on the decks (the -40 C operating point) that the same reset touches.
