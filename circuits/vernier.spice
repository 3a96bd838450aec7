* vernier pair with its arbiters

.subckt vernier_inv a y vdd vss wn=1u wp=2u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends

* input a sits next to the output and carries the line edge
.subckt vernier_nand2 a b y vdd vss wn=0.8u wp=0.8u
xna y a m vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xnb m b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends

.subckt vernier_nor2 a b y vdd vss wn=0.6u wp=1u
xpa y a m vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
xpb m b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
.ends

* arbiter on a rising tap, q is 1 when s rose first
* the mutex returns to ys = yf = 1 when the lines fall, and the latch behind it keeps the decision
* until the next pair of edges
.subckt vernier_rise s f q vdd vss
* 0.8u/0.8u inputs load both lines alike, with the same gate area as the falling arbiter's nor
xls s yf ys vdd vss vernier_nand2 wn=0.8u wp=0.8u
xlf f ys yf vdd vss vernier_nand2 wn=0.8u wp=0.8u
* hold latch, small because it only drives the output load and the sud register
xhq ys qb q vdd vss vernier_nand2 wn=0.5u wp=0.5u
xhb yf q qb vdd vss vernier_nand2 wn=0.5u wp=0.5u
.ends

* arbiter on a falling tap, q is 1 when s fell first
.subckt vernier_fall s f q vdd vss
* pmos stack twice as wide as the nor's nmos for its drive, 1.6u of gate a line as in the nand
xls s yf ys vdd vss vernier_nor2 wn=0.6u wp=1u
xlf f ys yf vdd vss vernier_nor2 wn=0.6u wp=1u
* hold latch, as in the rising arbiter
xhq yf qb q vdd vss vernier_nor2 wn=0.3u wp=0.6u
xhb ys q qb vdd vss vernier_nor2 wn=0.3u wp=0.6u
.ends

* one line: a lead stage, sixteen tapped stages and a dummy stage
* the lead stage gives the first tap an edge shaped by the line rather than by the driver, and the
* dummy gives the last tap the same load as the others
.subckt vernier_line a t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vdd vss wn=1u wp=2u
x0 a t0 vdd vss vernier_inv wn={wn} wp={wp}
x1 t0 t1 vdd vss vernier_inv wn={wn} wp={wp}
x2 t1 t2 vdd vss vernier_inv wn={wn} wp={wp}
x3 t2 t3 vdd vss vernier_inv wn={wn} wp={wp}
x4 t3 t4 vdd vss vernier_inv wn={wn} wp={wp}
x5 t4 t5 vdd vss vernier_inv wn={wn} wp={wp}
x6 t5 t6 vdd vss vernier_inv wn={wn} wp={wp}
x7 t6 t7 vdd vss vernier_inv wn={wn} wp={wp}
x8 t7 t8 vdd vss vernier_inv wn={wn} wp={wp}
x9 t8 t9 vdd vss vernier_inv wn={wn} wp={wp}
x10 t9 t10 vdd vss vernier_inv wn={wn} wp={wp}
x11 t10 t11 vdd vss vernier_inv wn={wn} wp={wp}
x12 t11 t12 vdd vss vernier_inv wn={wn} wp={wp}
x13 t12 t13 vdd vss vernier_inv wn={wn} wp={wp}
x14 t13 t14 vdd vss vernier_inv wn={wn} wp={wp}
x15 t14 t15 vdd vss vernier_inv wn={wn} wp={wp}
x16 t15 t16 vdd vss vernier_inv wn={wn} wp={wp}
x17 t16 t17 vdd vss vernier_inv wn={wn} wp={wp}

* wire loads, about 5 um from a stage to the next and its arbiter
cw0 t0 vss 0.5f
cw1 t1 vss 0.5f
cw2 t2 vss 0.5f
cw3 t3 vss 0.5f
cw4 t4 vss 0.5f
cw5 t5 vss 0.5f
cw6 t6 vss 0.5f
cw7 t7 vss 0.5f
cw8 t8 vss 0.5f
cw9 t9 vss 0.5f
cw10 t10 vss 0.5f
cw11 t11 vss 0.5f
cw12 t12 vss 0.5f
cw13 t13 vss 0.5f
cw14 t14 vss 0.5f
cw15 t15 vss 0.5f
cw16 t16 vss 0.5f
.ends

