# Detector flop: tail precharge

The StrongARM flop's tail, the common source of its input pair, is pulled to vdd by a pfet
(0.84/0.15) gated by clk, beside the precharge of sn, rn, x1 and x2. Every decision therefore
starts from the same state, whatever the previous decision was and however long the reference
period is. The fixed twin on path B moved from code 16 to code 19 with it, and the races that
preset pd_trim and fit the model read q on the second reference edge at one skew.

## Failure

The races of `bench/pdrace.py` each started from the operating point and read q after the first
edge. Their trips lay 2.0 to 4.6 ps above the trips that the ramp of `bench/pdramp.py` measured
in repeated cycles (the loop dither note), so PDCAL's preset and the model's fitted offset were off
by that much, and the trip depended on f_ref and on history.

## Cause

Without a precharge device the tail floats while clk is low. It is charged only through the input
device whose gate is high, and that device turns off as the tail nears one threshold below its
gate. At the operating point the tail sits at 1.42 V. After a decision it starts from 0 V and
recovers only to 1.10 V by the next edge, so the input pair conducts as soon as clk rises and the
flop samples earlier. A working copy of the race deck on the netlist of commit 2c7f03f (schematic,
tt, code 16, not kept) gave the figures below. The tail reached the same level at the second and
third edges, so a single earlier decision already sets the repeated-cycle state.

| figure | first edge from the operating point | second edge | third edge |
|---|---|---|---|
| tail before the edge (V) | 1.420 | 1.103 | 1.105 |
| trip at code 16 (ps) | 3.71 | | 0.97 |

## Fix

The pfet holds the tail at vdd while clk is low, so the tail at every edge equals its
operating-point level. At ss the mux's shared node falls slowly through its weak load, so clk stays
high about 1.3 ns after tap0 falls and is low for only about 0.7 ns at 250 MHz. A minimum pfet left
the tail 60 mV short 0.4 ns after clk fell there, and the 0.84 um pfet brings it within 15 mV of
vdd 0.3 ns after clk falls (working copies of the race deck at ss, schematic, not kept). At ss,
1.71 V and -40 C the tail was back at vdd before the next edge with the minimum pfet already.

With the tail at vdd the input pair starts to conduct only once the tail has fallen a threshold
below the high gate, so the flop samples later. The trip at code 16 rose by 6.1 ps at tt and 7.9 ps
at ss against the single races before the fix (runs P1 and P2 below against `bbpd-trim-range.md`),
and the trip at code 0 left the -40 ps offset at ss outside the trim. Three more codes on the twin
(code 19) take the trip back, so the trim's range is again centred near zero skew and the null
code lies at 15 or 16 at tt, ss and ff.

The flop now has 14 devices and the detector 152.

## Races

Each race runs two reference periods (4 ns) from the operating point with the same skew on every
edge and reads q 1.75 ns after the second source edge. The trip at code 0 is bisected over -75 to
+25 ps in seven races, because at ss, 1.71 V and -40 C it lies below the earlier bracket of
+/-50 ps. The trip at code 16 is bisected over +/-25 ps around the trip at code 0 plus 35 ps. The
code search around the predicted code is unchanged (`bbpd-trip.md`). Run from the command line,
the script then bisects the trip at code 16 again to 0.1 ps, once in repeated cycles and once in
single races from the operating point, and fails when the two differ by more than 0.5 ps.
`preset_trim` skips that comparison unless asked, so the loop bench pays only for the repeated
search. `model/race.py` uses the same races and brackets.

    .venv/bin/python bench/pdrace.py --corner C --dir DIR     # C: tt, ss, ff, ss_cold, ff_hot

