# Non-convergence report at the first stop

The loop decks of the CI rehearsal of a611a18 printed `doAnalyses: Too many iterations without
convergence` at the first `stop` of every corner (tt, ss and ff), and the bench passed them. The
line is ngspice's message of the last Newton solve that ran out of iterations. It is kept until an
analysis pauses and printed then, so it tells nothing about where the failed solve was.

## Cause

Every failed solve came from the operating point. Its direct Newton iteration fails and dynamic
gmin stepping completes it. The runs below are schematic, at tt, in build folders beside the
commit named.

| run | deck | stops | report at the first stop | at the next stop |
|---|---|---|---|---|
| r36a | tt loop deck of a611a18, continuous probes | crossing at 142.0 ns | too many iterations | |
| r36b | the same deck | time > 30 ns | too many iterations | |
| r36c1 | tt rail deck of a611a18 (transistors only, KLU) | time > 3 ns | too many iterations | |
| r36c2 | the same without KLU | time > 3 ns | too many iterations | |
| r36c3 | the same with `noopiter` | time > 3 ns | too many iterations | |
| r36c4 | the same | time > 0.3 ns | too many iterations | |
| r36c5 | the same with itl1 = 1000, itl4 = 100 | time > 3 ns | too many iterations | |
| r36c6 | the same | 10 ps, then 3 ns | too many iterations | pause requested |
| r36d | the tt loop deck of r36a | 10 ps, then the crossing at 142.0 ns | too many iterations | pause requested |
| r36e | the logic through d_cosim, no transistors | time > 30 ns | pause requested | |

The operating point needs gmin stepping in every transistor deck (the latches and flops have no
defined state), and its failed direct solve is what the first pause reports. With a stop one time
step after the operating point, the transient of r36d ran to the crossing with no failed solve.

## Fix

Every loop deck (step and ripple) stops first at 20 ps, where a report belongs to the operating
point and passes only if the log shows the gmin or source stepping that recovered it. Every later
stop reports the transient, and every deck ends on a stop, so a failed solve anywhere in the
transient fails the bench (`bench/loop.py` failures(), tests in tests/test_loop_figures.py). The
bench prints `loop_op_stepping` and `ripple_op_stepping`.

The same runs showed that the crossing probe of a611a18, a B source with `time > 66 ns` in a
conditional, halted the tt deck at 66.0 ns, at the arm step itself, while the continuous probe of
r36a halted it at 142.0 ns, the detector's first request for a longer line. The probes (`crossed`,
and `fine_sum`, which summed step functions) are now continuous, with the arm on a 100 ps ramp.
