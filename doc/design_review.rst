Design review record
====================

The plan was reviewed before design work by reviewers who had no part in it, and a second set of
cases was worked later from the plan and the specification. The tables keep each finding, its
severity, the fix or the reason for none, and the test or run that covers it. A test that belongs
to later work is marked pending, and the same item stands in ``signoff/pending``. All runs are
schematic; "CI run" means ``signoff run signoff/kawa.toml`` on the commit that added the row.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The detector samples 10 to 25 ps after its clock edge and mux A carries more load than mux B,
       so tracking settles 20 to 40 ps off one period at ss.
     - blocks static error and lock
     - 5-bit skew trim of pfet capacitors after mux A with a fixed twin after mux B, preset from a
       race of the loaded muxes.
     - ``bench/pdrace.py`` with real segment and combiner loads on the raced taps: trim code 15 at
       tt (+1.15 ps after trim), 16 at ss, 15 at ff, trips of -36.3 to +40.9 ps at tt
       (``doc/notes/bbpd-trim-range.md``, attempt 3). PDCAL is in ``rtl/kawa_ctrl.sv``. Logic
       bench: both the +40 ps and the -40 ps offset settle within 12 ps (``bench/logic.py``,
       failures 0). Static error at every corner in the loop bench (two-run form).
   * - R2
     - The coarse step-back leaves the lock code near a fine range end, where trims push a segment to
       code 0 and the relock repeats.
     - blocks lock over bands of f_ref
     - Search with fine codes at the guard m = 12, fine range of at least s + 2m, 7-bit fine code,
       lock tested on the common code.
     - Line bench overlap figure (``bench/line.py``). Logic bench cases boundary_short and
       boundary_long. ``make coldlock`` on the model: 80 of 101 references at tt and 81 of 101 at
       ff on the earlier segment and 50 % core clock (``doc/notes/model-coldlock.md``); not rerun
       on the present design.
   * - R3
     - At ff and 200 MHz the longest code is shorter than a period, so the search never ends.
     - blocks cold lock
     - Range rows taken at the guarded codes; the search saturates at coarse 15.
     - Line bench fmin and fmax at the guarded codes. Logic bench case saturation_ff_200 (coarse
       stops at 15 and the sequence goes on); cold_lock at ff, 200 MHz in the model bench.
   * - R4
     - A pointer that advances on every decision drifts odd and even segments apart.
     - blocks lock, spur and duty
     - Thermometer pointer (lengthen: fine[p] + 1 then p + 1; shorten: p - 1 then fine[p] - 1).
     - ``tests/test_logic.py``: codes less trims differ by at most 1 at every clk_core edge for
       alternating, 1100, 111000 and random decisions (Icarus). The logic bench runs the four
       patterns at 25,000 decisions each. Pending: the model run of 1e4 decisions at each corner.
   * - R5
     - Hold and manual modes freeze the line one LSB off and the loss-of-lock rule resets it.
     - blocks two modes
     - Decisions never drive the sequencer in hold and manual; a shadow tracker sets loss of lock.
     - Logic bench cases hold and manual (no code change and no RESET over 1000 cycles, a 20 ps
       shift sets loss of lock, release resumes tracking with the codes levelled).
   * - R6
     - Delay drifts 0.2 %/C, so fine headroom is used up after 10 to 25 C and the loop relocks.
     - loses lock in operation
     - Re-centre in tracking, one segment at a time, through codes latched inside the segment on its
       own quiet interval.
     - Re-centre in ``rtl/kawa_ctrl.sv``, with the step kept per coarse boundary. Logic bench case
       temperature_ramp: lock held from -40 to 125 C through 24 re-centres. Pending: the transistor
       re-centre run.
   * - R7
     - Reading one latch node puts a keeper delay into the high time (about 42.5 % duty at ss).
     - blocks duty at ss
     - Each event drives both latch nodes, the output driver reads both.
     - ``bench/combiner.py`` at tt, ss, ff and both crossings from segment-output edges: 49.2 to
       50.1 % (``doc/notes/combiner-duty.md``). The loop bench's duty figure at tt.
   * - R8
     - Rows with seeds run only at tt, where mismatch matters least.
     - hides spacing and spur misses
     - Spacing and spur rows take their seeds at tt and ss.
     - Pending: the trim bench.
   * - R9
     - The benches cost 380 to 570 core-minutes, over the 30-minute aim.
     - costs margin
     - A timed 50 ns deck sizes the loop run; CPU is printed per bench.
     - ``doc/notes/cpu-time.md``; every bench prints its CPU and ``.ci/run`` prints the total.
       See R16.
   * - R10
     - Mux channel mismatch and tap0's slew survive the swap of the detector inputs.
     - costs spacing and spur margin
     - One-hot muxes with a channel stage sized for small mismatch; refbuf's last stage is a replica
       of the segment output pair, and a second refbuf drives the calibration star and div4 so
       that tap0 carries the same load as the other taps (``doc/notes/tap0-load.md``).
     - ``bench/bbpd_mismatch.py``: see R14. Pending: the trim bench at ss with mux mismatch
       alone.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - Calibration starts with every fine code at m, so a slower segment's race trips inside the guard,
       calibration fails on most chips and the line runs untrimmed.
     - costs spacing on most chips
     - Run the calibration races with segment 1 and the search centred at mid-range, then set each
       fine code to m plus its trim.
     - CAL in ``rtl/kawa_ctrl.sv`` races from fine 64 and sets m plus the trim.
       ``tests/test_logic.py``: trims of +/-6 accepted, +/-7 set cal_fail; logic bench cases
       offsets_plus and offsets_minus.
   * - S2
     - Lock tested each actual code against the guard, so a negative trim could hold lock low while the
       line matches the period.
     - blocks the lock flag
     - Lock tests the common code (code less trim), as the re-centre does; the range-end test stays on
       each actual code.
     - Fixed in ``rtl/kawa_ctrl.sv``. ``tests/test_logic.py``: trim -6 on segment 4 with the common code
       at 14 locks, a common code of 11 does not.
   * - S3
     - Only the coarse code was latched in the segment, so a re-centre could let the fine step land
       a cycle before the coarse step and displace taps by about 90 ps.
     - displaces clock edges with lock high
     - The segment latches coarse and fine codes together, loaded on one strobe while its own chain
       is quiet.
     - Fixed in ``spice/segment.spice``. Pending: the transistor run through a re-centre.
   * - S4
     - The segment latch can close while the four coarse bits arrive at different times and hold a
       code seven or eight steps off.
     - displaces or loses output pulses
     - Hold the new code steady one core cycle before one load strobe per segment, synchronised to
       the segment's own edge.
     - Every code change, re-centre included, loads through ``ld`` (R18). Logic bench case
       temperature_ramp.

