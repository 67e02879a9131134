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

The ramp deck of that fix was not kept. `bench/pdramp.py` now ramps the skew of tap6 against tap0
0.5 ps a reference cycle up and then down in one transient, on the present muxes and with the
race's tap loads. At tt, ss and ff the trip was the same in both directions to within the 0.5 ps
step (0.125 ps in a finer tt run), and the tap edges moved by about 0.1 ps or less with the
previous decision (`loop-dither.md`).
The runs of three in loop run r2 came from the core clock of that run, not from the detector.
