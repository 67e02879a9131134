# Combiner and output driver

The combiner is a set-reset latch written by six identical pulse channels. A rising edge on t0, t2 or t4 sets it (out high, outb low) and a rising edge on t1, t3 or t5 resets it. Falling tap edges produce no pulse. The output driver reads both latch nodes and drives the 200 fF ADC sampling-switch load.

## Ports

| block | port | direction | function |
|---|---|---|---|
| combiner | t0 to t5 | in | taps at 0 to 300 degrees, about 2 fF each |
| combiner | out, outb | out | latch nodes, to outdrv in and inb |
| outdrv | in, inb | in | combiner out and outb |
| outdrv | out | out | 3x clock into 200 fF |
| both | vdd, vss | supply | |

## Combiner

Each channel contains a pulse generator and two node drivers (10 transistors). The NAND of the tap and the node d gives the active-low pulse `pn`, and an inverter gives `p`. When the tap rises, `pn` falls, `p` rises and discharges d, and the NAND closes the pulse. A small pfet restores d while the tap is low. The pulse is 101 ps wide at tt and 82 to 134 ps over the corners and crossings, on taps from real segments (`combiner-duty.md`), below the 222 ps of 60 degrees at 250 MHz.

A set channel pulls outb down through an nfet gated by `p` and pulls out up through a pfet gated by `pn`. A reset channel does the same to the other node. Both nodes are therefore driven directly on every event. The cross-coupled inverters at l 0.5 only hold the state between events (87 uA nfet and 19 uA pfet at tt against 640 uA and 430 uA drivers). The latch node edges follow the tap by 100 to 110 ps at tt.

Every node has an estimated wire capacitor: 3 fF on each latch node and 1 fF on each pulse net and d. The channels are identical, and the two latch nodes carry the same devices, wire and output driver load, so the block can be drawn as two mirrored halves.

Note that d floats low from the end of a pulse until its tap falls, which is at most one tap high time (2.75 ns at 200 MHz). Nothing in the channel switches against d in that time.

## Output driver

The output stage has its pfet and nfet gates driven separately. The pfet gate comes from inb through two inverters and the nfet gate from in through three. Both output edges are thus started by the falling latch node, which is the one pulled by an nfet. The side with the extra inverter has a lower fanout per stage, which keeps the two paths within a few picoseconds of each other (duty 49.1 to 50.1 % over the corners and crossings). The first inverters on in and inb are the same size, so the latch nodes see equal loads.

| stage | nfet, um | pfet, um |
|---|---|---|
| a1 (from in), b1 (from inb) | 1.26 | 2.52 |
| a2 | 1.68 | 3.36 |
| a3 (nfet gate) | 4.2 | 8.4 |
| b2 (pfet gate) | 6 | 12 |
| output | 17 | 50 |

## Device count and budgets

| block | transistors | power at tt, 750 MHz | budget |
|---|---|---|---|
| combiner | 64 (6 x 10 + 4 keepers) | 0.24 mW | 0.6 mW |
| outdrv | 12 | 1.08 mW | 1.5 mW |

The combiner is four transistors over the 60 of its first-cut budget, because each channel needs both pulse polarities. Junction areas use the single-finger estimate (0.29 um contacted diffusion) on every device, which overstates the drain capacitance of the large output devices that will be drawn with several fingers.

Measured figures and the runs that made them are in `combiner-duty.md`. The pulse generator's first form and why it was replaced are in `combiner-pulse.md`.
