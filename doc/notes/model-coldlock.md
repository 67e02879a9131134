# Cold lock over the reference range

`make coldlock` starts the loop model from reset at every reference from 200 to 250 MHz in
0.5 MHz steps, at each corner, with the six segment delays offset by +12, -12, +12, -12, +12 and
-12 ps. Each corner is fitted once, to the schematic blocks at that corner, with the fine bits at
the coarse code where the search ends at 225 MHz and every coarse code where it can end between
200 and 250 MHz. A run passes on the rules of the model note (sequence, lock held, line within
12 ps of one period, trims).

## Results

Run: `bench/model.py --corner CORNER --sweep 200 250 0.5` (the command of `make coldlock`) at
commit 5036485, schematic, the kit's corner headers from `tools/kit.py`. The whole
range was run at tt and ff. At ss this sweep was stopped before its first reference, and the ss
figures below come from the earlier sweep described under ss.

| corner | cold_lock | lock time after reset | coarse code of lock | cal_fail | largest line error in the last 32 cycles |
|---|---|---|---|---|---|
| tt | 80 of 101 | 1.96 to 3.96 us | 0 to 3 | every run | 1.93 ps |
| ff | 81 of 101 | 2.08 to 3.82 us | 4 to 8 | every run | 1.52 ps |

| corner | segment delay at code 0 | fine LSB | trip at trim 0 | trim step | pd_trim |
|---|---|---|---|---|---|
| tt | 610.2 ps | 1.02 ps | -16.3 ps | 1.42 ps | 11 |
| ss | 829.4 ps | 1.36 ps | -27.1 ps | 1.84 ps | 15 |
| ff | 451.6 ps | 0.96 ps | -13.6 ps | 1.10 ps | 12 |

The fit at ss comes from the sweep at commit e8ec48e, whose fit was the same. The CPU time of a
corner's bench (fit and 101 cold starts) was 751 s at tt and 1015 s at ff.

## Segment 1 dither

The 21 failures at tt (200.5, 202.5, 205, 206.5, 209, 210.5, 216, 218, 223.5, 224.5, 225.5,
230.5, 233, 234.5, 236, 237.5, 241.5, 243, 245.5, 246.5 and 247.5 MHz) and the 20 at ff (204,
204.5, 207, 210.5, 215.5, 218, 219.5, 222.5, 225, 227.5, 230, 231, 232, 237, 238, 240.5, 243,
245, 246.5 and 249 MHz) all end the same way. The tracking loop settles into the pattern +++--- through segment 1, with 2 sign changes in 8
decisions, so lock never rises and lol stays low. Segment 1's strobe closes with the fall of tap0,
which comes before ld rises, so a step on segment 1 reaches the detector one decision late. The
logic's sequence note describes the same case (`dither_segment1`) and a fix outside the logic
(ld timed from div4's first stage). The model shows that it costs about one reference in five, 225 MHz at ff among them.

An earlier sweep at commit e8ec48e, whose model let every stage of a segment take its code while
its own paths were high, regardless of the segment's strobe, locked at all 101 references at tt
and at ff. That model loaded segment 1 in the same reference period as the others, which the
transistor segment does not, and it is superseded.

## ss

At ss the shortest segment (coarse 0 at the guard code 12) is 845 ps, so the shortest line is
longer than one period at every reference from 200 MHz up (the line bench's fmax of 197 MHz at
ss is the same limit). The search then cannot end at one period. In the sweep at commit e8ec48e
(all 101 references at ss) the loop locked with the line at exactly two periods in 52 runs, which
the tap-by-tap trace of the line delay catches, and the lock flag never rose in the other 49.
That model differs from the present one only in when segment 1 loads, which cannot move a line
that is too long at every code. The cause is the segment's fixed path, listed in `signoff/pending` under
ref_range_high.

## Calibration

Every run at every corner set cal_fail. Segments 2, 4 and 6 are 24 ps faster than segment 1 under
these offsets, which needs a trim of 22 codes at tt, 17 at ss and 24 at ff, while the logic
accepts trims up to GUARD - 2 - GEAR, that is 6 codes. The trims then fall back to zero and lock
proceeds, flagged, as the sequencer intends, so cal_fail does not fail a cold start. A trim of
24 ps can only be accepted with a larger guard or a coarser fine LSB.
