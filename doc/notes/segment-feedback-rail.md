# Code latches on a shared feedback rail

The first clocked latch of this segment had no switch of its own in the feedback. Every feedback
inverter took its supply from one gated pair of rails, and the two rail devices were cut off while
the strobe was high. At tt, coarse 4, the c2 latch then stored only 0.53 V while the strobe was
high, and codes 1 to 15 gave almost the delay of code 0.

The rails were not floating. While the strobe was high, the feedback devices of the other latches
still connected each rail to their own storage nodes, and those nodes were driven by the code pins
through the open pass gates. A latch written to 1 was therefore pulled towards the 0 of another bit
through its own feedback nmos, the rail and the other latch, which is a ratioed write again.

Each latch now has its own feedback switch (an nmos between the feedback inverter and the storage
node, off while the strobe is high), so no path joins two latches. The line bench at tt then loaded
every coarse code (commit 540b1fe, `signoff sim signoff/kawa.toml line --corner tt`, schematic).
