# Line testbench

## Design

The line testbench (`bench/line.py`) measures the segment delay against coarse and fine code on transistors, with every measured tap loaded by the same circuits as in `kawa_top`. The reference comes from a 50 ohm source with 100 ps edges into refbuf (tap0). For the delay table the segments under test form a chain from tap0, and one more segment follows the last measured tap. For the fine sweep every measured segment takes its input from tap0 and its tap ends in the load that `line.spice` puts on tap6 (xdn, xdp, xdgn, xdgp and cw_dum), the input channel of a seventh segment and the gates behind it. The bench reads those devices from `line.spice`, so the two stay equal.

| load on every tap | instance in the deck |
|---|---|
| next segment's input mux | a real `segment` in the table and rail runs, the tap6 load of `line.spice` in the fine sweep |
| one channel of each detector mux | a real `bbpd`, mux A on tap0 and mux B on tap6 (tied low) as in tracking |
| combiner input | a real `combiner` channel, its outputs into `outdrv` and 200 fF |
| routing | 5 fF, the `cw_tap*` of `kawa_top` |

The launch net is held low, without the second refbuf, its six star arms and div4 of the top level. With cal low, launch reaches a segment only through the off transmission gate of its input mux. Holding it low moved the first segment of a chain by 0.39 ps and the second by 0.03 ps (fine sweep deck at coarse 3, tt, schematic, four slots), and it saves about a tenth of the CPU time.

Codes reach the segments as the logic applies them. The code bits change 350 ps after a reference edge, inside a window in which ld is low. ld falls 200 ps before the bits change and rises 200 ps after them. The bench does not assume that a code has loaded. It reads the quiet intervals (input and output high) from the tap waveforms and intersects them with the ld-high stretches. A segment is taken to hold a code only after 0.9 ns of quiet interval under ld with that code on its bus, and a shorter overlap with another code marks its code as unknown until the next full load.

Every transient starts with one warm slot of 6.4 ns, so the latches leave whatever code the operating point gave them, and one regular slot whose edge is not measured, because the first edge after a slow slot reads about 0.6 ps short. Every delay is a rising input edge to the rising output edge at vdd/2, from the simulator's own time points with `method=trap` and the KLU solver. Every transient takes its options from `kit.DECK_OPTIONS` (trtol 1, abstol 1e-10). The table runs at the shared 20 ps step ceiling (`kit.STEP_CEILING`) and the fine sweep at 10 ps (`cpu-time.md`).

### Delay table

The table holds D(c, 0) and D(c, 127) for every coarse code c, with D(0, m) and D(15, 127 - m) for the range rows (guard m below). Two segments share one code bus and the second one is measured, so its input edge comes from a segment on the same code, as in the loop. All 34 codes are measured in one transient, one code a slot, from the shortest bound to the longest, and each slot is sized to a delay bound of its code and of the code after it:

    bound = 0.65 ns + 90 ps x coarse + 2 ps x fine

The bound lies above every setting of the limits file. At ss, (15, 115) reads 1.86 ns (fmin 89.7 MHz in the CI run of 7dced8d) against a bound of 2.23 ns. The reference is high for the bound and 1.0 ns, and for the excess of the bound over the next code's, so the second segment is quiet for more than 0.9 ns after its edge (`model-fine-curve.md`). It is low for half the 4 ns lock period, as the loop holds its input, because a segment reads longer the longer its input was low before the edge (`predecessor.md`). Where the longer of the two bounds and 0.6 ns exceed that (from (9, 0) and (6, 127) up), the slot stays low for them, so the quiet interval has ended before the next ld-low window and the falling edge has left both segments. The slots run from 3.65 ns at (0, 0) to 6.1 ns at (15, 127). A code that still does not load, or whose two segments differ by more than 15 ps (a sign of a partial load), is measured again in a second transient whose slots are high for 3.2 ns and low as above.

`fmin_mhz` and `fmax_mhz` are taken at the guarded codes, D(15, 127 - m) and D(0, m) with the guard m of `rtl/kawa_pkg.sv` (27 at 1495c6e), and on the filtered rail (below). The table's own values on the main rail are printed as `fmin_ideal_mhz` and `fmax_ideal_mhz`. `overlap_pct` is the smallest (D(c, 127) - D(c + 1, 0)) / (D(c + 1, 0) - D(c, 0)) of the table.

### Fine steps

The coarse code of lock at 250 MHz is the one whose guarded fine range holds T/6, nearest its middle. Where no code reaches T/6 the nearest one is swept and `lock_reached = 0` is printed. At that code four segments step through overlapping quarters of the fine range (0 to 32, 32 to 64, 64 to 95 and 95 to 127), one code a slot, so every step is measured inside one segment and all 127 steps come from one transient of 35 slots. `fine_step_min_lsb` is the smallest step divided by the mean step of that code, (sum of the 127 steps) / 127.

The four segments all take their input from tap0, and each tap ends in the tap6 load of `line.spice`, so every measured tap carries the loads of the table above. Before 0ea61fd each tap drove a real next segment on code (0, 0). Only the steps are used, so the next segment's own delay is not needed, and the load costs 4 MOSFETs instead of 227 (CPU of the bench, under Results). The steps must not be taken in a chain. There the input edge of a later segment moves by the steps of the segments before it, about 1 ps a slot, and its delay error at a 10 ps ceiling changes with the place of that edge on the time grid, by up to 1.2 ps at ff (`fine-bank.md`). An input edge that keeps its place after the reference breakpoint carries nearly the same error from one code to the next, so the error drops out of the step. With four segment inputs on tap0 its edge rises in about 110 ps (20 to 80 %) instead of 60 ps, and at ff the swept segments read about 15 ps longer than one segment on tap0. With real next segments their steps agreed with that one-segment bench (`bench/finebank.py`) to 0.007 ps at ff.