Review of the first loop
------------------------

The first closed loop was read block by block, with its benches rerun at the crossings and at
200 MHz. Each fix below was made on the schematic and is covered by the named run or test.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R11
     - At ss, 1.71 V, -40 C the ratioed code latches stored 0.66 V, six coarse codes gave less delay
       than coarse 0 and fine 0 and 127 gave one delay.
     - the line stops responding to codes
     - Clocked latches: a transmission-gate write and an nmos feedback switch that is off while the
       strobe is high, so no write fights a keeper. The feedback switch is a transmission gate since
       commit 0122d39 (L1).
     - Scratch line decks at both crossings: every code loaded (``doc/notes/crossings.md``). Rows
       coarse_overlap_cold, coarse_overlap_hot_low, fine_monotonic_cold and fine_monotonic_hot_low
       in the line bench. Every other block's shortest bench at both crossings, recorded there.
   * - R12
     - The segment's fixed path was 625 ps at tt, so fmax was 196.8 MHz at ss.
     - blocks fmax and the loop rows at ss
     - Two one-hot select levels (OAI31 and AOI31 entries), transmission-gate input mux.
     - D(0, 12) of 438 ps at tt and 564 ps at ss, fmax 295.6 MHz at ss (scratch line deck,
       ``doc/notes/line-segment.md``). Row ref_range_high in the line bench.
   * - R13
     - The line moved about 4 ps/mV, 33.8 ps pp of supply jitter at tt.
     - blocks supply_jitter
     - A poly-resistor and MOS-capacitor low-pass (24 ohm at tt, 470 pF) feeds the six segments.
     - Static sensitivity times the filter's response: 1.92, 1.59 and 1.78 ps/mV at tt, ss and ff
       against 2.4 (``doc/notes/line-segment.md``). supply_jitter in the transistor loop with the
       filter (run r5, ``doc/notes/loop-corners.md``): 26.1 ps at tt, 24.0 ps at ss.
   * - R14
     - A segment's trim is off by half the difference of its channels' delay sums; the channels
       differed by 2.4 to 4.7 ps sigma at ss.
     - blocks spacing and spur
     - Each mux channel has its own NAND and pfet onto a shared node.
     - ``bench/bbpd_mismatch.py``, all seven channels of a copy in one transient, 30 copies over
       seeds 1 to 10: 1.40 ps (1.30 to 1.50) at ss, 1.03 ps at tt (``doc/notes/bbpd-design.md``).
   * - R15
     - The loop's line was 51 ps shorter than the line bench's at ff.
     - model fitted to a wrong line
     - The line bench and the race load their taps with real segments, detector and combiner;
       kawa_top terminates tap6 with a real combiner channel and line.spice with a segment input.
     - ``doc/notes/line-bench.md``: the old ideal loads explain at most 0.7 ps a segment at ff. The
       rest was the integration tolerance: the line decks ran at trtol 7 and the loop deck, whose
       XSPICE devices force it, at trtol 1, which read a segment about 7 ps longer in the line bench
       at ff (``doc/notes/line-ff-gap.md``). With every deck at trtol 1 (CI rehearsal of commit
       4fed913) the loop bench's initial_gap_ps was 1.7 ps at tt and 10.9 ps at ss, but the ff deck
       then did not finish within its 120-minute limit, so the line decks stay at trtol 7 and the
       gap at ff is pending. With the ripple in a second deck (runs r9 and r10, branch ``split``,
       not merged) tt locked with a model error of 12.9 %, and the ff decks took about 21 CPU s a
       simulated ns and did not finish within the limit either (``doc/notes/loop-corners.md``).
   * - R16
     - The whole loop cost 37 to 62 CPU minutes a corner, and CI passed its budget.
     - CI over 120 minutes
     - Bench limits by count, not seconds; CI prints its CPU total; the loop bench runs the
       specification's two-run form at every corner (model settling run, transistor step response
       to the first crossing, ten held cycles, ripple).
     - ``doc/notes/cpu-time.md``, ``doc/notes/loop-corners.md``: the loop bench took 3,186 CPU s at
       tt and 2,141 at ss in run r5, and 2,547 at tt and 3,604 at ff in run r6 with the rail
       preset (whole run about 4,200). The model bench took 87 to 128 s a run (commit 8635655).
       In the CI run of 07cd664 the loop bench took 2,256, 1,878 and 3,168 CPU s at tt, ss and ff
       and CI 226 core-minutes. With every deck at trtol 1 the ff decks take about 21 CPU s a
       simulated ns and a whole ff step does not finish within the bench's limit (runs r9 and r10,
       ``doc/notes/cpu-time.md``). Pending: loop and line bench run times and CI's 200
       core-minute budget.
   * - R17
     - CAL started at the guard edge, and lock tested actual codes against the guard.
     - most dies untrimmed, lock never rising
     - CAL races from fine 64, then fine is m plus the trim; lock tests the common code.
     - ``tests/test_logic.py`` trim cases; logic bench offsets_plus, offsets_minus, threshold
       cases; cold_lock rows in the model bench.
   * - R18
     - A code landing on a strobe close could be loaded half changed.
     - a tap up to 70 ps off for a cycle
     - Every code change loads through ``ld``, high in clk_core's low phase; div4 makes clk_core
       high for one reference period in four, so every segment's window lies inside ``ld``.
     - ``bench/codeload.py`` at tt: bits that move 230 ps or more after ``ld`` falls are never
       taken, at 200 ps one was (``doc/notes/code-loading.md``); the loop and model decks give the
       code bits 300 ps. Pending: the flow's constraint on the code bus.
   * - R19
     - The filtered rail drops and starts at the full supply.
     - range at ss, wrong-sign first decisions
     - R for at most 20 mV at ss (18 mV measured); the loop bench starts the filter's capacitor
       at the rail run's settled voltage and fails a run whose rail sits more than 1 mV off its
       held level in the initial error's cycle.
     - ``doc/notes/line-segment.md``; ``bench/loop.py``. The line bench's range figures leave out
       the drop (``doc/notes/line-bench.md``). The drop lengthened the loop's line by 46.6 ps at tt
       and 70.0 ps at ss against a model fitted on the main rail (run r3), so the loop bench now
       measures the filtered rail at the lock code and fits the model on a rail at that voltage,
       again at the refitted code where it moves (run r6: rail within 0.5 mV of the held cycles at
       tt and ff, ``doc/notes/loop-corners.md``). The rest of the model error is the trtol gap of
       R15.
   * - R20
     - A load enable that added a decision of latency kept lock low.
     - lock flag never rises
     - Quarter-duty core clock; the code of decision n is in the line before the next capture.
     - ``tests/test_logic.py`` dither cases on every segment, 7 sign changes in 8; logic bench
       dither case, at least 6 in 8 at 200, 225 and 250 MHz (``doc/notes/load-enable.md``).
   * - R21
     - Trims up to the guard put a fine code at 0 at tracking entry.
     - relock loop
     - cal_fail beyond +/-(m - 2 - gear); re-centre when an actual code nears a range end.
     - Logic bench threshold cases. ``bench/segment_mismatch.py``: 5.73 ps sigma at tt and 7.36 ps
       at ss, so m should be 26 to 27 codes against the 12 in use, which the coarse overlap at ss,
       -40 C does not leave room for (pending, ``doc/notes/segment-mismatch.md``).
   * - R22
     - The bank's channel drivers were not scaled with the bit, and the bench checked end codes only.
     - calibration stops codes off
     - Drivers scaled with the bit weight; the line bench measures all 127 fine steps at the lock
       coarse code through ``ld``.
     - Row fine_monotonic at every corner and both crossings. The first cut gave -0.48 LSB at tt
       (``doc/notes/line-bench.md``); the final drivers gave 0.61 to 0.90 LSB on 21 codes around
       the carries. At a 20 ps step ceiling one code read up to 2 ps apart from period to period,
       so the line bench's fine sweep runs at 10 ps (``doc/notes/fine-bank.md``). The -0.27 LSB
       that it then gave at ff came from the chain of segments, whose later input edges drifted
       across the time grid. The sweep now runs segments that all take tap0 (``doc/notes/line-bench.md``): 0.81 LSB at
       tt, 0.82 at ff and 0.68 at ff 125 C 1.71 V (commit c07dd30), 0.71 at ss and 0.89 at ss
       -40 C (commit b43b6af).
   * - R23
     - Figures in the notes that no run made.
     - figures without a source
     - Every figure names its run; figures whose runs were lost were removed.
     - Reading of the README and notes at each review.

