# Line bench against the loop's line at ff

The loop bench fits the model's line to line bench transients (`line.sweep` through
`model.blocks.measure`) with the segments on a rail at the filtered rail's settled voltage, and it
starts the transistor loop from presets that this fit puts 6 fine codes above lock. In run r5 at
ff the fit put the preset (coarse 7, fine 40) at +31.0 ps and the transistor line started at
-5.3 ps, a gap of 36.3 ps (`loop-corners.md`). The gap does not come from the circuit. The line
bench and the loop deck integrate the same circuit with different truncation error tolerances,
and at ff the line bench reads every segment about 7 ps longer than the loop deck does.

## Integration tolerance of the decks

The model's line transients, the rail run and the loop deck all use `method=trap` and a 20 ps
step ceiling. ngspice lowers trtol from its default of 7 to 1 when a deck contains XSPICE devices,
and the log says so ("Reducing trtol to 1 for xspice 'A' devices"). The loop deck contains the logic through d_cosim and its bridges, so
it runs at trtol 1. The line bench deck (`line.deck`), the rail run (`loop.rail_deck`) and
`line.top_deck` contain no XSPICE device and run at trtol 7.

At trtol 7 the time step is held near the ceiling through the fast edges of ff, and the delay of a
segment comes out long by an amount that also depends on where the time points fall on the edge.
Two segments on the same code in one line bench transient read 630.6 and 636.1 ps at (7, 0). The
effect is second order in the step and largest at ff, where the edges are fastest.

| deck | corner | trtol | time step, mean over a period |
|---|---|---|---|
| line bench table, 20 ps ceiling | ff | 7 | 16 to 18 ps |
| loop deck (run r5 and the short deck below) | ff | 1 | 8.2 to 9.3 ps |
| loop deck | tt | 1 | 11.5 ps |
| loop deck | ss | 1 | 13.4 ps |

## Runs

All runs are schematic, on the circuits of 51d93a8 (no block, bench or model file that they use
changed up to 10aeb44), with the header and cells that `signoff sim signoff/kawa.toml line
--corner C` writes. ff is 1.89 V, -40 C, res and cap low. The scratch decks are built by the
project's own functions:

- Line bench: `line.table_schedule` and `line.deck` with `segment_supply` at codes (7, 0),
  (7, 15), (7, 32), (7, 34) and (7, 40), with segments 0 and 1 on the same code. Only the ceiling
  and the options were changed.
- Model fit: `model.blocks.measure` with `segment_supply`, then `loop.lock_codes`, with the
  ceiling or trtol of the line transients changed.
- kawa_top on constant codes: the deck of `loop.rail_deck` with the tap waveforms saved and the
  filter node preset by `.ic`, for 6 periods of 4 ns.
- Short loop deck: `loop.deck` with the logic and the presets of r5 (coarse 7, fine 40, pd_trim
  12). Reset is released at 5 ns instead of 63 ns, the filter node is preset by `.ic`, and the run
  stops at 50 ns.

The loop waveforms of r5 are those of the CI rehearsal of d9520cd, whose loop figures at tt, ss and
ff equal r5's. The segment rail is 1.8752 V (14.8 mV below vdd, the rail run of r5) in the line decks and the
`.ic` value of the filter node in the others. Each initial error is taken as `loop.initial_error`
takes it, on the last cycle before the first decision moves the fine code sum.

### Model fit and transistor loop at (7, 40)

| run | ceiling | trtol | line error at (7, 40) (ps) | filtered rail (mV) |
|---|---|---|---|---|
| model fit, as in r5 | 20 ps | 7 | +31.04 (lock (7, 34), LSB 0.923 ps) | 1875.2 |
| model fit | 20 ps | 1 | -14.39 (lock (7, 43), LSB 0.996 ps) | 1875.2 |
| model fit | 5 ps | 7 | -24.56 (lock (7, 44), LSB 1.019 ps) | 1875.2 |
| loop deck, run r5 | 20 ps | 1 | -5.30 | 1875.91 |
| short loop deck | 20 ps | 1 | -6.93 | 1876.03 |
| short loop deck | 5 ps | 1 | -20.32 | 1875.94 |

