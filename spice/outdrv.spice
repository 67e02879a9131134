* output driver, split gates from both latch nodes
.subckt outdrv in inb out vdd vss

* pull-down gate, three stages from in
xa1p a1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ matches b1, so both latch nodes carry one load
xa1n a1 in vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xa2p a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ fo 3 into a3
xa2n a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xa3p gn a2 vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ drives the 17 um gate, about 25 ff
xa3n gn a2 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
cw_a1 a1 vss 1f
cw_a2 a2 vss 1f
cw_gn gn vss 3f

* pull-up gate, two stages from inb
xb1p b1 inb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ fo 5.5 into b2, balanced by the extra stage on the other side
xb1n b1 inb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xb2p gp b1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ drives the 50 um gate, about 65 ff, at fo 3
xb2n gp b1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
cw_b1 b1 vss 1f
cw_gp gp vss 3f

* output stage
xop out gp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 200 ff rise under 60 ps at ss, from inv_tt 3.36 fo8 rise 135 ps into 90 ff scaled by width and load
xon out gn vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ fall matched to the rise at tt
cw_out out vss 5f
.ends outdrv