| run | corner | twin code | trip at code 0 (ps) | trip at code 16 (ps) | trim step (ps) | pd_trim | trip after trim (ps) | repeated trip at code 16 (ps) | single-race trip at code 16 (ps) | difference (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| P1 | tt | 16 | -30.08 | 9.22 | 2.456 | 12 | -0.80 | 9.56 | 9.56 | 0.00 | 392 |
| P2 | ss | 16 | -38.67 | 9.22 | 2.993 | 13 | 0.43 | 8.97 | 9.07 | 0.10 | 367 |
| P3 | tt | 19 | -37.89 | 2.19 | 2.505 | 15 | -0.51 | 1.94 | 1.94 | 0.00 | 387 |
| P4 | ss | 19 | -48.05 | -0.16 | 2.993 | 16 | 0.04 | -0.01 | -0.11 | -0.10 | 394 |
| P5 | ff | 19 | -33.98 | -0.16 | 2.114 | 16 | -0.35 | -0.40 | -0.40 | 0.00 | 330 |
| P6 | ss_cold | 19 | -50.39 | -2.50 | 2.993 | 17 | 0.30 | -2.35 | -2.45 | -0.10 | 347 |
| P7 | ff_hot | 19 | -33.20 | 6.88 | 2.505 | 13 | -0.83 | 7.12 | 7.02 | -0.10 | 363 |

All are schematic runs, P1 and P2 at commit bb5dc7d and the others at commit 1b55de0, where the
races read q on the third edge. The
difference is the single-race trip less the repeated one. It is within 0.1 ps at every corner and
crossing, against 2.0 to 4.6 ps before the fix. The trim step is the mean over codes 0 to 16, and
the trip after trim is within half a step of zero everywhere. P6 ran to its end. Before the fix,
the same race at ss_cold stopped after it had found code 17, because its trip at code 0 lay below
-50 ps. On the third edge the races cost about three times as much as the single races of `bbpd-trip.md`
(98 to 143 s), since each one simulates 9.8 ns in place of 1.8 ns. Because the tail already has
its repeated-cycle level at the second edge (table above), the races now read q there and simulate
5.8 ns. Run P8 (`bench/pdrace.py --corner tt`, commit after 1b55de0 with `CYCLES = 2`, schematic)
gave the figures of P3 exactly (trip at code 0 -37.89 ps, at code 16 2.19 ps, pd_trim 15, -0.51 ps
after trim, repeated and single trips 1.94 ps) in 244 CPU s against 387.

## Trim range

The trip at code 31 on the line through codes 0 and 16 of runs P3 to P5 is +39.8 ps at tt, +44.7 ps
at ss and +31.6 ps at ff, so the trim covers -37.9 to +39.8 ps at tt, -48.1 to +44.7 ps at ss and
-34.0 to +31.6 ps at ff. The range covers -40 to +40 ps at ss, as before, and misses it at tt by
2.1 ps below and 0.2 ps above (3.7 ps below before, in single races). The every-code sweep below
shows that the code still steps up at every code.

    .venv/bin/python bench/pdramp.py --corner C --sweep --dir DIR     # C: tt, ss

The sweep holds tap6 on tap0's edge, steps the trim code once a reference cycle from 0 to 31 in one
transient, and times path A from tap0 to the flop clock at half supply. It fails when a code adds no
delay.

| figure | tt | ss | before the fix (tt, ss) |
|---|---|---|---|
| smallest step (ps) | 2.34 (into code 2) | 2.85 (into code 6) | 2.36, 2.85 |
| largest step (ps) | 2.72 | 3.22 | 2.68, 3.20 |
| mean step (ps) | 2.52 | 3.02 | 2.52, 3.02 |
| delay from code 0 to 31 (ps) | 78.2 | 93.7 | 78.2, 93.5 |
| CPU (s) | 198 | 199 | |

Both are schematic runs at commit 3a54cb8. The earlier figures are the working copy of the race
deck in `bbpd-trim-range.md` (commit 15b2416), which timed the same path. The mean step agrees with
the fitted step of runs P3 and P4 within 0.03 ps.

## Ramp, matching and power

The ramp of `bench/pdramp.py` at code 16 (0.5 ps a cycle up and down, q read 2.05 ns after each
source edge) shows no hysteresis, and the kickback on both taps stays near 0.1 ps.

    .venv/bin/python bench/pdramp.py --corner C --code 16 --dir DIR     # C: tt, ss

| figure | tt | ss |
|---|---|---|
| trip, skew rising (ps) | 1.75 | -0.25 |
| trip, skew falling (ps) | 1.75 | -0.25 |
| hysteresis (ps) | 0 | 0 |
| tap0 kickback (ps) | 0.07 | 0.03 |
| tap6 kickback (ps) | 0.11 | -0.03 |
| tap0 to flop decision, longest in the ramp (ns) | 0.63 | 0.79 |
| CPU (s) | 219 | 198 |

Both are schematic runs at commit 0435d2a. The ramp trips agree with the repeated-cycle trips of
runs P3 and P4 within the ramp's 0.5 ps step. The longest decision leaves at least 0.8 ns before q
is read, so no dead band reaches the logic.

The channel match of `bench/bbpd_mismatch.py` (30 copies, both channels of every copy in one
transient) is unchanged within its bounds, and the two-channel difference at ss stays below the
1.5 ps sigma that calibration needs. The 95 % bounds are in parentheses.

    .venv/bin/python bench/bbpd_mismatch.py --corner C --seeds 1,2,3,4,5,6,7,8,9,10     # C: tt, ss

| figure | tt | ss | before the fix (ss) |
|---|---|---|---|
| two-channel difference, sigma (ps) | 0.98 (0.90 to 1.05) | 1.33 (1.23 to 1.43) | 1.37 (1.27 to 1.47) |
| worse mux, sigma (ps) | 0.99 | 1.36 | |
| trim error, sigma (ps) | 0.74 | 0.98 | 1.01 |
| CPU (s) | 329 | 377 | |

Both are schematic runs at commit 3a54cb8, and the earlier figures are from `bbpd-trim-range.md`
(commit 704ba89).

`bench/bbpd_power.sp`, run in a folder as in `bbpd-design.md` (code 16), gave the figures below.
The tail precharge adds about 1.6 % of supply power and 5 to 11 ps from tap0 to q against the same
deck on the netlist before the fix (`bbpd-trim-range.md`, commit 15b2416, which has the same
detector netlist as commit 2c7f03f). The tap loads did not move.

| figure | tt | ss | ff | before the fix (tt, ss, ff) |
|---|---|---|---|---|
| detector supply power at 250 MHz, q toggling (mW) | 0.257 | 0.210 | 0.325 | 0.253, 0.206, 0.320 |
| tap0 rising edge to q (ns) | 0.627 | 0.799 | 0.497 | 0.619, 0.788, 0.492 |
| tap load, selected in A / selected in B / neither, tt (fF) | 7.69 / 6.09 / 4.07 | | | 7.69 / 6.09 / 4.07 |

The runs are schematic, at commit 3a54cb8. The crossings are in `crossings.md`.

## Not covered

The flop's own mismatch is still cancelled only by the swapped races and has not been simulated.
Every race used a reference duty of 47.5 %. A 55 % duty shortens the low phase of clk by about
0.2 ns, which at ss leaves the tail about 0.5 ns to recover, and it was not raced. The logic
testbench still holds the detector lines of the single races (`bbpd-trim-range.md`), and no
transistor loop has been run with this detector.
