# Logic testbench

`bench/logic.py` runs the logic in Icarus and prints the two figures of the logic rows:
`failures`, the failed checks of the self-checking testbench `tests/logic/kawa_logic_tb.sv`, and
`reset_unknowns`, the most output bits of `kawa_logic` seen unknown during and after reset in
`tests/logic/reset_tb.sv`. The fault `tests/faults/logic_lock_reset.patch` removes the reset of the
lock flag in `kawa_ctrl` and is caught by the reset test (reset_unknowns = 1 on a patched copy).

Each case runs as its own simulation of `kawa_logic` (control, registers and watchdog) and prints
its count of failed checks. A case that does not finish or prints no count counts as one failure.
The bench prints one line a case, so a failed case can be found by name.

## Behavioural line

The testbench closes the loop around a model of the analog blocks built from the per-code delay
tables of the line bench.

| part | model |
|---|---|
| reference | ideal clock of period T, 50 % duty, can be stopped |
| refbuf and launch buffer | 120 ps each, so tap0 and the calibration launch are equal |
| div4 | two toggles, the first on falling launch edges and the second on the first's rising edges, 190 ps each, and clk_core their NOR 110 ps later, so clk_core is high for one reference period in four and rises T/2 + 300 ps after a tap0 edge; clk_phase is the second toggle 120 ps later |
| segment delay | the corner's table at the segment's loaded code, linear in fine between tabulated codes, times a temperature scale, plus a per-segment offset |
| segment input mux | calibration launch while cal is high, else the previous tap |
| code loading | a segment copies its code while ld, its input and its output are all high, and an edge takes the delay of the code loaded before it entered |
| detector | muxes A and B pick one tap each, A is delayed by the detector's trip at its pd_trim code and B by the detector offset, and q is the level of B at the rising edge of A, 300 ps later |
| detector resolution | a B edge within 0.5 ps of the A edge gives a random decision (fixed seed) |

The trip is the detector race's fit at each corner (detector trip note), the trip at code 0 plus
pd_trim trim steps:

| corner | trip at code 0 (ps) | trim step (ps) | trip at code 16 (ps) | trip over codes 0 to 31 (ps) |
|---|---|---|---|---|
| tt | -36.32 | 2.49 | 3.4 | -36.3 to 40.9 |
| ss | -47.27 | 3.02 | 1.1 | -47.3 to 46.2 |
| ff | -33.21 | 2.19 | 1.9 | -33.2 to 34.6 |

These are the races of the pfet trim bank (`bench/pdrace.py --corner C`, schematic, detector trim
range note, attempt 3). The earlier nfet bank reached -14.6 to 29.5 ps at tt.

The coarse search therefore runs with the detector's own trip at code 16, before PDCAL, as on
silicon. The calibration races (all six segments
fired from one launch edge, A = tap k and B = tap 1 then swapped) and the PDCAL race (A = B = tap1)
are raced on the same model as tracking. Because a code counts only once loaded through ld, the
load timing is part of the loop.

The tables are `tests/cases/line_table_tt.csv`, `_ss.csv` and `_ff.csv`. They hold the segment
delay at fine codes 0, 16, 32 and so on up to 112, and 127, for every coarse code, from the line
bench (`bench/line.py`, refbuf and segment schematics with their wire loads, one segment loaded as
in the loop). They are made by

    .venv/bin/python tools/line_tables.py --corners tt,ss,ff

which runs one ngspice at a time and rewrites the three files. The temperature ramp scales the tt
table by 1 + 0.002 (t - 25 C).

## Checks on every core cycle

| check | rule |
|---|---|
| unknown outputs | no output bit unknown once reset is released |
| detector selects | pd_sel_a and pd_sel_b one-hot |
| code spread (R4) | in TRACK, codes less trims within 1 LSB among segments of equal coarse code, codes at 0 or 127 left out |
| load hazard (R18, R26) | no code bit changes while ld is high or less than 0.9 T after ld fell |

## Cases

A cold lock starts from both resets and must reach lock within 6000 core cycles. After lock the
mean of line delay less T over the next cycles must be within 12 ps (which also rules out a lock at
two periods), the lock flag must stay high with no loss of lock, and the control must not return
to RESET.

