.subckt kawa_top ref out clk_core clk_phase q cal ld rstn a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6 k0 k1 k2 k3 k4
+ c1_0 c1_1 c1_2 c1_3 f1_0 f1_1 f1_2 f1_3 f1_4 f1_5 f1_6 c2_0 c2_1 c2_2 c2_3 f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 c3_0 c3_1 c3_2 c3_3 f3_0 f3_1 f3_2 f3_3 f3_4 f3_5 f3_6 c4_0 c4_1 c4_2 c4_3 f4_0 f4_1 f4_2 f4_3 f4_4 f4_5 f4_6 c5_0 c5_1 c5_2 c5_3 f5_0 f5_1 f5_2 f5_3 f5_4 f5_5 f5_6 c6_0 c6_1 c6_2 c6_3 f6_0 f6_1 f6_2 f6_3 f6_4 f6_5 f6_6
+ vdd vss

xrefbuf ref tap0 vdd vss refbuf
xreflaunch ref launch vdd vss refbuf
xline tap0 tap1 tap2 tap3 tap4 tap5 tap6 launch cal ld rstn
+ c1_0 c1_1 c1_2 c1_3 f1_0 f1_1 f1_2 f1_3 f1_4 f1_5 f1_6 c2_0 c2_1 c2_2 c2_3 f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 c3_0 c3_1 c3_2 c3_3 f3_0 f3_1 f3_2 f3_3 f3_4 f3_5 f3_6 c4_0 c4_1 c4_2 c4_3 f4_0 f4_1 f4_2 f4_3 f4_4 f4_5 f4_6 c5_0 c5_1 c5_2 c5_3 f5_0 f5_1 f5_2 f5_3 f5_4 f5_5 f5_6 c6_0 c6_1 c6_2 c6_3 f6_0 f6_1 f6_2 f6_3 f6_4 f6_5 f6_6
+ vdd vss line
xbbpd tap0 tap1 tap2 tap3 tap4 tap5 tap6 a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6 k0 k1 k2 k3 k4 q qb vdd vss bbpd
xdiv4 launch clk_core clk_phase vdd vss div4
xcombiner tap0 tap1 tap2 tap3 tap4 tap5 lat latb vdd vss combiner
xoutdrv lat latb out vdd vss outdrv

* taps to combiner and detector
cw_tap0 tap0 vss 5f
cw_tap1 tap1 vss 5f
cw_tap2 tap2 vss 5f
cw_tap3 tap3 vss 5f
cw_tap4 tap4 vss 5f
cw_tap5 tap5 vss 5f
cw_tap6 tap6 vss 5f

* tap6 termination, one combiner channel drawn as in the combiner with its outputs on dummy nodes
xdmdlyn dm_d dm_p vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdmdlyp dm_d tap6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdmndn1 dm_pn tap6 dm_nm vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdmndn2 dm_nm dm_d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdmndp1 dm_pn tap6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdmndp2 dm_pn dm_d vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xdmivn dm_p dm_pn vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdmivp dm_p dm_pn vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xdmdn dm_outb dm_p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdmup dm_out dm_pn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* keepers as in the combiner's latch, so the dummy outputs are driven both ways and sit on the rails
xdmkp1 dm_out dm_outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdmkn1 dm_out dm_outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdmkp2 dm_outb dm_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdmkn2 dm_outb dm_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tied off, the drain load of the latch node's other five drivers, so a kick from pn stays near the rail
xdmoffp1 dm_out vdd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdmoffn1 dm_out vss vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xdmoffp2 dm_outb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xdmoffn2 dm_outb vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cw_dm_p dm_p vss 1f
cw_dm_d dm_d vss 1f
cw_dm_pn dm_pn vss 1f
cw_dm_out dm_out vss 3f
cw_dm_outb dm_outb vss 3f

cw_clk_core clk_core vss 5f
cw_clk_phase clk_phase vss 5f
cw_q q vss 3f
.ends
