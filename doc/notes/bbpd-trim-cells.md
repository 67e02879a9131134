# bbpd trim cells: non-monotonic code

The first trim bank drove the channels of its MOS capacitors from minimum-size code inverters. The
inversion charge of the larger bits had to flow through those inverters within the edge, so the
channel node followed the output and the large bits added far less delay than their weight, and the
code was not monotonic at the bit 3 and bit 4 carries. Each code inverter is now scaled with its bit
(m = 1 to 16), and the unit capacitor was shortened to 0.84/0.22 for a finer step.

The runs that showed the fault were not kept, so their figures are not given here. The present step
is measured by the race, as the mean over codes 0 to 16 (1.05 to 1.81 ps over the corners and
crossings, `bbpd-trip.md` and `crossings.md`). The race checks only codes 0 and 16 and the
codes next to the trip, so monotonicity over all 32 codes has not been rechecked on the present mux.
