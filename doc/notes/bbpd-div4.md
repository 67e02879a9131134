# div4: divide-by-4 for the logic clock

div4 is clocked by the launch net of kawa_top, the output of the second refbuf. An inverter on
that net clocks the first TSPC toggle (h1), and the second toggle (h2) is clocked by h1. A NOR of
h1 and h2 drives the logic's clock pin, so clk_core is high for one reference period in four. Both
toggles switch on rising edges of their clocks, which are falling edges of the reference for h1.
clk_core rises when h1 falls while h2 is low and falls when h1 rises again, so both edges come
half a reference period plus the divider delay after a tap0 rising edge, away from the detector's
update. The high time of one reference period is what gives every segment its whole load window
inside ld (see the load enable note).

| reference period from the rise of clk_core | h1 | h2 | clk_core |
|---|---|---|---|
| 1 | low | low | high |
| 2 | high | high | low |
| 3 | low | high | low |
| 4 | high | low | low |

Only one NOR input moves while the output can respond, so clk_core has no glitch. h2 changes only
just after h1 has risen, when h1 already holds the output low.

The divider has no reset. Every state of the two toggles is a valid phase, and a transient from the
DC operating point divides from the first edges. The divider has 24 devices. The output NOR has a
series pull-up of two 3.36 um pfets, equal to the 1.68 um pull-up of the previous output inverter,
with h1 on the pfet next to the output because h1 times the rise.

## Results

The runs below are schematic transients of div4 with the loop's own drive. A 100 ps pulse source
through 50 ohm feeds two refbuf instances, as in kawa_top. The launch buffer carries div4, the
six calibration inputs of the segments and 24 fF of calibration star. The tap0 buffer carries
segment 1's input, the combiner's input, two detector channels and 5 fF of routing, and serves
only as the phase reference. clk_core carries 5 fF of top-level wire and 5 fF for the logic's
clock pin. Period, high time and phase are taken at half supply over the last four clk_core
cycles of 20 reference periods, and the power is div4's own supply averaged over the same four
cycles.

| 250 MHz | tt | ss | ff | ss, 1.71 V, -40 C | ff, 1.71 V, 125 C |
|---|---|---|---|---|---|
| clk_core period (ns) | 16.000 | 16.000 | 16.000 | 16.000 | 16.000 |
| high time (ns) | 4.081 | 4.105 | 4.069 | 4.108 | 4.079 |
| rise after the tap0 rise (ns) | 2.317 | 2.392 | 2.253 | 2.451 | 2.287 |
| supply power (uW) | 21.6 | 20.3 | 23.4 | 18.8 | 22.8 |
| first rise from the operating point (ns) | 15.66 | 15.81 | 15.53 | 15.85 | 15.61 |

| 200 MHz | tt | ss | ff | ss, 1.71 V, -40 C | ff, 1.71 V, 125 C |
|---|---|---|---|---|---|
| clk_core period (ns) | 20.000 | 20.000 | 20.000 | 20.000 | 20.000 |
| high time (ns) | 5.081 | 5.105 | 5.069 | 5.108 | 5.079 |
| rise after the tap0 rise (ns) | 2.817 | 2.892 | 2.753 | 2.951 | 2.787 |
| supply power (uW) | 17.3 | 16.3 | 18.7 | 15.1 | 18.7 |
| first rise from the operating point (ns) | 19.16 | 19.31 | 19.03 | 19.35 | 19.11 |

The divider delay t_div (rise after the tap0 rise less T/2) is 0.25 to 0.45 ns. The high time
exceeds the reference period by 0.07 to 0.11 ns, because h1 and the NOR both make the rise of
clk_core faster than its fall (at tt and 250 MHz, h1 falls 168 ps and rises 220 ps after the
launch edge, and clk_core follows 96 ps and 126 ps later). The reference's first edge is at 1 ns.
While h1 is low, h2 floats. In the 200 MHz runs, where it floats longest, it moved by at most
0.10 V from its rail (ff, 1.71 V, 125 C).

`bench/bbpd_power.sp`, which drives div4 from a lighter two-inverter tap0 driver, gave a 16.0 ns
period, a rise 2.23 ns after the tap0 rise and 0.020 mW at tt (schematic, same div4).

Corners tt, ss and ff are the `header(corner)` settings of `tools/kit.py` (ss 1.71 V 125 C, ff
1.89 V -40 C, passives at their matching corners). The two crossings use the ss and ff headers
with `.temp` and `vdd` edited. Mismatch, layout and the closed loop with this divider were not
run. The deck below was run with `ngspice -b` (ngspice 45, `num_threads=1`) after the model lines
of the corner, with the source period and the stop time set for each frequency (tt and 250 MHz
shown).

```
.include spice/refbuf.spice
.include spice/div4.spice
.options method=trap
vbuf vbuf 0 {vdd}
vdiv vdiv 0 {vdd}
vref src 0 pulse(0 {vdd} 1n 100p 100p 1.9e-09 4e-09)
rsrc src ref 50
xrefbuf ref tap0 vbuf 0 refbuf
xreflaunch ref launch vbuf 0 refbuf
cw_tap0 tap0 0 5f
xltap00 vbuf tap0 vbuf vbuf sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=1
xltap01 0 tap0 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=1
xltap02 vbuf tap0 vbuf vbuf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xltap03 0 tap0 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1
xltap04 0 tap0 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=2
cw_cal launch 0 24f
xllaunch0 vbuf launch vbuf vbuf sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=6
xllaunch1 0 launch 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=6
xdiv launch clk_core vdiv 0 div4
cw_clk_core clk_core 0 5f
cpin clk_core 0 5f
.control
tran 2p 9e-08
wrdata wave.txt v(tap0) v(launch) v(clk_core) i(vdiv) v(xdiv.h1) v(xdiv.h2)
.endc
.end
```

## Earlier 50 % output

The first version drove clk_core from h2 through an inverter, which gave a 50 % duty cycle. A
step on segment 1 then reached the detector one decision late, and a dither on segment 1 never
locked. The load enable note gives the cause and the timing of the present version.
