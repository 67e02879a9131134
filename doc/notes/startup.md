# Start-up state of the divider and the detector latch

## Failure

The loop deck did not start the same way at every corner. In the CI rehearsal of a611a18
(`build/signoff/kawa/spec/loop/{tt,ss,ff}/loop`, schematic), clk_core started high at tt and ss and
low at ff. Its first rise came 14.56 ns (tt), 14.70 ns (ss) and 2.45 ns (ff) after the first
reference rise, so the logic left reset three reference periods (12 ns) earlier at ff than at tt
and the model. The operating point needed dynamic gmin stepping at every corner (1047, 367 and
727 iterations at tt, ss and ff). Figures are from `startup.first_core_rise` on each run's
waves.txt and from the rusage lines of its loop.log.

## Cause

With the reference low at t = 0, ck in div4 is high, so s1n1 and s1n2 of the first toggle and
h2 of the second have no DC path. The operating point leaves them at levels set by leakage and
rshunt, and those levels differ between corners. Two other bistable stages are left on their
metastable point, because their inputs are idle at DC and a symmetric latch is a valid solution.
The table gives the operating point of the rehearsal decks (loop.log, schematic).

| node | tt (V) | ff (V) |
|---|---|---|
| xcore.xdiv4.h1 | 0.38 | 1.75 |
| xcore.xdiv4.h2 | 0.02 | 0.43 |
| xcore.xdiv4.s1n2 | 0.88 | 0.76 |
| clk_core | 1.80 | 0.00 |
| q, xcore.qb | 0.00, 1.80 | 0.85, 0.85 |
| xcore.lat, xcore.latb | 0.72, 0.72 | 0.73, 0.73 |
| out | 0.85 | 0.57 |
| xcore.dm_out | 1.65 | 1.03 |

At ff h1 is high, so the NOR holds clk_core low until h1 falls at the first reference fall. At tt
both toggles are low and clk_core is high from t = 0, so its first rising edge comes at the fourth
reference fall. The loop model's divider starts from reset on both toggles low, as tt does.

The divider itself is sound. From the ff operating point h1 falls at the first reference fall
(3.43 ns) and clk_core divides by four from there. Every state of the two toggles is a valid phase
in silicon. The fault is in the deck, whose operating point has no defined state for these nodes.

The detector latch on its metastable point is overwritten by the first decision (q rises at
5.72 ns at ff) before the logic reads q. The combiner latch resolves on the first tap0 edge, but
until then both output devices of outdrv conduct and the supply carries 11.1 mA at ff (8.4 mA at
tt) against 0.8 mA with the latch on one side. dm_out has a pull-up only and is held by rshunt alone.

With the start-up state the operating point converges by direct iteration at 25 C (tt, and ff
models at 25 C) but not at -40 C (ff, and tt models at -40 C) or at ss (125 C), where it falls back
to dynamic gmin stepping. Direct iteration still failed at ff with `itl1=2000`, and with the
combiner and outdrv, the detector or the divider taken out of a scratch copy of kawa_top, so the
node that stops it is in the line, the reference buffers or the logic's bridges. It was not found.

## Fix

`startup_ic(vdd, top, q)` in bench/startup.py returns `.ic` lines that start both toggles low
with the reference low, and the detector latch on q low.

| node | level |
|---|---|
| h1, s1n1, h2 | 0 |
| s1n2, s2n1, s2n2 | vdd |
| q | 0 |
| qb | vdd |

This is the state that tt and ss reached by themselves and the reset state of the model's
divider and decision latch. The loop and rail decks add these lines. They pick one of the valid
phases of the divider and the detector latch, and set no code latch.
The deck keeps its options (`rshunt=1e12`, `abstol=1e-10`).

The combiner latch is left free. An `.ic` on it in either state made the ff operating point fall
back to true gmin or source stepping (4304 and 4889 iterations, 160 and 183 CPU s), and an
`.ic` on all four latch nodes needed source stepping (5014 iterations, 173 CPU s). A `.nodeset`
on the latches had no effect, because gmin stepping ends on the symmetric point. An `.ic` on
dm_out changed nothing at the operating point.

## Code latches and the reset

