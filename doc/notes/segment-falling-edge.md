# Slow falling edge through the select entries at ss

An early sizing of the select entries used minimum devices in the three-high stacks (input and two
code devices in series). Those stacks carry only the falling edge of the tap, so they were left
small. At ss the falling edge then took about 1.1 ns through a segment, while the line bench holds
the reference low for only 1.2 ns before the measured edge. Segment 2 received a low pulse of about
0.8 ns, did not finish its own falling edge, and the bench's delay measure failed.

The code devices in each stack are static, so they were widened (1.68 um in the low select, 5.04 um
in its last entry, 1.68 to 2.52 um in the high select) without loading x or y. The pin devices stay
small. With that change the ss runs completed, with D(0, 12) = 526 ps (scratch run of segment 2 in
the line bench deck, commit 540b1fe, schematic).
