* bbpd channel delay mismatch, mux A channel 0 against channel 6 in twenty copies
.include header.sp
.include bbpd.spice
.options method=trap
.param ch=0
vdd vdd 0 {vdd}
vs s 0 pulse(0 {vdd} 0.3n 100p 100p 2n 4n)
vsel0 sel0 0 {vdd*(ch==0)}
vsel1 sel1 0 {vdd*(ch==1)}
vsel2 sel2 0 {vdd*(ch==2)}
vsel3 sel3 0 {vdd*(ch==3)}
vsel4 sel4 0 {vdd*(ch==4)}
vsel5 sel5 0 {vdd*(ch==5)}
vsel6 sel6 0 {vdd*(ch==6)}

* all taps of a copy on one 50 ohm edge
r0 s t0 50
x0 t0 t0 t0 t0 t0 t0 t0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 0 0 0 0 0 0 0 0 0 0 0 vdd q0 qb0 vdd 0 bbpd
r1 s t1 50
x1 t1 t1 t1 t1 t1 t1 t1 sel0 sel1 sel2 sel3 sel4 sel5 sel6 0 0 0 0 0 0 0 0 0 0 0 vdd q1 qb1 vdd 0 bbpd
r2 s t2 50
x2 t2 t2 t2 t2 t2 t2 t2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 0 0 0 0 0 0 0 0 0 0 0 vdd q2 qb2 vdd 0 bbpd
r3 s t3 50
x3 t3 t3 t3 t3 t3 t3 t3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 0 0 0 0 0 0 0 0 0 0 0 vdd q3 qb3 vdd 0 bbpd
r4 s t4 50
x4 t4 t4 t4 t4 t4 t4 t4 sel0 sel1 sel2 sel3 sel4 sel5 sel6 0 0 0 0 0 0 0 0 0 0 0 vdd q4 qb4 vdd 0 bbpd
r5 s t5 50
x5 t5 t5 t5 t5 t5 t5 t5 sel0 sel1 sel2 sel3 sel4 sel5 sel6 0 0 0 0 0 0 0 0 0 0 0 vdd q5 qb5 vdd 0 bbpd
r6 s t6 50
x6 t6 t6 t6 t6 t6 t6 t6 sel0 sel1 sel2 sel3 sel4 sel5 sel6 0 0 0 0 0 0 0 0 0 0 0 vdd q6 qb6 vdd 0 bbpd
r7 s t7 50
x7 t7 t7 t7 t7 t7 t7 t7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 0 0 0 0 0 0 0 0 0 0 0 vdd q7 qb7 vdd 0 bbpd
r8 s t8 50
x8 t8 t8 t8 t8 t8 t8 t8 sel0 sel1 sel2 sel3 sel4 sel5 sel6 0 0 0 0 0 0 0 0 0 0 0 vdd q8 qb8 vdd 0 bbpd
r9 s t9 50
x9 t9 t9 t9 t9 t9 t9 t9 sel0 sel1 sel2 sel3 sel4 sel5 sel6 0 0 0 0 0 0 0 0 0 0 0 vdd q9 qb9 vdd 0 bbpd
r10 s t10 50
x10 t10 t10 t10 t10 t10 t10 t10 sel0 sel1 sel2 sel3 sel4 sel5 sel6 0 0 0 0 0 0 0 0 0 0 0 vdd q10 qb10 vdd 0 bbpd
r11 s t11 50
x11 t11 t11 t11 t11 t11 t11 t11 sel0 sel1 sel2 sel3 sel4 sel5 sel6 0 0 0 0 0 0 0 0 0 0 0 vdd q11 qb11 vdd 0 bbpd
r12 s t12 50
x12 t12 t12 t12 t12 t12 t12 t12 sel0 sel1 sel2 sel3 sel4 sel5 sel6 0 0 0 0 0 0 0 0 0 0 0 vdd q12 qb12 vdd 0 bbpd
r13 s t13 50
x13 t13 t13 t13 t13 t13 t13 t13 sel0 sel1 sel2 sel3 sel4 sel5 sel6 0 0 0 0 0 0 0 0 0 0 0 vdd q13 qb13 vdd 0 bbpd
r14 s t14 50
x14 t14 t14 t14 t14 t14 t14 t14 sel0 sel1 sel2 sel3 sel4 sel5 sel6 0 0 0 0 0 0 0 0 0 0 0 vdd q14 qb14 vdd 0 bbpd
r15 s t15 50
x15 t15 t15 t15 t15 t15 t15 t15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 0 0 0 0 0 0 0 0 0 0 0 vdd q15 qb15 vdd 0 bbpd
r16 s t16 50
x16 t16 t16 t16 t16 t16 t16 t16 sel0 sel1 sel2 sel3 sel4 sel5 sel6 0 0 0 0 0 0 0 0 0 0 0 vdd q16 qb16 vdd 0 bbpd
r17 s t17 50
x17 t17 t17 t17 t17 t17 t17 t17 sel0 sel1 sel2 sel3 sel4 sel5 sel6 0 0 0 0 0 0 0 0 0 0 0 vdd q17 qb17 vdd 0 bbpd
r18 s t18 50
x18 t18 t18 t18 t18 t18 t18 t18 sel0 sel1 sel2 sel3 sel4 sel5 sel6 0 0 0 0 0 0 0 0 0 0 0 vdd q18 qb18 vdd 0 bbpd
r19 s t19 50
x19 t19 t19 t19 t19 t19 t19 t19 sel0 sel1 sel2 sel3 sel4 sel5 sel6 0 0 0 0 0 0 0 0 0 0 0 vdd q19 qb19 vdd 0 bbpd
.tran 2p 1.2n

