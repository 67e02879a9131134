# bbpd trim cells: non-monotonic code

The first trim bank drove the channels of its MOS capacitors from minimum-size code inverters. The
inversion charge of the larger bits had to flow through those inverters within the edge, so the
channel node followed the output and the large bits added far less delay than their weight. Code 8
gave less delay than code 7 and code 16 less than code 15 at tt. Each code inverter is now scaled
with its bit (m = 1 to 16), and the step is monotonic, 3.2 to 3.8 ps over all 32 codes with the first
unit size. The unit was then shortened to 0.84/0.22 for a step of about 1.4 ps at tt.
