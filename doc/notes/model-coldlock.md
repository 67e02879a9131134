# Cold lock over the reference range

`make coldlock` starts the loop model from reset at every reference from 200 to 250 MHz in
0.5 MHz steps, at each corner, with the six segment delays offset by +12, -12, +12, -12, +12 and
-12 ps. Each corner is fitted once, to the schematic blocks at that corner, with the fine bits at
the coarse code where the search ends at 225 MHz and every coarse code where it can end between
200 and 250 MHz. A run passes on the rules of the model note (sequence, lock held, line within
12 ps of one period, trims).

## Results

Run: `make coldlock` at commit e8ec48e, schematic, the kit's corner headers from
`tools/kit.py`. The whole sweep was run, 101 references at each of the three corners.

| corner | cold_lock | lock time after reset | coarse code of lock | cal_fail | largest line error in the last 32 cycles |
|---|---|---|---|---|---|
| tt | 101 of 101 | 1.94 to 3.93 us | 0 to 3 | every run | 1.93 ps |
| ss | 0 of 101 | | | every run | |
| ff | 101 of 101 | 2.08 to 3.82 us | 4 to 8 | every run | 1.52 ps |

The CPU time of each corner's bench (fit and 101 cold starts) was 792 s at tt, 691 s at ss and
847 s at ff.

| corner | segment delay at code 0 | fine LSB | trip at trim 0 | trim step | pd_trim |
|---|---|---|---|---|---|
| tt | 610.2 ps | 1.02 ps | -16.3 ps | 1.42 ps | 11 |
| ss | 829.4 ps | 1.36 ps | -27.1 ps | 1.84 ps | 15 |
| ff | 451.6 ps | 0.96 ps | -13.6 ps | 1.10 ps | 12 |

## Failures

At ss the shortest segment (coarse 0 at the guard code 12) is 845 ps, so the shortest line is
longer than one period at every reference from 200 MHz up (the line bench's fmax of 197 MHz at
ss is the same limit). The search then cannot end at one period. In 52 runs the loop locked with
the line at exactly two periods, which the tap-by-tap trace of the line delay catches, and in the
other 49 the lock flag never rose. The cause is the segment's fixed path, listed in
`signoff/pending` under ref_range_high, and the fix belongs to the segment.

Every run at every corner set cal_fail. Segments 2, 4 and 6 are 24 ps faster than segment 1 under
these offsets, which needs a trim of 22 codes at tt, 17 at ss and 24 at ff, while the logic accepts
trims up to GUARD - 2 - GEAR, that is 6 codes. The trims then fall back to zero and lock proceeds,
flagged, as the sequencer intends, so cal_fail does not fail a cold start. A trim of 24 ps can
only be accepted with a larger guard or a coarser fine LSB.
