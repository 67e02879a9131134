# bbpd trip skew before and after trim

The trip skew is the delay of tap6 behind tap0 at which q changes, with A = tap0 and B = tap6. A
positive trip means that tap6 may still arrive that much after tap0 and be read as q = 1. Code 16 is
the twin's fixed code, so the trip there is the offset that the loop would see without trim.

## Race

`bench/pdrace.py` drives tap0 and tap6 from one 250 MHz reference edge (ideal source, 50 ohm, 100 ps
edges), each through its own reference buffer, whose last stage is the segment output pair. Each of
the two taps carries what the top level hangs on a tap besides the detector: a whole `segment`
(cal low, coarse 0, fine 64, ld high) as the next segment, a whole `combiner` with the tap on its
first input, and 5 fF of routing. Tap1 to tap5 are held low through 50 ohm with 10 fF each.

Each race starts from the operating point and q is read 2.35 ns after the start, the source edge
being at 0.3 ns. The trip at code 0 and at code 16 is bisected over +/-100 ps in nine races (0.39 ps).
The trim code is then searched bit by bit with a race at zero skew, and the trips of the code found
and the next one are bisected over +/-12.5 ps in six races each. The code whose trip lies nearer zero
is returned. The loop bench takes `preset_trim` from this script.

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
