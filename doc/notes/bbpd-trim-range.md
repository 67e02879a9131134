# Detector trim range against a 40 ps offset

PDCAL must null a detector offset of +40 ps and of -40 ps (review finding R1), and the logic bench
keeps both cases. The trim bank on path A is now five binary-weighted pfet capacitors (unit
0.84/0.22, m = 1 to 16) with their gates on ya and their channels on the buffered code, and the twin
on yb is the same bank tied at code 16. Its trip runs from -36.3 ps at code 0 to about +40.9 ps at
code 31 at tt, and from -47.3 to +46.2 ps at ss, with a step of 2.49 ps at tt and 3.02 ps at ss.
Both logic bench cases now settle within the static-error limit. An offset of -40 ps at tt still
lies 3.7 ps beyond the trim range, so the range is met at ss but not at tt (attempt 3). These trips
come from single races from the operating point. With the tail precharge, the twin at code 19 and
races in repeated cycles, the range is -37.9 to +39.8 ps at tt, -48.1 to +44.7 ps at ss and -34.0
to +31.6 ps at ff (`bbpd-precharge.md`).

## Attempt 1: the first trim bank

The first bank had nfet capacitors (unit 0.84/0.22, twin at code 16) with their channels on the
code complement. Its trip ran from -14.6 ps at code 0 to +29.5 ps at code 31 at tt, so the -40 ps
case settled about 26 ps long against the 12 ps static-error row (`bench/logic.py`, listed miss).

## Attempt 2: a longer trim unit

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
most about 58 ps, short of the 80 ps that +/-40 ps needs, and the range at tt about 72 ps. The
options left were a sixth trim bit (a change of the detector's port list and of the logic) or a
trim whose step moves less between corners, for example a kit resistor in series with the ya
driver that dominates its resistance.

## Attempt 3: pfet trim capacitors

### Step across corners

The range at tt is set by the step at ss divided by the ratio of the two steps, so the ratio had
to come down. Three changes were tried in two working decks that were not kept. The path deck
holds the mux A output stages, an optional kit resistor after them, the trim bank at codes 0 and
31, and wa and clk with the flop's tail device and 6 fF. The race deck is the deck of
`bench/pdrace.py` with the delay from tap0 to clk measured at codes 0, 16 and 31. All runs are
schematic, at tt, ss and ff.

| trim bank | ss step over tt step | ff step over tt step | deck |
|---|---|---|---|
| nfet capacitors, channel at vss (attempt 1) | 1.27 | 0.79 | path only |
| nfet capacitors behind an xhigh_po resistor (0.69 x 3, 9.46 kohm at tt) | 1.38 | 0.74 | path only |
| nfet capacitors behind an xhigh_po resistor (0.69 x 1) | 1.34 | 0.75 | race deck |
| pfet capacitors, channel on the buffered code | 1.19 | 0.85 | path only |
| pfet capacitors and a skewed wa (pfet 0.42, nfet 2.52) | 1.16 | 0.86 | path only |
| pfet_01v8_hvt capacitors | 1.18 | 0.88 | path only |
| pfet capacitors (kept) | 1.20 | 0.86 | race deck |

The kit's poly resistor does not help, because it also rises at ss (the 0.69 x 3 resistor measured
9.46, 10.84 and 8.04 kohm at tt, ss and ff), and the slower ya edge makes the step of wa depend
more on the corner. An nfet capacitor with its channel at vss adds its charge only once ya passes
its threshold, late in the edge, and the lower threshold at 125 C gives it more charge at ss. A pfet
capacitor with its channel at vdd is inverted from the start of the edge until ya comes within a
threshold of vdd, so it adds its charge over the part of the edge that sets the delay of wa. The code now drives the channels through two inverters, the second scaled with its bit.
The skewed wa and the hvt devices would gain 1 to 3 % more, but the first changes the balance of
paths A and B and the second adds a threshold implant, so neither was kept.

### Races

Command (schematic, commit 15b2416):

    .venv/bin/python bench/pdrace.py --corner C --dir DIR