The code latches have no start-up state of their own. They start through the segment's reset input
`rstn`, driven from the logic's reset: while it is low every strobe is open and each latch follows
its bus, on which kawa_ctrl drives the reset code (0, GUARD) (`latch-startup.md`). In the loop decks
the latches take their bus at the operating point and hold (0, 27) by 1 ns.

The input acts whenever the reset is asserted, not at power-up alone. Reset asserted while the loop
is locked opens every strobe at once, whatever edge is in the line, so the line moves to the reset
code within about a nanosecond (0.68 to 1.23 ns for every latch in the power-up runs) and an edge
inside a segment at that moment can be cut short. On the reset code the line is shorter than a
period: at tt and 250 MHz a segment is about 478 ps against T/6 = 667 ps, so the combiner's three
pulses of a period are about 0.48 ns wide and end about 1.6 ns before the next tap0 edge. The ADC
gets this irregular clock for as long as reset is held, and then until the loop has locked again:
2.70 us after release in the model's cold start at tt and 250 MHz
(`bench/model.py --header H --netlist N --dir D --corner tt --fref-mhz 250` with the kit's tt
header, commit d86d686, schematic blocks, model run: cold_lock 1, cal_fail 0, 89.6 CPU s).

## Runs

The pieces are the rehearsal loop decks of a611a18 with their includes moved to the worktree's
spice files and their control block replaced by `tran 20p 20n` (or `tran 20p 40p` for an operating
point alone), `rusage` and a wrdata of ref, clk_core and the div4 and detector nodes. Each was run
as `ngspice -b loop.sp` in its own folder, one at a time, on the spice files of a611a18 and the
bench/startup.py of c1abf15. Operating-point iterations are total less transient iterations. CPU
is the user time of the whole ngspice run, on a shared machine with a load of about 6. The first
rise is timed from the first reference rise at half supply. All figures are schematic.

| piece | corner | start-up lines | operating point | OP iterations | first clk_core rise (ns) | CPU (s) |
|---|---|---|---|---|---|---|
| 20 ns | ff | none | dynamic gmin | 727 | 2.449 | 90.4, 138.4 |
| 20 ns | tt | none | dynamic gmin, twice | 1047 | 14.560 | 133.7 |
| 20 ns | ff | `startup_ic` | dynamic gmin | 681 | 14.445 | 120.5 |
| 20 ns | tt | `startup_ic` | direct | 66 | 14.560 | 69.1 |
| 20 ns | ss | `startup_ic` | dynamic gmin | 207 | 14.703 | 69.9 |
| 20 ns | ff | `startup_ic` and combiner latch | source stepping | 4342 | 14.445 | 217.6 |
| 40 ps | ff | div4 only | dynamic gmin | 681 | | 27.9 |
| 40 ps | ff | div4, detector and combiner latches | source stepping | 5014 | | 172.9 |
| 40 ps | ff | div4, combiner latch low | true gmin | 4304 | | 160.3 |
| 40 ps | ff | div4, combiner latch high | source stepping | 4889 | | 182.6 |
| 40 ps | ff | `startup_ic`, `itl1=2000` | dynamic gmin after 2000 direct | 2581 | | 112.2 |
| 40 ps | ff at 25 C | div4 only | direct | 72 | | 7.4 |
| 40 ps | ff, no combiner, outdrv or dummy | `startup_ic` | source stepping | 2281 | | 91.2 |
| 40 ps | ff, no detector | div4 only | dynamic gmin | 644 | | 25.5 |
| 40 ps | ff, no divider | detector latch only | dynamic gmin | 676 | | 30.8 |
| 40 ps | tt at -40 C | div4 only | dynamic gmin | 882 | | 38.1 |

The rail deck of the same rehearsal (rail0 at ff, cut to 40 ps in the same way) needed true gmin
stepping with and without the start-up lines (3503 and 3238 iterations, 145.5 and 136.0 CPU s).
Unlike the loop deck it runs at the default abstol.

The ff piece without start-up lines was run twice and took 90.4 and 138.4 CPU s for the same
iterations, so the CPU column is only a guide. The ff pieces without and with the lines took 10990
and 10876 transient iterations.