Review of the logic, model and corners
--------------------------------------

The landing that built the sequencer, registers, loop model and corner runs was read again, its
CI rerun on a clean clone, the model cold-started off the CI grid, and the cost of the ff
transistor deck traced. R28, R31 and R34 are built in part, and what is left of them stands in
``signoff/pending`` (``model-per-code``, ``deck-tolerances`` and ``recentre-step``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R24
     - A trim window of +/-6 codes against a measured segment-to-segment sigma of 5.73 ps at tt and
       7.36 ps at ss: every model cold start set cal_fail and locked untrimmed.
     - calibration fails on most dies
     - Trims centred on their mean, and the guard sized from seeded runs at every corner: 27 codes
       (TRIM_LIMIT 21), set in one place, ``rtl/kawa_pkg.sv``, which every bench and the model
       read through ``tools/guard.py``.
     - ``bench/segment_mismatch.py`` at tt, ss and ff, ten seeds each (commit d681bf0): sigma of
       a segment's offset from its die's mean 5.97, 5.84 and 4.51 ps (4.95, 3.80 and 4.58 LSB),
       windows of 20, 16 and 19 codes, guards of 27, 23 and 26 (``doc/notes/segment-mismatch.md``).
       Model cold starts with the +/-12 ps offsets at 200, 225 and 250 MHz calibrate at every
       corner (model bench and ``make coldlock``, ``doc/notes/model-coldlock.md``).
   * - R25
     - A lock whose calibration failed counted as a cold lock.
     - the row can't see a calibration slip
     - ``model.cold_lock`` needs cal_fail low and every written trim within 2 codes of the centred
       trim that the applied offsets need.
     - ``tests/test_model_cosim.py`` (offsets beyond the window: cal_fail, trims zero, cold_lock 0);
       logic bench case cal_fail (segment 4 40 ps slow, untrimmed lock and STATUS checked) and
       ``tests/test_logic.py`` cases cal_fail_high, cal_fail_low and cal_fail_wide; the model fault
       ``tests/faults/segment_fine_bit.patch`` against cold_lock in CI.
   * - R26
     - ld fell on the clk_core edge that moves the codes, inside the quiet windows of segments 2 and
       3 at 250 MHz; and the rise of ld opened a short strobe that took part of a coarse change.
     - half-changed codes
     - ld is the load flag gated by div4's second toggle (``clk_phase``), high in the second and
       third reference periods of a core cycle, so it falls one period before the codes move; the
       segment samples ld at the rise of its output, so a strobe opens only at the start of a
       quiet interval.
     - ``bench/codeload.py`` (core mode) at tt and at ss, 1.71 V, -40 C, at 250 and 200 MHz: no
       mixed code, ld falls 3.49 to 4.64 ns before the first bit moves, and the delay with ld high
       and low differs by at most 0.19 LSB (commit 7b35d5e, ``doc/notes/code-loading.md``,
       ``doc/notes/segment-strobe.md``). Logic bench dither case: at least 6 sign changes in 8
       decisions at 200, 225 and 250 MHz.
   * - R27
     - The detector race started each race from the operating point, where the flop's tail sat
       0.32 V above its repeated-cycle level, so its trips were 2.0 to 4.6 ps off.
     - preset and model offset off by up to 4.6 ps
     - The tail is precharged while clk is low; the twin moved to code 19; every race reads q on
       the second reference edge at its skew.
     - ``bench/pdrace.py`` at tt, ss, ff and both crossings: the single-race and repeated-cycle
       trips agree within 0.1 ps, and the race at ss, 1.71 V, -40 C runs to its end (runs P3 to
       P8, ``doc/notes/bbpd-precharge.md``). ``bench/pdramp.py`` and ``bench/bbpd_mismatch.py``
       rerun at tt and ss with no hysteresis and a channel sigma of 0.98 and 1.33 ps.
   * - R28
     - The model's segment was a fixed delay plus bit weights, with coarse bits not measured alone
       at the mean slope, so a re-centre moved a segment by the mean step.
     - re-centre and drift wrong by up to 23 ps
     - The model's segment is D(c, f) = L(c) + F(f) + (R(c) - R(c*)) f / 127, exact at every code a
       run measures: both fine ends of the lock coarse code c* and its neighbours, fine 15, 16,
       32, 64 and 96 at c*, fine 0 at coarse 0 and 15. F is built from the bit weights of those
       codes, so a carry moves it as the bank does. div4's delays come from its own transient at
       the corner, the code and ld delays from the loop deck's drive. The full table (every
       coarse code, every fine code at c*) cost 556 to 594 CPU s a run and is not measured in CI.
     - ``table_error_ps`` from a model transient through the measured codes: 6.2e-7 to 8.6e-7 ps
       at tt (200, 225, 250 MHz, commit 9ef78a6, fine 32, 64 and 96 only) and 5.3e-7 at ss
       (commit 7fb9627), cold_lock 1, schematic. The model fault, missed with a fine curve
       linear between 32, 64 and 96, is caught at tt, 250 MHz on 7fb9627 (cold_lock 0,
       ``doc/notes/model-fault.md``). ``tests/test_model_codes.py``.
   * - R29
     - The line bench's range rows ran on the ideal supply.
     - range rows blind to the filter's drop
     - fmin and fmax are measured on three segments fed through the filter's own devices, scaled
       to half the line, at the code's own period, with the rail's settled level checked.
     - Line bench at ss on commit 3a5b482: fmax 284.0 MHz against 289.4 on the ideal rail, 272.2
       against 278.0 at ss, -40 C, drops of 16.2 and 13.1 mV (``doc/notes/line-bench.md``).
       ``overlap_pct`` still comes from the table on the main rail (listed in ``signoff/pending``).
   * - R30
     - The combiner bench drove its taps from a 1.26 um inverter into 10 fF, faster than a
       segment's output pair into its tap load, and the tightest crossing margin (pulse 134.2 ps
       against 150 at ss, 1.71 V, -40 C) came from those edges.
     - crossing margin unproven
     - Taps from refbuf and real segments on the code nearest T/6, every tap loaded as in
       ``kawa_top`` (``bench/taps.py``). tap0 comes from its own segment, because its selected
       detector channel slows its edge and lengthens the segment it drives, and each tap duty's
       period is six segment delays, so the taps lie exactly 60 degrees apart.
     - ``bench/combiner.py`` at tt, ss, ff and both crossings (commits f6c9bb5 and 6ef2ae8,
       schematic): pulse 133.9 ps at ss, -40 C (134.2 on the stand-in taps), duty 49.1 to
       50.1 %, every tap edge within 0.40 ps of k T/6 (``doc/notes/combiner-taps.md``,
       ``doc/notes/combiner-duty.md``). The drawn combiner's
       channel_skew bench waits for its layout (``combiner-layout`` in ``signoff/pending``).
   * - R31
     - The compared decks ran at different tolerances (line and race decks at trtol 7, the loop at
       1), the tap6 termination's dummy outputs and the fine bank's channel nodes at code 0 were
       driven one way only, and the -40 C operating point left the divider in another phase.
     - ff lock and model comparison don't fit CI
     - One options line, ``kit.DECK_OPTIONS`` (abstol 1e-10, trtol 1), and a 20 ps ceiling in
       every compared deck, the fine sweep at 10 ps. The dummy outputs have the combiner's
       keepers; the bank's hold pfets of bits 3 to 6 are 0.1 um a unit. The loop and rail decks
       start div4 and the detector latch in one state (``bench/startup.py``).
     - Line decks within 0.34 ps for abstol, 20 ns loop pieces within 0.68 ps at tt and ss; at ff
       the edges differ by up to 4.4 ps after the first code load at every abstol, the defaults
       included (listed, ``doc/notes/cpu-time.md``). Nodes at ff within 90 mV of the rails
       (``doc/notes/node-drive.md``); clk_core's first rise 14.4 to 14.7 ns after the first
       reference edge at every corner (``doc/notes/startup.md``). ``tests/test_kit_options.py``.
   * - R32
     - The guard was one constant in codes sized at one corner's step.
     - cal_fail at ff in the cold-lock case
     - The guard is the largest of the three corners' guards, each from that corner's own sigma
       and fine step, with the cold-lock case (12 ps) checked at each.
     - The seeded runs of R24. The cold-lock case needs 13 codes at ff against a window of 21.
       The crossings were not run with mismatch (listed, see T3 below).
   * - R33
     - A longer fine step or a larger guard costs the shortest path at ss, and trims against
       segment 1 lengthen the line.
     - fmax below 250 MHz at ss, -40 C
     - Trims centred; the present bank kept; the long inverters of the high-select sections
       shortened so that R - s - 2m stays positive at ss, -40 C. D(0, m) of every candidate was
       simulated at ss and ss, -40 C before the choice.
     - Candidates table in ``doc/notes/segment-mismatch.md`` (scratch table runs, commit d681bf0).
       Line bench on the built segment (commit 7b35d5e, main rail): fmax 277.45 MHz at ss and
       268.81 at ss, -40 C, smallest R - s - 2m 8.1 ps (ss, -40 C, coarse 3 to 4); the rows on
       the filtered rail are in the CI run of this change.
   * - R34
     - A re-centre over a coarse boundary crossed for the first time moves the segment by the step
       CAL measured at the start-up boundary.
     - one tap off for several decisions with lock high
     - Measured first, in the per-code model: a temperature ramp from -40 to 125 C while locked
       (``model/ramp.py``). The fix is not chosen.
     - tt, 244 MHz, 40 us ramp (commit 5a2a26c, model): six re-centres, lock held, largest
       single-tap error 9.53 ps at the first crossing (segment 6, 80.6 C, a start-up step of 46
       codes where 37 were needed), 2.46 ps before the ramp; at most 17.2 ps from the model's
       equations over every boundary at tt (``doc/notes/recentre-ramp.md``). Listed
       (``recentre-step``).
   * - R35
     - The loop bench timed settling to the first zero crossing of the line error, which a loop
       at rest on a trip above zero never reaches.
     - the loop bench fails at other references
     - Settling in both runs ends where the line error first reaches the detector's trip after
       trim (``trip_after_ps`` of the race).
     - ``tests/test_edges.py`` and ``tests/test_loop_figures.py`` (trips above and below zero);
       loop run r11 at tt settled to +1.41 ps and at ss to -0.35 ps
       (``doc/notes/loop-corners.md``). Not run at another reference.
   * - R36
     - A loop log with ``Too many iterations without convergence`` passed the bench.
     - figures from a failed deck
     - The line is ngspice's report of the last failed Newton solve, printed at the next pause;
       every loop deck pauses first at 20 ps, where the report belongs to the operating point's
       gmin stepping, and ends on a stop, and any later report fails the bench. The crossing and
       fine-sum probes, which had step functions, are continuous.
     - Runs r36a to r36e (``doc/notes/newton-report.md``): the report comes from the operating
       point in every transistor deck, the transient of the tt loop deck had no failed solve.
       ``tests/test_loop_figures.py`` (logs with the line at the flush stop, without stepping and
       later, and a stand-in ngspice that prints it).

