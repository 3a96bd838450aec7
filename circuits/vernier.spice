* vernier pair with its arbiters

.subckt vernier_inv a y vdd vss wn=1u wp=2u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends

* input a sits next to the output and carries the line edge
* the gate of a is most of the load that sets the step, so its size is chosen with the line widths
.subckt vernier_nand2 a b y vdd vss wn=0.8u wp=0.8u
xna y a m vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xnb m b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends

* mutual exclusion, q is 1 while s rose first and both inputs stay high
* once one side has won, the other input's stacked device has a floating source and loads its line
* less, so a line runs faster past arbiters it has lost. The step is set at each flip, where every
* earlier arbiter has seen the slow line first.
.subckt vernier_arbiter s f q vdd vss
xls s yf ys vdd vss vernier_nand2
xlf f ys yf vdd vss vernier_nand2
* threshold well below the latch's balanced level, so q stays a clean low while the latch resolves
* (that can take 400 ps at ss); it drives one flip-flop input and the sud register
xq ys q vdd vss vernier_inv wn=0.6u wp=0.3u
* unused twin of the output stage, so both latch nodes carry the same load
xd yf qd vdd vss vernier_inv wn=0.6u wp=0.3u
.ends

* one line of sixteen stages, an arbiter input on every even node
.subckt vernier_line a n2 n4 n6 n8 n10 n12 n14 n16 vdd vss wn=1u wp=2u
x1 a n1 vdd vss vernier_inv wn={wn} wp={wp}
x2 n1 n2 vdd vss vernier_inv wn={wn} wp={wp}
x3 n2 n3 vdd vss vernier_inv wn={wn} wp={wp}
x4 n3 n4 vdd vss vernier_inv wn={wn} wp={wp}
x5 n4 n5 vdd vss vernier_inv wn={wn} wp={wp}
x6 n5 n6 vdd vss vernier_inv wn={wn} wp={wp}
x7 n6 n7 vdd vss vernier_inv wn={wn} wp={wp}
x8 n7 n8 vdd vss vernier_inv wn={wn} wp={wp}
x9 n8 n9 vdd vss vernier_inv wn={wn} wp={wp}
x10 n9 n10 vdd vss vernier_inv wn={wn} wp={wp}
x11 n10 n11 vdd vss vernier_inv wn={wn} wp={wp}
x12 n11 n12 vdd vss vernier_inv wn={wn} wp={wp}
x13 n12 n13 vdd vss vernier_inv wn={wn} wp={wp}
x14 n13 n14 vdd vss vernier_inv wn={wn} wp={wp}
x15 n14 n15 vdd vss vernier_inv wn={wn} wp={wp}
x16 n15 n16 vdd vss vernier_inv wn={wn} wp={wp}
.ends

.subckt vernier s1 f1 s2 f2 tr0 tr1 tr2 tr3 tr4 tr5 tr6 tr7 tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 vdd vss
* slow lines, start edges
* each stage drives its own size, so only the arbiter load on the even nodes tells the lines apart
* and the step follows from the width ratio
xs1 s1 sa2 sa4 sa6 sa8 sa10 sa12 sa14 sa16 vdd vss vernier_line wn=0.7u wp=1.4u
xs2 s2 sb2 sb4 sb6 sb8 sb10 sb12 sb14 sb16 vdd vss vernier_line wn=0.7u wp=1.4u

* fast lines, stop edges
* 2.6 times the slow width for about 8.9 ps an arbiter at tt
xf1 f1 fa2 fa4 fa6 fa8 fa10 fa12 fa14 fa16 vdd vss vernier_line wn=1.8u wp=3.6u
xf2 f2 fb2 fb4 fb6 fb8 fb10 fb12 fb14 fb16 vdd vss vernier_line wn=1.8u wp=3.6u

* array 1
xa0 sa2 fa2 tr0 vdd vss vernier_arbiter
xa1 sa4 fa4 tr1 vdd vss vernier_arbiter
xa2 sa6 fa6 tr2 vdd vss vernier_arbiter
xa3 sa8 fa8 tr3 vdd vss vernier_arbiter
xa4 sa10 fa10 tr4 vdd vss vernier_arbiter
xa5 sa12 fa12 tr5 vdd vss vernier_arbiter
xa6 sa14 fa14 tr6 vdd vss vernier_arbiter
xa7 sa16 fa16 tr7 vdd vss vernier_arbiter

* array 2
xb0 sb2 fb2 tf0 vdd vss vernier_arbiter
xb1 sb4 fb4 tf1 vdd vss vernier_arbiter
xb2 sb6 fb6 tf2 vdd vss vernier_arbiter
xb3 sb8 fb8 tf3 vdd vss vernier_arbiter
xb4 sb10 fb10 tf4 vdd vss vernier_arbiter
xb5 sb12 fb12 tf5 vdd vss vernier_arbiter
xb6 sb14 fb14 tf6 vdd vss vernier_arbiter
xb7 sb16 fb16 tf7 vdd vss vernier_arbiter
.ends vernier
