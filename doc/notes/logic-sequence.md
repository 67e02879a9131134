# Start-up sequence and modes (kawa_ctrl)

After reset the logic starts the line at minimum delay, so that it cannot lock to two periods, and
walks it up to the reference period in four steps: a coarse search, a null of the detector skew, an
equalisation of the six segments, and bang-bang tracking. The sequencer state is an output
(`state`) so that the register block and the benches can follow it. Tracking itself, lock and loss
of lock are described in the tracking note.

## States

| state | code | codes and detector | leaves for | when |
|---|---|---|---|---|
| RESET | 0 | coarse 0, fine m, trims 0, pd_trim 16, A = tap0, B = tap6 | COARSE | two cycles after entry |
| COARSE | 1 | every coarse code equal, fine m | PDCAL | q has been 1 and then 0, or coarse 15 is reached |
| PDCAL | 2 | A = B = tap1 | CAL | the 5-bit search of pd_trim ends |
| CAL | 3 | cal = 1, every fine code at 64 at entry | TRACK | five trims and the coarse step are measured |
| TRACK | 4 | A = tap0, B = tap6, fine = m + trim at entry | RESET, HOLD | loss of lock, or mode 1 or 2 |
| HOLD | 5 | codes frozen (mode 1) or manual (mode 2) | TRACK | mode 0 |

m is the parameter `GUARD` (12). The unused codes 6 and 7 return to RESET. A `restart` pulse sends
every state to RESET and clears lol. With `cal_off` set, COARSE goes straight to TRACK, the trims
stay zero and pd_trim stays at 16, the code of the fixed twin after mux B.

A decision that is ignored is called a settle cycle below. One settle cycle follows every change of
a detector mux, of `cal` and of a coarse code, because the first race after such a change can see a
glitch on A or a line that is only partly loaded.

## Cycle counts

| step | clk cycles |
|---|---|
| release synchroniser (presets or RESET codes loaded) | 2 |
| RESET after a reset release | 1 |
| RESET after restart or loss of lock | 2 |
| COARSE, search ending at coarse C after a step back | 2C + 3 |
| COARSE, saturated at coarse 15 | 31 |
| PDCAL | 6 |
| CAL | 96 |
| TRACK, from entry to the first possible lock | 10 |

A cold start on the testbench's typical line (250 MHz reference, 440 ps a segment at code 0, 60 ps
coarse step, 1.1 ps LSB, segment offsets of 0, 3, -4, 5, -2 and 1 ps, detector trip 8 ps at pd_trim
16) took the following, counted in clk edges from the release of rst_n:

| event | edge |
|---|---|
| COARSE entered | 3 |
| PDCAL entered (coarse 3) | 12 |
| CAL entered | 18 |
| TRACK entered | 114 |
| lock | 167 |

These figures come from `vvp -n build/logic/kawa_ctrl_tb.vvp +case=cold_start` (run by
`tests/test_logic.py`, Icarus 13.0). The line is the testbench's behavioural model, not a
schematic, so the number of tracking decisions before lock (53 here) depends on the table.
167 cycles are 2.7 us at 250 MHz.

## Coarse search

Every fine code is at m while the coarse code steps up by one every two cycles, the first cycle
being a settle cycle. The search stops at the first q = 0 that follows a q = 1 and steps back one
code, so the line is short by less than one coarse step and the lock code lies between m and
R - m. A q = 0 before any q = 1 is ignored. The code saturates at 15 and never wraps: at 15 the
search ends whatever q says, and the sequence goes on.

## Detector calibration

Both muxes select tap1, so the two inputs of the flop see the same edge and q gives the sign of the
detector's own skew (q = 1 when A is late). pd_trim starts at 16 and is found bit by bit from the
top: a bit is kept when q = 0. After the settle cycle each bit takes one cycle, because pd_trim acts
on the detector directly and the race at the next reference edge already uses it. The result is
the largest code with a negative trip and is stored for TRACK and HOLD.

## Segment calibration

`cal` makes every segment take the calibration launch, so all six fire from one edge and each tap
carries the delay of its own segment only. Every fine code is set to 64 first, so that a trim of
either sign has room. For segment k = 2 to 6, fine_k is found bit by bit with A = tap_k and B = tap1
(a bit is kept when q = 0), then again with the inputs swapped (kept when q = 1). Each search is a
settle cycle and seven decisions. A fine code reaches the segment through `ld` in the same cycle,
and the race at the last reference edge before the next capture uses it. The trim is the mean of
the two results, rounded up, less 64. Swapping the inputs cancels the flop offset and the skew.

A trim beyond +/-(m - 2 - 4), that is +/-6 codes with the gear of 4 steps, sets `cal_fail`. The
trims then fall back to zero and the sequence goes on to lock, flagged. `cal_fail` is cleared on
the next entry to RESET.

The sixth search measures the coarse step for re-centre. Segment 1 is set one coarse code above
segment 2 (coarse 15 and 14 when the search ended at 15), with fine m, and fine_2 is searched in
both orientations as above. The step in codes is the mean less m and less trim_2. A step of zero
disables re-centre.

