# Strobe of the segment code latches

The eleven code latches of a segment are transparent while the strobe `stb` is high. The strobe is
high while the segment's input x and output out are both high (its quiet interval) and a latch of
ld holds a 1. The ld latch is transparent while out is low and holds from the rise of out, so ld is
sampled at the start of every quiet interval. A strobe is therefore open for a whole quiet interval
or not at all, and a rise or fall of ld inside the interval changes nothing.

| node | function |
|---|---|
| `xb`, `ob` | x and out through minimum inverters, the strobe's only load on the delay path |
| `oc` | `ob` inverted, the clock of the ld latch |
| `ls`, `lb`, `lq` | ld latch: storage node, its inverse, and the output fed back while out is high |
| `stb`, `stbb` | NOR of `lb`, `xb` and `ob`, held high while `rstn` is low (`latch-startup.md`), and its inverse for the pfet pass devices and feedback switches |

The ld latch follows R11 like the code latches: a transmission gate writes `ls` while out is low,
and the feedback switch from `lq` closes only while out is high. Since commit 0122d39 that switch,
and the feedback switch of each code latch, is a transmission gate (`latch-overshoot.md`).

## Timing that the strobe asks of ld

A segment loads in a quiet interval only if ld is high when its output rises, and its codes must
then stay stable until its input falls, because the fall of ld no longer closes an open strobe. In
the loop ld rises about one reference period after the codes move and falls T less 0.38 ns (tt,
250 MHz) before the next move, and a strobe open at the fall of ld closes within T/3, so both hold
with more than 2 ns to spare at 250 MHz. Every window of the second reference period of the core
cycle opens under ld (load enable note), so every segment still loads one period before the
compared edge.

The line testbench drives ld low from 120 to 610 ps after each reference edge. At ff the first
table segment on code (0, 0) raises its output 630 ps after the edge, 20 ps after ld is high again,
and it still loaded (`signoff sim signoff/kawa.toml line --corner ff` at commit 7b35d5e, schematic,
table transient). A later ld window in that testbench, or a faster shortest code, would leave that
segment on its old code.

## Failure: a strobe opened part-way

The strobe was the NAND of ld, x and out. ld rises inside the quiet interval of some segment in
every core cycle, and that segment's strobe then opened for only the rest of its interval. In the
code loading runs at commit 827c2bf (`code-loading.md`) this gave `mixed_core` 2, 0, 2 and 3 at tt
250 MHz, ss 1.71 V -40 C 250 MHz, tt 200 MHz and ss 1.71 V -40 C 200 MHz. At tt and 250 MHz the
strobe of segment 3 was open for about 0.6 ns before its input fell and took part of the coarse
change from (0, 127) to (1, 0), which put the edge launched at 2T 17.5 LSB below the old code.

The same runs found every segment 0.5 to 1.9 LSB slower with ld high than with ld low on one code.
The NAND's stack sat directly on x and out. With ld high its inner nodes were held at ground and
its output switched with out, so out and x carried more gate charge and Miller charge than with
ld low, when the stack floated and its output stayed high.

## Fix

The strobe takes ld from the ld latch, and x and out reach it through minimum inverters, which
present the same gate load (0.42/0.42 um) as the NAND did but carry no charge that depends on ld.
The NOR's pfets are 1.26 um, three in series, with `ob` next to the output because it moves last.
The change adds 13 devices a segment.

## Runs

Every run is `bench/codeload.py --header HEADER --netlist CELLS --dir DIR --coarse C --frequency F`
(mode core), schematic, with the header of `pdrace.corner_header` (tt, and ss_cold for ss, 1.71 V,
-40 C) and a netlist of the six cell files of `spice/`. The before column is commit a4e9bff (main,
the NAND strobe), the after column commit 7b35d5e. The delay shift is the delay with ld high less
the delay with ld low on the same held code, in LSB, over the six held codes of segments 2 and 3
(`segmentN_ld_shift_lsb`, printed from 7b35d5e on and computed from the saved waveforms of the
before runs with the same function).

