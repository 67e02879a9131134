# Delay segment and line

## Design

A segment is an input mux, a coarse select of two levels, an output pair with the fine bank, and
eleven code latches with their strobe. The rising edge of `in` gives the rising edge of `out` after
the segment delay, and only that edge is timed.

The input mux is a pair of transmission gates selected by `cal`, so the previous tap (or the cal
launch) drives node `x` directly and adds no gate stage.

The coarse code selects where `x` enters a chain of inverter pairs. The low select (`c1 c0`) has four
entries one pair apart, and the high select (`c3 c2`) has four entries one section apart, where a
section is three inverter pairs and its entry gate. Each entry is a complex gate with one input from
the level above (`x` or `y`), one from the section above it and the two code literals. The low
entries are OAI31 gates and the high entries AOI31 gates, which fits the levels of `x` (high) and `y`
(low) while input and output are high. The selected entry takes the level input, every entry below
it passes the section above, and every section above it is parked. A parked section rests at the
level it would hold while input and output are high, and the level inputs force every entry to that
level in the same interval, so a code change there produces no edge. The shortest path (coarse 0) is
the mux, one entry of each level, the bank driver and the output inverter. The top entry of each level
has its section input tied to the passing level, so all four entries of a level load and switch alike.

The fine bank sits on `fn`, the node driven by the first inverter of the output pair. It contains 127
NMOS capacitor units (w 0.42 um, l 0.45 um) in binary groups of 1 to 64. The gate of every unit is on
`fn` and the source and drain are on the latched complement of its bit, so a bit of 1 holds the channel
low and the unit loads the falling edge of `fn` with its whole gate capacitance. The inverter that
drives each group's channel is the latch's forward inverter. Its nmos grows with the bit (0.16 um a
unit from bit 3, minimum below), so the channel of every selected group stays at ground while `fn`
moves, and its pmos is minimum in every bit because an unselected channel only has to sit at vdd.

Each code bit has a clocked latch: a transmission gate from the code pin to the storage node, a
forward inverter, a feedback inverter and an nmos feedback switch. The strobe turns the pass gate on
and the feedback switch off together, so the write never works against the loop. When the strobe
ends, the feedback switch holds a stored 1 at vdd less one nmos threshold, which still turns the
forward inverter fully over at every corner and crossing. The forward inverter gives the complement
literal, and the feedback inverter gives the true literal at full swing. The strobe is a NAND3 of `x`,
`out` and `ld` with an inverter, so all eleven bits load together while `ld` is high and the input
and output are both high.

`refbuf` is two tapered inverters followed by a copy of the output pair, with a mid-code bank and
the strobe gate on `out`, so tap0 has a segment's edge. `line` chains six segments on a filtered
rail, ties every `cal_in` to the launch star and terminates tap6 with the input channel of a seventh
segment (its transmission gate and the gates on `x`).

| item | value |
|---|---|
| segment | 202 instances, 322 devices with the bank multipliers expanded |
| refbuf | 12 instances |
| line additions | supply resistor, supply capacitor, 4 instances of tap6 load |
| coarse step | one inverter pair, 50 to 56 ps at tt |
| fine LSB | 1.17 ps at tt |

### Ports

| port | direction | function |
|---|---|---|
| in | input | previous tap, timed on its rising edge |
| cal_in | input | cal launch |
| cal | input | selects cal_in when high |
| ld | input | load enable, codes load only while it is high |
| c0 to c3 | input | coarse code, one pair a step |
| f0 to f6 | input | fine code, binary |
| out | output | next tap |
| vdd, vss | supply | line rail |

## Sizing

The chain uses minimum inverters (0.42/0.84 um). The inverter table of `tools/devtables.py` gives
26.9 ps for that inverter at fanout 1 at tt (`devtables.py --corners tt`, schematic), so a pair is
about 54 ps, which is the coarse step measured at tt. Every section of the high select is three pairs and its entry
gate, which is shorter than four low steps, so its third inverter has a long channel (l 0.34 um in the
upper two sections, 0.25 um in the lowest, whose last entry passes more slowly than it injects). The
entry gates use narrow pin devices to keep `x` and `y` light, and wide code devices in their three-high
stacks, which are static and carry only the falling edge (see segment-falling-edge.md). The output
inverter (5.04/2.52 um) drives about 30 fF of tap load. The bank driver nmos (2.52 um) and the unit
length set the fine range to about 2.5 coarse steps at tt, which leaves overlap at the crossings.

## Results

