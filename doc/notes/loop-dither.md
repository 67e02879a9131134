# Loop dither in runs of three

Run r2 of the transistor loop at tt (`loop-corners.md`) settled from its preset and then dithered
in runs of three decisions each way, with two sign changes in eight decisions, so the lock flag
stayed low. Its core clock was high for two reference periods, because the run predates the
divider of commit 05698dc. With that clock a step on segment 1 reaches the compared edge one
decision late (`load-enable.md`), which turns the 1100 dither of a bang-bang loop into 111000. The
detector has no hysteresis, kickback or metastable dead band that could account for it. Two
further effects are described below: an offset of the detector's trip in repeated cycles against
its race from the operating point and a skew pattern within the core cycle of r2.

## Run r2 at the compared edges

`bench/pdramp.py --waves` reads the `waves.txt` of a loop run. For every tap0 edge it takes the
skew of the nearest tap6 edge at half supply and q a little over one third of a period later, and
it groups the edges by the clk_core edge that takes the last one's q. The figures below come from
the reader of commit 92cd627 on the waves of run r2 (`signoff sim signoff/kawa.toml loop --corner
tt`, schematic, netlists as listed in `loop-corners.md`).

    .venv/bin/python bench/pdramp.py --waves waves.txt --window 200 505

The window starts after the geared steps and ends before the supply ripple starts.

| figure | r2 |
|---|---|
| clk_core high time (ns) | 8.06 |
| core cycles in the window | 18 |
| code steps with the sign of the q taken before them | 17 of 17 |
| highest compared skew decided q = 1 (ps) | -5.46 |
| lowest compared skew decided q = 0 (ps) | -4.76 |

Every code step had the sign of the q taken at the end of the core cycle before it, so q reached
the logic in time and its sampling added no latency. Every compared skew at or below -5.46 ps gave
q = 1 and every one at or above -4.76 ps gave q = 0, after decisions of either sign, so the
detector acted as a fixed trip in between. The dead band
lies in the line's response. The compared skew at one fine-code sum depends on the direction from
which the loop reached it.

| fine-code sum | compared skew reached from below (ps) | reached from above (ps) | difference (ps) |
|---|---|---|---|
| 288 | -6.11 | -5.56, -5.55 | 0.56 |
| 289 | -6.16, -6.21, -6.20 | -4.43, -4.70 | 1.62 |
| 290 | -5.46, -5.51, -5.47 | -4.76, -4.16 | 1.02 |

The run up from 288 at 429 ns moved the compared skew by -0.65, +0.73 and +2.29 ps, although
each decision adds one fine step (about 1.1 ps) to one segment. A step that arrives one decision
late and is caught up on the next gives that pattern. Within ld of a 50 % clock, segment 1 loads only after the
compared edge has passed it (`load-enable.md`), and the logic testbench showed the same
+++--- limit cycle on segment 1 with a behavioural line. Runs t1 to t3 of `loop-bring-up.md`
predate the load enable port (commit 32f3a76), so their codes reached the line without it, and t3
dithered 1100.

## Detector in repeated cycles

`bench/pdramp.py` drives tap0 and tap6 from 250 MHz source edges (100 ps, 50 ohm), each through a
reference buffer, and loads each of them as `bench/pdrace.py` does, with a whole segment, a combiner
input and 5 fF. Taps 1 to 5 are held low. The trim code is fixed. A first transient steps tap6's
skew down 3 ps a cycle from +12 ps and finds the trip within 3 ps. A second transient then ramps
the skew 0.5 ps a cycle from 2.5 ps below that trip to 2.5 ps above and back, after two cycles at
the low end. q is read 2.05 ns after every source edge, about 0.6 ns before the loop's core clock
would take it. Each trip is the midpoint of the two skews around the single change of q, and more
than one change in a ramp fails the run, as do an undecided latch and a missing edge. Kickback is
the mean delay from a source edge to its tap after a q = 1 decision less that after a q = 0
decision, over the ramp.

    .venv/bin/python bench/pdramp.py --corner tt --code 16     # also ss, ff