| corner | trip at code 0 (ps) | trip at code 16 (ps) | pd_trim | trip after trim (ps) | fitted step (ps) | trip at code 31, fitted (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | -36.33 | 3.44 | 15 | 1.15 | 2.49 | 40.9 | 98 |
| ss | -47.27 | 1.09 | 16 | 0.90 | 3.02 | 46.2 | 102 |
| ff | -33.20 | 1.87 | 15 | -0.51 | 2.19 | 34.6 | 143 |

The fitted step and trip at code 0 are the least-squares line through the raced trips (codes 0, 16
and the final code). The range covers -40 to +40 ps at ss with more than 6 ps to spare on either
side. At tt it covers -36.3 to +40.9 ps, so a -40 ps offset is left 3.7 ps outside. At ff it covers
-33.2 to +34.6 ps.

The same command was run once at the two crossings (`--corner ss_cold` and `--corner ff_hot`).

| crossing | trip at code 0 (ps) | trip at code 16 (ps) | pd_trim | trip after trim (ps) |
|---|---|---|---|---|
| ss, 1.71 V, -40 C | below -49.2 (race failed) | -2.81 | 17 | 0.31 |
| ff, 1.71 V, 125 C | -31.64 | 8.91 | 12 | -1.04 |

At ss, 1.71 V and -40 C the trip at code 0 lies below the race's bracket, so the race stops with an
error after it has found code 17. The crossings are not rows of the loop bench, so CI does not run
this race there.

### Every code

A working copy of the race deck (the race's drivers, tap loads and kit header) set each code in
turn with tap0 and tap6 on the same edge and measured the delay from tap0 to clk at half supply.
It was not kept. The trip moves with that delay, less a small drift of din from the flop's
kickback (2.5 to 3.4 ps from code 0 to code 31).

| corner | smallest step (ps) | largest step (ps) | mean step (ps) | delay from code 0 to 31 (ps) |
|---|---|---|---|---|
| tt | 2.36 | 2.68 | 2.52 | 78.2 |
| ss | 2.85 | 3.20 | 3.02 | 93.5 |
| ff | 1.97 | 2.43 | 2.16 | 67.0 |

Every step is positive at the three corners, so the code is monotonic over all 32 codes. The
step at clk ripples by about 0.3 ps with a period of about four codes. At ya the step has no such
ripple and varies smoothly with the code (1.87 to 2.17 ps at tt). The ripple was not traced further.

### Logic bench

The testbench's detector constants are the fitted lines above (trip at code 0 and step: tt -36.32
and 2.49 ps, ss -47.27 and 3.02 ps, ff -33.21 and 2.19 ps).

Command: `.venv/bin/python bench/logic.py DIR` at commit 86e573d. The line is behavioural, so no
figure here is a transistor result.

| case | pd_trim | mean line error (ps) | worst line error (ps) | result |
|---|---|---|---|---|
| pd_offset_plus40 | 30 | -1.22 | 2.35 | pass |
| pd_offset_minus40 | 0 | 3.88 | 4.87 | pass |

Every other case passed, so the bench gives `failures = 0` and `reset_unknowns = 0` (124 s CPU).
`signoff sim signoff/kawa.toml logic --corner tt` at commit 704ba89 printed the same counts, and
both rows (logic_bench, logic_reset) were met.

### What limits the range at tt

The race bisected the trip at code 0 within +/-50 ps (now -75 to +25 ps), and a trip that ends on an edge of the
bracket fails the race. The loop bench takes its trim from this race, so the trip at code 0 at ss
must stay above about -49 ps. At ss it is -47.3 ps, and the twin at code 17 would put it near
-50.3 ps. For the trip at code 0 to reach -40 ps at tt while it stays above -49 ps at ss, the step
at ss may exceed the tt step by no more than about 15 % (12 % with half a step to spare), against
the 20 % of this bank. A range of 84 ps at tt (+/-40 ps with half a step to spare) with a 5-bit
trim needs a tt step of 2.71 ps, which is 3.25 ps at ss.

Two changes would close it. The first is a wider bracket for code 0 in `bench/pdrace.py`, which
lets the unit grow and the twin move to code 17. A copy of the netlist with a 0.90/0.22 unit and the
twin at code 17 was raced with a copy of the race whose code-0 bracket was +/-60 ps in eight races
(schematic, neither copy kept):

| corner | trip at code 0 (ps) | trip at code 16 (ps) | pd_trim | trip after trim (ps) | fitted step (ps) | trip at code 31, estimated (ps) |
|---|---|---|---|---|---|---|
| tt | -41.95 | 0.94 | 16 | 0.74 | 2.68 | 41.2 |
| ss | -54.14 | -1.87 | 17 | 0.81 | 3.23 | 46.0 |

That variant covers -40 to +40 ps at tt with about 1 ps to spare, at a step of 3.23 ps at ss. With
its tt line in the testbench (a working change that was not kept), the -40 ps and +40 ps cases of
the logic bench settled at -2.18 ps (code 0) and -1.27 ps (code 30). Only those two cases,
cold_tt_225 and boundary_long were run with it, and all four passed.

The second change is a sixth trim bit, which would meet the 3 ps step with a range of well over
80 ps at every corner. It changes the detector's port list, the logic and the model, and it also
needs the wider bracket.

### Other detector figures

| figure | tt | ss | ff | attempt 1 (tt, ss, ff) |
|---|---|---|---|---|
| trip skew at code 16, before trim (ps) | 3.44 | 1.09 | 1.87 | 5.78, 1.87, 4.22 |
| trip skew after trim (ps) | 1.15 | 0.90 | -0.51 | 0.53, 0.37, -0.25 |
| detector supply power at 250 MHz, q toggling (mW) | 0.253 | 0.206 | 0.320 | 0.262, 0.213, 0.332 |
| tap0 rising edge to q (ns) | 0.619 | 0.788 | 0.492 | 0.627, 0.797, 0.497 |
| two-channel difference at ss, sigma (ps) | | 1.37 (1.27 to 1.47) | | 1.40 (1.30 to 1.50) |
| trim error at ss, sigma (ps) | | 1.01 | | 1.07 |

The trips of attempt 1 are runs p1 to p3 of `bbpd-trip.md`. The trip after trim is within half a
step of zero at each corner, so it is larger than before because the step is larger. The power and
delay rows are the deck `bench/bbpd_power.sp` (code 16) run with this netlist and with the netlist
of commit 10aeb44 (attempt 1), schematic. The power fell by about 3.5 % and the delay by 5 to
9 ps. The tap loads in the same deck did not move (7.69, 4.07 and 6.09 fF at tt).

The mismatch rows are `.venv/bin/python bench/bbpd_mismatch.py --corner ss --seeds 1,2,3,4,5,6,7,8,9,10`
(30 copies, schematic, commit 704ba89), with 95 % bounds in parentheses. The earlier figure is from
`bbpd-design.md`. The two figures agree within their bounds, as expected, because the trim bank is
common to every channel of mux A. The mismatch was not run at tt or ff.
