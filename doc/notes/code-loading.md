# Code loading across the strobe close and the fall of ld

## Bench

`bench/codeload.py` runs the segment on transistors in the line testbench deck: refbuf shaping from the 50 ohm source, a segment before the tested one on a fixed code, a real next segment, and the real detector, combiner and routing loads on every tap. A short first run at the same code finds the tested segment's quiet interval (output rise to input fall) relative to the reference edge. The trial run then takes one 250 MHz period per trial. In each trial the code bus of the tested segment moves from an old to a new code one bit every 30 ps, least significant fine bit first and coarse bits last, and goes back to the old code 600 ps after the close, while the segment is not quiet. The next edge's delay shows what was loaded. It is classed as old or new when it lies within 0.5 LSB of that code's delay, measured on reference periods of the same run, and as mixed otherwise.

Two kinds of trial are run for the carries 31 to 32 and 63 to 64 and for the coarse change 127 to (c + 1, 0):

| kind | ld | bit sequence placed against |
|---|---|---|
| close | high throughout | the fall of the segment's input (the end of its quiet interval) |
| ld | falls in the middle of the quiet interval, rises after the interval | the fall of ld |

The offset in the tables is the time of the first bit change after the event, so the last bit moves 150 ps (6 bits), 180 ps (7 bits) or 240 ps (9 bits) later.

## Results

Run `bench/codeload.py --coarse 3` at tt on the redesigned segment (branch `segment` at e200fdc, merged), with the tt header that `signoff sim` writes, schematic, 629 CPU seconds. The quiet interval ran from 1.70 to 3.12 ns after the reference edge, the LSB was 1.148 ps and reference periods of one code repeated within 0.35 ps.

| first bit after the input fall (ps) | 31 to 32 | 63 to 64 | (3, 127) to (4, 0) |
|---|---|---|---|
| -450 | new | new | new |
| -300 | new | old (+0.15 LSB) | new |
| -200 | new | mixed (-2.2 LSB) | new |
| -120 | +0.27 LSB | mixed (-4.7 LSB) | new |
| -60 | mixed (-1.5 LSB) | mixed (fine 0) | mixed (436.6 ps) |
| 0 | mixed (-2.5 LSB) | mixed (fine 0) | mixed (436.5 ps) |
| +100 | mixed (fine 0) | mixed (fine 0) | mixed (505.9 ps) |

| first bit after the fall of ld (ps) | 31 to 32 | 63 to 64 | (3, 127) to (4, 0) |
|---|---|---|---|
| -300 | new | mixed (-1.5 LSB) | new |
| -150 | mixed (-1.1 LSB) | mixed (fine 0) | mixed (436.8 ps) |
| -60 | mixed (fine 0) | mixed (fine 0) | mixed (436.7 ps) |
| 0 | mixed (fine 0) | mixed (fine 0) | mixed (505.5 ps) |
| +60 | mixed (fine 0) | mixed (-34 LSB) | mixed (708.0 ps) |
| +200 | mixed (-0.97 LSB) | mixed (-0.94 LSB) | mixed (-0.96 LSB) |

A bus that changes while the strobe is open is loaded as whatever it shows when the strobe closes, so a change that straddles the close leaves a mixed code, here up to 64 LSB off for one cycle (fine 0 in place of 63 or 64). The segment cannot prevent that, and the timing of the logic has to. The run shows two things the timing must allow for:

- The latches stay open after the input falls. Bits that moved 100 to 250 ps after the 50 % crossing of the input were still taken in (31 to 32 at +100 ps loaded fine 0, so f0 to f4 were taken and f5 was not).
- The latches also stay open after ld falls. With the first bit 200 ps after the fall of ld, f0 (the first bit to move, 30 ps wide) was still taken in all three trials, which left the code 1 LSB short. The logic's rule that the bits change at least 200 ps after ld falls is therefore not enough at tt. A bit that moved 230 ps or more after the fall was not taken.

No trial with every bit 450 ps or more ahead of the close loaded anything but the new code, and 31 to 32 with the first bit 120 ps ahead read +0.27 LSB, between the two codes, which the 0.5 LSB test cannot resolve for a one-LSB change. ss, ff and the crossings were not run. The segment of 262ae0d (bank drivers of bits 3 to 6 resized, a larger line filter capacitor) came after these runs and has not been run here.
