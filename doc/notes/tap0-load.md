# tap0 carried the calibration star

The first transistor loop at tt settled 16 ps long of a period with the detector trimmed to
-0.1 ps by its race. tap0 fed segment 1, the six arms of the calibration star, div4, the combiner
and the detector, about 75 fF against about 20 fF on every other tap, while refbuf's last stage is
a replica of the segment output pair sized for a tap's load. tap0's edge was therefore slower than
tap6's. The detector's mux channels switch near the NMOS threshold rather than at mid-rail, so a
slower clock edge fires the flop relatively earlier, which the loop corrected by lengthening the
line. The same slow edge also moves the first tap spacing.

A second refbuf now drives the launch net, which carries the calibration star and div4, so tap0
has the same load as taps 1 to 5 and tap6 (next segment input, combiner input, two detector
channels and 5 fF of routing, `cw_tap*` in `kawa_top`). The detector race was changed to drive
both inputs through refbuf with that load, so the trim it finds holds for the loop's own edges,
and the line bench drives its calibration inputs from a launch buffer in the same way.

The top level had no routing load on the taps at first, while the line bench had 5 fF, so the
line ran about 6 ps a segment faster in the loop than the bench predicted and the preset started
36 ps short instead of 12 ps long. The `cw_tap*` loads close that gap.