.control
set num_threads=1
let first = vector(20)
let second = vector(20)
alterparam ch = 0
reset
run
meas tran d0 trig v(t0) val=0.9 rise=1 targ v(x0.ya) val=0.9 rise=1
meas tran d1 trig v(t1) val=0.9 rise=1 targ v(x1.ya) val=0.9 rise=1
meas tran d2 trig v(t2) val=0.9 rise=1 targ v(x2.ya) val=0.9 rise=1
meas tran d3 trig v(t3) val=0.9 rise=1 targ v(x3.ya) val=0.9 rise=1
meas tran d4 trig v(t4) val=0.9 rise=1 targ v(x4.ya) val=0.9 rise=1
meas tran d5 trig v(t5) val=0.9 rise=1 targ v(x5.ya) val=0.9 rise=1
meas tran d6 trig v(t6) val=0.9 rise=1 targ v(x6.ya) val=0.9 rise=1
meas tran d7 trig v(t7) val=0.9 rise=1 targ v(x7.ya) val=0.9 rise=1
meas tran d8 trig v(t8) val=0.9 rise=1 targ v(x8.ya) val=0.9 rise=1
meas tran d9 trig v(t9) val=0.9 rise=1 targ v(x9.ya) val=0.9 rise=1
meas tran d10 trig v(t10) val=0.9 rise=1 targ v(x10.ya) val=0.9 rise=1
meas tran d11 trig v(t11) val=0.9 rise=1 targ v(x11.ya) val=0.9 rise=1
meas tran d12 trig v(t12) val=0.9 rise=1 targ v(x12.ya) val=0.9 rise=1
meas tran d13 trig v(t13) val=0.9 rise=1 targ v(x13.ya) val=0.9 rise=1
meas tran d14 trig v(t14) val=0.9 rise=1 targ v(x14.ya) val=0.9 rise=1
meas tran d15 trig v(t15) val=0.9 rise=1 targ v(x15.ya) val=0.9 rise=1
meas tran d16 trig v(t16) val=0.9 rise=1 targ v(x16.ya) val=0.9 rise=1
meas tran d17 trig v(t17) val=0.9 rise=1 targ v(x17.ya) val=0.9 rise=1
meas tran d18 trig v(t18) val=0.9 rise=1 targ v(x18.ya) val=0.9 rise=1
meas tran d19 trig v(t19) val=0.9 rise=1 targ v(x19.ya) val=0.9 rise=1
setplot const
let first[0] = tran1.d0
let first[1] = tran1.d1
let first[2] = tran1.d2
let first[3] = tran1.d3
let first[4] = tran1.d4
let first[5] = tran1.d5
let first[6] = tran1.d6
let first[7] = tran1.d7
let first[8] = tran1.d8
let first[9] = tran1.d9
let first[10] = tran1.d10
let first[11] = tran1.d11
let first[12] = tran1.d12
let first[13] = tran1.d13
let first[14] = tran1.d14
let first[15] = tran1.d15
let first[16] = tran1.d16
let first[17] = tran1.d17
let first[18] = tran1.d18
let first[19] = tran1.d19
alterparam ch = 6
reset
run
meas tran d0 trig v(t0) val=0.9 rise=1 targ v(x0.ya) val=0.9 rise=1
meas tran d1 trig v(t1) val=0.9 rise=1 targ v(x1.ya) val=0.9 rise=1
meas tran d2 trig v(t2) val=0.9 rise=1 targ v(x2.ya) val=0.9 rise=1
meas tran d3 trig v(t3) val=0.9 rise=1 targ v(x3.ya) val=0.9 rise=1
meas tran d4 trig v(t4) val=0.9 rise=1 targ v(x4.ya) val=0.9 rise=1
meas tran d5 trig v(t5) val=0.9 rise=1 targ v(x5.ya) val=0.9 rise=1
meas tran d6 trig v(t6) val=0.9 rise=1 targ v(x6.ya) val=0.9 rise=1
meas tran d7 trig v(t7) val=0.9 rise=1 targ v(x7.ya) val=0.9 rise=1
meas tran d8 trig v(t8) val=0.9 rise=1 targ v(x8.ya) val=0.9 rise=1
meas tran d9 trig v(t9) val=0.9 rise=1 targ v(x9.ya) val=0.9 rise=1
meas tran d10 trig v(t10) val=0.9 rise=1 targ v(x10.ya) val=0.9 rise=1
meas tran d11 trig v(t11) val=0.9 rise=1 targ v(x11.ya) val=0.9 rise=1
meas tran d12 trig v(t12) val=0.9 rise=1 targ v(x12.ya) val=0.9 rise=1
meas tran d13 trig v(t13) val=0.9 rise=1 targ v(x13.ya) val=0.9 rise=1
meas tran d14 trig v(t14) val=0.9 rise=1 targ v(x14.ya) val=0.9 rise=1
meas tran d15 trig v(t15) val=0.9 rise=1 targ v(x15.ya) val=0.9 rise=1
meas tran d16 trig v(t16) val=0.9 rise=1 targ v(x16.ya) val=0.9 rise=1
meas tran d17 trig v(t17) val=0.9 rise=1 targ v(x17.ya) val=0.9 rise=1
meas tran d18 trig v(t18) val=0.9 rise=1 targ v(x18.ya) val=0.9 rise=1
meas tran d19 trig v(t19) val=0.9 rise=1 targ v(x19.ya) val=0.9 rise=1
setplot const
let second[0] = tran2.d0
let second[1] = tran2.d1
let second[2] = tran2.d2
let second[3] = tran2.d3
let second[4] = tran2.d4
let second[5] = tran2.d5
let second[6] = tran2.d6
let second[7] = tran2.d7
let second[8] = tran2.d8
let second[9] = tran2.d9
let second[10] = tran2.d10
let second[11] = tran2.d11
let second[12] = tran2.d12
let second[13] = tran2.d13
let second[14] = tran2.d14
let second[15] = tran2.d15
let second[16] = tran2.d16
let second[17] = tran2.d17
let second[18] = tran2.d18
let second[19] = tran2.d19
let diff = (second - first) * 1e12
let spread = sqrt(mean((diff - mean(diff)) ^ 2) * length(diff) / (length(diff) - 1))
let channel_sigma_ps = spread / sqrt(2)
let delay_ps = mean(first) * 1e12
echo "delay_ps $&delay_ps"
echo "channel_sigma_ps $&channel_sigma_ps"
.endc
.end
