# Detector hysteresis from the latch's Miller load

The first transistor loops at tt dithered four or five decisions up and as many down instead of the
1100 pattern of a bang-bang loop, which gave two sign changes in eight decisions and held the lock
flag low for most of the run. A race with the skew of tap6 ramped by 0.4 ps a cycle from -6 to
+6 ps and back showed the cause: q fell at -0.2 ps on the way up and rose again only at -3.0 ps on
the way down, so the detector had about 3 ps of hysteresis.

The flop's outputs sn and rn drove the NAND latch directly. A NAND input whose output must switch
sees its Miller capacitance, one that holds its state does not, so the side that had to flip the
latch was always the slower one and the previous decision was favoured. The races of the trim
search never showed it, because every race starts from the operating point.

Each flop output now drives a minimum inverter and a second inverter into the latch. The flop
nodes are precharged every cycle, so their load no longer depends on the stored state. The same
ramp then flipped at -2.0 ps going up and -2.4 ps going down, within one 0.4 ps step (schematic,
tt, 2026-12-20). The buffers add eight devices and two gate delays to the tap0-to-q delay, which was 0.54 ns
before against the 2.3 ns after which clk_core samples q.
