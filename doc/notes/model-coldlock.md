# Cold lock over the reference range

`make coldlock` starts the loop model from reset at every reference from 200 to 250 MHz in
0.5 MHz steps, at each corner, with the six segment delays offset by +12, -12, +12, -12, +12 and
-12 ps. Each corner is fitted once, to the schematic blocks at that corner, with the fine bits at
the coarse code where the search ends at 225 MHz and every coarse code where it can end between
200 and 250 MHz. A run counts as a cold lock only when the sequence reaches TRACK, the lock flag
rises and holds, the line stays within 12 ps of one period over the last 32 cycles, cal_fail is
low and every written trim lies within 2 codes of the centred trim that the offsets need under the
fitted line (`model/run.py`). A run that sets cal_fail locks untrimmed and is reported as a
failed calibration.

## Results

Run: `bench/model.py --corner C --dir build/coldlock/C --sweep 200 250 0.5` for C = tt, ss and ff
(the command of `make coldlock`), commit a4ac6a1, guard 27, schematic, the kit's corner headers
from `tools/kit.py`.

| corner | cold_lock | cal_fail | lock time after reset (us) | coarse code of lock | largest line error in the last 32 cycles (ps) | largest centred trim (codes) | largest trim error (codes) | bench CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 101 of 101 | 0 of 101 | 2.08 to 3.78 | 3 to 6 | 1.93 | 10 | 0 | 321 |
| ss | 101 of 101 | 0 of 101 | 1.96 to 3.85 | 0 to 3 | 4.89 | 8 | 0 | 293 |
| ff | 101 of 101 | 0 of 101 | 2.20 to 3.96 | 7 to 11 | 3.96 | 13 | 0 | 368 |

| corner | fitted segment base (ps) | fine LSB (ps) | fine bits fitted at coarse | trip at trim 0 (ps) | trim step (ps) | pd_trim |
|---|---|---|---|---|---|---|
| tt | 433.8 | 1.238 | 5 | -37.89 | 2.505 | 15 |
| ss | 558.1 | 1.601 | 1 | -48.05 | 2.993 | 16 |
| ff | 337.2 | 0.945 | 9 | -33.98 | 2.114 | 16 |

Every run calibrated. The centred trims alternate between about +/-12 ps in codes of each corner's
step (for example -10, +9, -10, +9, -10, +9 at tt), well inside the +/-21 codes of TRIM_LIMIT.

## Earlier sweeps

At commit 5036485, with a guard of 12, every run at every corner set cal_fail, because the
cold-lock offsets need 24 ps against segment 1 and the window was +/-6 codes, and 21 references
at tt and 20 at ff settled into a +++--- pattern through segment 1, whose strobe closed before ld
rose, so that a step on segment 1 reached the detector one decision late and lock never rose.
Since ld is gated by the divider's second toggle and rises one reference period after the codes
move (`load-enable.md`), segment 1 loads in the same core cycle as the others, and no reference
of the present sweep shows the pattern.
