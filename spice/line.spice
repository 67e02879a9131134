.subckt line tap0 tap1 tap2 tap3 tap4 tap5 tap6 launch cal ld rstn
+ c1_0 c1_1 c1_2 c1_3 f1_0 f1_1 f1_2 f1_3 f1_4 f1_5 f1_6
+ c2_0 c2_1 c2_2 c2_3 f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6
+ c3_0 c3_1 c3_2 c3_3 f3_0 f3_1 f3_2 f3_3 f3_4 f3_5 f3_6
+ c4_0 c4_1 c4_2 c4_3 f4_0 f4_1 f4_2 f4_3 f4_4 f4_5 f4_6
+ c5_0 c5_1 c5_2 c5_3 f5_0 f5_1 f5_2 f5_3 f5_4 f5_5 f5_6
+ c6_0 c6_1 c6_2 c6_3 f6_0 f6_1 f6_2 f6_3 f6_4 f6_5 f6_6
+ vdd vss

* supply low-pass, |H(25 MHz)| 0.41 at ss, 0.49 at tt and 0.56 at ff
xrf vdd vline sky130_fd_pr__res_generic_po w=20 l=10 $ 24 ohm at tt, 31 at ss, 18 mV drop for the 0.58 mA of the line at ss
xcf vss vline vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2400 $ about 470 pF

* segments
xseg1 tap0 launch cal ld rstn c1_0 c1_1 c1_2 c1_3 f1_0 f1_1 f1_2 f1_3 f1_4 f1_5 f1_6 tap1 vline vss segment
xseg2 tap1 launch cal ld rstn c2_0 c2_1 c2_2 c2_3 f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 tap2 vline vss segment
xseg3 tap2 launch cal ld rstn c3_0 c3_1 c3_2 c3_3 f3_0 f3_1 f3_2 f3_3 f3_4 f3_5 f3_6 tap3 vline vss segment
xseg4 tap3 launch cal ld rstn c4_0 c4_1 c4_2 c4_3 f4_0 f4_1 f4_2 f4_3 f4_4 f4_5 f4_6 tap4 vline vss segment
xseg5 tap4 launch cal ld rstn c5_0 c5_1 c5_2 c5_3 f5_0 f5_1 f5_2 f5_3 f5_4 f5_5 f5_6 tap5 vline vss segment
xseg6 tap5 launch cal ld rstn c6_0 c6_1 c6_2 c6_3 f6_0 f6_1 f6_2 f6_3 f6_4 f6_5 f6_6 tap6 vline vss segment

* cal launch star from its own buffer, one equal arm per segment
cw_cal1 launch vss 4f
cw_cal2 launch vss 4f
cw_cal3 launch vss 4f
cw_cal4 launch vss 4f
cw_cal5 launch vss 4f
cw_cal6 launch vss 4f

* tap6 load, the input channel of a seventh segment and the gates behind it
xdn dum_x vline tap6 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdp dum_x vss tap6 vline sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdgn vss dum_x vss vss sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.583 as=1.583 pd=11.5 ps=11.5 $ entry and strobe gates on x
xdgp vline dum_x vline vline sky130_fd_pr__pfet_01v8 w=5.46 l=0.15 ad=1.583 as=1.583 pd=11.5 ps=11.5
cw_dum dum_x vss 2f
.ends line
