.subckt line tap0 tap6 vdd vss
xdn dum_x vline tap6 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
xdp dum_x vss tap6 vline sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xdgn vss dum_y vss vss sky130_fd_pr__nfet_01v8 w=5.46 l=0.15
xdgp vline dum_x vline vline sky130_fd_pr__pfet_01v8 w=5.46 l=0.15
cw_dum dum_x vss 2f
.ends line
