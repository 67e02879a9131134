.subckt line tap0 tap6 vdd vss
* supply low-pass
xrf vdd vline sky130_fd_pr__res_generic_po w=20 l=10 $ 24 ohm at tt
xseg1 tap0 tap6 vline vss segment
.ends line
