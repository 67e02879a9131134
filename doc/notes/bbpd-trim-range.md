# Detector trim range against a 40 ps offset

PDCAL must null a detector offset of +40 ps and of -40 ps (review finding R1), and the logic bench
keeps both cases. With the present trim (unit 0.84/0.22, twin at code 16) the trip runs from
-14.6 ps at code 0 to +29.5 ps at code 31 at tt, so the -40 ps case settles about 26 ps long
against the 12 ps static-error row (`bench/logic.py`, listed miss).

## Attempt 1: a longer trim unit

A trial copy of `spice/bbpd.spice` lengthened the unit of the trim bank and of its twin to
0.84/0.30, keeping the twin at code 16. The copy was not kept in the product. Its races
(`bench/pdrace.py --corner C`, schematic) gave:

| corner | trip at code 0 (ps) | trip at code 16 (ps) | mean step (ps) | reach below code 16 (ps) | reach above code 16, estimated (ps) |
|---|---|---|---|---|---|
| tt | -25.20 | 6.05 | 1.95 | 31.3 | 26.0 |
| ss | -38.87 | 1.37 | 2.52 | 40.2 | 32.2 |
| ff | -20.51 | 4.88 | 1.59 | 25.4 | 21.1 |
| ss, 1.71 V, -40 C | -47.46 | -4.49 | 2.69 | 43.0 | 34.4 |
| ff, 1.71 V, 125 C | -20.12 | 13.09 | 2.08 | 33.2 | 27.6 |

Every step was monotonic over all 32 codes at tt (a sweep of every code with the race's tap
loads). The logic bench with the fitted constants of this copy still failed the -40 ps case: the
loop settled 14.4 ps long (code 0), while the +40 ps case passed (code 31, -4.4 ps).

The step follows the current of the driver of node ya, so it is 1.29 times the tt step at ss and
1.59 times the ff step. With 31 steps and at most 3 ps a step at ss, the range at ff can be at
most about 58 ps, short of the 80 ps that +/-40 ps needs. The options left are a sixth trim bit
(a change of the detector's port list and of the logic) or a trim whose step moves less between
corners, for example a kit resistor in series with the ya driver that dominates its resistance.
Neither was simulated.
