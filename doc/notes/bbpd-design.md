# bbpd: bang-bang phase detector

The detector races one tap (mux A) against another (mux B) and tells which came first. Mux A clocks a
StrongARM flop and mux B is its data. A NAND latch holds the result on q and qb. q = 1 means that B was
already high at A's rising edge, which in tracking (A = tap0, B = tap6) means that the line is too short.

## Ports

| port | direction | function |
|---|---|---|
| t0..t6 | in | taps, one nfet gate each per mux |
| a0..a6 | in | one-hot select of mux A (high selects t_i) |
| b0..b6 | in | one-hot select of mux B |
| k0..k4 | in | skew trim of path A, binary, higher code is more delay on A |
| q, qb | out | decision, held by the latch while the flop precharges |
| vdd, vss | supply | |

## Structure

Each mux is a pseudo-NMOS wired OR. Every channel is a stacked pair from the collector node to vss, the
tap's nfet at the bottom (1.26/0.15, about 2 fF on the tap) and the select nfet on top, so an
unselected tap toggles only its own internal node. A weak pfet (0.42/0.25) restores the collector when
the selected tap falls. An inverter drives the long mux output net (12 fF estimated).

The trim on path A is five binary-weighted nfet MOS capacitors (unit 0.84/0.22, m = 1 to 16) on the
mux A output, with their channels on the code complement, as in the segment's fine bank. Each code
inverter is scaled with its bit. Path B carries the same capacitors tied at code 16, so the trim can
move the trip either way. Path B also has a fixed inverter pair that cancels most of the flop's
sampling delay, so code 16 lies within a few ps of the trip at every corner.

The flop compares the B path's data with its own complement (the node one inverter earlier) and is
precharged while its clock is low. Two small bleeder nfets from the internal nodes to the tail keep
both sides discharging while the clock is high (see bbpd-flop).

| group | devices |
|---|---|
| two muxes (14 channel, 1 load, 2 driver each) | 34 |
| trim, code inverters and twin | 20 |
| path buffers (A 4, B 8) | 12 |
| StrongARM flop with bleeders | 13 |
| NAND latch | 8 |
| total | 87 |

## Figures (schematic, 2026-12-20)

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| supply power at 250 MHz, q toggling (mW) | 0.200 | 0.178 | 0.228 | bench/bbpd_power.sp |
| tap0 rising edge to q (ns) | 0.54 | 0.70 | 0.42 | bench/bbpd_power.sp |
| trim step (ps) | 1.42 | 1.84 | 1.10 | bench/pdrace.py |
| trip skew at code 16, before trim (ps) | 8.11 | 4.59 | 5.76 | bench/pdrace.py |
| channel delay mismatch, sigma (ps) | 2.79 | 3.73 | not run | bench/bbpd_mismatch.sp, rndseed 11 |

The decks in bench are run from a folder holding `header.sp` (the corner's `kit.header`, with
`mismatch=True` for the mismatch deck), `bbpd.spice` and `div4.spice`. For example:

    d=build/bbpd/power_tt; mkdir -p $d; cp spice/bbpd.spice spice/div4.spice bench/bbpd_power.sp $d/
    python3 -c "import sys; sys.path.insert(0, 'tools'); import kit; open('$d/header.sp', 'w').write(kit.header('tt'))"
    cd $d && ngspice -b bbpd_power.sp

## Channel mismatch

The mismatch deck places twenty copies of the detector, each with all taps on one 50 ohm edge, and
measures the delay from the tap to the mux A output with channel 0 and then channel 6 selected. The
copies keep their mismatch across the two runs, so the spread of the difference over the square root of
two is the sigma of one channel. Everything that the channels share drops out.

The channel sigma is 3.7 ps at ss and 2.8 ps at tt. The architecture's aim is 0.4 ps at ss, so this
is missed by a factor of about nine. By the kit's mismatch coefficients (vth0 3.36 mV um, voff 7 mV um
for nfet_01v8) the 1.26/0.15 tap nfet has a vth0 sigma of 7.7 mV and a voff sigma of 16 mV, and it
drives the collector node (about 20 fF) through the stack in about 200 ps at ss, so a 1 to 2 % current
error is already several ps. The same measurement on copies of the netlist with a wider tap nfet (ss, twenty copies each, select
nfet 1.26, another deck order and so other samples) gave 3.9 ps at 1.26 um, 2.9 ps at 2.52 um and 2.5 ps at 4.2 um, and 2.3 ps with both nfets
at 2.5 um. Area alone can't reach 0.4 ps with about 2 fF on the tap. The input device alone costs
about 0.4 ps at ss from its vth0 sigma over the tap's edge rate, so a target near 1 ps would need
a private fast stage per channel that drives the shared node with a wide device, at about 40 more
devices.