Review of calibration and the model per code
--------------------------------------------

The landing that calibrated every model cold start was rerun on a clean clone, twelve cold starts
were made at references off CI's grid, and two transistor loops were run outside CI. R41 to R43
came from one fresh reviewer of the changed plan and belong to the trim bench, which is not built;
their tests are pending and the same items stand in ``signoff/pending`` (``trim-bench``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R37
     - The model's fine curve was the bit sum of weights measured at fine 15, 16, 32, 64 and 96. At
       a carry it ran backwards where the bank does not (ff, 247.3 MHz: -1.33 ps from fine 63 to 64
       against +1.21 ps on transistors), and CAL's raw trips lie across the carries 31/32 to 95/96.
     - model trims one or two codes off
     - The model measures both sides of every carry into bit 4 and above within 64 +/- (2
       TRIM_LIMIT + 2) in its table transient, and the curve is straight between measured codes.
       The bench prints ``trim_error_codes`` (row cal_trim_error).
     - Model runs at 200, 225 and 250 MHz at every corner: ``trim_error_codes`` 0 at all nine
       settings after the change (1, 1 and 2 before at 250 MHz), and 1, 0 and 1 at tt, ss and ff
       with the half-period table slots (runs n4 to n6). The model fault is still caught
       (cold_lock 0, trim_error_codes 5). Against every fine code of the line bench's fine sweep
       the curve is 0.83, 2.47 and 1.04 LSB off at tt, ss and ff, second attempt, all of it at the
       measured codes, where the table's chained input edge and the loop's 20 ps ceiling differ
       from the sweep (listed, ``model-fine-curve``, ``doc/notes/model-fine-curve.md``).
       ``tests/test_model_codes.py``, ``tests/test_model_trims.py``,
       ``tests/test_fine_curve_check.py``.
   * - R38
     - The code latches have no start-up state. From the operating point at ss, 250 MHz, two
       segments sat on (15, 127), whose delay is half the period, so they had no quiet interval and
       never loaded. The loop and rail decks hid this with ``.ic`` on every latch node.
     - no lock from power-up
     - Reset input ``rstn`` on the segment, line and kawa_top, driven by the logic's reset:
       stb = rst OR NOR(lb, xb, ob), a minimum pfet beside the series pull-up and a 1.68 um nfet
       under the pull-downs, which grew to 0.55 um. Each latch follows its bus while reset is
       asserted. No deck sets a code latch by ``.ic`` (commits f9ee6d4, dcee774).
     - ``bench/powerup.py`` in the line bench: every latch on (15, 127), reset for two periods at
       250 MHz with ld low. ``powerup_loaded`` is 6 at tt, ss, ff and both crossings, every latch
       loaded 0.68 to 1.23 ns after assertion, and 0 on the segment without the reset. The strobe
       closes 14 to 17 ps sooner at ss. ``bench/codeload.py`` core mode gives mixed_core 0 at tt and
       at ss, 1.71 V, -40 C (``doc/notes/latch-startup.md``). ``tests/test_powerup.py``.
   * - R39
     - One code read two delays at ss (coarse 0, fine 15: 589.75 and 587.80 ps), and codes
       (15, 0) and (0, 15) did not load in their first table slot.
     - biased steps and trims, extra table transients
     - The delay depends on the low time before the edge, not on the code before it. Table slots
       are sized for their own code and the next one, shortest code first. Every table and fine-sweep slot is low for half the period it stands for, as in the loop, except the line bench's range table at its longest codes (listed, ``table-low-time``).
     - The line bench prints ``predecessor_spread_ps``, fine 63 and 64 after fine 32, 62, 65 and
       96 with one and eight periods of settling at 250 MHz: 0.056 ps at ss (commit a7f7661,
       ``signoff sim`` of the line bench) and 0.034 ps at ff (scratch run). The first and eighth
       edge after a load differ by 0.031 ps or less, so CAL needs no settling time
       (``doc/notes/predecessor.md``). ``tests/test_predecessor.py``.
   * - R40
     - CI took 3,272 s of wall time and 211 core-minutes, with the trim bench, the jitter bench,
       the extracted combiner, the flow and two faults still to come.
     - CI out of its budget
     - A costed table of every bench (``doc/notes/cpu-time.md``). The supply ripple runs in the
       step deck after its held cycles, so each corner has one transistor deck, and the rail run
       of the fit holds six periods instead of ten. A race and fit started from the corner's prior
       were tried and taken out, because they moved the trim code at tt and the fitted line by
       about 1 ps a segment at ss.
     - ff loop bench 2,486 to 1,433 CPU s (runs L1 and L2); CI expected at about 186
       core-minutes against 130, before the trim bench (``doc/notes/cpu-time.md``). Listed
       (``ci-cpu-budget``); the printed total is that of the last CI run.
   * - R41
     - If each deck of a seed draws its own mismatch, die X's trims land on die Y: about 22 ps on
       tap 3 for the worst of ten seeds.
     - spacing row missed
     - Every deck of a seed holds the same netlist in the same order, or one deck carries the races
       and the spacing window.
     - Pending (trim bench): segment k's delay at one code in the race and spacing decks agrees
       within 0.2 ps, printed per seed.
   * - R42
     - Centred trims leave the line's own length as mismatch made it (12.7 ps sigma at ss), so a
       spur window set on the nominal period applies up to 37 ps of static error.
     - spur row misjudged
     - The trim bench measures the line's tap0-to-tap6 delay at the applied codes and sets the
       reference period to it +/-12 ps; spacing is measured against the line's own length.
     - Pending (trim bench): the static error applied in each window is printed and must be
       12.0 +/- 0.5 ps.
   * - R43
     - The spacing and spur budgets were per segment, but a tap's error sums its segments' less
       k/6 of the line's; the combiner's own input mismatch had no line.
     - spur margin overstated
     - Budgets per tap in the plan; the combiner's channel skew (1 ps, drawn) is counted in the
       spur.
     - Pending (trim bench): spacing per tap and the spur of each seed, printed.

Review of the trim scheme
-------------------------

The changed plan (centred trims on the present bank, guard 27, shortened high sections) was given
to one fresh reviewer with the specification and the plan alone, who worked cold start at 200 and
250 MHz at every corner, a re-centre during a temperature ramp, calibration with the largest trims
and both crossings. Cases that passed include the search landing inside a guarded range at every
corner, TRACK entry moving the line by at most 3 LSB, and trims of +/-21 keeping every actual code
within 6 to 121.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - T1
     - A re-centre moves a segment by the one coarse step that CAL measured, while steps differ by
       up to 36 ps at tt between boundaries; solo tracking at one LSB a decision can then run 16
       equal decisions and end in RESET.
     - relock during a temperature ramp
     - Not made yet: the step of each boundary, or of both neighbours of the lock code, measured in
       CAL, with the gear re-armed after a move. This is R34, whose fix waits for the model's
       temperature ramp with per-code delays.
     - Pending (``recentre-step`` in ``signoff/pending``).
   * - T2
     - If the 16-equal-decisions rule were armed in acquisition, a lock code near the top of the
       guarded range (about 99 geared decisions away) would send the sequencer back to RESET.
     - cold lock near high-section boundaries
     - None needed: the logic arms the run rule only once lock has risen, and the range-end test
       stays armed throughout TRACK.
     - ``tests/test_logic.py`` cases lol_run, boundary_short and boundary_long; logic bench cases
       boundary_short and boundary_long.
   * - T3
     - The guard was not sized at ff, 1.71 V, 125 C, where the same 24 ps would need a window of 22
       codes against 21.
     - calibration covers about 3.5 sigma there at worst
     - Not made: the seeded run at the crossings.
     - Listed (``guard-crossings`` in ``signoff/pending``).
   * - T4
     - The rounding of the trip mean and the widths of the sum and the centred trims were not
       stated; a narrow register could wrap a large trim inside the window.
     - a wrong calibration without cal_fail
     - The logic rounds the two-trip mean half up, holds the sum and each centred trim in 10 bits
       and tests TRIM_LIMIT there before narrowing to the 8-bit trim; the mean is rounded half away
       from zero.
     - ``tests/test_logic.py`` case cal_fail_wide (a raw trim of 60 codes), ``tests/test_model.py``
       rounding cases for sums of 3, -3, 2, 18 and 100.
   * - T5
     - A re-centre trigger at exactly 6 codes from a range end was ambiguous.
     - needless re-centres at TRACK entry
     - None needed: the logic re-centres on an actual code below 6 or above 121 and drops a move
       down at coarse 0 or up at coarse 15.
     - ``tests/test_logic.py`` cases range_high, range_low, recentre_long and recentre_short.
   * - T6
     - The overlap quoted at tt and ff did not name the worst boundary.
     - figures in the record
     - ``overlap_pct`` is the minimum over the 15 boundaries; R - s - 2m is quoted at the worst
       boundary of each setting.
     - ``tests/test_line_figures.py`` (worst step in both orders); ``doc/notes/segment-mismatch.md``.

Latch failures found by the loop benches
----------------------------------------

The CI run of the sampled-ld segment stopped at its time limit, and the loop benches of the fix
then found a start-up fault. Both were traced on saved node voltages of loop deck pieces.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 28 18

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - With the NOR strobe the closing edge lifted every latch node that held a 1 (a threshold below
       vdd) up to 0.27 V over vdd, where nothing held it; the closed loop deck took about 13 times
       its former Newton iterations and no loop bench finished in CI's time.
     - the loop rows are not measured
     - Full feedback gates in the eleven code latches and the ld latch (commit 0122d39).
     - 10 ns tt piece 377.2 to 25.9 CPU s; loop benches 1,183, 1,098 and 1,326 CPU s in the CI
       rehearsal of bcbe8c4 (``doc/notes/latch-overshoot.md``).
   * - L2
     - The code latches have no start-up state; a segment that starts on a code longer than half
       the period has no quiet interval and never loads (two segments on (15, 127) at ss, 250 MHz).
     - no lock from power-up
     - Reset input that holds every strobe open (R38); the decks' latch ``.ic`` removed.
     - See R38.
