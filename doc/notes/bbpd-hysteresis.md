# Detector hysteresis from the latch's Miller load

The first transistor loops at tt dithered four or five decisions up and as many down instead of the
1100 pattern of a bang-bang loop, which gave two sign changes in eight decisions and held the lock
flag low for most of the run (`loop-bring-up.md`). A race with the skew of tap6 ramped a little each
cycle, up and then down, showed that q flipped at a different skew in each direction, so the
detector had hysteresis of a few ps.

The flop's outputs sn and rn drove the NAND latch directly. A NAND input whose output must switch
sees its Miller capacitance, one that holds its state does not, so the side that had to flip the
latch was always the slower one and the previous decision was favoured. The races of the trim
search never showed it, because every race starts from the operating point.

Each flop output now drives a minimum inverter and a second inverter into the latch. The flop
nodes are precharged every cycle, so their load no longer depends on the stored state. The same
ramp then flipped within one ramp step in both directions. The buffers add eight devices and two
gate delays to the tap0-to-q delay.

The ramp deck was not kept, so its figures are not given here, and the hysteresis has not been
measured on the present muxes. The flop and latch are unchanged, so none is expected.
