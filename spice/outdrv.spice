* output driver, split gates from both latch nodes
.subckt outdrv in inb out vdd vss

* pull-down gate, three stages from in
xa1p a1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as b1, so both latch nodes carry one load
xa1n a1 in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa2p a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ fo 2.5, inv_tt 1.68 fo2 fall 31 ps
xa2n a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xa3p gn a2 vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ drives the 18 um gate, about 30 ff
xa3n gn a2 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
cw_a1 a1 vss 1f
cw_a2 a2 vss 1f
cw_gn gn vss 3f

* pull-up gate, two stages from inb
xb1p b1 inb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives b2 at fo 5
xb1n b1 inb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb2p gp b1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ drives the 44 um gate, about 55 ff, at fo 3.5
xb2n gp b1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
cw_b1 b1 vss 1f
cw_gp gp vss 3f

* output stage
xop out gp vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58 $ 200 ff rise under 60 ps at ss, from inv_tt 3.36 fo8 rise 135 ps into 90 ff scaled by width and load
xon out gn vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
cw_out out vss 5f
.ends outdrv
