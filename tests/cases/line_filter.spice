.subckt line tap0 tap6 vdd vss
* supply low-pass
xrf vdd vline sky130_fd_pr__res_generic_po w=20 l=10 $ 24 ohm at tt
xcf vss vline vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2400 $ about 470 pF
xseg1 tap0 tap6 vline vss segment
.ends line