.subckt vernier s1 f1 s2 f2 tr0 tr1 tr2 tr3 tr4 tr5 tr6 tr7 tr8 tr9 tr10 tr11 tr12 tr13 tr14 tr15
+ tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 tf8 tf9 tf10 tf11 tf12 tf13 tf14 tf15 vdd vss
* slow lines, start edges
* sized against the fast lines for a step of about 9.5 ps at tt, so sixteen arbiters span 1.8 taps at
* every corner; the narrow pmos evens out the steps on rising and falling taps
xs1 s1 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s1_8 s1_9 s1_10 s1_11 s1_12 s1_13 s1_14 s1_15 s1_16 vdd vss
+ vernier_line wn=0.76u wp=1.3u
xs2 s2 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s2_8 s2_9 s2_10 s2_11 s2_12 s2_13 s2_14 s2_15 s2_16 vdd vss
+ vernier_line wn=0.76u wp=1.3u

* fast lines, stop edges
* wide enough that the arbiter load adds little to their own
xf1 f1 f1_1 f1_2 f1_3 f1_4 f1_5 f1_6 f1_7 f1_8 f1_9 f1_10 f1_11 f1_12 f1_13 f1_14 f1_15 f1_16 vdd vss
+ vernier_line wn=2u wp=4u
xf2 f2 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 f2_7 f2_8 f2_9 f2_10 f2_11 f2_12 f2_13 f2_14 f2_15 f2_16 vdd vss
+ vernier_line wn=2u wp=4u

* array 1, rising residue and sud pair
* odd taps carry rising edges, even taps falling ones
xa0 s1_1 f1_1 tr0 vdd vss vernier_rise
xa1 s1_2 f1_2 tr1 vdd vss vernier_fall
xa2 s1_3 f1_3 tr2 vdd vss vernier_rise
xa3 s1_4 f1_4 tr3 vdd vss vernier_fall
xa4 s1_5 f1_5 tr4 vdd vss vernier_rise
xa5 s1_6 f1_6 tr5 vdd vss vernier_fall
xa6 s1_7 f1_7 tr6 vdd vss vernier_rise
xa7 s1_8 f1_8 tr7 vdd vss vernier_fall
xa8 s1_9 f1_9 tr8 vdd vss vernier_rise
xa9 s1_10 f1_10 tr9 vdd vss vernier_fall
xa10 s1_11 f1_11 tr10 vdd vss vernier_rise
xa11 s1_12 f1_12 tr11 vdd vss vernier_fall
xa12 s1_13 f1_13 tr12 vdd vss vernier_rise
xa13 s1_14 f1_14 tr13 vdd vss vernier_fall
xa14 s1_15 f1_15 tr14 vdd vss vernier_rise
xa15 s1_16 f1_16 tr15 vdd vss vernier_fall

* array 2, falling residue
xb0 s2_1 f2_1 tf0 vdd vss vernier_rise
xb1 s2_2 f2_2 tf1 vdd vss vernier_fall
xb2 s2_3 f2_3 tf2 vdd vss vernier_rise
xb3 s2_4 f2_4 tf3 vdd vss vernier_fall
xb4 s2_5 f2_5 tf4 vdd vss vernier_rise
xb5 s2_6 f2_6 tf5 vdd vss vernier_fall
xb6 s2_7 f2_7 tf6 vdd vss vernier_rise
xb7 s2_8 f2_8 tf7 vdd vss vernier_fall
xb8 s2_9 f2_9 tf8 vdd vss vernier_rise
xb9 s2_10 f2_10 tf9 vdd vss vernier_fall
xb10 s2_11 f2_11 tf10 vdd vss vernier_rise
xb11 s2_12 f2_12 tf11 vdd vss vernier_fall
xb12 s2_13 f2_13 tf12 vdd vss vernier_rise
xb13 s2_14 f2_14 tf13 vdd vss vernier_fall
xb14 s2_15 f2_15 tf14 vdd vss vernier_rise
xb15 s2_16 f2_16 tf15 vdd vss vernier_fall
.ends vernier
