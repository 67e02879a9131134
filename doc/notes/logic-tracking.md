# Tracking logic (kawa_ctrl)

`rtl/kawa_ctrl.sv` is the loop controller of the DLL. It runs on clk_core (f_ref/4), takes one
bang-bang decision from the phase detector on every rising edge, and drives the coarse and fine
codes of the six segments, the detector's muxes and skew trim, and the load enable. This note
covers the ports, tracking, lock and loss of lock. The start-up sequence, calibration, re-centre
and the hold and manual modes are in the sequence note.

## Ports

| port | width | direction | function |
|---|---|---|---|
| clk | 1 | in | clk_core, f_ref/4 (50 to 62.5 MHz), high for one reference period |
| clk_phase | 1 | in | div4's second toggle, high in the second and third reference periods after a rising edge of clk |
| rst_n | 1 | in | asynchronous reset, active low, released through two flops |
| q | 1 | in | detector decision, 1 = lengthen (B still high at A's edge) |
| mode | 2 | in | 0 auto, 1 hold, 2 manual, synchronised to clk (3 acts as 0) |
| cal_off | 1 | in | skip PDCAL and CAL, trims zero |
| restart | 1 | in | one-cycle pulse, back to RESET, clears lol |
| manual_coarse | 4 | in | coarse code of every segment in manual mode |
| manual_fine | 6 x 7 | in | fine codes in manual mode |
| lol_window | 4 | in | shadow tracker window in pd_trim steps (LOCK_CFG) |
| preset_track | 1 | in | 1 at reset release: start TRACK from the presets |
| preset_coarse | 4 | in | coarse code for every segment |
| preset_fine | 6 x 7 | in | fine code of segments 1 to 6 (index 0 is segment 1) |
| preset_trim | 6 x 8 | in | trim of each segment, two's complement |
| preset_pd_trim | 5 | in | detector skew trim |
| coarse | 6 x 4 | out | coarse code per segment |
| fine | 6 x 7 | out | fine code per segment |
| ld | 1 | out | load enable of the segment code latches |
| cal | 1 | out | every segment takes the calibration launch |
| pd_sel_a | 7 | out | one-hot tap to detector input A (clock) |
| pd_sel_b | 7 | out | one-hot tap to detector input B (data) |
| pd_trim | 5 | out | detector skew trim |
| lock | 1 | out | loop locked |
| lol | 1 | out | loss of lock, sticky |
| cal_fail | 1 | out | a trim was out of range, trims zeroed |
| state | 3 | out | sequencer state (RESET 0, COARSE 1, PDCAL 2, CAL 3, TRACK 4, HOLD 5) |
| trim | 6 x 8 | out | trim of each segment, two's complement |

The only parameter is `GUARD` (27), the fine guard m. No port was added to the agreed list.

## Reset

While rst_n is low every register holds its RESET value: coarse 0, every fine code at `GUARD`,
trims 0, pd_trim 16, lock, lol and cal_fail low, state RESET. The release synchroniser keeps the
logic in reset for two more clk edges after rst_n rises. Those two edges load the presets when
`preset_track` is high, and the third edge takes the first decision.

## Decision timing

q comes from the SR latch of the phase detector and is sampled without a synchroniser. clk_core
rises about T/2 + t_div after the tap0 edge that updates the latch, and q is valid 0.1 to 1 ns
after that edge, so q has at least 1 ns of setup and hold at every corner. In CAL the A edge is a
segment delay later than tap0, which leaves at least 0.3 ns at 250 MHz.

## Tracking

A pointer p (0 to 5) marks the next segment to lengthen. A decision with q = 1 increments fine[p]
and then advances p. A decision with q = 0 moves p back and then decrements fine[p]. p wraps over
the six segments. Segments below p therefore sit one code above those from p up, whatever the
pattern of decisions, and the codes less trims stay within 1 LSB of each other.

Until the first change of sign between successive decisions, each decision makes four pointer
steps (acquisition gear). The decision that changes sign and every later one make a single step.

Codes saturate at 0 and 127 and never wrap. A saturated code breaks the 1 LSB spread, but it also
sets lol. Re-centre keeps the codes away from the ends wherever the coarse code can move.

## Lock and loss of lock

| signal | set when | cleared when |
|---|---|---|
| lock | at least 4 sign changes among the last 8 decisions, and every common code (fine_k - trim_k) in [GUARD, 127 - GUARD] | loss of lock, RESET, or the shadow tracker in HOLD |
| lol | 16 equal decisions in a row while lock is high, any actual fine code at 0 or 127, the shadow tracker in HOLD, or a line longer than T at coarse 0 and fine m (tap4 check in COARSE) | rst_n or restart |

A loss of lock in TRACK returns the sequencer to RESET, and the whole sequence runs again. lol
stays set through the relock, and lock can rise again while it is set.

The guard test uses the common code and not the actual code. With a negative trim, an actual code
can lie inside the guard while the line is centred, and a test on the actual code would then keep
lock low for good. The range-end test uses the actual codes, because those are the codes that
saturate.

The run rule is armed only once lock has risen. Acquisition from the coarse search takes many
equal decisions by design (up to R - 2m codes on every segment), and the rule would otherwise end
it. A loop that never converges still reaches a range end.

Settle and re-centre cycles take no decision, so they enter neither the lock window nor the run
count. While a re-centred segment tracks alone, its decisions enter the lock window but the run
rule rests, because a large step error takes many equal decisions by design.

## Verification

`tests/test_logic.py` compiles `tests/logic/kawa_ctrl_tb.sv` with Icarus (`iverilog -g2012`) and
runs one case per simulation. The first twelve cases drive q directly from presets. The others
close the loop around a behavioural line in the testbench: each segment's delay is a base delay
plus a coarse step (60 ps, or 39 and 75 ps in turn in the uneven cases) and an LSB per code plus
its own offset, the detector compares the two selected
taps with a trip skew that moves 1.4 ps per pd_trim code, and in CAL every tap carries only its
own segment.

The model keeps the load timing of the line. Reference edges fall T/2 + 0.3 ns before each rising
edge of clk (T = 4 ns), clk is high for 4 ns of its 16 ns period and clk_phase is high from 4.2 to
12.2 ns after each rising edge of clk, as div4 drives them. Segment k takes its code only while ld is high within its quiet interval,
from k/6 to (k + 2)/6 of a period after tap0 (1/6 to 3/6 in CAL), and the race at a tap0 edge uses
the code that each segment held as the previous edge passed through it. The testbench fails when a
code changes while ld is high or less than 0.9 T after ld fell, or when the codes of an edge are
not loaded before the next capture.

| case | what it shows |
|---|---|
| reset | outputs known during reset (presets unknown), after the release and in tracking |
| gear | 4 steps per decision until the first sign change, then 1 |
| lock | lock rises on the 9th decision of a dither, not before |
| guard_common | trim -6 on segment 4, common code 14: lock rises with the actual code at 8 |
| guard_low | common code 11: lock stays low |
| lol_run | after lock, 15 equal decisions keep lock, the 16th sets lol and returns to RESET; lol is sticky |
| range_high, range_low | lol and RESET one edge after a code reaches 127 (0); no wrap before |
| alternating, 1100, 111000, random | 1e5 decisions each, codes less trims within 1 LSB after every edge |
| cold_start | the states in order, coarse code, pd_trim within one step of the trip, trims within 1 LSB, coarse step within 1 code, lock |
| trim_edge | trims of +6 and -6 are accepted |
| cal_fail_high, cal_fail_low | a trim of +7 (-7) sets cal_fail, zeroes the trims, and lock still rises |
| cal_off | no PDCAL or CAL, trims 0, pd_trim 16, lock |
| pd_offset_high, pd_offset_low | detector offset of +20 (-20) ps nulled by PDCAL, lock |
| coarse_top | q never returns to 0: coarse rises to 15, never wraps, and PDCAL follows |
| boundary_short, boundary_long | the search ends just above (below) a coarse boundary with the detector untrimmed, and lock is reached after re-centre or a step back |
| hold | 1000 cycles of hold with no code change and no lol, a 20 ps line shift sets lol and clears lock with the codes frozen, release resumes TRACK with the frozen codes as a thermometer with the pointer at its step, and relocks with the spread held |
| manual | written codes with one fine code at 0 are held without RESET and lol is set; the release levels them (sum of common codes kept, thermometer with the pointer at its step), TRACK resumes without RESET and relocks with the spread held |
| restart | a pulse in lock returns to RESET, clears lol and relocks |
| lol_relock | a 10 % longer period after lock: lol, RESET, relock with lol still set |
| recentre_long, recentre_short | 120 ps of drift per segment either way: coarse moves one segment at a time by one code, lock stays high, no RESET |
| recentre_uneven_long, recentre_uneven_short | as above with coarse steps of 39 and 75 ps in turn, so the first crossing of a boundary is learned; the last kept step is printed |
| long_line | the line at coarse 0 and fine m longer than T: lol set, coarse stays 0, never TRACK or lock; restart clears lol and the check sets it again |
| short_line | the line at coarse 0 and fine m shorter than T/2: the first q is 0, the tap4 check passes and the loop locks on the expected coarse code |
| dither_segment1 to dither_segment6 | presets at a lock point where the dither toggles segment k alone: lock and at least 4 sign changes in 8 |

Every closed-loop case that reaches lock then checks 100 to 400 decisions of steady dither: lock
held, at least 4 sign changes in every window of 8 decisions, and the static error of the loaded
line against the trimmed trip within 2 LSB. Every such case gave at least 7 sign changes in 8 and
a static error within 1.0 ps (run of `tests/test_logic.py`, behavioural line, not a schematic).
With a 50 % clk, `dither_segment1` gave 2 sign changes in 8 and no lock (see the load enable
note).
A copy of the logic that holds each new fine code in an extra register for one cycle gave 2 sign
changes in 8 and never locked in the cal_off case, so the check sees one added decision of latency.

The random pattern uses a fixed seed and is turned back when a common code rises above 100 or falls
below 27, so saturation never masks the spread check. A pointer that advances on every decision
whatever its sign fails the alternating case. The four pattern cases take about a minute each in
Icarus, and the whole file about four minutes.

`tests/logic/reset_tb.sv` is the reset bench of the logic row. It counts the output bits that are
unknown during and after reset, with q unknown, and prints `reset_unknowns`.

## Synthesis

The module is plain synthesisable SystemVerilog with asynchronous active-low reset and no initial
blocks. `verilator --lint-only -Wall rtl/kawa_ctrl.sv` gives no warning. `yosys -p "read_slang
rtl/kawa_ctrl.sv; synth -top kawa_ctrl"` gives 5585 generic cells and 218 flops, with no latch
(Yosys with its built-in slang, at the commit that added the learned re-centre step). `ld` is the only output that depends on clk combinationally. `tests/test_logic.py` runs
both commands and fails on a lint warning or a latch cell.

## Problems met

vvp 13.0 ended with a segmentation fault, before printing anything, when a `real` was declared
inside a loop body of an automatic function or task. The testbench declares such variables at the
top of the task.

Icarus reports that it is sensitive to every bit of a variable that an `always_comb` block reads
with a constant select. The next-state block therefore reads no element of a variable that it also
writes (segment 2's coarse code in the step race is computed from a local).