The fit at 20 ps and trtol 7 gives exactly the lock code, LSB and preset error of r5, and the
short loop deck gives the initial error of r5 within 1.6 ps, so both halves of the gap are
reproduced. The loop's rail had not settled when its initial error was taken and sat 0.7 to
0.8 mV above the rail run's value, which makes its line about 2.5 ps shorter (3.4 ps/mV at ff,
from the constant-code runs below).

| pair | ceiling | gap, loop less fit (ps) | with the loop on the fit's rail (ps) |
|---|---|---|---|
| r5 as run | 20 ps, fit at trtol 7 | -36.3 | -33.9 |
| fit at trtol 1 against r5 | 20 ps | +9.1 | +11.5 |
| fit at trtol 1 against the short deck | 20 ps | +7.5 | +10.2 |
| both at 5 ps | 5 ps | +4.2 | +6.8 |

### Line bench at (7, 40) against the step ceiling

| ceiling, trtol 7 | segment 0 (ps) | segment 1 (ps) | CPU of the 32.8 ns transient (s) |
|---|---|---|---|
| 20 ps | 672.56 | 674.86 | 60 |
| 10 ps | 664.82 | 664.86 | 94 |
| 5 ps | 663.02 | 662.38 | 158 |

Segment 1 moves by 10.0 ps from 20 to 10 ps and by 2.5 ps from 10 to 5 ps, so the delay converges
with the square of the step and the 5 ps reading lies about 0.8 ps above the limit. The fine bank
runs of `fine-bank.md` gave the same picture at (7, 123), 12 to 15 ps long at 20 ps.

### kawa_top at (7, 40), constant codes

Each row is one rising edge through the six segments, with ld high and the detector selects and
pd_trim on sources.

| ceiling, trtol 7 | edge (ns) | segments 1 to 6 (ps) | line (ps) | filtered rail (mV) |
|---|---|---|---|---|
| 20 ps | 13.29 | 672.92, 676.92, 671.65, 673.20, 675.43, 673.02 | 4043.15 | 1876.34 |
| 20 ps | 17.29 | 673.17, 677.23, 671.38, 673.49, 676.03, 672.82 | 4044.12 | 1875.95 |
| 5 ps | 13.29 | 662.97, 662.57, 662.53, 662.94, 662.75, 662.97 | 3976.73 | 1876.36 |
| 5 ps | 17.29 | 663.21, 662.78, 662.80, 663.11, 662.98, 663.17 | 3978.06 | 1875.98 |

At equal settings kawa_top's line and the line bench agree: 674.0 against 673.7 ps a segment at
20 ps, and 663.0 against 662.7 ps at 5 ps. The six segments of kawa_top scatter by 5.9 ps at 20 ps
and by 0.4 ps at 5 ps. The filtered rail, the tap loads, tap6's termination, the detector and the
combiner therefore account for less than 1 ps a segment, and no separate run of the filter against
an ideal source was made. The line bench runs (7, 40) in a slot of 4.32 ns and kawa_top at 4 ns, so
the period is not the cause either. The short loop deck at 5 ps (-20.32 ps at 1875.94 mV) and
kawa_top at 5 ps (-21.94 ps at 1875.98 mV) agree within 1.6 ps, which leaves nothing measurable
for the logic, ld and the code flops.

## tt and ss

The same fits were made at tt on the rail of r5's rail run (1786.33 mV), at the preset of r5
(coarse 3, fine 55). The loop's rail sat 2.0 mV below that value when its initial error was taken,
which makes its line about 8 ps longer (3.96 ps/mV, `line-segment.md`).

| run | ceiling | trtol | line error at (3, 55) (ps) | filtered rail (mV) |
|---|---|---|---|---|
| model fit, as in r5 | 20 ps | 7 | +46.99 (lock (3, 49), LSB 1.266 ps) | 1786.33 |
| model fit | 20 ps | 1 | +22.31 (lock (3, 52), LSB 1.268 ps) | 1786.33 |
| model fit | 5 ps | 7 | +14.18 (lock (3, 53), LSB 1.267 ps) | 1786.33 |
| loop deck, run r5 | 20 ps | 1 | +33.60 | 1784.32 |
| short loop deck | 5 ps | 1 | +25.56 | 1784.34 |

