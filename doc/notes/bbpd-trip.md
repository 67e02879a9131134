# bbpd trip skew before and after trim

The trip skew is the delay of tap6 behind tap0 at which q changes, with A = tap0 and B = tap6. A
positive trip means that tap6 may still arrive that much after tap0 and be read as q = 1. The trip
at code 16 is given as the offset before trim. The twin sat at code 16 until the tail precharge
(`bbpd-precharge.md`) and now sits at code 19.

## Race

`bench/pdrace.py` drives tap0 and tap6 from one 250 MHz reference edge (ideal source, 50 ohm, 100 ps
edges), each through its own reference buffer, whose last stage is the segment output pair. Each of
the two taps carries what the top level hangs on a tap besides the detector: a whole `segment`
(cal low, coarse 0, fine 64, ld high) as the next segment, a whole `combiner` with the tap on its
first input, and 5 fF of routing. Tap1 to tap5 are held low through 50 ohm with 10 fF each.

Each race starts from the operating point with the source edge at 0.15 ns, runs three 4 ns
reference periods at one skew, and reads q 1.75 ns after the third source edge, so the detector
decides with the history of repeated cycles (`bbpd-precharge.md`). The skew and the trim code are
set with `alter` between races, so the circuit is parsed once for the whole search. The trip at
code 0 is bisected over -75 to +25 ps in seven races (0.78 ps), and the trip at code 16 over
+/-25 ps around the trip at code 0 plus 35 ps in six races (0.78 ps). The code nearest zero skew is
predicted from these two trips, and its trip is bisected over +/-3.125 ps around the predicted trip
in four races (0.39 ps). When that trip lies more than half a mean step from zero, the neighbour
towards zero is bisected in the same way, and the code whose trip lies nearer zero is returned. A
trip that ends on an edge of its bracket fails the run. The loop bench takes `preset_trim` from
this script. Run from the command line, the script also bisects the trip at code 16 to 0.1 ps in
repeated cycles and in single races from the operating point, prints both, and fails when they
differ by more than 0.5 ps.

The races described below, up to run p3 and the table of commit 3d5217b, each read q after the
first edge from the operating point, with the bracket of +/-50 ps at code 0 and the mid bracket
centred 30 ps above it.

The race is read 1.6 ns after the source edge. At ss, 1.71 V and -40 C, the slowest setting, q
crossed q_b 1.02 ns after the tap edges in a race 0.1 ps from the trip (a copy of the race deck of
commit e80faaf at code 18, schematic), so an undecided latch is left only within a fraction of a
ps of the trip, where it is allowed (`bbpd-flop.md`).

The operating point is found by gmin stepping from the start (`.options noopiter`). At ss the
direct iteration failed in every race and the gmin ladder after it took about 10 s, most of the
race. Gmin stepping alone takes under a second, and it leaves the output latch in the other state
at ss (q high instead of low). The trips at ss did not move (run p2 below against the same race
without the option).

Command (schematic, commit c88ed21), with the kit's corner header written by `bench/model.py`
for p1 and p2:

    .venv/bin/python bench/pdrace.py --header HEADER --netlist NETLIST --dir DIR
    .venv/bin/python bench/pdrace.py --corner ff --dir DIR      # p3

| run | corner | trip at code 0 (ps) | trip at code 16 (ps) | pd_trim | trip after trim (ps) | trim step (ps) | races | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| p1 | tt | -16.02 | 5.78 | 12 | 0.53 | 1.36 | 17 | 110 |
| p2 | ss | -25.39 | 1.87 | 15 | 0.37 | 1.70 | 17 | 86 |
| p3 | ff | -12.89 | 4.22 | 12 | -0.25 | 1.07 | 17 | 137 |

The same race without `noopiter` (commit acb4534, inside `bench/model.py --corner ss --fref-mhz 200`)
gave the same four trips at ss in 312 s. The new race was not run at the crossings. At ff
an operating point alone took 2.8 s in a copy of the race deck, against about 9 s for a race.

The earlier race (edge at 0.3 ns, q read at 2.35 ns, 35 races with a bit-by-bit code search and
+/-100 ps brackets) gave the figures below.

Command (schematic, commit 3d5217b):

    .venv/bin/python bench/pdrace.py --corner tt      # also ss, ff, ss_cold, ff_hot

| corner | trip at code 0 (ps) | trip at code 16 (ps) | pd_trim | trip after trim (ps) | trim step (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | -15.43 | 5.66 | 12 | 0.20 | 1.32 | 270 |
| ss | -25.20 | 1.76 | 15 | 0.59 | 1.69 | 216 |
| ff | -12.70 | 4.10 | 12 | 0.20 | 1.05 | 223 |

The trim step is the mean over codes 0 to 16. The crossing runs are in `crossings.md`.

The loaded segments make up most of the cost of a race, so the transient has a 10 ps step ceiling.
A tt run of the same deck with a 2 ps ceiling, ten races a bisection and the edge at 0.5 ns (a
working copy, not kept as an option) gave the same code and trips within 0.7 ps.

## Not covered

The race uses the nominal models only. The channel mismatch of the muxes (`bbpd-design.md`) is not in
these figures. Note that the top level's tap6 still carries copies of older inputs (a seventh segment
channel of 1.68/0.84 and a 1.0/0.5 inverter), not the real segment and combiner inputs that the race
hangs on both raced taps.