The slot length comes from the table. With L the longer of D(c, 0) and D(c, 127), raised by 5 % for the slower tap0 edge, the reference is high for L + 1.0 ns and low for half the lock period, or for L + 0.6 ns where that is longer, as in a table slot. At ff this gives 3.77 ns slots.

`delay_table.csv` in the run folder holds every measured code. The table codes are the measured delays. The 128 fine codes of the lock coarse code are D(c, 0) from the table plus the measured steps, because the sweep's absolute delays carry the slower tap0 edge. `fine_end_error_ps` prints the anchored D(c, 127) less the table's, as a check of the two transients against each other.

### Range codes on the filtered rail

In the product the six segments take their supply through the line's low-pass (`xrf` and `xcf` in `line.spice`), and the line's own current lowers that rail. The table and the fine sweep run their segments on the main rail, so the two range codes are measured once more on the filter, each in a transient of its own.

- Three segments in a chain hold the code, the next segment included, so each stands for two segments of the line. They take their supply through the filter's own devices, read from `line.spice` and scaled to three of six segments: the resistor twice in series and the capacitor at half its multiplier. The rail then has the line's DC drop, static current included, and its time constant, and no source stands between vdd and the segments. The other blocks stay on vdd, as in the product.
- The reference runs at the line's own period for that code, six times its table delay, so the segments draw the line's current at that frequency. The first cycle is stretched to the length of a table slot where that is longer (short codes at ff), so the code loads. A 6.4 ns warm slot is not used, because it draws less current than the line and lifts the rail before the cycles start.
- The rail falls from the operating point (the full supply less the static drop) for 48 ns of cycles, about three time constants of the filter at ss, and at least four cycles. Its settled level is extrapolated from three cycle means, as in the rail run of the loop bench (`loop-corners.md`). Where either of the last two cycles lies more than 1 mV from that level (about 0.7 ps of segment at 250 MHz), the run is repeated for 24 ns with the rail started (`.ic`) at the extrapolated level, and a second miss fails the bench. The delay is the mean of the measured segment over the last two cycles, and the figure is 1 / (6 x delay).

At a crossing of the limits file no range row is judged, so the rail runs are left out there. The bench takes a run to be a crossing when the `.temp` or `.param vdd` of its header differs from the corner of `kit.CORNERS` that `--corner` (or `SIGNOFF_CORNER`) names, because signoff keeps the corner's name at a crossing and changes only those two lines. `kit.CORNERS` must equal the corners of the limits file, which a test checks. A header without exactly one `.temp` line fails, and a corner name that `kit.CORNERS` does not know runs everything. A crossing prints `crossing = 1` and the table's `fmin_ideal_mhz` and `fmax_ideal_mhz`, and leaves out `fmin_mhz`, `fmax_mhz` and the rail figures.

| figure | meaning |
|---|---|
| `fmax_mhz`, `fmin_mhz` | range figures on the filtered rail |
| `fmax_ideal_mhz`, `fmin_ideal_mhz` | the same codes in the table, main rail |
| `rail_fmax_mv`, `rail_fmin_mv` | rail over the two measured cycles |
| `rail_drop_fmax_mv`, `rail_drop_fmin_mv` | vdd less that rail |
| `rail_hold_fmax_mv`, `rail_hold_fmin_mv` | largest distance of a measured cycle from the settled level |
| `rail_runs_fmax`, `rail_runs_fmin` | 1, or 2 where the run was repeated from the extrapolated level |

ld stays high outside its short windows, so every segment strobes its latches once a cycle, as in the rail run of the loop bench. In tracking the logic raises ld only in the core cycle after a code change, for two of its four reference periods, and with no change it stays low. The strobe's charge is a noticeable part of the line's current (Results), so the rail of the bench is the lowest that the line reaches at that code, which errs on the safe side for `fmax_mhz`.

The tap6 termination, which `line.spice` also puts on the filtered rail, is not in the deck. The bench's three segments put six current pulses a period on half the capacitance where the line puts twelve on all of it, so the rail's ripple is about twice the line's, around the same mean (estimated, not simulated).

`overlap_pct` still comes from the table on the main rail. Each of its 32 codes needs the rail of its own frequency, and a rail moves only with the filter's time constant (about 15 ns at ss), so the codes cannot share one transient as they do in the table. At the line's own period every code costs a run like the two above. In table slots, with a load for the current of the missing segments, that current would have to come from the slot's charge, which carries the latch writes of the next code (up to half of a slot's charge at ss, in a scratch table transient with an ammeter on every segment, ss header and cells of the run of 8b1d7f1 under Results, schematic), and the ammeters that measure it slow the table down (below).

A first version started each rail run at a level estimated from the table transient, with a 0 V ammeter in series with each segment of the table and a probe copy of the filter's resistor. At ss and -40 C the table transient then ran 18 minutes without finishing against 194 CPU seconds without the ammeters, and it was stopped. A 23 ns piece of the same deck (four codes, schematic, ss header and cells of the cold setting of `signoff sim signoff/kawa.toml line --corner ss` on 8f643c6) took 2174 time points and 97 s with the ammeters against 1416 points and 26 s without them, and a 1 mA bias through each ammeter did not help (2169 points). The probe alone cost nothing. The ammeters were taken out again (3a5b482), and the rail runs start from the operating point.

