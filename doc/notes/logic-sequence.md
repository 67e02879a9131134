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
| COARSE | 1 | every coarse code equal, fine m | PDCAL, RESET | q has been 1 and then 0, or coarse 15 is reached; RESET (lol set) when the line is longer than T at coarse 0 |
| PDCAL | 2 | A = B = tap1 | CAL | the 5-bit search of pd_trim ends |
| CAL | 3 | cal = 1, every fine code at 64 at entry | TRACK | five trims and the coarse step are measured |
| TRACK | 4 | A = tap0, B = tap6, fine = m + trim at entry | RESET, HOLD | loss of lock, or mode 1 or 2 |
| HOLD | 5 | codes frozen (mode 1) or manual (mode 2) | TRACK | mode 0 |

m is the parameter `GUARD` (27). The unused codes 6 and 7 return to RESET. A `restart` pulse sends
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
| COARSE, tap4 check after a first q = 0 at coarse 0 | 2 more |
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

The detector samples B as a level, so a q = 0 at coarse 0 has two causes. The line can be shorter
than half a period, which is allowed and happens at ff near 200 MHz with a short segment. Or it can
be longer than T, and the search would then end at two periods. The first q = 0 at coarse 0 is
therefore checked once on tap4: B moves to tap4 for a settle cycle and one decision. Tap4 carries
two thirds of the line, so it is high at the reference edge for a line of T to 1.5T and low for
every line under T that gives q = 0 on tap6, for a reference duty cycle of 45 to 55 %. A q = 1 sets
lol and returns to RESET, so lock stays low and the check repeats until the line fits or a
`restart` clears lol. A q = 0 returns B to tap6, and the search steps on to coarse 1 as before.
The architecture requires D(coarse 0, fine m) < T at every corner, so the check flags only a line
that misses that requirement.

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
the two results, rounded up, less 64. Swapping the inputs cancels the flop offset and the skew. It does not cancel the tap6 termination, which loads segment 6 during CAL while taps 1 to 5 lose the next segment's input.

These trims are against segment 1. After the last search the rounded mean of the six (segment 1's
zero included, half away from zero) is taken from every trim, segment 1's as well, so each trim
holds its segment's offset from the mean of the die and the trims add nothing to the line. The sum
and the centred trims are held in 10 bits. A centred trim beyond +/-(m - 2 - 4), that is +/-21
codes with the guard of 27 and the gear of 4 steps, sets `cal_fail`. The trims then fall back to
zero and the sequence goes on to lock, flagged. `cal_fail` is cleared on the next entry to RESET.

The sixth search measures the coarse step for re-centre. Segment 1 is set one coarse code above
segment 2 (coarse 15 and 14 when the search ended at 15), with fine m, and fine_2 is searched in
both orientations as above. The step in codes is the mean less m and less segment 2's trim against segment 1, and it belongs
to the boundary between segment 2's and segment 1's coarse codes. A step of zero disables
re-centre.

At the end every coarse code returns to the search result, every fine code is set to m plus its
trim, `cal` falls and the detector returns to tap0 and tap6. The first TRACK cycle is a settle
cycle and runs in the acquisition gear.

## Load enable

Codes change only on rising edges of clk. `ld` is `clk_phase` gated by a flop that is set after an
edge on which any coarse or fine code changed. clk_phase is div4's second toggle, high in the
second and third reference periods after a rising edge of clk, so ld rises about one reference
period after the change, when all eleven bits of every segment are stable, and falls about one
reference period before the next rising edge of clk. Each segment loads in its own quiet interval
while ld is high, and every code is in the line before the edge that the next capture compares.
The timing over the core cycle is in the load enable note.

No strobe is open while a code bit moves for any clock-to-output delay of the code flops up to
about one reference period, and the ld gate needs no timing exception. The flop that gates ld changes only while clk_phase is
low, so ld has no glitch. In reset and while the release synchroniser runs, ld follows clk_phase
so that the segments take the RESET codes or the presets. `cal`, `pd_sel_a`, `pd_sel_b` and
`pd_trim` do not pass through ld.