| case | set-up | checks beyond the cold lock |
|---|---|---|
| cold_tt_200 to cold_ff_250 | each corner's table at 200, 225 and 250 MHz | trims within 1 with matched segments; where six times the table's delay at coarse 0 and fine m exceeds T, lol instead, with no TRACK and no lock in 2000 core cycles |
| offsets_plus, offsets_minus | tt, 225 MHz, segments +12, -12, +12, -12, +12, -12 ps and the reverse | trims within 1 LSB of the offsets, or cal_fail where they pass the limit |
| boundary_short, boundary_long | tt, T set so the line at the guard code of the coarse code nearest 225 MHz is one LSB a segment short or long | lock with every segment on that coarse code or the one below |
| saturation_ff_200 | ff, 200 MHz, segments shortened so the line at coarse 15 stays 30 ps short (q never falls) | coarse stops at 15, never wraps, and the sequence goes on |
| pattern_alternating, _1100, _111000, _random | tt, 225 MHz, after lock q is forced to the pattern, 25,000 decisions each (1e5 in all); the random one never repeats a decision 16 times and turns back at common codes 27 and 100 | code spread on every cycle, no loss of lock |
| dither | tt at 200, 225 and 250 MHz, detector without resolution, the line drifting 0.02 ps a core cycle so the pointer passes every segment | at least 6 sign changes in every 8 decisions (R20 needs 4); a decision is an edge that moves the fine codes the way q says, and a re-centre starts the count again |
| hold | tt, 225 MHz, lock, CTRL.mode = hold | 1000 cycles with no code change from the codes of the edge that entered HOLD, and no RESET, lock held; line 20 ps long gives lol with no code change; STATUS.lol set; release resumes TRACK on the same coarse code with no RESET; STATUS.lol clears |
| manual | as hold, with the locked codes written to COARSE and FINE and segment 3 at fine 0 | the written codes drive the line, then as hold; segment 3 is written back before release |
| temperature_ramp | tt, 200 MHz, lock at -40 C, then 5000 core cycles of ramp to 125 C | lock high throughout, no RESET, coarse follows (lower), static error at 125 C; the re-centres and the worst line error of the ramp are printed |
| pd_offset_plus40, _minus40 | tt, 225 MHz, detector offset +40 and -40 ps | cold lock, so PDCAL must null the offset |
| cal_fail | tt, 225 MHz, segment 4 40 ps slow | cal_fail set, every trim zero, lock reached with cal_fail shown in STATUS |
| threshold_inside, _outside | segment 3 short and segment 5 long by 5.7 LSB (trims of 6 = GUARD - 2 - gear) and by 7.3 LSB, each in the LSB of its own side of code 64; the detector is sharp until TRACK | trims of exactly +6 and -6 with cal_fail clear, and cal_fail set (R21) |
| reference_loss | tt, 225 MHz, lock, reference stopped 4 us | lock output low, STATUS shows ref_lost and no lock; lock back after the reference returns, ref_lost clear |
| reset_mid | tt, 225 MHz, lock, rst_n low for 4 cycles | lock low and state RESET in reset, then a new lock |
| registers | tt, 225 MHz | reset values, every register read against the outputs in hold, writes reaching clk_core, reserved mode ignored, read-only registers ignore writes, restart passes through RESET and locks again, presetn alone resets the registers |
| unmapped | addresses 0x48, 0x4C, 0x80, 0xFC and 0x02 | PSLVERR on read and write, read data 0, no register changed, no PSLVERR anywhere from 0x00 to 0x44 |

Random detector decisions inside its resolution can make a 1100 dither now and then, which has
three sign changes in eight decisions. So the R20 count is held only in the dither case, where the
detector has no resolution, and the other cases print the fewest sign changes seen. For the same
reason the threshold cases race with a sharp detector: with 1 ps of resolution against a fine LSB
of about 1 ps, a trim at the limit moves by one from run to run.

## Results

Run: `.venv/bin/python bench/logic.py /tmp/ctrlfix/final2` on branch ctrlfix at commit be5604c,
with the tables of that commit (line bench, schematic, old segment). The line is behavioural, so no
figure below is a transistor result. `signoff sim signoff/kawa.toml logic --corner tt` at the same
commit printed the same counts (failures = 1, reset_unknowns = 0). The column before is the same
command at commit 53c80c2 (main before these changes, 133.8 s CPU), with a 50 % clk_core, the
detector trip taken as zero at code 16, and `kawa_ctrl` from commit 3bd7763.

| case | failed checks before | failed checks | result |
|---|---|---|---|
| cold_tt_200, cold_tt_225, cold_tt_250 | 0, 0, 0 | 0, 0, 0 | lock after 171 to 221 core cycles on coarse 3, 1 and 0, mean line error within 0.4 ps |
| cold_ss_200, cold_ss_225, cold_ss_250 | 1, 1, 1 | 0, 0, 0 | line 5078 ps at coarse 0 and fine 12, longer than T, so lol is set and the control never reaches TRACK or lock |
| cold_ff_200, cold_ff_225, cold_ff_250 | 0, 0, 0 | 0, 0, 0 | lock on coarse 8, 6 and 4, mean line error within 0.5 ps |
| offsets_plus, offsets_minus | 0, 0 | 0, 0 | trims of about 22 codes needed, so cal_fail is set, trims are zero and lock follows |
| boundary_short | 0 | 0 | 245.9 MHz, lock with every segment on coarse 1 |
| boundary_long | 1 | 0 | 246.6 MHz, lock with segments 1 and 2 on coarse 1 and the others re-centred to coarse 0 |
| saturation_ff_200 | 0 | 0 | coarse stops at 15, PDCAL follows |
| pattern_alternating, _1100, _111000, _random | 0, 0, 0, 0 | 0, 0, 0, 0 | 25,000 decisions each, spread within 1 |
| dither | 3 | 0 | at least 6 sign changes in 8 decisions at 200, 225 and 250 MHz, mean line error -0.33 ps |
| hold | 172 | 0 | frozen, lol after 3 core cycles of a 20 ps longer line, release resumes TRACK on the same coarse code, spread within 1 |
| manual | 82 | 0 | as hold |
| temperature_ramp | 2 | 0 | lock held from -40 to 125 C, coarse 5 to 1 in 24 re-centres, worst line error 28.1 ps during the ramp, -0.64 ps at 125 C |
| pd_offset_plus40 | 1 | 0 | pd_trim 31, mean line error -10.8 ps |
| pd_offset_minus40 | 1 | 1 | pd_trim 0, mean line error +25.7 ps (listed miss) |
| cal_fail | 0 | 0 | cal_fail set, trims zero, lock |
| threshold_inside, threshold_outside | 0, 0 | 0, 0 | trims +6 and -6 accepted, 7 sets cal_fail |
| reference_loss, reset_mid | 0, 0 | 0, 0 | |
| registers, unmapped | 0, 0 | 0, 0 | |
| all | 265 | 1 | `failures = 1`, `reset_unknowns = 0`, 125.4 s CPU |