Runs of segment 2 in the line bench deck (`bench/line.py`, its `sweep` and `figures` functions,
refbuf, segment, segment and the tap loads of that deck, schematic). Each corner run swept every
coarse code at fine 0 and 127, D(0, 12) and D(15, 115), and then 21 fine codes around the binary
carries (0 to 4, 7, 8, 15, 16, 31, 32, 47, 48, 63, 64, 95, 96, 111, 112, 126, 127) at the coarse code
that locks at 250 MHz. The smallest fine step is the least of those steps over that code's mean step.
All 127 fine steps were not swept. The range columns come from commit e200fdc, which differs from the
present file only in the bank drivers, and the fine-step column from the present file where marked.

| corner | fmax (MHz) | fmin (MHz) | overlap (%) | LSB (ps) | coarse step (ps) | lock code | smallest fine step (LSB) |
|---|---|---|---|---|---|---|---|
| tt | 380.2 | 122.1 | 137.8 | 1.12 | 49.4 to 58.8 | 3, 71 | 0.82 |
| ss | 295.6 | 91.5 | 111.9 | 1.37 | 69.6 to 81.3 | 0, 87 | 0.72 |
| ff | 488.1 | 158.6 | 136.7 | 0.92 | 37.7 to 48.7 | 7, 53 | 0.85 |
| ss, 1.71 V, -40 C | 283.4 | 93.0 | 73.5 | 1.21 | 63.6 to 87.4 | 0, 77 | 0.90 (present file) |
| ff, 1.71 V, 125 C | 405.0 | 131.6 | 131.9 | 1.04 | 35.6 to 55.5 | 4, 72 | 0.61 (present file) |

D(0, 12) is 438 ps at tt, 564 ps at ss and 588 ps at ss and -40 C, so the 633 ps that 250 MHz needs
at ss holds with about 70 ps to spare. D(15, 115) is 1051 ps at ff against the 875 ps asked for.
Every coarse code loaded and lengthened the segment at every corner and crossing.

The present file was also run through `bench/line.py --plot` at tt (kit header for tt, the present
segment and refbuf), which printed fmin 122.3 MHz, fmax 383.3 MHz, 160.4 % overlap, an LSB of
1.17 ps, coarse steps of 49.9 to 55.8 ps and monotonic 1, in 266.5 CPU seconds for its 34 codes. Its
delay against code is doc/plots/tuning_tt.png.

The fine steps of the line bench scatter by up to 3 ps at ff because of its 20 ps step ceiling. The
steps at a 10 ps ceiling, where the smallest is 0.82 LSB at tt and ff and 0.75 LSB at ff, 1.71 V,
125 C, are in fine-bank.md.

The line bench of `signoff sim signoff/kawa.toml line` was run on commit 540b1fe at tt and ss (with
their crossing runs). The present high sections replaced that cut after its ss and -40 C run gave
32.5 % overlap (crossings.md).

## Supply

The line runs on its own rail behind a low-pass of the kit's poly resistor (w 20 um, l 10 um) and an
NMOS capacitor of about 470 pF. The line draws 0.58 mA at ss and 250 MHz (transient of refbuf and
the line at lock codes, schematic), which drops 18 mV across the 31 ohm that the resistor has at ss.
The detector, divider and both refbufs stay on the main rail.

The delay sensitivity was measured at the 250 MHz lock code as the change of the segment delay for
vdd 10 mV above and below the corner's supply, times six. The filter's |H(25 MHz)| comes from an AC
run of the resistor and capacitor alone with the line's current as the load. Their product is the
sensitivity of the line to 25 MHz ripple. The budget is 2.4 ps/mV.

| corner | unfiltered (ps/mV) | \|H(25 MHz)\| | filtered (ps/mV) |
|---|---|---|---|
| tt | 3.96 | 0.49 | 1.92 |
| ss | 3.92 | 0.41 | 1.59 |
| ff | 3.21 | 0.56 | 1.78 |

The unfiltered figures are from commit e200fdc. A transient of the line with 25 MHz ripple on the
filtered rail was not run, and the filtered rail starts at the full supply, so a bench that carries
the filter must count nothing before 5 RC (about 70 ns at ss).

## Open items

The segment has 202 instances against the 179 of the previous cut. Clocked latches need seven
devices a bit, and two one-hot select levels need eight entry gates, which together cost more than the
ratioed latches and four bypass selects did. A 50 ns line run costs CPU in proportion.

The coarse steps spread more at the crossings (35.6 to 55.5 ps at ff and 125 C), because the long
inverter of each high section and the last entries do not track the minimum pairs exactly. A re-centre
that uses one measured step can land up to about 20 fine codes off at a section boundary there.

`bench/line.py` still loads tap2 with a copy of the old stacked input mux. The new input is a
transmission gate into about 11 um of gate width on `x`, as in the tap6 load of `line`. The bench also
does not include `line`, so its range rows do not carry the filter's drop.
