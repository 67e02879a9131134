# bbpd trip skew before and after trim

The trip skew is the delay of tap6 behind tap0 at which q changes, with A = tap0 and B = tap6 through
the loaded muxes. Both taps are driven from one 250 MHz reference edge (ideal source, 50 ohm, 100 ps
edges) through a segment-like output pair (nfet 0.84, pfet 1.68, L 0.15) into 10 fF each, and tap1 to
tap5 are held low through 50 ohm with the same load. Each race starts from the operating point, and
the trip is bisected to 0.2 ps over +/-100 ps. The trim code is then searched bit by bit with a race
at zero skew, and the code with the trip nearest zero is kept.

Command (schematic, 2026-12-20):

    python3 bench/pdrace.py --corner tt      # also ss, ff

| corner | trip at code 0 (ps) | trip at code 16 (ps) | pd_trim | trip after trim (ps) | trim step (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | -14.55 | 8.11 | 10 | -0.10 | 1.42 | 34 |
| ss | -24.90 | 4.59 | 13 | -0.88 | 1.84 | 43 |
| ff | -11.82 | 5.76 | 11 | 0.49 | 1.10 | 46 |

The two crossings were run once with `--header`, from the ss and ff headers with the temperature and
supply edited (same date, schematic):

| crossing | trip at code 0 (ps) | trip at code 16 (ps) | pd_trim | trip after trim (ps) |
|---|---|---|---|---|
| ss, 1.71 V, -40 C | -34.08 | -3.81 | 18 | -0.10 |
| ff, 1.71 V, 125 C | -12.60 | 11.62 | 8 | -0.29 |

Code 16 is the twin's fixed code, so its column is the offset that the loop would see without trim.
The trim step is the mean over codes 0 to 16. A positive trip means that tap6 may still arrive that
much after tap0 and be read as q = 1.

The race uses the nominal models only. The channel mismatch of the muxes (bbpd-design) is not in these
figures, and the trim reaches only about 14 ps below and 30 ps above the twin's code at tt.