The fault patch was regenerated against the present `kawa_ctrl`, and a copy with it applied gave
reset_unknowns = 1.

### ld gated by the divider phase

With ld gated by clk_phase in place of clk (load enable note), `python3 bench/logic.py build/logic`
at commit 827c2bf gave `failures = 0` and `reset_unknowns = 0` (72.7 s CPU). The dither case kept
6 sign changes in 8 decisions at 200, 225 and 250 MHz, with a mean line error of -1.44, -1.43 and
-1.44 ps. The line is behavioural. A copy of `kawa_ctrl` with the old `ld = load_q & ~clk` fails
the load hazard check of `kawa_ctrl_tb` (21 errors in the `lock` case, each a code change 0 ps
after ld fell). `reset_tb` samples the outputs while clk_phase is high, where ld shows load_q.

## Fixes and case changes

- dither and boundary_long: the testbench's own clk_core was still 50 % duty, so segment 1
  loaded a new code one decision late (see the load enable note). clk_core now has div4's shape.
- hold and manual: the clk edge that took hold also carried a tracking decision, and the pointer
  moved while the codes were frozen. At release the codes less trims were 76, 76, 75, 75, 75, 75
  with the pointer at 3, and the first geared decisions left a spread of 2. `kawa_ctrl` now drops
  that decision with its codes and levels the codes on release (sequence note). The hold case
  also compared the held codes with codes read before the mode had reached clk_core, so it now
  takes them from the edge that entered HOLD.
- temperature_ramp: re-centre used the one coarse step measured in CAL, but the tt table's steps
  between fine code m delays range from 41 to 77 ps. Between coarse 5 and 4 each re-centre left the
  segment 29 ps long, six ran back to back, and the 175 ps error ran 16 equal decisions into a loss
  of lock at -9.4 C. A segment that crosses a boundary for the first time now tracks alone and
  the step it needed is kept for the segments that follow (sequence note).
- cold_ss: the line at coarse 0 and fine m is longer than T at ss, and the search from minimum
  delay locked at two periods (line error 5000, 4444 and 4000 ps). `kawa_ctrl` now checks a first
  q = 0 at coarse 0 on tap4 and sets lol instead of locking. The cases expect that flag where the
  table's delay at coarse 0 and fine m exceeds T, and a lock at one period otherwise. The
  architecture requires D(coarse 0, fine m) < T at every corner, so with these tables the ss corner
  cannot lock at all. That is the segment's range miss at ss (ref_range_high), which the new
  segment and its regenerated tables must close.
- boundary_long: with the fitted detector the coarse search runs with a trip of +8.2 ps, so a line
  6.6 ps long at coarse 1 and fine m reads as short and the search ends on coarse 1. Tracking then
  re-centres four segments to coarse 0 and locks with the segments on both coarse codes. The check
  accepts every segment on the boundary's coarse code or the one below, in place of segment 1 on
  the code below.

## Detector offset of 40 ps

With the nfet trim bank, pd_offset_minus40 failed: the trim reached -14.6 ps at tt and the loop
settled 25.7 ps long. With the pfet bank and its constants above, `bench/logic.py` (commit
86e573d) gives failures = 0 and reset_unknowns = 0. The +40 ps case settles at pd_trim 30 with
-1.22 ps of line error and the -40 ps case at pd_trim 0 with +3.88 ps. The -40 ps case is nulled
only to the code-0 trip of -36.3 ps at tt, so 3.7 ps of the offset stays in the line error.

## Table generation

The three tables took 1288 s of CPU for ff and about the same wall time for each of tt and ss,
about 21 minutes a corner with one ngspice at a time. At ss the table holds one falling step:
coarse 13, fine 96 to 112 shortens the segment by 18.6 ps. The generator prints such steps and
keeps them in the table, and the bench models them. The ss table was written from the log of
that run after the first version of the generator stopped on the falling step. The ff table was
made by the same command with `--corners ff`.
