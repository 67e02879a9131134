# Combiner pulse generator: half-switched latch

The first pulse generator was a NAND of the tap and its complement from one slow inverter (0.42 um nfet at l 0.35 to 0.5). The slow inverter output fell as a long ramp, so the NAND gave a shallow triangular pulse. At tt with l 0.5 and 1 um drivers the reset pulse left both latch nodes near 0.88 V, where the weak keepers held them for more than a nanosecond. At ss and -40 C the pull-up side stalled near 1 V and the output driver's pull-up stayed on through the next edge, which gave a 142 ps fall and 41 % duty. A longer delay device would have raised the tap load above 3 fF.

The fix makes the pulse self-timed. The node d, which ends the pulse, is discharged by the channel's own pulse `p` and restored by a small pfet while the tap is low. The pulse therefore always reaches full swing before it ends, and its width is set by the loop through the NAND, the inverter and the d pull-down (101 ps at tt, 82 to 134 ps over the corners and crossings, `combiner-duty.md`). The tap load fell to 2 fF because the tap no longer drives a long-channel gate.