| pair | gap, loop less fit (ps) | with the loop on the fit's rail (ps) |
|---|---|---|
| r5 as run | -13.4 | -21.4 |
| fit at trtol 1 against r5 | +11.3 | +3.3 |
| both at 5 ps | +11.4 | +3.5 |

The gap of r5 at tt is therefore not near zero once the rail is accounted for. A lower rail
lengthens the line, so the 2.5 mV lower rail of the held cycles does not explain why the
transistor line started short. The tolerance does, as at ff, with a smaller error because the
edges are slower. The line bench reads (3, 55) 5.6 ps a segment long at 20 ps against 5 ps
(673.17 against 667.61 ps, segment 1), and the loop deck 1.3 ps a segment long (+33.60 against
+25.56 ps on the same rail). The short loop deck at tt ran as at ff, with the presets of r5 (pd_trim
12), the filter node preset to 1786.33 mV and reset released at 5 ns.

At ss r5 gave a gap of +3.4 ps, +6.8 ps with the loop on the fit's rail (0.85 mV, 3.92 ps/mV). No
ss run was made here.

## Cause

The model's line is measured at trtol 7 and the transistor loop runs at trtol 1, both at a 20 ps
ceiling. At ff the first reads a segment 9.3 ps long of the 5 ps figure and the second 2.2 ps long,
so the fit puts every code about 7 ps a segment too long against the loop, and the preset that
it places at +31 ps starts near -5 ps. At tt the same mismatch accounts for the -21 ps that r5
showed on one rail. R15 saw the same gap (51 ps) before the rail run existed. Its decks of
constant codes had no XSPICE device, so they agreed with the line bench and did not find it.

## Fix

The line decks must run at the loop deck's tolerance. The recommended change sets trtol 1 in the
options line of `line.deck` and `loop.rail_deck` (`.options method=trap rshunt=1e12 klu
trtol=1`), and of `line.top_deck` (`.options method=trap rshunt=1e12 trtol=1`), which is used for
comparisons. The loop deck's own options line gets `trtol=1` as well, so that the match no longer
depends on the rule that XSPICE devices lower it.

With that change the fit at ff puts the preset within 7.5 to 9.1 ps of the transistor loop (10.2
to 11.5 ps with the loop on the fit's rail), about 2 LSB a segment (11.1 ps at ff), and at tt
within 11.3 ps (3.3 ps on one rail). The model's line transients cost about 1.4 times as much
(139 s against 99 s at ff), and the line bench's table and fine sweep are expected to cost about
as much more, which has not been measured. The line bench's own figures change as well, because
every table code reads shorter. At ff a 20 ps ceiling and trtol 7 read (7, 40) 1.9 % long
against 5 ps and (0, 0) 0.1 % long, so fmax hardly moves. The longest codes, which set fmin, were
not run.

Both decks at a 5 ps ceiling leave a gap of 6.8 ps at ff and 3.5 ps at tt on one rail, but the
loop deck then costs 41 CPU seconds a simulated ns at ff (2,074 s for the 50 ns short deck)
against 14 s at 20 ps (713 s), which the CI budget does not allow.

The remaining 4 to 7 ps at 5 ps (under 1.2 ps a segment) lies between kawa_top and the line bench
and has not been traced.

The fix was applied in commits f3bd5ec (loop deck, rail run and the detector race, whose deck
had no XSPICE device either) and 4fed913 (`line.deck` and `line.top_deck`), and taken out again in
ad84157 and b43b6af. In the CI rehearsal of 4fed913 (`.ci/run` on a clean clone, schematic) the
transistor line started 1.7 ps (tt) and 10.9 ps (ss) from the model's preset error, both corners
locked, and the model errors were 6.4 % and 8.9 %. At ff the loop then ran a whole step of about
ten decisions, and its transistor deck had not finished when signoff stopped the bench at its
120-minute limit, 97 minutes into the deck. CI as a whole has 120 minutes, so the fix waits for an
ff deck that fits, and until then the line decks run at trtol 7 and the gap at ff stands.

The line decks, the kawa_top line and the detector race now run at trtol 1 again, through the one
option line `kit.DECK_OPTIONS` (commit 6b74a1e). The checks of that set against the defaults are
in `cpu-time.md`.
