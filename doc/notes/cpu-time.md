# CPU time of the transistor loop

Before the loop run was sized, a 50 ns deck of the whole core was timed at tt (`bench/loop.py
--timing-ns 50`, schematic, ngspice 45, one thread, 2026-12-20). The deck holds 1,277 kit devices
(six segments of 179, the detector's 87, the combiner's 64, refbuf, div4, outdrv and dummies) and
the logic through d_cosim with 88 output bridges.

| maximum step | timepoints in 50 ns | CPU (s) | CPU per simulated ns (s) |
|---|---|---|---|
| 5 ps | 10,292 | 367 | 7.33 |
| 20 ps | 5,196 | 212 | 4.24 |

The line always holds a rising and a falling edge in flight, so the solver never takes long steps
and the cost scales with simulated time. With a 5 ps ceiling every step was at the ceiling. With a
20 ps ceiling the local error control still takes 2 to 5 ps steps through every edge, and the
measured line error of cycles with unchanged codes agreed to 0.15 ps, so the loop bench runs with
a 20 ps ceiling.

The loop run is 472 ns long: about 37 ns from reset release to the first decision (the logic
loads its presets on the second core clock), lock by 264 ns, 32 reference cycles for the static
error and two 25 MHz ripple periods. In the CI run of 2026-12-20 (`signoff run`, schematic, tt,
three corners side by side) the deck took 2,088 s of CPU (4.4 s/ns) and the whole bench, with the
line table and the detector race, 2,211 s. That is 37 minutes a corner, over the plan's 30-minute
aim. The specification's two-run form (a behavioural settling run plus ten transistor cycles in
lock) would take its place past 30 minutes, but it is not built, and the whole transistor run was
kept because it fits the bench's 75-minute limit and CI's time.