At the end every coarse code returns to the search result, every fine code is set to m plus its
trim, `cal` falls and the detector returns to tap0 and tap6. The first TRACK cycle is a settle
cycle and runs in the acquisition gear.

## Load enable

Codes change only on rising edges of clk. `ld` is high during the low phase of clk that follows an
edge on which any coarse or fine code changed, and falls with the next rising edge. It rises two
reference periods after the change, when all eleven bits of every segment are stable, and each
segment loads in its own quiet interval while it is high. Every code is in the line before the
next capture.

`ld` is gated by clk itself. This is a timing exception: the clock-to-output delay of the code
flops must exceed the delay of the gate, so that ld is low before any code bit moves. In reset and
while the release synchroniser runs, ld is high in every low phase so that the segments take the
RESET codes or the presets. `cal`, `pd_sel_a`, `pd_sel_b` and `pd_trim` do not pass through ld.

## Segment 1 misses the next race

The capture at a rising edge of clk reads the race at the last tap0 edge before it, which compares
tap6 of the edge launched one period earlier. Segments 2 to 6 load in the first reference period
of the low phase, before that edge reaches them, so a step on them is seen by the next decision.
Segment 1 is quiet from the rise of tap1 to the fall of tap0, and clk rises t_div after the
reference's falling edge. Its quiet interval in the first period of the low phase therefore closes
t_div before ld rises, and segment 1 loads only after the compared edge has passed it. A step on
segment 1 reaches the capture one decision late.

When the lock point puts the dither on segment 1 (one pointer position in six), the loop runs
+++--- with 2 sign changes in 8 decisions and lock never rises. The run rule is not armed and lol
stays low, so a cold start that ends there waits in TRACK. The bench case `dither_segment1` shows
it and is kept as a listed miss. Cases that dither on segments 2 and 6 keep 7 sign changes in 8.

The logic cannot fix this with clk alone, because every edge that clk offers after the change
comes too late for segment 1 or lies on the code change. Either of two changes outside the logic
would fix it:

- ld timed from div4's first stage, high for the second reference period after the change (clk
  high and the first stage low). That period contains segment 1's whole quiet interval and part
  of every other segment's, and it ends with the falling edge of clk, long before the codes move
  again. The logic would need the first stage as an input.
- a separate enable for segment 1, high during clk's high phase after a change. Segment 1's
  quiet interval closes t_div before the code change, so the enable can rise with the codes. The
  line would need segment 1's ld pin on its own net, and the margin is only t_div.

The first change was tried on a copy of the logic and the testbench (not in the project), with
the first stage modelled as an f_ref/2 square wave that rises with clk and ld = load_q & clk &
~stage. `dither_segment1` then kept 7 sign changes in 8 and locked, and the cold_start, hold,
recentre_long and the other dither cases still passed (behavioural line, Icarus, not a schematic).

## Re-centre

In TRACK, a segment is re-centred when its common code (fine less trim) enters the guard or its
actual code comes within 2 + 4 codes (2 LSB and the gear) of a range end, and its coarse code can
still move that way. The segment with the lowest index goes first. The first cycle holds the codes
steady and ignores the decision. On the second the segment takes coarse -1 and fine + step (codes
low) or coarse +1 and fine - step (codes high), and the decision is again ignored. Then tracking
resumes, so one segment at a time moves and no code changes in two ways on one edge. The
re-centred segment's delay changes only by the error of the measured step. A range end reached
while no re-centre is possible (coarse at 0 or 15) is a loss of lock.

## Hold and manual

Mode 1 (hold) is taken from TRACK only. During the start-up sequence it waits until TRACK is
entered. Mode 2 (manual) is taken from any state and sets every coarse code to `manual_coarse` and
the fine codes to `manual_fine`. Manual entry from a state before TRACK zeroes the trims, because
they may be half measured. In HOLD the codes follow only the manual inputs, and the decisions never
drive the sequencer.

A shadow tracker watches the line. The decisions move pd_trim one step a cycle against q (q = 1
lowers it), so the detector's trip follows the line while the codes stay frozen, and pd_trim's
distance from its calibrated value measures the drift. pd_trim steps are segment fine cells, so a
step is close to a line LSB. When the distance reaches `lol_window`, or pd_trim is at an end and q
still pushes it, lock is cleared and lol is set. A plain count of decisions would not do: a frozen
line one LSB off gives a run of equal decisions just as a large drift does. A window of 0 flags at
once, and a window below 3 can be reached by the dither alone.

Mode 0 leaves HOLD for TRACK with the frozen codes. pd_trim returns to its calibrated value, the
lock window starts empty, the gear is on when lock is low, and the first cycle is a settle cycle.
The mode inputs must already be synchronised to clk, and the manual codes must change as one word.

## Presets

With `preset_track` high at the release of rst_n, the two edges of the release synchroniser load
`preset_coarse`, `preset_fine`, `preset_trim` and `preset_pd_trim` and the state is TRACK, in the
acquisition gear. The third edge takes the first decision. The coarse step is unknown, so there is
no re-centre. After a restart or a loss of lock the whole sequence runs from RESET. With
`preset_track` low the presets are ignored.
