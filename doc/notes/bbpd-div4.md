# div4: divide-by-4 for the logic clock

An inverter on the clock input clocks the first TSPC toggle, and the second toggle is clocked by the
first one's output. The output buffer drives the logic's clock pin. In the top level the clock input
is the launch net, whose buffer switches with tap0's. Because the first stage works on the inverted
edge, clk_core rises half a reference period plus the divider delay after a tap0 rising edge, away
from the detector's update. The divider has no reset. Every state of the two toggles is a valid
phase, and a transient from the DC operating point divides from the first edges.

| figure (schematic, commit 3d5217b, bench/bbpd_power.sp, 250 MHz) | tt | ss | ff |
|---|---|---|---|
| supply power (mW) | 0.018 | 0.017 | 0.019 |
| clk_core period (ns) | 16.0 | 16.0 | 16.0 |
| clk_core rise after a tap0 rise (ns) | 2.31 | 2.41 | 2.25 |
| first clk_core rise from the operating point (ns) | 11.48 | 11.60 | 11.40 |

The first rise is read from the deck's `bbpd_power.txt` at half supply. The deck clocks the divider
from tap0's shaper.

The bench loads the output with 5 fF beside the block's own 4 fF wire estimate. The divider has
22 devices.
