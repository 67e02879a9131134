# Start-up state of the code latches

## Failure

With the full feedback gates of `latch-overshoot.md` (commit 0122d39), the loop bench at ss
(`signoff sim -j 1 signoff/kawa.toml loop --corner ss`, schematic) stopped in its measurement with
`0 tap6 rising edges within T/2 of the tap0 edge at 5.437730e-09 s`. The transistor deck itself ran
to its end (190 ns in 443 CPU s). The line was 6.1 to 6.2 ns long in the first cycles, against the
4.06 ns of the preset.

## Cause

A 30 ns piece of that deck with every node saved (scratch, build/bis/SS) showed segments 2 and 4
on code (15, 127) from the operating point on, while the bus held (0, 27) and later (0, 66); the other
four loaded both codes. The code latches are bistable and the operating point leaves each in
whichever state the solver finds. A segment loads only in its quiet interval, while its input and
output are both high, which lasts half a period less the segment's delay. At ss and 250 MHz,
code (15, 127) delays a segment by about 2 ns, half the period, so segment 2 never had a quiet
interval; segment 4's strobe rose to 1.0 V of 1.71 in a quiet interval of about 0.3 ns and
wrote nothing. The strobe rises slowly there: about 0.6 ns from 10 to 90 % at ss on a normal code,
with the eleven feedback pfets now on `stb`.

With the nfet feedback switches the operating point of the tt scratch pieces put every latch on
(0, 0) (variant G of `latch-overshoot.md`); with the full feedback gates the same tt piece started
three segments on (0, 126), one on (15, 127), one on (0, 22) and one on (0, 0). Which states the earlier CI runs
started from was not read. The start-up state was never set by the design, and a segment that
powers up on a code longer than half the period can't load.

## Fix: a reset input that holds every strobe open

The segment, the line and kawa_top have a port `rstn` after `ld`, driven from the logic's active-low
reset (`rst_n` of `kawa_logic`). While it is low the strobe is high whatever ld, x and out do, so
each code latch is transparent and follows its bus, whatever code it powered up on and whatever
its delay. kawa_ctrl drives the reset code (0, GUARD) on every bus while in reset, so the line holds
that code when reset is released. The strobe gate became stb = rst OR NOR(lb, xb, ob) (commits
f9ee6d4 and dcee774, spice/segment.spice):

| device | size (um) | reason |
|---|---|---|
| `xstpr`, pfet from vdd to `stb`, gate `rstn` | 0.42 / 0.15 | opens the strobe in reset, when every pull-down is off; reset lasts periods, so the minimum device does |
| `xstnr`, nfet from `st_n` to vss, gate `rstn` | 1.68 / 0.15 | in series with the three pull-downs, placed at vss so `st_n` rests there outside reset |
| `xstn0` to `xstn2`, pull-downs on `lb`, `xb`, `ob` | 0.55 / 0.15 (0.42 before) | widened so the closing edge through the series device is faster than before |

The delay path sees the strobe only through its own inverters on x and out, so the segment delay
did not move. The latch nodes of every segment were on the reset code 0.68 to 1.23 ns after reset
was asserted (`powerup_load_ns` below), against the two reference periods that the power-up row
allows.

### Strobe edges

One segment of the line bench deck (`line.deck`, two segments on the main rail, 250 MHz, codes
(0, 27), (0, 100) and (1, 27) in turn), the strobe of the second segment read at half supply,
10 to 90 % edges, the mean over eight strobes. Scratch runs of build/pw/strobe_edges.py (not
committed), schematic, on the segment of 34b757a (before) and candidate copies of it. The last
input is the latest of `lb`, `xb` and `ob` to move before the strobe does.

| segment | setting | stb rise (ps) | stb fall (ps) | last input fall to stb rise (ps) | last input rise to stb fall (ps) | delay at (0, 27) (ps) |
|---|---|---|---|---|---|---|
| before (34b757a) | ss | 483.1 | 238.6 | 216.3 | 176.5 | 607.58 |
| series 1.26, pull-downs 0.42 | ss | 491.7 | 291.5 | 220.5 | 204.4 | 607.58 |
| series 2.52, pull-downs 0.42 | ss | 491.7 | 264.8 | 220.2 | 190.6 | 607.58 |
| series 1.68, pull-downs 0.55 (built) | ss | 501.9 | 218.6 | 228.2 | 159.1 | 607.52 |
| before (34b757a) | ss, 1.71 V, -40 C | 539.4 | 166.9 | 271.8 | 139.1 | 626.13 |
| series 1.26, pull-downs 0.42 | ss, 1.71 V, -40 C | 549.6 | 196.1 | 277.2 | 156.0 | 626.13 |
| series 2.52, pull-downs 0.42 | ss, 1.71 V, -40 C | 549.6 | 181.8 | 277.0 | 147.9 | 626.19 |
| series 1.68, pull-downs 0.55 (built) | ss, 1.71 V, -40 C | 561.6 | 149.0 | 286.8 | 124.8 | 626.07 |

With the built sizes the strobe closes 14 to 17 ps sooner than before and opens 10 to 15 ps later,
in a quiet interval of about 1.4 ns at 250 MHz. The delays at (0, 100) and (1, 27) moved by
0.11 ps or less.

### Code loading

`bench/codeload.py --header H --netlist N --dir D --coarse 0 --frequency 250e6` (core mode) on the
segment of dcee774, schematic, headers of `pdrace.corner_header`:

