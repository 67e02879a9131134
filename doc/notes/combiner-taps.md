# Combiner bench taps from real segments

## Design

`bench/combiner.py` drives the six combiner inputs from transistor taps built by `bench/taps.py`
(`taps.lines`), so every tap edge is a segment output pair's edge into the load it has in
`kawa_top`. The same function is meant for the drawn combiner's channel_skew bench.

Taps 1 to 6 come from a line of six segments on one code. The first segment takes the reference
through 50 ohm (100 ps edges) and refbuf, and that input node carries 11 fF for the routing, a
combiner input and an unselected detector channel. tap0 comes from a seventh segment on the same
code, fed by its own 50 ohm source and refbuf, and drives an eighth segment as its next-segment
load. Every segment runs on the ideal supply with cal, ld and launch held low, and its code latches
are started on the code with `.ic` on their storage nodes, as `latch_ic` in `bench/loop.py` does.

| load on every tap | instance in the deck |
|---|---|
| next segment's input mux | a real `segment` (`xseg2` to `xseg6`, `xnext0` on tap0) |
| both detector channels | one real `bbpd`, channel A on tap0 and B on tap6, trim code 16 |
| combiner input | the combiner under test |
| routing | 5 fF, the `cw_tap*` of `kawa_top` |

tap0 has its own segment because it carries the selected channel of detector mux A (7.3 fF
against 4.0 fF unselected, `crossings.md`). Its edge is slower, so the segment it drives is longer
than the others. In a first version of the bench, where tap0 came from a segment at the head of
the line, segment 1 measured 665.8 ps against 661.4 to 661.5 ps for segments 2 and 3 (second cycle
of a calibration pass at ss, 1.71 V, -40 C, code (0, 59), commit a71a839, schematic). The
combiner would have seen a 4.4 ps tap error that belongs to the line. With tap0 on its own
segment, taps 1 to 5 are spaced by the line's own delay and tap0 is placed by the start of its
source.

In `kawa_top` tap0 comes from refbuf, whose output pair is the segment's with its bank at 64 units.
The bench's tap0 therefore has the edge of the top level where the code's fine value is near 64
(63 at ss, -40 C and 64 at ff, 125 C, 1.71 V). At tt, ss and ff the bench's tap0 has a lighter bank
than refbuf's and a slightly faster edge. A tap0 straight from refbuf would fit the same calibration
and is the better source for a later version of the bench.

## Calibration

Before the measured runs the bench runs short transients of two reference periods and 2.5 ns. Each
reads the second cycle: the mean delay D of segments 2 to 5 and the spacing from tap0 to tap1. At
50 % tap duty the fine code starts at the code of the line table (`tests/cases/line_table_C.csv`)
nearest T/6, or at a first guess for a crossing, and moves by (T/6 - D) / LSB until it stays, with
the LSB taken from the last two codes. The coarse code is not searched. tap0's source then moves by
the error of its spacing against D.

The segment delay moves with the tap duty (by -0.2 ps to +0.2 ps a segment at ss, -40 C), so the
45 % and 55 % tap duties get one more pass each on the same code. Each duty is then run as its own
deck with the reference period set to 6 D of that duty. The period differs from the nominal 4 ns by
at most six half LSBs and is printed as `ref_mhz`. The measured run checks every rising tap edge
against tap0 + k T/6 and fails if one lies more than 0.5 ps off (`spacing_error_ps`).

## New figures

| figure | meaning |
|---|---|
| `ref_mhz` | reference frequency of the run, 1 / (6 D) |
| `code` | coarse/fine code of every segment |
| `segment_spread_ps` | largest minus smallest delay of segments 2 to 5 |
| `spacing_error_ps` | largest error of a rising tap edge against tap0 + k T/6 |
| `tap_rise_ps`, `tap_fall_ps` | slowest 20 to 80 % tap edge of the six |
| `cpu_s` | CPU of every ngspice run of the bench, calibration included |

The figures of the combiner itself and the runs that made them are in `combiner-duty.md` and
`crossings.md`.
