# div4: divide-by-4 for the logic clock

An inverter on tap0 clocks the first TSPC toggle, and the second toggle is clocked by the first one's
output. The output buffer drives the logic's clock pin. Because the first stage works on the inverted
tap0, clk_core rises half a reference period plus the divider delay after a tap0 rising edge, away
from the detector's update. The divider has no reset. Every state of the two toggles is a valid
phase, and a transient from the DC operating point divides from the first edges.

| figure (schematic, 2026-12-20, bench/bbpd_power.sp, 250 MHz) | tt | ss | ff |
|---|---|---|---|
| supply power (mW) | 0.018 | 0.017 | 0.020 |
| clk_core period (ns) | 16.0 | 16.0 | 16.0 |
| clk_core rise after a tap0 rise (ns) | 2.31 | 2.40 | 2.24 |
| first clk_core rise from the operating point (ns) | 11.46 | 11.57 | 11.38 |

The bench loads the output with 5 fF beside the block's own 4 fF wire estimate. The divider has
22 devices.