| setting | coarse | `mixed_core` before | `mixed_core` after | ld shift before (LSB) | ld shift after (LSB) |
|---|---|---|---|---|---|
| tt, 250 MHz | 0 | 2 | 0 | +0.34 to +1.54 | -0.19 to -0.04 |
| ss, 1.71 V, -40 C, 250 MHz | 0 | 0 | 0 | +1.33 to +2.34 | -0.16 to +0.06 |
| tt, 200 MHz | 2 | 2 (827c2bf) | 0 | not run | -0.05 to -0.02 |
| ss, 1.71 V, -40 C, 200 MHz | 2 | 3 (827c2bf) | 0 | not run | -0.07 to +0.07 |

The after runs place the clk_core rise 162.5 and 604.7 ps before the input falls of segments 2 and
3 at tt, 250 MHz, 212.9 and 796.7 ps at ss, -40 C, 250 MHz, 387.8 and 1057.7 ps at tt, 200 MHz, and
517.4 and 1405.8 ps at ss, -40 C, 200 MHz, within 8 ps of the runs of 827c2bf, so they test the same
windows. In every after run edges 0 and 1 carried the old code, edge 3 the new one,
and no edge was mixed.

| after run | fall of ld to first bit, least (ps) | last bit to rise of ld, least (ps) | LSB of segments 2 and 3 (ps) | CPU (s) |
|---|---|---|---|---|
| tt, 250 MHz | 3634.1 | 4214.4 | 1.230, 1.244 | 628.2 |
| ss, 1.71 V, -40 C, 250 MHz | 3492.1 | 4404.0 | 1.293, 1.307 | 619.3 |
| tt, 200 MHz | 4636.6 | 5206.2 | 1.232, 1.241 | 720.1 |
| ss, 1.71 V, -40 C, 200 MHz | 4494.2 | 5392.5 | 1.291, 1.324 | 653.0 |

`bench/codeload.py --mode strobe --coarse 0` at ss, 1.71 V, -40 C (ss_cold header, 250 MHz) was run on
both segments, schematic, 272 and 276 CPU s. The quiet interval ran from 1.75 to 3.06 ns after the
reference edge and the LSB was 1.26 ps. Outcomes as the bench classes them, first bit relative to the
input fall (close) or to a fall of ld in the middle of the interval (ld):

| trial | a4e9bff, NAND strobe | 7b35d5e, sampled ld |
|---|---|---|
| close, 31 to 32 | new from -450 to -120 ps, mixed from -60 ps | new from -450 to 0 ps, mixed at +100 ps |
| close, 63 to 64 | new at -450 and -300 ps, mixed from -200 ps | new from -450 to -200 ps, mixed from -120 ps |
| close, (0, 127) to (1, 0) | new at -450 ps, 1.1 to 1.5 LSB off the new code from -300 to 0 ps | mixed at every offset, 6 to 97 LSB off the new code |
| ld, all three | new in 3 of 18, old in 1, mixed in 14 | new in 17 of 18, mixed at +200 ps on the coarse change (3.7 LSB) |
| `mixed_close`, `mixed_ld` | 14, 14 | 12, 1 |

The fall of ld no longer closes the strobe, so every bit moved after it is taken until the input
falls, which is the intended behaviour. A coarse change whose last bit moves 240 ps before the input
falls is no longer taken cleanly at this crossing, where the NAND strobe took it within 1.5 LSB up
to the fall. Scratch copies of the segment swapped the two changes: the NAND strobe with the
shortened inverters gave the outcomes of a4e9bff, and the new strobe with the former inverter
lengths those of 7b35d5e, each to 0.01 LSB, so the difference lies in the new strobe. Its cause has
not been traced. The logic never moves a bit within a reference period of an open strobe, and the
core runs above, which drive the bus as the logic does, loaded no mixed code, so the loop is not
affected, but the strobe bench should be run at tt and ff on this segment and the difference
explained.

The code latches load at both crossings: the line bench at ss, 1.71 V, -40 C and at ff, 1.71 V,
125 C swept every coarse code at fine 0 and 127 and every fine code at the lock code with every
neighbour check passed (`segment-mismatch.md`, Choice).
