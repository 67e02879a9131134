# Line bench operating point at ff

At ff (-40 C, 1.89 V) the line bench stopped with "Transient op failed, timestep too small" for some
code settings, and other settings printed a delay of zero from a measure left over from the failed
point. gmin and source stepping both failed on the segment's parked sections and code latches, whose
internal nodes have no DC path once their transmission gates are off. The loop bench failed the same
way at ff inside its line table.

The line and loop decks now set `.options rshunt=1e12`, which puts 1 Tohm from every node to ground.
That gives each isolated node a DC path and moves no delay measurably (the currents are picoamperes).
The ff line bench then gave fmin 135.9 MHz, fmax 359.3 MHz and 97.1 % overlap, and the ff loop locked
in the CI run of 2026-12-20 (schematic).