With a 50 % clk, ld rose t_div after segment 1's quiet interval had closed, and a step on segment 1
reached the capture one decision late. A dither on segment 1 then never locked. div4 now gives a
25 % clk, and the bench case `dither_segment1` locks with 7 sign changes in 8 like the other five
segments (see the load enable note).

## Re-centre

In TRACK, a segment is re-centred when its common code (fine less trim) enters the guard or its
actual code comes within 2 + 4 codes (2 LSB and the gear) of a range end, and its coarse code can
still move that way. The segment with the lowest index goes first. The first cycle holds the codes
steady and ignores the decision. On the second the segment takes coarse -1 and fine + s (codes
low) or coarse +1 and fine - s (codes high), and the decision is again ignored. One segment moves
at a time and no code changes in two ways on one edge. A range end reached while no re-centre is
possible (coarse at 0 or 15) is a loss of lock.

s is the step in fine codes of the coarse boundary being crossed. The coarse steps of a segment
are not equal (41 to 77 ps at tt and 21 to 95 ps at ss between the fine code m delays of the line
tables), so a single step from CAL would leave a re-centred segment up to 36 ps off at tt. The control keeps one
step together with its boundary, named by the upper coarse code. CAL measures the boundary above
the search result. When a re-centre crosses the kept boundary, tracking resumes at once, and the
residual of about one code is taken up by the thermometer.

When a re-centre crosses any other boundary, the segment first tracks alone. The decisions move
only its fine code, the pointer stands still, and the run rule of loss of lock rests. The segment
moves one code a decision, and four once four decisions in a row agree. A sign change in single
steps ends this phase. A sign change in steps of four returns to single steps, and the next sign
change ends it. The distance between the segment's fine code before the re-centre and its code at
the end is kept as the step of that boundary, and the thermometer resumes.

The segment absorbs its own error, so the other segments keep their codes and are never pushed
toward a range end by an uneven step. The segments that follow over the same boundary take the
kept step, so every segment on a coarse code crossed with the same code offset, and their codes
less trims stay within 1 LSB. With one step from CAL, a temperature ramp of the logic bench lost
lock at -9.4 C, where the step between coarse 5 and 4 left each segment 29 ps long and six
re-centres ran back to back (see the logic bench note).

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

Hold and manual are taken on a clk edge that also carries a decision. That decision is dropped
together with its codes, so the pointer stays at the step of the frozen thermometer. A pointer
that moved without its codes left the codes less trims 2 apart after the release.

Mode 0 leaves HOLD for TRACK. When every segment has the same coarse code, which is always the case
after manual, the codes are levelled on that edge. The common codes are summed, every segment gets
the sum divided by six plus its own trim, the first (sum mod 6) segments get one code more, and
the pointer is set to sum mod 6. The line keeps its length within a code, and tracking resumes on
a thermometer, whatever manual codes were written. Codes that already form a thermometer do not
change. With the segments on two coarse codes (hold taken during a round of re-centres) the frozen
codes and pointer are kept. pd_trim returns to its calibrated value, the lock window starts empty,
the gear is on when lock is low, and the first cycle is a settle cycle. A segment that was
tracking alone when hold was taken does not resume that phase, and its step is not kept.
The mode inputs must already be synchronised to clk, and the manual codes must change as one word.

## Presets

With `preset_track` high at the release of rst_n, the two edges of the release synchroniser load
`preset_coarse`, `preset_fine`, `preset_trim` and `preset_pd_trim` and the state is TRACK, in the
acquisition gear. The third edge takes the first decision. The coarse step is unknown, so there is
no re-centre. After a restart or a loss of lock the whole sequence runs from RESET. With
`preset_track` low the presets are ignored.
