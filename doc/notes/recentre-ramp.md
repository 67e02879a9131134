# Re-centre error in a temperature ramp

A re-centre moves one segment by one coarse code and shifts its fine code the other way by the
step the logic holds in codes. CAL measures that step once, at the start-up boundary between the
lock coarse code and the code above it. A boundary crossed for the first time takes that step,
and the segment then tracks alone until it turns in single steps. When the coarse step at the
crossed boundary, at the temperature of the crossing, differs from the start-up step in fine codes
at that temperature, the re-centred tap is off by the difference until solo tracking has removed
it. This note gives that error from the per-code model at tt.

## Tables

The per-code lines come from `bench/model.py --corner tt --fref-mhz 250 --temp T --dir DIR` at
-40 and 125 C (commit 45cfcc9) and from the same command without `--temp` at 25 C (run c1 of
`model-cpu.md`, commit 8bce1d2), schematic, on the kit's tt header with its `.temp` line replaced.

| figure | -40 C | 25 C | 125 C |
|---|---|---|---|
| L(0), segment delay at code (0, 0) (ps) | 435.3 | 433.6 | 434.2 |
| fine range R(3) (ps) | 142.2 | 152.0 | 162.5 |
| coarse step, smallest and largest (ps) | 46.9, 57.0 | 43.3, 56.2 | 41.6, 59.5 |
| fine LSB at coarse 3 (ps) | 1.119 | 1.197 | 1.280 |
| lock code at 250 MHz | 3, 64 | 3, 57 | 3, 47 |

The segment's delay at fine 0 hardly moves with temperature, while its fine range grows by 14 %
from -40 to 125 C. The lock fine code therefore falls by 17 codes over the range and a lock at
250 MHz never leaves coarse 3. A re-centre in a ramp needs a lock that starts within about 17 codes
of the guard (fine 27). At 244 MHz the cold start locks at coarse 4, fine 33 at -40 C, and the
lock point reaches fine 26 near 90 C.

## Case and figure

The ramp case is tt, 244 MHz, segment offsets zero, a cold start at -40 C held for 5 us, then a
linear ramp to 125 C over 40 us (`model/ramp.py`, `model-loop.md`).

Run r1: `model/ramp.py --fits` of the three runs above `--temps -40 25 125 --fref-mhz 244
--start-us 5 --ramp-us 40 --hold-us 2` at commit 5a2a26c (schematic tables, 1678.9 CPU s, most of
it reading the deck's 32,830 XSPICE elements). The script of that commit printed taps 1 to 5 only;
the tap 6 figures below come from the same run's events read again with tap 6 included (commit
of this note). Lock rose at 2144.9 ns, never fell, and lol never rose.

| re-centre | temperature (C) | segment | coarse | fine | largest single-tap error (ps) | tap |
|---|---|---|---|---|---|---|
| 1 | 80.6 | 6 | 4 to 3 | 26 to 72 | +9.53 | 6 |
| 2 | 85.8 | 5 | 4 to 3 | 26 to 63 | +4.60 | 5 |
| 3 | 89.5 | 4 | 4 to 3 | 26 to 63 | +5.14 | 3 |
| 4 | 92.4 | 3 | 4 to 3 | 26 to 63 | +5.58 | 3 |
| 5 | 95.0 | 2 | 4 to 3 | 26 to 63 | +5.26 | 2 |
| 6 | 97.1 | 1 | 4 to 3 | 26 to 63 | +4.73 | 1 |

The largest single-tap error during a re-centre is 9.53 ps, with lock high, at the first crossing
of boundary 3 to 4: segment 6 moved by the start-up step of 46 codes and tap 6 (the line) was
9.5 ps long before the loop and solo tracking took it back. The five later re-centres used the
step that solo tracking had found (37 codes) and stayed within 5.6 ps. Before the ramp the largest
single-tap error while locked was 2.46 ps.

From the model's equations alone (the same per-code lines, interpolated linearly in temperature
between the tables, not a loop run), CAL at -40 C measures a step of 47 codes at boundary 4 to 5,
where the coarse step is 52.9 ps. At 90 C the step from coarse 3 to 4 is 46.2 ps and the LSB
1.258 ps, so the move from (4, 26) to (3, 73) lengthens the segment by 13.8 ps. The same
arithmetic over every start-up boundary, start temperature (-40, 25 and 125 C), re-centre
temperature and direction at tt gives at most 17.2 ps: CAL at -40 C at boundary 10 to 11 (48
codes), then a re-centre up from (11, 101) to (12, 53) at 125 C. At 226 MHz (lock at coarse 5)
the first crossing near 80 C moves the tap by 1.1 ps only, because the step there happens to match.