| setting | mixed_core | failed_core | ld shift (LSB) | LSB (ps) | CPU (s) |
|---|---|---|---|---|---|
| tt, before (segment of 34b757a with an unused `rstn` port) | 0 | 0 | -0.33 to +0.09 | 1.169, 1.162 | 453.4 |
| tt | 0 | 0 | -0.38 to +0.15 | 1.162, 1.167 | 498.0 |
| ss, 1.71 V, -40 C | 0 | 0 | -0.13 to +0.03 | 1.212, 1.221 | 466.3 |

## Decks

No deck sets a code latch with `.ic`. The loop's step and ripple decks connect `rstn` to the
logic's reset net `rst`, released at 2 ns (`RESET_RELEASE_NS`), and the rail deck has the same
reset on a source of its own (`loop.reset_source`). The strobes are open at the operating point,
so the latches take their bus there. In the logic's decks the buses are low at the operating point
and carry the reset code from the first time step, so the latches start on (0, 0) and hold (0, 27)
by 1 ns. The combiner's tap decks (bench/taps.py) tie ld low, so their segments take their code
only through a reset held until 0.1 ns. The line bench's own decks, the detector races and the
mismatch and code-loading benches tie `rstn` high and load through ld as before.

A 60 ns piece of the tt step deck without latch `.ic` (scratch build/pw/loop_piece.py, commit
dcee774, presets (3, 54) from the loop-corners note, schematic) read every segment on (0, 27) from
1 ns to the release and after it, every segment on the presets (3, 54) by 25 ns, and the tracking
steps (3, 53) on segments 3 to 6 by 60 ns, as in the decks with `.ic`. Its operating point needed
dynamic gmin stepping (237 iterations); the step deck cost 288.8 CPU s, 4.8 a simulated ns.

## Power-up bench

`bench/powerup.py`, called from the line bench's main, runs kawa_top (the line on its own filter,
every tap loaded as in the loop) with every code latch started on (15, 127) by `.ic` in this one
transient, the reference at 250 MHz from 1 ns, ld low and the buses on the reset code. Reset is
asserted at 2 ns, after the latches have held (15, 127) on their own feedback, and released two
reference periods later. A segment counts in `powerup_loaded` when its eleven storage nodes hold
(0, GUARD) 0.6 ns after release and at the end of the run, each bit within 5 % of the supply of
its rail (a 1 between the filtered rail and vdd), and its delay for the first edge launched after
release lies within 25 ps of the line table's delay at (0, GUARD). The latch nodes resolve every
bit; the delay resolves the coarse bits and fine bit 6. `powerup_latches_held` counts the
segments whose latches alone hold the code, and `powerup_load_ns` is the time from the assertion
until every latch holds it. A run whose latches did not start on (15, 127) fails. The deck costs
32 to 139 CPU s a setting.

## Runs

All figures are schematic. The table delay is the line bench's delay at (0, 27) on the main rail,
the power-up delays are those of kawa_top's six segments on the filtered rail after release.

| run | setting | powerup_loaded | powerup_load_ns | table delay (ps) | power-up delays (ps) | powerup_delay_error_ps | power-up CPU (s) |
|---|---|---|---|---|---|---|---|
| `signoff sim -j 2 signoff/kawa.toml line --corner ss`, commit d86d686 | ss | 6 | 1.225 | 606.42 | 614.28 to 616.72 | 10.30 | 38.6 |
| the same | ss, 1.71 V, -40 C | 6 | 1.070 | 625.26 | 634.21 to 636.29 | 11.04 | 49.8 |
| `signoff sim -j 1 signoff/kawa.toml line --corner tt`, commit 6f65706 | tt | 6 | 0.883 | 471.91 | 478.21 to 479.93 | 8.02 | 65.5 |
| the same | tt, -40 C | 6 | 0.863 | 470.92 | 477.27 to 478.49 | 7.57 | 113.2 |
| the same | tt, 1.71 V, 125 C | 6 | 0.992 | 517.22 | 523.88 to 526.35 | 9.12 | 60.1 |
| `bench/powerup.py --header H --netlist N --dir D`, commit d86d686, headers of `pdrace.corner_header` | tt | 6 | 0.883 | 472.25 | 478.21 to 479.93 | 7.68 | 60.1 |
| the same | ff | 6 | 0.680 | 369.07 | 372.60 to 374.22 | 5.15 | 138.6 |
| the same | ff, 1.71 V, 125 C | 6 | 0.794 | 445.91 | 450.68 to 452.72 | 6.81 | 91.0 |
| the same, on the segment of 34b757a with an unused `rstn` port | ss | 0 | nan | 606.60 | 1850.25 and 1857.79 (segments 1 and 2), no edge at tap 3 | nan | 38.5 |

The ss signoff run also ran the ss corner at 1.71 V and 125 C, the ss corner itself (6 segments),
and met every line row at both settings with the figures of the README (fmin 91.8 MHz, fmax
269.3 MHz, overlap 149.7 % and 75.4 %, fine_monotonic 0.75 and 0.93 LSB). Its line benches took
340.4 and 288.4 CPU s, the power-up deck included. The tt signoff run met every line row at its
three settings (fmin 123.6 MHz, fmax 345.8 MHz, overlap 162.4 %) in 574.2, 430.0 and 313.4 CPU s,
with the predecessor runs merged from main. The last row shows the bench failing on the fault: without
the reset every latch kept (15, 127) and no segment loaded.
