# bbpd flop: reference input and stalled decisions

The flop first compared the data with a fixed mid-rail reference from a self-biased pair. With the
data low, only the reference side pulls its internal node down, and at that gate voltage it does so
slowly. A data edge well after the clock still won the race at tt, because the data side at full
gate drive overtook the reference side before the latch regenerated. That offset was far beyond the
trim. The reference input now takes the data's own complement (the node one inverter before the
data), so one side is fully on and the other off at every clock edge, and the trip moved within
reach of the fixed pair on path B and the trim.

With complementary inputs, a data edge during evaluation turns off the input device of the side that
had started to win. At ss its internal node then floated and the outputs stalled between the rails
for over a nanosecond, so the latch went undecided. Two 0.42 um nfets from the internal nodes to the
tail, gated by the clock, now keep both sides discharging while the clock is high. They are equal on
both sides, so they add no offset.

The runs that showed both faults were not kept, so their figures are not given here. The races of
`bench/pdrace.py` flag an undecided latch whenever the bisection bracket is still wider than 2 ps,
and none was flagged at the three corners or the two crossings (`bbpd-trip.md`,
`crossings.md`).
