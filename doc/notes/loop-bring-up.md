# Closing the loop one block at a time

The loop was first closed with every analog block replaced by a behavioural stand-in of the same
name and ports, and the tracking logic running through d_cosim. The blocks were then swapped for
their transistor netlists one at a time. Each step is one run of `bench/loop.py --behavioural
BLOCKS` at tt, 250 MHz, on the schematics of the day (2026-12-20). Runs 1 to 4 took their preset
codes from a linear delay table instead of the line bench, because the first segment did not yet
reach T/6 at tt.

| step | behavioural | locked | static error (ps) | lock at (ns) | loop CPU (s) |
|---|---|---|---|---|---|
| 0 | all six | 1 | 0.67 | 167 | 35 |
| 1 | all but div4 | 1 | 0.29 | 172 | 58 |
| 2 | refbuf, line, combiner, outdrv | 0 | 9.9 | 348 | 138 |
| 3 | refbuf, line | 0 | about 12 | never | 150 |
| 4 | line | failed | | | |

Step 2 settled about 10 ps short of a period, although the detector race had trimmed its trip to
0.5 ps. The race drives both inputs through segment-like output pairs, while the stand-in taps had
the sharp edges of an RC output, so the detector's trip moved with the input slew. The fix is the
full transistor line, whose tap0 and tap6 carry the same output pair that the race uses. Steps 2
and 3 also showed a dither of four decisions up and four down instead of 1100, which gives only two
sign changes in eight decisions, so the lock detector stayed low (see `bbpd-hysteresis.md`).

Step 4 stopped with "Timestep too small" at 252 ns, between the transistor reference buffer and
the tanh outputs of the behavioural segments. It was not pursued, because the next step has no
behavioural segment.