## Run time

The bench prints the CPU time, simulated time and time points of each transient (`codes_*`, `fine_*`, and `long_*` when the second table transient runs). The time step stays near its ceiling, and a time point costs about 4 Newton iterations, so the CPU time follows the simulated time, the ceiling and the number of transistors.

| transient, schematic | corner | ceiling (ps) | simulated (ns) | slots | segments in the deck | time points | CPU (s) |
|---|---|---|---|---|---|---|---|
| table, c07dd30 | ff | 20 | 163.4 | 36 | 3 | 10011 | 295.3 |
| fine sweep, three in a chain, d9520cd | ff | 10 | 169.8 | 46 | 4 | 18656 | 574.3 |
| fine sweep, four on tap0, c07dd30 | ff | 10 | 115.3 | 35 | 8 | 12610 | 661.8 |
| table, c07dd30 | tt | 20 | 163.4 | 36 | 3 | 9695 | 288.7 |
| fine sweep, three in a chain, d9520cd | tt | 10 | 169.8 | 46 | 4 | 18388 | 529.2 |
| fine sweep, four on tap0, c07dd30 | tt | 10 | 115.3 | 35 | 8 | 12610 | 618.5 |

The d9520cd rows are the CI rehearsal of that commit, and the c07dd30 rows come from the runs under Results. The fine sweep on tap0 costs about as much as the chain once the load of the machine is allowed for (Results), although it simulates a third less time, because every measured segment needs a next segment of its own. Its deck holds eight segments instead of four, and a time point costs 52 ms instead of 31 ms. Counted by segments and slots, three or six segments on tap0 would cost about the same (not run), since a measured segment always brings its next segment with it. Since 0ea61fd each tap ends in the tap6 load instead, the deck holds four segments, and the sweep costs less than half (CPU of the bench, under Results). More segments with fewer slots would still not pay, because the sweep needs about 128 segment slots either way and a fifth to seventh measured tap needs a second detector and combiner for its loads (estimated, not run). A 14 ps ceiling would save 19 % of the sweep but moves single steps by up to 0.08 ps (`fine-bank.md`).

The older rows below are tt runs. Those of e80faaf come from `signoff sim signoff/kawa.toml line --corner tt` on that commit, stopped after its first transient, and from its second deck run alone afterwards, and those of fd03523 from the tt run under Results of fd03523. Their CPU times are wall clock of one ngspice thread. At that commit 9 codes did not load at 4 ns, (11, 0) and every code from (12, 0) on, and were measured again. The CI run of 7dced8d took 1297 CPU seconds at tt.

| transient, tt, schematic | simulated (ns) | slots | time points | MOSFETs | CPU (s) |
|---|---|---|---|---|---|
| table at 4 ns, e80faaf | 157.8 | 38 | 9262 | 871 | 437 |
| long codes at 6.4 ns, e80faaf | 84.2 | 13 | 4688 | 871 | about 205 |
| table, fd03523 | 163.4 | 36 | 9695 | 823 | 319 |
| fine sweep at 3.6 ns and 20 ps, fd03523 | 169.8 | 46 | 10417 | 1025 | 421 |

The changes were timed on four slots of the fine sweep deck at coarse 3 (tt, schematic, 17 ns). Analysis took 62.9 s with the sparse solver, 47.8 s with KLU and 41.3 s with KLU, launch held low and only the taps saved. Delays moved by at most 0.01 ps with KLU. Device bypass (`.options bypass=1`) took 39.9 s but moved delays by up to 0.1 ps, so it is not used. Loading the models costs about 11 s a transient.

The two rail runs of the range codes (`rail_fmax0`, `rail_fmin0` and, where a run is repeated, `rail_fmax1`, `rail_fmin1`) add about 53 and 68 ns of simulation and 115 to 135 CPU seconds at ss (Results).

The bench took 907 CPU seconds at tt and 957 at ff, against 776 and 845 in the CI rehearsal of d9520cd, and does not reach 300 s. Every table code needs a slot of about twice its delay and 1 ns at the least (a full load in the high time, the falling edge and the ld window in the low time), about 120 ns for the table at ss, and the table transient alone costs about 300 s. Reaching 300 s a setting needs fewer measured codes, which changes the meaning of a row, or a cheaper time point.

## Results

### CPU of the bench

All figures in this section are schematic. The before columns are `signoff sim -j 1 signoff/kawa.toml line --corner tt` on 1495c6e (its tt setting, the tt at -40 C that the command starts next was stopped) and `signoff sim -j 1 --at temp=-40 signoff/kawa.toml line --corner ss` on 1495c6e (its first setting, ss at -40 C and 1.71 V, the equal second setting was stopped). The after columns are `bench/line.py --header HEADER --netlist CELLS --dir DIR --corner C` on 0ea61fd with the same headers and cells. Two benches shared the machine with other work in every run, so the CPU time of an unchanged transient varies by about 10 % (the table transient took 178.8 s before and 160.9 s after at tt, with the same 15,947 time points).

