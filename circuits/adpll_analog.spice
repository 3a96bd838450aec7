.subckt adpll_analog ref clkp clkn ckr t0 t1 t2 t3 c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8
+ f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33
+ f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57
+ f58 f59 f60 f61 f62 f63 dither0 dither1 dither2 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11
+ tc12 tr0 tr1 tr2 tr3 tr4 tr5 tr6 tr7 tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 tn0 tn1 tn2 tn3 tn4 tn5 tn6
+ tn7 q0 q1 q2 q3 q4 q5 q6 q7 dcostart vdd vddf vss
xbias ibdco ibcml t0 t1 t2 t3 vdd vss bias
xdco oscp oscn ibdco dcostart c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25
+ f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48
+ f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ vdd vddf vss dco
xcoil oscp oscn coil
xoutbuf oscp oscn ibcml clkp clkn ckv ckvb vdd vss outbuf
xretime ref ckv ckr vdd vss retime
xcounter ckv ckr q0 q1 q2 q3 q4 q5 q6 q7 vdd vss counter
xtdc ref ckv ckvb dither0 dither1 dither2 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tc12
+ tdc_s1 tdc_f1 tdc_s2 tdc_f2 tr0 tr1 tr2 tr3 tr4 tr5 tr6 tr7 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 vdd
+ vss tdc
xtdc_vernier tdc_s1 tdc_f1 tdc_s2 tdc_f2 tr0 tr1 tr2 tr3 tr4 tr5 tr6 tr7 tf0 tf1 tf2 tf3 tf4 tf5 tf6
+ tf7 vdd vss vernier

* estimated wire loads
cwire_oscp oscp vss 10f
cwire_oscn oscn vss 10f
cwire_ckv ckv vss 60f
cwire_ckvb ckvb vss 30f
cwire_ref ref vss 40f
cwire_ckr ckr vss 15f
.ends adpll_analog
