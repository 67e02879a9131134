# Delay segment and line

## Design

A segment is an input mux, four binary coarse sections, a fine bank and an output pair. The input mux is two identical stacked tristate inverters, one on `in` and one on `cal_in`, selected by `cal`. The coarse sections hold 8, 4, 2 and 1 inverter pairs. Each section starts with a gate (NAND before the restoring inverter `r`, NOR after it) that parks the whole section when its bit is 0, and ends in a transmission-gate 2:1 select between the section input and its output. A parked section rests at exactly the level it would hold in the strobe window, so neither a bit change nor the select can produce an edge. Coarse code 0 is the shortest path and every bit adds its weight in pairs.

The fine bank sits on `fn`, the node driven by the first inverter of the output pair. It contains 127 NMOS capacitor units (w 0.42 um, l 0.45 um) in binary groups of 1 to 64. The gate of every unit is on `fn` and the source and drain are tied to the latched complement of its bit, so a bit of 1 pulls the channel side low and the unit loads the edge, and no series switch is needed. The latch inverters of `f4` to `f6` are widened because they supply the channel charge of up to 64 units on every edge; with minimum inverters the range stopped growing with unit size.

All eleven code bits are captured by static latches (pass gate, inverter and a weak l = 1 um keeper) that are transparent while both the mux output and `fn` show the input and the output high. At that time every node of the active path has settled and the parked sections do not move, so a coarse or fine change lands between edges. The latches hold indefinitely, so there is no refresh requirement.

`refbuf` is two tapered inverters followed by a copy of the output pair, including a mid-code fine bank and the strobe gate load, so tap0 has a segment's edge. `line` chains six segments, ties every `cal_in` to tap0 through equal wire loads and terminates tap6 with one input channel of a seventh segment.

| item | value |
|---|---|
| segment devices | 179 instances (299 with the bank multipliers expanded) |
| refbuf devices | 12 instances |
| coarse step | one pair, 36 to 75 ps at tt |
| fine LSB | 0.93 to 1.30 ps over the corners |

## Results

Line testbench (`python3 bench/line.py`, schematic, segment 2 of refbuf, segment, segment, load chain), 2026-12-20. Delays are rising tap edge to rising tap edge.

| corner | fmax_mhz | fmin_mhz | overlap_pct | lsb_ps | step_ps (max) | CPU |
|---|---|---|---|---|---|---|
| tt | 266.6 | 104.0 | 72.7 | 1.11 | 75.2 | 101 s |
| ss | 196.9 | 77.0 | 64.4 | 1.30 | 95.7 | 81 s |
| ff | 359.1 | 135.2 | 84.2 | 0.93 | 58.6 | 125 s |

Every coarse and fine step is positive at all three corners. The range condition at ff (fmin below 200 MHz) holds with a wide margin. The condition at ss does not hold: D(0, 12) is 847 ps against the 633 ps that 250 MHz needs, so the line reaches only about 197 MHz at ss.

A 50 ns transient of refbuf and the line at tt (every segment at coarse 1, fine 64, 250 MHz reference) gave a line delay of 4.24 ns, 0.197 mW per segment and 0.18 mW for refbuf. It cost 1.8 CPU seconds per simulated ns.

`lock_codes()` measures the 16 coarse codes at fine 64, the fine ends of the nearest coarse code and one secant point. At tt and 225 MHz it returned coarse 1, fine 75 and an LSB of 1.02 ps in 62 CPU seconds.

## Failures met on the way

The first cut had a restoring inverter after every coarse select and a weak fine-bank driver. Its minimum delay was 884 ps at tt. Removing two of the restoring inverters (so two selects form a short transmission-gate ladder) and moving the bank onto the output pair cut it to 610 ps at tt, which is still 847 ps at ss.

The coarse steps were uneven because a section adds its gate and its select load on top of its pairs. The short sections after `r` gained up to 60 ps. The NOR of the two-pair section was widened and the last inverter of the one-pair section was narrowed, which evens the steps to within about 2:1 at every corner. The residual spread is covered by the fine range.

A variant with AOI and OAI select gates in place of the transmission gates reached 768 ps at ss but was not monotonic (a section added about 40 ps over its pairs), so it was dropped.

## Open issues

The minimum delay at ss is 34 % too long. The fixed path holds the input mux, four selects, the restoring inverter, the fine bank's own load and the output pair, about 600 ps at tt. Meeting 633 ps at ss needs about 440 ps at tt. The range at ff has 300 ps to spare, so the remedy is a shorter fixed path (fewer select levels, for example a 4:1 select for the two low bits, and a lighter bank base), not a shorter chain.
