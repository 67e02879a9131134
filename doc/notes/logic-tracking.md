# Tracking logic (kawa_ctrl)

`rtl/kawa_ctrl.sv` closes the delay loop in tracking. It takes one bang-bang decision from the
phase detector on every clk_core edge and moves the six fine codes with a thermometer pointer, so
that the codes less their trims never differ by more than one LSB. It also raises lock and loss of
lock. The start-up sequencer, calibration, re-centre, registers and modes are not part of this
version: the codes start from presets loaded in reset.

## Ports

| port | width | direction | function |
|---|---|---|---|
| clk | 1 | in | clk_core, f_ref/4 (50 to 62.5 MHz) |
| rst_n | 1 | in | asynchronous reset, active low, released through two flops |
| q | 1 | in | phase detector, 1 = line too short (lengthen) |
| preset_coarse | 4 | in | coarse code for every segment |
| preset_fine | 6 x 7 | in | fine code of segments 1 to 6 (index 0 is segment 1) |
| preset_trim | 6 x 8 | in | calibration trim of each segment, two's complement |
| preset_pd_trim | 5 | in | PD skew trim |
| coarse | 6 x 4 | out | coarse code per segment (all equal in tracking) |
| fine | 6 x 7 | out | fine code per segment |
| pd_sel_a | 7 | out | mux A select, one-hot; tap0 (7'b0000001) in tracking |
| pd_sel_b | 7 | out | mux B select, one-hot; tap6 (7'b1000000) in tracking |
| pd_trim | 5 | out | PD skew trim |
| cal | 1 | out | 0 in tracking |
| lock | 1 | out | loop locked |
| lol | 1 | out | loss of lock, sticky until reset |

The only parameter is `GUARD` (12), the fine guard m.

## Reset

While rst_n is low every register holds its RESET value: coarse 0, every fine code at `GUARD`,
trims 0, lock and lol low. The release synchroniser keeps the logic in reset for two more
clk_core edges after rst_n rises, and those two edges load the presets. The third edge takes the
first decision.

## Decision timing

q comes from the SR latch of the phase detector and is sampled without a synchroniser.
clk_core rises about T/2 + t_div after the tap0 edge that updates the latch, and q is valid
0.1 to 1 ns after that edge, so q has at least 1 ns of setup and hold at every corner. q is
therefore a timed input.

## Tracking

A pointer p (0 to 5) marks the next segment to lengthen. A decision with q = 1 increments fine[p]
and then advances p; a decision with q = 0 moves p back and then decrements fine[p]. p wraps over
the six segments. Segments below p therefore sit one code above those from p up, whatever the
pattern of decisions, and the codes less trims stay within 1 LSB of each other.

Until the first change of sign between successive decisions, each decision makes four pointer
steps (acquisition gear). The decision that changes sign and every later one make a single step.

Codes saturate at 0 and 127 and never wrap. A saturated code breaks the 1 LSB spread, but it also
sets lol.

## Lock and loss of lock

| signal | set when | cleared when |
|---|---|---|
| lock | at least 4 sign changes among the last 8 decisions, and every common code (fine_k - trim_k) in [GUARD, 127 - GUARD] | lol is set, or reset |
| lol | 16 equal decisions in a row while lock is high, or any actual fine code at 0 or 127 | reset only |

The guard test uses the common code and not the actual code. With a negative trim, an actual code
can lie inside the guard while the line is centred, and a test on the actual code would then keep
lock low for good. The range-end test uses the actual codes, because those are the codes that
saturate.

The run rule is armed only once lock has risen. From a preset far from lock, acquisition takes
many equal decisions by design (up to R - 2m codes on every segment after the coarse search), and
the rule would otherwise end it. A loop that never converges still reaches a range end and sets
lol. In this version lol does not return the logic to RESET: tracking continues with the codes
saturating.

## Verification

`tests/test_logic.py` compiles `tests/logic/kawa_ctrl_tb.sv` with Icarus (`iverilog -g2012`) and
runs one case per simulation. Every decision is checked to move the sum of the common codes by the
expected number of steps, unless a code is at a range end.

| case | what it shows |
|---|---|
| reset | outputs known during reset (presets unknown), after the release and in tracking |
| gear | 4 steps per decision until the first sign change, then 1 |
| lock | lock rises on the 9th decision of a dither, not before |
| guard_common | trim -6 on segment 4, common code 14: lock rises with the actual code at 8 |
| guard_low | common code 11: lock stays low |
| lol_run | after lock, 15 equal decisions keep lock, the 16th sets lol and clears lock; lol is sticky |
| range_high, range_low | lol one edge after a code reaches 127 (0); codes saturate and never wrap |
| alternating, 1100, 111000, random | 1e5 decisions each, codes less trims within 1 LSB after every edge |

The random pattern uses a fixed seed and is turned back when a common code rises above 100 or falls
below 27, so saturation never masks the spread check. A pointer that advances on every decision
whatever its sign fails the alternating case.

## Synthesis

The module is plain synthesisable SystemVerilog with asynchronous active-low reset and no initial
blocks. It reads into Yosys with `read_slang`. The first version applied the four gear steps as
four chained pointer updates, which gave about 2600 generic cells. Computing for each segment
whether it lies in the run of touched segments brings the module to about 900 cells with the same
behaviour.