| figure | tt, 1495c6e | tt, 0ea61fd | ss -40 C, 1495c6e | ss -40 C, 0ea61fd |
|---|---|---|---|---|
| `fmin_mhz` | 123.4982 | 123.4982 | 93.1106 | not printed |
| `fmax_mhz` | 345.7544 | 345.7544 | 259.1098 | not printed |
| `overlap_pct` | 166.3907 | 166.3907 | 75.0363 | 75.0363 |
| `fmin_ideal_mhz`, `fmax_ideal_mhz` | 125.0714, 353.1406 | 125.0714, 353.1406 | 94.4745, 266.5979 | 94.4745, 266.5979 |
| `rail_drop_fmin_mv`, `rail_drop_fmax_mv` | 11.8416, 19.0119 | 11.8416, 19.0119 | 8.8357, 17.2046 | not printed |
| `rail_hold_fmin_mv`, `rail_hold_fmax_mv` | 0.1295, 0.2328 | 0.1295, 0.2328 | 0.2157, 0.4504 | not printed |
| `lsb_ps` | 1.1693 | 1.1693 | 1.2296 | 1.2296 |
| `step_ps`, `step_min_ps` | 55.2391, 45.7837 | 55.2391, 45.7837 | 86.5194, 62.4911 | 86.5194, 62.4911 |
| `lock_coarse`, `lock_reached`, `monotonic` | 3, 1, 1 | 3, 1, 1 | 0, 1, 1 | 0, 1, 1 |
| `fine_step_min_lsb` (step) | 0.8479 (123) | 0.8573 (123) | 0.9274 (121) | 0.9347 (123) |
| `fine_lsb_mean_ps` | 1.1537 | 1.1570 | 1.2077 | 1.2077 |
| `fine_end_error_ps` | -0.950 | -0.527 | 0.073 | 0.072 |
| `codes_cpu_s` | 178.8 | 160.9 | 160.7 | 169.7 |
| `rail_fmax0_cpu_s`, `rail_fmin0_cpu_s` | 82.7, 90.4 | 67.3, 58.7 | 81.9, 72.2 | not run |
| `fine_cpu_s` | 431.8 | 196.4 | 439.7 | 173.2 |
| `fine_timepoints` | 13,155 | 13,142 | 13,059 | 13,065 |
| `bench_cpu_s` | 783.8 | 483.4 | 754.4 | 342.9 |

