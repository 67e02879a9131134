# Detector flop: tail precharge

The StrongARM flop's tail, the common source of its input pair, is pulled to vdd by a pfet
(0.84/0.15) gated by clk, beside the precharge of sn, rn, x1 and x2. Every decision therefore
starts from the same state, whatever the previous one was and however long the reference period
is. The fixed twin on path B moved from code 16 to code 19 with it, and the races that preset
pd_trim and fit the model now read q on the third reference edge at one skew.

## Failure

The races of `bench/pdrace.py` each started from the operating point and read q after the first
edge. Their trips lay 2.0 to 4.6 ps above the trips that the ramp of `bench/pdramp.py` measured
in repeated cycles (`bbpd-trip.md` and the loop dither note), so PDCAL's preset and the model's
fitted offset were off by that much, and the trip depended on f_ref and on history.

## Cause

Without a precharge device the tail floats while clk is low and is charged only through the input
device whose gate is high, which turns off as the tail nears one threshold below its gate. At the
operating point the tail sits at 1.42 V. After a decision it starts from 0 V and recovers only to
1.10 V by the next edge, so the input pair conducts as soon as clk rises and the flop samples
earlier. A working copy of the race deck on the netlist of commit 2c7f03f (schematic, tt, code 16,
not kept) gave the figures below. The tail reached the same level at the second and third edges,
so one earlier decision sets the repeated-cycle state.

| figure | operating point, first edge | second edge | third edge |
|---|---|---|---|
| tail before the edge (V) | 1.420 | 1.103 | 1.105 |
| trip at code 16 (ps) | 3.71 | | 0.97 |

## Fix

The pfet holds the tail at vdd while clk is low, so the tail at every edge equals its
operating-point level. At ss the mux's shared node falls slowly through its weak load, so clk stays
high about 1.3 ns after tap0 falls and is low for only about 0.7 ns at 250 MHz. A minimum pfet
left the tail 20 mV short 0.4 ns after clk fell there, and the 0.84 um pfet brings it within 15 mV
of vdd 0.3 ns after clk falls (working copy of the race deck, schematic, ss, not kept). With the
tail at vdd the input pair starts to conduct only once the tail has fallen a threshold below the
high gate, so the flop samples later and the trip at code 16 rose by about 6 to 8 ps against the
single races before the fix (runs P1 and P2 below). Three more codes on the twin (code 19) take it
back, which keeps the trim's range around zero skew.

The flop has 14 devices and the detector 152.

## Races

Each race runs three reference periods (4 ns) from the operating point with the same skew on
every edge and reads q 1.75 ns after the third source edge. The trip at code 0 is bisected over
-75 to +25 ps in seven races, because at ss, 1.71 V and -40 C it lies below the earlier bracket of
+/-50 ps. The trip at code 16 is bisected over +/-25 ps around the trip at code 0 plus 35 ps. The
code search around the predicted code is unchanged (`bbpd-trip.md`). The command-line run then
bisects the trip at code 16 again to 0.1 ps, once in repeated cycles and once in single races from
the operating point, and fails when the two differ by more than 0.5 ps. `preset_trim` skips
that comparison unless asked, so the loop bench's race costs only the repeated search.

    .venv/bin/python bench/pdrace.py --corner C --dir DIR     # C: tt, ss, ff, ss_cold, ff_hot

| run | corner | twin code | trip at code 0 (ps) | trip at code 16 (ps) | trim step (ps) | pd_trim | trip after trim (ps) | repeated trip at code 16 (ps) | single-race trip at code 16 (ps) | difference (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| P1 | tt | 16 | -30.08 | 9.22 | 2.456 | 12 | -0.80 | 9.56 | 9.56 | 0.00 | 392 |
| P2 | ss | 16 | -38.67 | 9.22 | 2.993 | 13 | 0.43 | 8.97 | 9.07 | 0.10 | 367 |
| P3 | tt | 19 | -37.89 | 2.19 | 2.505 | 15 | -0.51 | 1.94 | 1.94 | 0.00 | 387 |
| P4 | ss | 19 | -48.05 | -0.16 | 2.993 | 16 | 0.04 | -0.01 | -0.11 | -0.10 | 394 |
RUNS_FF

All are schematic runs, P1 and P2 at commit bb5dc7d and the others at commit 1b55de0. The
difference is the single-race trip less the repeated one, and it is within 0.1 ps at every
corner and crossing, against 2.0 to 4.6 ps before the fix. The trim step is the mean over codes 0
to 16. The trip after trim is within half a step of zero everywhere.

## Trim range

With the twin at code 19, the fitted trips at code 31 are RANGE_TEXT.

## Ramp, matching and power

RAMP_TEXT

## Not covered

The flop's own mismatch is still cancelled only by the swapped races and has not been simulated.
The reference's duty cycle was 47.5 % in every run, so a 55 % duty, which shortens the low phase of
clk by about 0.2 ns, was not raced at ss.
