* bbpd and div4 at 250 MHz: supply power, clock to q, tap load, div4 start-up from the operating point
.include header.sp
.include bbpd.spice
.include div4.spice
.options method=trap
vdrv vdrv 0 {vdd}
vpd vpd 0 {vdd}
vdiv vdiv 0 {vdd}

* tap0 every cycle, tap6 on every other cycle, so q toggles
vs0 s0 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
vs6 s6 0 pulse(0 {vdd} 1n 100p 100p 1.9n 8n)
r0 s0 h0_in 50
xh01p h0_mid h0_in vdrv vdrv sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xh01n h0_mid h0_in 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xh02p h0_out h0_mid vdrv vdrv sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xh02n h0_out h0_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_t0 h0_out 0 10f
vq0 h0_out t0 0
r6 s6 h6_in 50
xh61p h6_mid h6_in vdrv vdrv sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xh61n h6_mid h6_in 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xh62p h6_out h6_mid vdrv vdrv sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xh62n h6_out h6_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_t6 h6_out 0 10f
vq6 h6_out t6 0

* tap3 on tap0's edge, in neither mux
xh32p h3_out h0_mid vdrv vdrv sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xh32n h3_out h0_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_t3 h3_out 0 10f
vq3 h3_out t3 0

* tracking selection, trim at mid code
xpd t0 0 0 t3 0 0 t6 vpd 0 0 0 0 0 0 0 0 0 0 0 0 vpd 0 0 0 0 vpd q qb vpd 0 bbpd
cw_q q 0 3f
cw_qb qb 0 3f

* logic clock and phase pins on div4
xdiv t0 clk_core clk_phase vdiv 0 div4
cl clk_core 0 5f
clp clk_phase 0 5f

.tran 2p 60n
.control
set num_threads=1
run
meas tran ipd avg i(vpd) from=20n to=60n
meas tran idiv avg i(vdiv) from=20n to=60n
meas tran tclk when v(t0)=0.9 rise=6
meas tran tq when v(q)=0.9 cross=1 td=21n
meas tran tcore when v(clk_core)=0.9 rise=3
meas tran tcore2 when v(clk_core)=0.9 rise=2
meas tran tref when v(t0)=0.9 rise=1
meas tran q0 integ i(vq0) from=20.9n to=21.8n
meas tran q3 integ i(vq3) from=20.9n to=21.8n
meas tran q6 integ i(vq6) from=24.9n to=25.8n
let vdd_level = @vpd[dc]
let p_bbpd_mw = -ipd * vdd_level * 1e3
let p_div4_mw = -idiv * vdd_level * 1e3
let clk_to_q_ns = (tq - tclk) * 1e9
let core_period_ns = (tcore - tcore2) * 1e9
let core_after_tap0_ns = ((tcore - tref) - 4e-9 * floor((tcore - tref) / 4e-9)) * 1e9
echo "p_bbpd_mw $&p_bbpd_mw"
echo "p_div4_mw $&p_div4_mw"
echo "clk_to_q_ns $&clk_to_q_ns"
echo "core_period_ns $&core_period_ns"
let tap0_ff = q0 / vdd_level * 1e15
let tap3_ff = q3 / vdd_level * 1e15
let tap6_ff = q6 / vdd_level * 1e15
echo "core_after_tap0_ns $&core_after_tap0_ns"
echo "tap_a_selected_ff $&tap0_ff"
echo "tap_unselected_ff $&tap3_ff"
echo "tap_b_selected_ff $&tap6_ff"
wrdata bbpd_power.txt v(t0) v(clk_core) v(q)
.endc
.end