The ss setting was run the same way on both commits, with the bench file of 1495c6e beside links to `tools` and `spice` for the before run, and a header made from the ss -40 C header with `.temp 125` (signoff's ss header differs from it only there). Every table and rail figure is equal in both runs (`fmin_mhz` 91.8232, `fmax_mhz` 269.3037, `overlap_pct` 149.5441, `lsb_ps` 1.4852, `lock_coarse` 0). The fine sweep gives `fine_step_min_lsb` 0.7516 against 0.7464 (step 11 in both), `fine_lsb_mean_ps` 1.4546 against 1.4501 and `fine_end_error_ps` -3.888 against -4.461.

| ss, CPU (s) | 1495c6e | 0ea61fd |
|---|---|---|
| `codes_cpu_s` | 162.9 | 151.1 |
| `rail_fmax0_cpu_s`, `rail_fmin0_cpu_s` | 66.0, 48.1 | 90.0, 60.5 |
| `fine_cpu_s` | 430.6 | 178.8 |
| `bench_cpu_s` | 707.5 | 480.5 |

The rail runs have the same time points in both (4,899 and 4,176), so their CPU time moved with the load of the machine.

Every table code is the same to the printed 0.001 ps in both commits at all three settings (`delay_table.csv`), and so is every rail figure at tt. The fine sweep keeps its time points and loses more than half of its CPU time, because a time point of the deck with four segments costs 13 to 15 ms against 33 to 34 ms. At ss -40 C the crossing leaves out both rail runs.

The 127 steps of each sweep were compared with those of 1495c6e, both read from the runs' `waves.txt` with the bench's own `fine_delays` and `fine_steps` (scratch script, same schedule):

| setting | largest step difference (LSB) | at step | rms difference (LSB) | mean step change (LSB) | `fine_step_min_lsb` change |
|---|---|---|---|---|---|
| tt | 0.0587 | 119 | 0.0132 | +0.0029 | +0.0094 |
| ss -40 C | 0.0213 | 126 | 0.0071 | 0.0000 | +0.0074 |
| ss | 0.0388 | 120 | 0.0094 | +0.0031 | +0.0052 |

At tt the largest differences lie at steps 92, 101, 110 and 119 (0.040, 0.049, 0.054 and 0.059 LSB, all negative), every ninth code. That is the pattern of the ceiling divided by the step under Resolution of the fine steps, so these are differences of the integration error, which moves once the next segments no longer set the time steps, and not of the load. Step 119 misses the 0.05 LSB aimed at by 0.009 LSB, against the error of about 0.1 LSB that the 10 ps ceiling leaves in single steps at tt. The mean step grows by 0.3 % at tt and ss, so the tap6 load differs slightly from a real segment's input there, and does not move at ss -40 C.

### Table slots at the code's own delay

Slots sized to a bound scaled to the corner were tried and not kept. With every `delay_bound` multiplied by 0.8 at tt, which still lies 18 % above the longest ratio of delay to bound at tt (0.605 to 0.676), the table transient simulates 143.4 ns against 163.4 ns and took 154.4 CPU s and 14,810 time points against 178.8 s and 15,947 (scratch run of `line.simulate` on `line.table_schedule` with the scaled bound, header and cells of the tt setting above, bench code of 0ea61fd, schematic). Every code loaded, but the codes moved by -1.27 to +1.09 ps against 1495c6e, (15, 0) by -1.27 ps, (13, 0) by +1.09 ps and (1, 127) by -1.06 ps, against the 0.1 ps allowed. At the 20 ps ceiling a delay carries an error that depends on the time steps around its edge (Resolution of the fine steps), and a slot of another length changes them. A table within 0.1 ps of the present one therefore keeps its slot lengths, and the saving would have been about 14 % of the table transient.

### Range codes on the filtered rail

All figures are schematic. The columns before are `signoff sim -j 1 signoff/kawa.toml line --corner ss` on 8b1d7f1, which has the table and fine sweep of this bench and the range figures on the main rail, and the columns after are `signoff sim -j 2 signoff/kawa.toml line --corner ss` on 3a5b482. The ss command runs three settings, ss, ss at -40 C and ss at 125 C and 1.71 V, which is ss again. Both runs shared the machine with other work, the after run more so (the unchanged table transient took 199.7 s against 170.7 s at ss).

| figure | ss, before | ss, after | ss -40 C, before | ss -40 C, after |
|---|---|---|---|---|
| `fmin_mhz` | 89.6656 | 88.6131 | 91.7986 | 90.5456 |
| `fmax_mhz` | 289.4148 | 284.0243 | 278.0332 | 272.2267 |
| `overlap_pct` | 129.1038 | 129.1038 | 65.7900 | 65.7900 |
| `fmin_ideal_mhz`, `fmax_ideal_mhz` | | 89.6656, 289.4148 | | 91.7986, 278.0332 |
| `rail_drop_fmin_mv`, `rail_drop_fmax_mv` | | 10.2518, 16.1908 | | 8.4829, 13.0851 |
| `rail_fmin_mv`, `rail_fmax_mv` | | 1699.7482, 1693.8092 | | 1701.5171, 1696.9149 |
| `rail_hold_fmin_mv`, `rail_hold_fmax_mv` | | 0.3976, 0.6207 | | 0.2288, 0.2853 |
| `rail_runs_fmin`, `rail_runs_fmax` | | 1, 1 | | 1, 1 |
| `lsb_ps` | 1.5487 | 1.5487 | 1.2932 | 1.2932 |
| `step_ps`, `step_min_ps` | 83.588, 67.918 | 83.588, 67.918 | 95.901, 61.554 | 95.901, 61.554 |
| `fine_step_min_lsb` (step) | 0.708 (3) | 0.708 (3) | 0.8939 (121) | 0.8939 (121) |
| `fine_lsb_mean_ps` | 1.493 | 1.493 | 1.2584 | 1.2584 |
| `fine_end_error_ps` | -5.8 | -5.8 | 0.027 | 0.027 |
| `lock_coarse`, `lock_reached`, `monotonic` | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 |
| table transient, CPU (s) | 170.7 | 199.7 | 193.7 | 206.2 |
| rail runs fmax and fmin, simulated (ns) | | 52.8, 67.9 | | 55.0, 66.4 |
| rail runs fmax and fmin, CPU (s) | | 63.7, 70.5 | | 75.7, 61.7 |
| fine sweep, CPU (s) | 488.0 | 526.1 | 446.2 | 531.3 |
| `bench_cpu_s` | 658.7 | 860.0 | 639.9 | 874.8 |

3a5b482 printed the CPU time, simulated time and time points of both rail runs under the one name `run0`, fmax first; f387649 names them `rail_fmax0` and `rail_fmin0`. The setting at 125 C and 1.71 V repeated ss exactly before the change (every figure equal, bench 636.7 CPU seconds). The rail moves the segment at D(0, 12) by 10.9 ps at ss (575.9 to 586.8 ps, 0.117 % a mV of drop) and by 12.8 ps at ss -40 C (0.163 % a mV), and D(15, 115) by 22.1 and 25.1 ps (0.116 and 0.163 % a mV). These shifts include the change from table slots to cycles at the line's own period, which was not separated. `fmax_mhz` at ss -40 C falls from 278.0 to 272.2 MHz, 22 MHz above the specification's 250 MHz. The drop at fmax (16.2 mV at ss) agrees with the 16.28 to 16.73 mV of the loop bench's rail runs at (1, 15) and 250 MHz (`loop-corners.md`). The drop is smaller at -40 C (13.1 mV), where the line draws less current.

The two rail runs cost 134 CPU seconds at ss and 137 at ss -40 C in these runs, 20 and 21 % of the bench before the change. Scaled by the table transient's slow-down on the busier machine, that is about 17 % at ss, above the 15 % that was allowed. Most of it is settling, because the runs start from the operating point: a first version that started the rail at a level estimated from the table (8f643c6, Design) took 37.8 and 51.5 CPU seconds at ss (28.6 and 56.8 ns), and 27.8 and 34.8 s on a quieter machine (scratch runs of the same decks), and gave 283.90 and 88.60 MHz. Its ss -40 C setting was stopped (below).

At tt the bench of f387649 was run as `bench/line.py --header HEADER --netlist CELLS --dir DIR --corner tt` with the header and cells that `signoff sim signoff/kawa.toml line --corner tt` writes for its tt setting (schematic). Its table is the table of the CI run of 07cd664 (`fmin_ideal_mhz` 120.35, `fmax_ideal_mhz` 372.08, `overlap_pct` 167.97 against 120.4, 372.1 and 168.0 there). On the rail `fmin_mhz` is 118.85 and `fmax_mhz` 365.16, with drops of 11.23 and 17.16 mV (rail 1788.77 and 1782.84 mV, held within 0.24 and 0.27 mV, one run each). Every other figure equals the c07dd30 column below. The rail runs took 73.0 and 77.9 CPU seconds (52.3 and 59.2 ns) of a bench of 905.7 s, 20 % of the rest of that bench.

With ld held low after the loading cycle, so that no segment strobes its latches in the measured cycles, the fmax deck settled at a drop of 14.48 mV against 16.70 mV (scratch run of the fmax rail deck of 8f643c6 at ss, started at 16.08 mV of drop, schematic), and D(0, 12) read 584.4 ps with the rail still 0.8 mV above its level, against 587.1 ps. The strobe is therefore about a seventh of the line's current at that code. The loop strobes in at most two of four reference periods, so its rail lies between the two. The delay moved by about 2.2 ps once the unsettled rail is allowed for, against 1.5 ps that the rail alone explains at 0.675 ps/mV, so the strobe pattern also moves the delay a little by itself. That was not traced.

### Results of c07dd30

All figures below are schematic. The c07dd30 columns are `signoff sim signoff/kawa.toml line --corner ff` and `signoff sim -j 1 signoff/kawa.toml line --corner tt` on commit c07dd30, the plain ff and tt settings only. The crossings that the same commands start (ff and tt at -40 C, and at 125 C and 1.71 V) were stopped, and ss was not run. The d9520cd columns are the CI rehearsal of that commit, whose fine sweep stepped three segments in a chain. The table transient is the same in both commits.

| figure | tt, c07dd30 | tt, d9520cd | ff, c07dd30 | ff, d9520cd |
|---|---|---|---|---|
| `fmin_mhz` | 120.35 | 120.35 | 156.42 | 156.42 |
| `fmax_mhz` | 372.08 | 372.08 | 477.86 | 477.86 |
| `overlap_pct` | 167.97 | 167.97 | 154.32 | 154.32 |
| `lsb_ps` | 1.224 | 1.224 | 1.007 | 1.007 |
| `step_ps` | 57.16 | 57.16 | 48.37 | 48.37 |
| `step_min_ps` | 49.03 | 49.03 | 36.10 | 36.10 |
| `monotonic` | 1 | 1 | 1 | 1 |
| `lock_coarse` | 3 | 3 | 7 | 7 |
| `lock_reached` | 1 | 1 | 1 | 1 |
| `fine_step_min_lsb` | 0.807 (step 115) | 0.706 (step 89) | 0.819 (step 107) | -0.270 (step 106) |
| `fine_lsb_mean_ps` | 1.199 | 1.206 | 0.978 | 0.971 |
| `fine_end_error_ps` | -0.412 | 0.472 | -0.592 | -1.442 |
| `codes_cpu_s` | 288.7 | 246.3 | 295.3 | 270.7 |
| `fine_cpu_s` | 618.5 | 529.2 | 661.8 | 574.3 |
| `bench_cpu_s` | 907.2 | 775.5 | 957.2 | 845.0 |

The table transient is the same in both commits and took 17 % more CPU time at tt and 9 % more at ff in the c07dd30 runs, which ran on a busier machine than the CI rehearsal. Scaled by the same factors, the fine sweep on tap0 costs about as much as the chain (528 against 529 s at tt, 607 against 574 s at ff).

At ff all 127 steps of c07dd30 agree with the whole-range run of `bench/finebank.py --corner ff --coarse 7` (10 ps) to 0.011 ps rms. The largest difference is 0.09 ps at the carry 63 to 64, a step of 2.77 ps. Both benches put the smallest step at 107 to 108 (0.819 and 0.820 LSB), a carry into bit 2. The fine sweep of the ff run was repeated at a 5 ps ceiling on the same deck, schedule and table (scratch run of `line.simulate` on `line.fine_schedule` with the header and cells of that run, schematic, 1043 CPU seconds for 24093 time points):

| figure, ff | 10 ps, c07dd30 | 5 ps |
|---|---|---|
| `fine_step_min_lsb` | 0.8192 (step 107) | 0.8357 (step 107) |
| `fine_lsb_mean_ps` | 0.9778 | 0.9786 |
| single steps, rms difference (ps) | | 0.024 |
| largest single difference | | 0.080 ps (0.085 LSB) at 63 to 64 |

`fine_step_min_lsb` moves by 0.017 LSB. The largest single move lies on the largest step of the range (2.77 ps), far from the smallest.

At tt a 5 ps piece of the same deck was run with the table and header of the tt run (six steps in each segment, from fine 17, 49, 81 and 112, scratch, schematic, 273 CPU seconds). Its steps lie within 0.069 ps (0.058 LSB) of the 10 ps sweep, and the smallest of the tt run, step 115 to 116, reads 1.009 ps against 0.968 ps, which would raise `fine_step_min_lsb` from 0.807 to 0.841. The steps of the tt run also differ from the upper-half run of `bench/finebank.py` (`fine-bank.md`, 10 ps) by 0.048 ps rms and 0.12 ps at most, with most steps 0.03 ps smaller and a few near every eighth code up to 0.12 ps larger. That pattern repeats at the ceiling divided by the step, so a 10 ps ceiling still leaves an error of about 0.1 LSB in single steps at tt. The smallest steps of both corners are carries into bit 2, as in `fine-bank.md`.

The ff crossing at 125 C and 1.71 V was run as `bench/line.py --header HEADER --netlist CELLS --dir DIR --corner ff` on c07dd30 with the header and cells that `signoff sim signoff/kawa.toml line --corner ff` wrote for that setting (schematic). It gave `fine_step_min_lsb` 0.683 at step 3 to 4 (0.66 in the CI rehearsal of d9520cd), a carry into bit 2, with `lock_coarse` 4, `fine_lsb_mean_ps` 1.132, `fine_end_error_ps` -7.03, `fmin_mhz` 129.09, `fmax_mhz` 395.67, `overlap_pct` 169.19, `lsb_ps` 1.207, `step_ps` 56.19, `step_min_ps` 32.36, `monotonic` 1, `lock_reached` 1, and `bench_cpu_s` 853.0 (table 211.3 s, fine sweep 641.6 s). `bench/finebank.py` has not been run on codes 0 to 87 at this setting. The end error of -7 ps means the table's fine range at coarse 4 reads 7 ps wider than the sum of the 10 ps steps, which fits the table's error at 20 ps below.

The table transient was also repeated at a 10 ps ceiling with the header and cells of the ff run (scratch run of `line.sweep` on the same codes, schematic, 17617 time points, 346.7 CPU seconds against 295.3). At 20 ps every table code reads 0.2 to 20.2 ps longer than at 10 ps, and the error grows with the coarse code (1.9 % at coarse 15). The range figures therefore move by more than the fine figures:

| figure, ff | table at 20 ps, c07dd30 | table at 10 ps |
|---|---|---|
| `fmin_mhz` | 156.42 | 158.88 |
| `fmax_mhz` | 477.86 | 478.94 |
| `overlap_pct` | 154.32 (coarse 14) | 192.48 (coarse 6 and 10) |
| `lsb_ps` | 1.007 | 0.995 |
| `step_ps` | 48.37 | 42.78 |
| `step_min_ps` | 36.10 | 37.89 |
| `lock_coarse` | 7 | 7 |

`fmin_mhz` moves because D(15, 115) reads 1065.5 ps at 20 ps and 1049.0 ps at 10 ps. `overlap_pct` moves because a coarse step is the difference of two table codes, each with its own error, and the step from 14 to 15 reads 48.4 ps at 20 ps against 41.9 ps at 10 ps. Every figure keeps its verdict against the limits file. The table stays at 20 ps because `line.sweep` also feeds the model and loop benches. A 10 ps table would cost about 50 CPU seconds more a setting at ff, and it has not been compared with a 5 ps table.

### Results of fd03523

All figures below are schematic, from one run each of the bench of commit fd03523. The tt run was made on the working tree just before that commit, which differs from it only in a deck comment and in the error raised when a run prints no time point count. It is `bench/line.py --header HEADER --netlist CELLS --dir DIR` with the header and cells that `signoff sim signoff/kawa.toml line --corner tt` writes on e80faaf. The ff run is `signoff sim signoff/kawa.toml line --corner ff` (its ff setting only). The CI column is the CI run of 7dced8d. ss and the two crossings have not been run on this bench.

| figure | tt | tt, CI | ff | ff, CI |
|---|---|---|---|---|
| `fmin_mhz` | 120.35 | 120.4 | 156.42 | 156.7 |
| `fmax_mhz` | 372.08 | 371.5 | 477.86 | 477.2 |
| `overlap_pct` | 167.97 | 161.5 | 154.32 | 153.5 |
| `fine_step_min_lsb` | 0.058 (step 19) | -0.06 (step 107) | -2.84 (step 102) | -2.99 (step 123) |
| `lsb_ps` | 1.224 | | 1.007 | |
| `lock_coarse` | 3 | | 7 | |
| `fine_lsb_mean_ps` | 1.206 | | 0.965 | |
| `fine_end_error_ps` | 0.443 | | -2.155 | |
| `bench_cpu_s` | 739.8 | 1297 | 732.6 | 1200 |

The range figures move because every table code is now measured in a slot of its own length. Before, short codes had 4 ns slots and the 9 long codes 6.4 ns slots of a second transient. Against the first transient of e80faaf at tt, the 25 codes measured in both differ by -1.2 to +2.0 ps, the short codes reading shorter and the long ones longer. fmax moves by 0.6 MHz at tt and ff (D(0, 12) by -0.7 ps at tt). Its slot of 1.67 ns high and 1.27 ns low now lies nearer the 1.34 ns half period that the loop has at that frequency.

`overlap_pct` moves from 161.5 to 168.0 % at tt. At e80faaf the smallest overlap lay at coarse 10, between (10, 127), read in a 4 ns slot in which the falling edge reached the segment 0.88 ns after its output rose, and (11, 0), read in the 6.4 ns transient. In a slot of its own length (10, 127) reads 2.0 ps longer, the overlap at coarse 10 becomes 169.5 %, and the smallest is now at coarse 6 (168.0 %, 168.8 % at e80faaf). The e80faaf table was completed by running its second transient alone from the stopped run (tt, schematic), which gives fmin 120.36 MHz, fmax 371.51 MHz and overlap 161.5 %, the CI figures. At ff the range figures move by 0.3 to 0.8 (MHz or %), which was not broken down by code. `fine_step_min_lsb` moves as described below.

## Resolution of the fine steps

At the 20 ps step ceiling the fine steps of this bench are wrong by up to about 1 ps (1 LSB), because single delays carry an error of that size that depends on the time step sequence around the edge. The same fine codes of the first segment at coarse 3, tt, read as follows (ps, schematic):

| step | fine sweep of fd03523 | codes 17 to 23 alone | the same, 6.4 ns slots | codes 17 to 23 alone, 5 ps ceiling |
|---|---|---|---|---|
| 17 to 18 | 1.22 | 2.19 | 1.69 | 1.20 |
| 18 to 19 | 1.27 | 0.42 | 0.80 | 1.24 |
| 19 to 20 | 0.07 | 1.93 | 1.08 | 1.02 |
| 20 to 21 | 1.29 | 1.30 | 1.31 | 1.21 |
| 21 to 22 | 2.23 | 1.33 | 1.22 | 1.19 |
| 22 to 23 | 1.21 | 1.09 | 2.15 | 1.23 |

The columns after the first come from scratch transients of the bench's deck, with the first segment on fine 17 to 23 and the second and third on 48 to 54 and 104 to 110, in 3.6 ns slots unless marked. With the 5 ps ceiling the other two segments step by 1.05 to 1.20 ps and 0.99 to 1.16 ps, step 107 to 108 included (-0.06 LSB in the CI run of 7dced8d, 2.92 ps in the sweep of fd03523, 0.99 ps at 5 ps), and every delay of the three segments reads 3.1 to 6.1 ps shorter than at 20 ps (614.70 against 619.29 ps at fine 17). Cubic interpolation of the crossings moves single steps by up to 0.4 ps against linear interpolation and keeps the pattern, and a code held for two slots in an unchanged context repeats to 0.001 ps at 20 ps, so the error lies in the integration and not in the reading of the crossings.

`fine_step_min_lsb` at the 20 ps ceiling therefore says only whether a step of about 1 LSB or more is missing, and the place of the smallest step is not a property of the bank. If the table codes carry the same error of 0.4 to 0.9 % of the delay, fmin and fmax read low by as much, which has not been measured. The 5 ps transient took 7509 time points for 35 ns, about 2.7 times the CPU time at 20 ps. `trtol=1` at the 20 ps ceiling (3760 time points, about 1.7 times) gave steps of 1.05 to 1.27 ps in the first segment but still 0.55 to 2.12 ps in the other two. The fine sweep then ran at a 10 ps ceiling, and the table stayed at 20 ps. With every segment on tap0 and the shared options at trtol 1, the sweep at 20 ps still scatters by about 0.5 ps at -40 C, so it stays at 10 ps (`cpu-time.md`). The runs of `signoff sim signoff/kawa.toml line --corner C` (schematic) on commits 24a3a03 (tt, ff) and c7dd14a (ss) gave `fine_step_min_lsb` of 0.71 at tt, 0.71 at ss, 0.83 at ss -40 C and 0.66 at ff 125 C 1.71 V, and -0.27 at ff (step 106 to 107). Those runs still stepped three segments in a chain, whose later segments carry an error that changes with the place of their input edge on the time grid (`fine-bank.md`). The fine sweep now takes every segment's input from tap0.

## Agreement with the loop's line

The loop's line was compared with the bench by holding every code of `kawa_top` on ideal sources for ten periods at 250 MHz (scratch decks of `kawa_top` on the segment of 2026-12-20 before the select redesign, schematic, 20 ps step ceiling). The loads then were those of the loop except tap6, which carried a smaller mux copy and a 1.0/0.5 inverter.

| corner | code | previous line bench (ps) | kawa_top segments 1 to 6 (ps) | mean (ps) |
|---|---|---|---|---|
| tt | (1, 60) | 725.9 | 726.0, 727.2, 726.9, 727.3, 727.4, 722.5 | 726.2 |
| ff | (4, 41) | 668.5 | 663.7, 669.3, 668.7, 670.9, 670.6, 665.5 | 668.1 |

Segments 2 to 5 agree with the previous bench within 1.5 ps at tt (1.3 LSB) and 2.4 ps at ff (2.6 LSB of 0.92 ps). Segment 6 was 4 to 5 ps fast because of its light termination, which the segment's own tap6 load and the combiner channel now added to `kawa_top` replace. A segment without a next segment on its output is 9 ps fast at tt (segment 3 of a scratch three-segment deck, 718.5 ps against 727.5 ps), which is why the bench always carries a real next segment. No comparison has been run on the redesigned segment.

## The 51 ps gap at ff

The first loop run at ff started 40.1 ps short of a period from a preset two codes (about 11 ps) long, so the loop's line was about 51 ps shorter than the line bench predicted. On the transistors of the same day the gap does not come from the line or its loads:

| ff, schematic, segment before the select redesign | line at (4, 41) (ps) |
|---|---|
| previous line bench, 6 x D(4, 41) | 4011.1 |
| `kawa_top`, codes from ideal sources from the start | 4008.7 |
| `kawa_top`, codes switched from the reset code (0, 12) to (4, 41) through 1 kohm at 10 ns | 4006.7, from the first period after the switch |

The ideal 2 fF detector loads and the small combiner inverter of the previous bench therefore account for at most 0.7 ps a segment at ff, against the 8.5 ps a segment of the gap, and the change from the reset code loads within one period. The rest of the gap lies in the loop run itself (the code drive of the logic, the time at which the presets are loaded or the window in which `bench/loop.py` takes its initial error), none of which these decks contain. The loop bench has to print its initial error again on the present circuit to close R15.

## Load time of the code latches

On the segment before the select redesign a code change was lost or mixed when the quiet interval under ld was shorter than about 0.75 ns at tt (coarse change after a segment delay of 1.25 to 1.4 ns at 250 MHz: segment 1 read 1066 ps for (12, 0) against 1297 ps measured in a 6.4 ns period) and 0.72 ns at ss (a segment at coarse 0 with fine codes from 85 stopped loading). A segment whose latches leave the operating point on a long code can then never load at 250 MHz. The bench's 0.9 ns threshold and its slow first slot follow from this. The redesigned segment has not been checked for it.

