# Reference spur measurement

The reference spur is computed from edge times in `measure/edges.py` (`spur_dbc`). The output is treated as an ideal 0/1 wave, high from every rising edge to the next falling edge. It is assumed to repeat over a whole number of reference periods. Each edge contributes one exact term to the Fourier coefficient at h x f_ref, so no sampling or window function is involved. The figure is the largest tone at h = 1, 2, 4 or 5 against the carrier at h = 3. Tones of ideal edges repeat every 6 f_ref, and the edge rate at the 200 fF load removes the copies above the second carrier harmonic. For this reason the search stops at h = 5.

For small errors, a timing error e on tap k leaks a tone of pi f_ref e times the carrier at every h that is no multiple of 3. Set and reset taps enter with opposite signs, and tap k enters with the phase pi h k / 3. The tests in `tests/test_spur.py` hold the measurement to this first-order sum within 0.1 dB for single tap errors, line-length errors and patterns that favour either the low or the high harmonics.

## Checks against the specification's relations

| relation | 6 ps at 750 MHz | measured | test |
|---|---|---|---|
| one tap error, about 6 dB below a cycle shift | -46.5 dBc | -46.5 dBc | passes within 0.5 dB |
| one output cycle shifted by D, 20 log10(2 pi f_out D / 3) | -40.5 dBc | -41.8 dBc | expected miss at 0.5 dB |
| tap error 6 dB below the cycle shift | 6 dB | 4.8 dB | expected miss at 1 dB |
| line-length error e, tap errors k e / 6 (e = 12 ps) | -40.5 dBc (first-order sum) | -40.5 dBc | passes within 0.1 dB |

The two misses have one cause. The cycle-shift relation treats the shift as phase modulation of the rising edges alone. The falling edge of the shifted cycle moves by D as well, half an output period later, and at h x f_ref it arrives with a phase of pi h / 3. The two edges add to 2 sin(pi h / 6) times the single-edge tone, which is sqrt(3) at h = 2 and 4 and not 2. The exact tone is 20 log10(sqrt(3) pi f_ref D), 1.25 dB below the relation, and `test_cycle_shift_exact` checks it within 0.05 dB. The relation is therefore conservative by 1.25 dB when a spacing error is turned into a spur budget.

Both cases stay in the test file as strict expected failures.
