Design review record
====================

The plan was reviewed before design work by reviewers who had no part in it, and a second set of
cases was worked later from the plan and the specification. The tables keep each finding, its
severity, the fix or the reason for none, and the test or run that covers it. A test that belongs
to later work is marked pending, and the same item stands in ``signoff/pending``.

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
     - 5-bit skew trim after mux A with a fixed twin after mux B, preset from a race of the loaded
       muxes.
     - ``bench/pdrace.py`` at tt on refbuf-shaped edges with tap loads: trip 6.4 ps untrimmed,
       -0.7 ps at code 11. The loop bench runs the race first and presets the trim, and the loop
       at tt then settles 4.7 ps short of a period (``signoff run``, 2026-12-20). Pending: the
       PDCAL sequence, the logic-bench case with a 40 ps detector offset, static error at ss.
   * - R2
     - The coarse step-back leaves the lock code near a fine range end, where trims push a segment to
       code 0 and the relock repeats.
     - blocks lock over bands of f_ref
     - Search with fine codes at the guard m = 12, fine range of at least s + 2m, 7-bit fine code,
       lock tested on the common code.
     - Line bench overlap figure (``bench/line.py``). Pending: the model cold-lock sweep and the
       logic-bench cases either side of a coarse boundary, which need the sequencer.
   * - R3
     - At ff and 200 MHz the longest code is shorter than a period, so the search never ends.
     - blocks cold lock
     - Range rows taken at the guarded codes; the search saturates at coarse 15.
     - Line bench fmin and fmax at the guarded codes. Pending: the search (sequencer) and cold lock
       at ff, 200 MHz.
   * - R4
     - A pointer that advances on every decision drifts odd and even segments apart.
     - blocks lock, spur and duty
     - Thermometer pointer (lengthen: fine[p] + 1 then p + 1; shorten: p - 1 then fine[p] - 1).
     - ``tests/test_logic.py``: codes less trims differ by at most 1 at every clk_core edge for
       alternating, 1100, 111000 and random decisions over 1e5 decisions each (Icarus). Pending: the
       model run of 1e4 decisions at each corner.
   * - R5
     - Hold and manual modes freeze the line one LSB off and the loss-of-lock rule resets it.
     - blocks two modes
     - Decisions never drive the sequencer in hold and manual; a shadow tracker sets loss of lock.
     - Pending: modes are not built.
   * - R6
     - Delay drifts 0.2 %/C, so fine headroom is used up after 10 to 25 C and the loop relocks.
     - loses lock in operation
     - Re-centre in tracking, one segment at a time, through codes latched inside the segment on its
       own quiet interval.
     - The segment latches coarse and fine codes together. Pending: re-centre logic, the
       temperature-ramp model run and the transistor re-centre run.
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
     - Pending: the trim and spur benches.
   * - R9
     - The benches cost 380 to 570 core-minutes, over the 30-minute aim.
     - costs margin
     - A timed 50 ns deck sizes the loop run; CPU is printed per bench.
     - ``doc/notes/cpu-time.md``; the loop bench prints its CPU and wall time.
   * - R10
     - Mux channel mismatch and tap0's slew survive the swap of the detector inputs.
     - costs spacing and spur margin
     - One-hot muxes with a channel stage sized for small mismatch; refbuf's last stage is a replica
       of the segment output pair, and a second refbuf drives the calibration star and div4 so
       that tap0 carries the same load as the other taps (``doc/notes/tap0-load.md``).
     - ``bench/bbpd_mismatch.sp``: 3.7 ps sigma at ss against the plan's 0.4 ps, unmet
       (``doc/notes/bbpd-design.md``). Pending: the trim bench at ss with mux mismatch alone.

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
     - Not built yet (calibration). Listed in ``signoff/pending``.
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
     - Not built yet (re-centre). Listed in ``signoff/pending``.