| figure | tt | ss | ff |
|---|---|---|---|
| trip, skew rising (ps) | 3.25 | -2.75 | 2.25 |
| trip, skew falling (ps) | 3.25 | -2.75 | 2.25 |
| hysteresis (ps) | 0 | 0 | 0 |
| tap0 kickback (ps) | 0.02 | 0.03 | -0.08 |
| tap6 kickback (ps) | -0.02 | -0.04 | 0.09 |
| tap0 to flop decision, longest in the ramp (ns) | 0.64 | 0.83 | 0.53 |
| CPU (s) | 391 | 401 | 397 |

All are schematic runs at code 16 of the bench of commit 8ea77ff on the netlists of commit
cbd4e9c. The ramp resolves 0.5 ps, so a hysteresis under that reads as zero. A finer tt run
(`--span 2 --step 0.125`, 787 s CPU) gave a trip of 3.06 ps in both directions, which puts the
hysteresis at tt below 0.125 ps, with kickbacks of -0.12 ps on tap0 and 0.00 ps on tap6. The
longest decision of each ramp includes the cycles 0.25 ps from the trip and still leaves at least
0.78 ns before q is read, so no metastable dead band of that width reaches the logic.

## Race trip against repeated cycles

The races of `bench/pdrace.py` each start from the operating point, and there the trip lies higher
than in repeated cycles. `bench/pdramp.py --race` bisects the trip in the same way, with eight
races over +/-25 ps on the ramp deck, so the two figures below differ only in the history of the
detector.

    .venv/bin/python bench/pdramp.py --corner tt --code 16 --race     # also ss, ff

| corner | trip of single races (ps) | trip in repeated cycles (ps) | difference (ps) |
|---|---|---|---|
| tt | 5.96 | 3.25 | 2.7 |
| ss | 1.86 | -2.75 | 4.6 |
| ff | 4.20 | 2.25 | 2.0 |

The races are schematic runs at code 16 of commit 0fc525c on the netlists of commit cbd4e9c (60 to
75 s CPU each), and the repeated-cycle trips are the ramp runs above. A trim found by single races
leaves the loop's trip lower by the difference, and the loop settles that much short of T. Run r2
had the same flop, so part of its 7 ps shortfall at tt is expected from this offset. The rest was
not traced.

The one detector node that starts a repeated cycle far from its operating-point voltage is the
flop's tail. At the operating point the tail sits at 1.42 V, charged through the reference input,
whose gate wb is high while the clock is low. In repeated cycles the tail is discharged at every
decision and recovers only to 1.09 V by the next clock edge, while the shared mux nodes xa and xb
start 25 mV above ground and every other node within 10 mV of its operating point. These voltages
were read at tt, code 16, from a working copy of the ramp deck that wrote the detector's internal
nodes, and that copy was not kept. The tail was not forced to confirm it as the cause. The logic's own PDCAL races on every reference edge, so on
silicon the trim is found in repeated cycles, and only the preset that the race gives the loop
bench carries the offset. Racing each skew for a few reference cycles and reading q on the last one
would remove it.

## Skew within the core cycle

In r2 the tap skew also changed by up to 7 ps between the four tap0 edges of one core cycle, in
the same pattern every cycle, for example -5.84, -9.52, -7.91 and -3.18 ps from the tap0 edge at
285.3 ns. The first two of those edges run on codes that were loaded in the previous core cycle,
so the change is not a code step. It was not traced. The model has no such pattern, and the logic
takes q only from the last edge of each core cycle.

## Not covered

No transistor loop has been run with the present divider, segment and detector. The loop bench
must be rerun on that state to show the 1100 dither and the lock flag. The ramp bench was run at
code 16 only and at the three corners, not at the crossings of supply and temperature.
