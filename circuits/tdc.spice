* time-windowed two-step tdc, coarse part

.subckt tdc_inv a y vdd vss wn=0.5u wp=1u l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xp y a vdd vdd sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends

* input a sits next to the output
.subckt tdc_nand2 a b y vdd vss wn=0.8u wp=0.8u
xna y a m vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xnb m b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends

* input a sits next to the output
.subckt tdc_nor2 a b y vdd vss wn=0.5u wp=2u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xpa y a m vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
xpb m b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends

* boundary and tap select, the tap at the top of the stack because it arrives last; sizes are set
* per edge where the gate is placed
.subckt tdc_nand3 tap q qb y vdd vss wn=1.5u wp=1.5u
xnt y tap m1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xnq m1 q m2 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xnb m2 qb vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xpt y tap vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
xpq y q vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
xpb y qb vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends

* gate load standing in for n select inputs where a tap drives fewer than the others
.subckt tdc_gates a vdd vss n=1
xn vss a vss vss sg13_lv_nmos w={n*1.5u} l=0.13u as={n*1.5u*0.34e-6} ad={n*1.5u*0.34e-6} ps={2*(n*1.5u+0.34e-6)} pd={2*(n*1.5u+0.34e-6)}
xp vdd a vdd vdd sg13_lv_pmos w={n*1.5u} l=0.13u as={n*1.5u*0.34e-6} ad={n*1.5u*0.34e-6} ps={2*(n*1.5u+0.34e-6)} pd={2*(n*1.5u+0.34e-6)}
.ends

* one stage of a pseudo-differential chain, r rises while f falls
* 2.5u/6u against a tap's load gives about 45 ps a tap at tt with edges fast enough for the replica
* to carry CKV's pulses; with 1.7u/3.4u and a heavier load the pulses closed within four stages
.subckt tdc_stage ir if r f vdd vss wn=2.5u wp=6u wx=0.3u
xr if r vdd vss tdc_inv wn={wn} wp={wp}
xf ir f vdd vss tdc_inv wn={wn} wp={wp}
* cross-coupled pull-downs hold the two sides of a stage together, without them the even and
* odd taps drift apart as two separate chains; narrow, because wider ones slow the rising edge
* and close the replica's pulses
xxr r f vss vss sg13_lv_nmos w={wx} l=0.13u as={wx*0.34e-6} ad={wx*0.34e-6} ps={2*(wx+0.34e-6)} pd={2*(wx+0.34e-6)}
xxf f r vss vss sg13_lv_nmos w={wx} l=0.13u as={wx*0.34e-6} ad={wx*0.34e-6} ps={2*(wx+0.34e-6)} pd={2*(wx+0.34e-6)}
.ends

* double-tail sampler: the input stage runs on the tap, the latch on the other rail
* q follows d at the tap's rising edge, q and qb both sit low while the tap is low
* regeneration sets the delay from a tap to its settled boundary, which the tdc bench measures
* against the chain's depth m
.subckt tdc_sampler d db clk clkb q qb vdd vss wt=2u wi=1.5u wlt=3u wlp=1.5u wln=0.8u wr=0.8u
* tail about as wide as the input pair, for a short tie after the tap; pair wide enough to empty
* the input-stage node in about 20 ps
xtail cs clk vss vss sg13_lv_nmos w={wt} l=0.13u as={wt*0.34e-6} ad={wt*0.34e-6} ps={2*(wt+0.34e-6)} pd={2*(wt+0.34e-6)}
xdp dip d cs vss sg13_lv_nmos w={wi} l=0.13u as={wi*0.34e-6} ad={wi*0.34e-6} ps={2*(wi+0.34e-6)} pd={2*(wi+0.34e-6)}
xdn din db cs vss sg13_lv_nmos w={wi} l=0.13u as={wi*0.34e-6} ad={wi*0.34e-6} ps={2*(wi+0.34e-6)} pd={2*(wi+0.34e-6)}
* small precharge, it only has to refill two nodes between conversions
xpp dip clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpn din clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* latch tail twice a latch pmos, so the tail does not limit regeneration
xlt lt clkb vdd vdd sg13_lv_pmos w={wlt} l=0.13u as={wlt*0.34e-6} ad={wlt*0.34e-6} ps={2*(wlt+0.34e-6)} pd={2*(wlt+0.34e-6)}
xlpq q qb lt vdd sg13_lv_pmos w={wlp} l=0.13u as={wlp*0.34e-6} ad={wlp*0.34e-6} ps={2*(wlp+0.34e-6)} pd={2*(wlp+0.34e-6)}
xlnq q qb vss vss sg13_lv_nmos w={wln} l=0.13u as={wln*0.34e-6} ad={wln*0.34e-6} ps={2*(wln+0.34e-6)} pd={2*(wln+0.34e-6)}
xlpb qb q lt vdd sg13_lv_pmos w={wlp} l=0.13u as={wlp*0.34e-6} ad={wlp*0.34e-6} ps={2*(wlp+0.34e-6)} pd={2*(wlp+0.34e-6)}
xlnb qb q vss vss sg13_lv_nmos w={wln} l=0.13u as={wln*0.34e-6} ad={wln*0.34e-6} ps={2*(wln+0.34e-6)} pd={2*(wln+0.34e-6)}
* reset devices as narrow as the latch's own pull-downs, so a falling input-stage node frees its
* output at once
xrq q dip vss vss sg13_lv_nmos w={wr} l=0.13u as={wr*0.34e-6} ad={wr*0.34e-6} ps={2*(wr+0.34e-6)} pd={2*(wr+0.34e-6)}
xrb qb din vss vss sg13_lv_nmos w={wr} l=0.13u as={wr*0.34e-6} ad={wr*0.34e-6} ps={2*(wr+0.34e-6)} pd={2*(wr+0.34e-6)}
* a rising output empties its own input-stage node, which cuts the data off as the latch
* regenerates, so the later CKV edges of the window cannot reach it
* minimum-ish, it only has to finish what the input pair began
xcq dip q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb din qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends

* inverted double-tail sampler: a p-input stage on the other rail releases a latch that the tap
* clocks and whose nodes start high, so q is one inverter from the latch
* q follows d at the tap's rising edge, q and qb both sit low while the tap is low
.subckt tdc_sampler_fast d db clk clkb q qb vdd vss wt=4u wi=3u wpre=0.4u wlt=12u wln=6u wlp=3.5u
+ wr=2u wc=0.8u won=0.3u wop=3u
* input stage on the other rail; a 6u tail and 4u pair gained only 4 ps of settling at tt for
* more clock and data load
xtail cs clkb vdd vdd sg13_lv_pmos w={wt} l=0.13u as={wt*0.34e-6} ad={wt*0.34e-6} ps={2*(wt+0.34e-6)} pd={2*(wt+0.34e-6)}
* din rises when d is high
xdp dip d cs vdd sg13_lv_pmos w={wi} l=0.13u as={wi*0.34e-6} ad={wi*0.34e-6} ps={2*(wi+0.34e-6)} pd={2*(wi+0.34e-6)}
xdn din db cs vdd sg13_lv_pmos w={wi} l=0.13u as={wi*0.34e-6} ad={wi*0.34e-6} ps={2*(wi+0.34e-6)} pd={2*(wi+0.34e-6)}
* small, it only has to empty two nodes while the tap is low
xpp dip clkb vss vss sg13_lv_nmos w={wpre} l=0.13u as={wpre*0.34e-6} ad={wpre*0.34e-6} ps={2*(wpre+0.34e-6)} pd={2*(wpre+0.34e-6)}
xpn din clkb vss vss sg13_lv_nmos w={wpre} l=0.13u as={wpre*0.34e-6} ad={wpre*0.34e-6} ps={2*(wpre+0.34e-6)} pd={2*(wpre+0.34e-6)}
* latch tail twice a latch nmos, so it does not limit regeneration
xlt lt clk vss vss sg13_lv_nmos w={wlt} l=0.13u as={wlt*0.34e-6} ad={wlt*0.34e-6} ps={2*(wlt+0.34e-6)} pd={2*(wlt+0.34e-6)}
* latch wide against the fixed load on its nodes, because regeneration about mid-rail sets
* the settling near the tie: 4u/2.5u settled 12 ps later at tt 0.1 ps from the tie
xlna la lb lt vss sg13_lv_nmos w={wln} l=0.13u as={wln*0.34e-6} ad={wln*0.34e-6} ps={2*(wln+0.34e-6)} pd={2*(wln+0.34e-6)}
xlnb lb la lt vss sg13_lv_nmos w={wln} l=0.13u as={wln*0.34e-6} ad={wln*0.34e-6} ps={2*(wln+0.34e-6)} pd={2*(wln+0.34e-6)}
xlpa la lb vdd vdd sg13_lv_pmos w={wlp} l=0.13u as={wlp*0.34e-6} ad={wlp*0.34e-6} ps={2*(wlp+0.34e-6)} pd={2*(wlp+0.34e-6)}
xlpb lb la vdd vdd sg13_lv_pmos w={wlp} l=0.13u as={wlp*0.34e-6} ad={wlp*0.34e-6} ps={2*(wlp+0.34e-6)} pd={2*(wlp+0.34e-6)}
* reset devices hold the latch nodes high against the latch nmos until their own
* input-stage node rises, so the side whose node rises first falls first
xra la dip vdd vdd sg13_lv_pmos w={wr} l=0.13u as={wr*0.34e-6} ad={wr*0.34e-6} ps={2*(wr+0.34e-6)} pd={2*(wr+0.34e-6)}
xrb lb din vdd vdd sg13_lv_pmos w={wr} l=0.13u as={wr*0.34e-6} ad={wr*0.34e-6} ps={2*(wr+0.34e-6)} pd={2*(wr+0.34e-6)}
* about 75 ps after the tap both input-stage nodes are pulled to vdd, which turns both reset
* devices off and cuts the data path, so a losing node left part way up cannot hold its
* reset device on through regeneration and later CKV edges of the window cannot reach the latch
xk1 clkb ck1 vdd vss tdc_inv wn=0.3u wp=0.8u
xk2 ck1 ckd vdd vss tdc_inv wn=0.5u wp=0.5u
xca dip ckd vdd vdd sg13_lv_pmos w={wc} l=0.13u as={wc*0.34e-6} ad={wc*0.34e-6} ps={2*(wc+0.34e-6)} pd={2*(wc+0.34e-6)}
xcb din ckd vdd vdd sg13_lv_pmos w={wc} l=0.13u as={wc*0.34e-6} ad={wc*0.34e-6} ps={2*(wc+0.34e-6)} pd={2*(wc+0.34e-6)}
* the pmos drives the select gates; the nmos only returns q low while the tap is low and is
* kept narrow to leave the latch node light, so q clears about 430 ps after the tap falls at tt
xoq lb q vdd vss tdc_inv wn={won} wp={wop}
xob la qb vdd vss tdc_inv wn={won} wp={wop}
.ends

* the clock load of a sampler on a tap that has none, the same gate widths
.subckt tdc_clockload clk clkb vdd vss

xtail vss clk vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpre vdd clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlt vdd clkb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends

* tspc flip-flop, z falls on the first clock edge with d high and stays low until en falls
* the first two stages only ever see d high, minimum sizes with the pmos doubled
.subckt tdc_flop d clk en z vdd vss

xp1 n1 d vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 x clk n1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1 x d vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp3 y clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 y x n2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn3 n2 clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp4 z y vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* clock-to-z sets the edge into the line driver, so this stack is the wide one
xn4 z clk n3 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn5 n3 y vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* clear while REF is low, when the clock is low too; narrow, it has the whole low phase
xpr z en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends

.subckt tdc ref ckv ckvb dither0 dither1 dither2 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 s1 f1 s2 f2
+ tr0 tr1 tr2 tr3 tr4 tr5 tr6 tr7 tr8 tr9 tr10 tr11 tr12 tr13 tr14 tr15
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 vdd vss

* reference input, weak and loaded so tap 0 comes well after the window opens
xin ref refx vdd vss tdc_inv wn=1u wp=2u
xinc refx vss cap_cmim w=5u l=5u

* dither, each switch adds its channel and open source junction to refx when on
xd0 refx dither0 dc0 vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xd1 refx dither1 dc1 vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xd2 refx dither2 dc2 vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* second polarity for the chain
xhr refx hr vdd vss tdc_inv wn=1.5u wp=3u

* two strongly coupled stages take out the one-gate skew between refx and hr, which weakly coupled
* tap stages would carry down the chain as alternating spacings
xp0 hr refx pr0 pf0 vdd vss tdc_stage wx=2u
xp1 pr0 pf0 pr1 pf1 vdd vss tdc_stage wx=2u
cwpr0 pr0 vss 6f
cwpf0 pf0 vss 4f
cwpr1 pr1 vss 6f
cwpf1 pf1 vss 4f

* coarse chain, tap k rises k stages after tap 0, the last stage only loads the last tap

xc0 pr1 pf1 t0 u0 vdd vss tdc_stage
xc1 t0 u0 t1 u1 vdd vss tdc_stage
xc2 t1 u1 t2 u2 vdd vss tdc_stage
xc3 t2 u2 t3 u3 vdd vss tdc_stage
xc4 t3 u3 t4 u4 vdd vss tdc_stage
xc5 t4 u4 t5 u5 vdd vss tdc_stage
xc6 t5 u5 t6 u6 vdd vss tdc_stage
xc7 t6 u6 t7 u7 vdd vss tdc_stage
xc8 t7 u7 t8 u8 vdd vss tdc_stage
xc9 t8 u8 t9 u9 vdd vss tdc_stage
xc10 t9 u9 t10 u10 vdd vss tdc_stage
xc11 t10 u10 t11 u11 vdd vss tdc_stage
xc12 t11 u11 t12 u12 vdd vss tdc_stage
xc13 t12 u12 t13 u13 vdd vss tdc_stage
xc14 t13 u13 t14 u14 vdd vss tdc_stage
xc15 t14 u14 t15 u15 vdd vss tdc_stage
xc16 t15 u15 t16 u16 vdd vss tdc_stage
xc17 t16 u16 t17 u17 vdd vss tdc_stage
xc18 t17 u17 t18 u18 vdd vss tdc_stage

* estimated wire, about 40 um a tap

cwt0 t0 vss 6f
cwu0 u0 vss 4f
cwt1 t1 vss 6f
cwu1 u1 vss 4f
cwt2 t2 vss 6f
cwu2 u2 vss 4f
cwt3 t3 vss 6f
cwu3 u3 vss 4f
cwt4 t4 vss 6f
cwu4 u4 vss 4f
cwt5 t5 vss 6f
cwu5 u5 vss 4f
cwt6 t6 vss 6f
cwu6 u6 vss 4f
cwt7 t7 vss 6f
cwu7 u7 vss 4f
cwt8 t8 vss 6f
cwu8 u8 vss 4f
cwt9 t9 vss 6f
cwu9 u9 vss 4f
cwt10 t10 vss 6f
cwu10 u10 vss 4f
cwt11 t11 vss 6f
cwu11 u11 vss 4f
cwt12 t12 vss 6f
cwu12 u12 vss 4f
cwt13 t13 vss 6f
cwu13 u13 vss 4f
cwt14 t14 vss 6f
cwu14 u14 vss 4f
cwt15 t15 vss 6f
cwu15 u15 vss 4f
cwt16 t16 vss 6f
cwu16 u16 vss 4f
cwt17 t17 vss 6f
cwu17 u17 vss 4f

* taps with fewer select inputs than the others carry gate dummies
xgt0 t0 vdd vss tdc_gates n=4
xgt1 t1 vdd vss tdc_gates n=4
xgt2 t2 vdd vss tdc_gates n=4
xgt3 t3 vdd vss tdc_gates n=4
xgt4 t4 vdd vss tdc_gates n=4
xgt5 t5 vdd vss tdc_gates n=4
xgt6 t6 vdd vss tdc_gates n=4
xgt7 t7 vdd vss tdc_gates n=4
xgt8 t8 vdd vss tdc_gates n=2
xgt9 t9 vdd vss tdc_gates n=2
xgt16 t16 vdd vss tdc_gates n=2
xgt17 t17 vdd vss tdc_gates n=2

* taps past the samplers carry a sampler's clock load
xlt9 t9 u9 vdd vss tdc_clockload
xlt10 t10 u10 vdd vss tdc_clockload
xlt11 t11 u11 vdd vss tdc_clockload
xlt12 t12 u12 vdd vss tdc_clockload
xlt13 t13 u13 vdd vss tdc_clockload
xlt14 t14 u14 vdd vss tdc_clockload
xlt15 t15 u15 vdd vss tdc_clockload
xlt16 t16 u16 vdd vss tdc_clockload
xlt17 t17 u17 vdd vss tdc_clockload

* window, open while REF is high
xenb ref enb vdd vss tdc_inv wn=2u wp=4u
xen enb en vdd vss tdc_inv wn=5u wp=10u

* gated CKV on two rails, one gate each, so dp and dn switch together
xgp ckv en gpb vdd vss tdc_nand2 wn=3u wp=3u
xgn ckvb enb gnb vdd vss tdc_nor2 wn=1.5u wp=6u
* nine sampler inputs and a replica stage, about 16 um of gate a rail
xdp gpb dp vdd vss tdc_inv wn=4u wp=8u
xdn gnb dn vdd vss tdc_inv wn=4u wp=8u
cwdp dp vss 10f
cwdn dn vss 10f

* samplers

xs0 dp dn t0 u0 q0 qb0 vdd vss tdc_sampler
xs1 dp dn t1 u1 q1 qb1 vdd vss tdc_sampler
xs2 dp dn t2 u2 q2 qb2 vdd vss tdc_sampler
xs3 dp dn t3 u3 q3 qb3 vdd vss tdc_sampler
xs4 dp dn t4 u4 q4 qb4 vdd vss tdc_sampler
xs5 dp dn t5 u5 q5 qb5 vdd vss tdc_sampler
xs6 dp dn t6 u6 q6 qb6 vdd vss tdc_sampler
xs7 dp dn t7 u7 q7 qb7 vdd vss tdc_sampler
xs8 dp dn t8 u8 q8 qb8 vdd vss tdc_sampler

* raw outputs, q while the sampler has decided; the extra load on qb is the same in every
* sampler, so it moves every tie alike
xo0 qb0 tc0 vdd vss tdc_inv wn=0.5u wp=1u
xo1 qb1 tc1 vdd vss tdc_inv wn=0.5u wp=1u
xo2 qb2 tc2 vdd vss tdc_inv wn=0.5u wp=1u
xo3 qb3 tc3 vdd vss tdc_inv wn=0.5u wp=1u
xo4 qb4 tc4 vdd vss tdc_inv wn=0.5u wp=1u
xo5 qb5 tc5 vdd vss tdc_inv wn=0.5u wp=1u
xo6 qb6 tc6 vdd vss tdc_inv wn=0.5u wp=1u
xo7 qb7 tc7 vdd vss tdc_inv wn=0.5u wp=1u
xo8 qb8 tc8 vdd vss tdc_inv wn=0.5u wp=1u
* the end samplers drive half the select inputs of the others
xge0 q0 vdd vss tdc_gates n=2
xgf0 qb0 vdd vss tdc_gates n=2
xge8 q8 vdd vss tdc_gates n=2
xgf8 qb8 vdd vss tdc_gates n=2

* armr: OR over k of the rising boundary at k and tap k+7
xarmra1 t8 q1 qb0 armra1 vdd vss tdc_nand3 wn=2u wp=1.2u
xarmra2 t9 q2 qb1 armra2 vdd vss tdc_nand3 wn=2u wp=1.2u
xarmra3 t10 q3 qb2 armra3 vdd vss tdc_nand3 wn=2u wp=1.2u
xarmra4 t11 q4 qb3 armra4 vdd vss tdc_nand3 wn=2u wp=1.2u
xarmra5 t12 q5 qb4 armra5 vdd vss tdc_nand3 wn=2u wp=1.2u
xarmra6 t13 q6 qb5 armra6 vdd vss tdc_nand3 wn=2u wp=1.2u
xarmra7 t14 q7 qb6 armra7 vdd vss tdc_nand3 wn=2u wp=1.2u
xarmra8 t15 q8 qb7 armra8 vdd vss tdc_nand3 wn=2u wp=1.2u
xarmrb0 armra1 armra2 armrb0 vdd vss tdc_nand2 wn=2u wp=4u
xarmrb1 armra3 armra4 armrb1 vdd vss tdc_nand2 wn=2u wp=4u
xarmrb2 armra5 armra6 armrb2 vdd vss tdc_nand2 wn=2u wp=4u
xarmrb3 armra7 armra8 armrb3 vdd vss tdc_nand2 wn=2u wp=4u
xarmrc0 armrb0 armrb1 armrc0 vdd vss tdc_nor2 wn=2u wp=5u
xarmrc1 armrb2 armrb3 armrc1 vdd vss tdc_nor2 wn=2u wp=5u
xarmrd armrc0 armrc1 armr vdd vss tdc_nand2 wn=2u wp=4u

* stopr: OR over k of the rising boundary at k and tap k+9
xstopra1 t10 q1 qb0 stopra1 vdd vss tdc_nand3 wn=2u wp=1.2u
xstopra2 t11 q2 qb1 stopra2 vdd vss tdc_nand3 wn=2u wp=1.2u
xstopra3 t12 q3 qb2 stopra3 vdd vss tdc_nand3 wn=2u wp=1.2u
xstopra4 t13 q4 qb3 stopra4 vdd vss tdc_nand3 wn=2u wp=1.2u
xstopra5 t14 q5 qb4 stopra5 vdd vss tdc_nand3 wn=2u wp=1.2u
xstopra6 t15 q6 qb5 stopra6 vdd vss tdc_nand3 wn=2u wp=1.2u
xstopra7 t16 q7 qb6 stopra7 vdd vss tdc_nand3 wn=2u wp=1.2u
xstopra8 t17 q8 qb7 stopra8 vdd vss tdc_nand3 wn=2u wp=1.2u
xstoprb0 stopra1 stopra2 stoprb0 vdd vss tdc_nand2 wn=2u wp=4u
xstoprb1 stopra3 stopra4 stoprb1 vdd vss tdc_nand2 wn=2u wp=4u
xstoprb2 stopra5 stopra6 stoprb2 vdd vss tdc_nand2 wn=2u wp=4u
xstoprb3 stopra7 stopra8 stoprb3 vdd vss tdc_nand2 wn=2u wp=4u
xstoprc0 stoprb0 stoprb1 stoprc0 vdd vss tdc_nor2 wn=2u wp=5u
xstoprc1 stoprb2 stoprb3 stoprc1 vdd vss tdc_nor2 wn=2u wp=5u
xstoprd stoprc0 stoprc1 stopr vdd vss tdc_nand2 wn=2u wp=4u

* armf: OR over k of the falling boundary at k and tap k+7
xarmfa1 t8 qb1 q0 armfa1 vdd vss tdc_nand3 wn=1.75u wp=1.35u
xarmfa2 t9 qb2 q1 armfa2 vdd vss tdc_nand3 wn=1.75u wp=1.35u
xarmfa3 t10 qb3 q2 armfa3 vdd vss tdc_nand3 wn=1.75u wp=1.35u
xarmfa4 t11 qb4 q3 armfa4 vdd vss tdc_nand3 wn=1.75u wp=1.35u
xarmfa5 t12 qb5 q4 armfa5 vdd vss tdc_nand3 wn=1.75u wp=1.35u
xarmfa6 t13 qb6 q5 armfa6 vdd vss tdc_nand3 wn=1.75u wp=1.35u
xarmfa7 t14 qb7 q6 armfa7 vdd vss tdc_nand3 wn=1.75u wp=1.35u
xarmfa8 t15 qb8 q7 armfa8 vdd vss tdc_nand3 wn=1.75u wp=1.35u
xarmfb0 armfa1 armfa2 armfb0 vdd vss tdc_nand2 wn=2u wp=3.5u
xarmfb1 armfa3 armfa4 armfb1 vdd vss tdc_nand2 wn=2u wp=3.5u
xarmfb2 armfa5 armfa6 armfb2 vdd vss tdc_nand2 wn=2u wp=3.5u
xarmfb3 armfa7 armfa8 armfb3 vdd vss tdc_nand2 wn=2u wp=3.5u
xarmfc0 armfb0 armfb1 armfc0 vdd vss tdc_nor2 wn=1.75u wp=5u
xarmfc1 armfb2 armfb3 armfc1 vdd vss tdc_nor2 wn=1.75u wp=5u
xarmfd armfc0 armfc1 armf vdd vss tdc_nand2 wn=2u wp=3.5u

* stopf: OR over k of the falling boundary at k and tap k+9
xstopfa1 t10 qb1 q0 stopfa1 vdd vss tdc_nand3 wn=1.75u wp=1.35u
xstopfa2 t11 qb2 q1 stopfa2 vdd vss tdc_nand3 wn=1.75u wp=1.35u
xstopfa3 t12 qb3 q2 stopfa3 vdd vss tdc_nand3 wn=1.75u wp=1.35u
xstopfa4 t13 qb4 q3 stopfa4 vdd vss tdc_nand3 wn=1.75u wp=1.35u
xstopfa5 t14 qb5 q4 stopfa5 vdd vss tdc_nand3 wn=1.75u wp=1.35u
xstopfa6 t15 qb6 q5 stopfa6 vdd vss tdc_nand3 wn=1.75u wp=1.35u
xstopfa7 t16 qb7 q6 stopfa7 vdd vss tdc_nand3 wn=1.75u wp=1.35u
xstopfa8 t17 qb8 q7 stopfa8 vdd vss tdc_nand3 wn=1.75u wp=1.35u
xstopfb0 stopfa1 stopfa2 stopfb0 vdd vss tdc_nand2 wn=2u wp=3.5u
xstopfb1 stopfa3 stopfa4 stopfb1 vdd vss tdc_nand2 wn=2u wp=3.5u
xstopfb2 stopfa5 stopfa6 stopfb2 vdd vss tdc_nand2 wn=2u wp=3.5u
xstopfb3 stopfa7 stopfa8 stopfb3 vdd vss tdc_nand2 wn=2u wp=3.5u
xstopfc0 stopfb0 stopfb1 stopfc0 vdd vss tdc_nor2 wn=1.75u wp=5u
xstopfc1 stopfb2 stopfb3 stopfc1 vdd vss tdc_nor2 wn=1.75u wp=5u
xstopfd stopfc0 stopfc1 stopf vdd vss tdc_nand2 wn=2u wp=3.5u

* start replica, m chain stages with the chain's load, fed the samplers' own data; stage m only loads
* the last

xr0 dp dn rr0 ru0 vdd vss tdc_stage
xr1 rr0 ru0 rr1 ru1 vdd vss tdc_stage
xr2 rr1 ru1 rr2 ru2 vdd vss tdc_stage
xr3 rr2 ru2 rr3 ru3 vdd vss tdc_stage
xr4 rr3 ru3 rr4 ru4 vdd vss tdc_stage
xr5 rr4 ru4 rr5 ru5 vdd vss tdc_stage
xr6 rr5 ru5 rr6 ru6 vdd vss tdc_stage
xr7 rr6 ru6 rr7 ru7 vdd vss tdc_stage
xr8 rr7 ru7 rr8 ru8 vdd vss tdc_stage
xr9 rr8 ru8 rr9 ru9 vdd vss tdc_stage
cwrr0 rr0 vss 6f
cwru0 ru0 vss 4f
cwrr1 rr1 vss 6f
cwru1 ru1 vss 4f
cwrr2 rr2 vss 6f
cwru2 ru2 vss 4f
cwrr3 rr3 vss 6f
cwru3 ru3 vss 4f
cwrr4 rr4 vss 6f
cwru4 ru4 vss 4f
cwrr5 rr5 vss 6f
cwru5 ru5 vss 4f
cwrr6 rr6 vss 6f
cwru6 ru6 vss 4f
cwrr7 rr7 vss 6f
cwru7 ru7 vss 4f
cwrr8 rr8 vss 6f
cwru8 ru8 vss 4f
cwrr9 rr9 vss 6f
cwru9 ru9 vss 4f
xrl0 rr0 ru0 vdd vss tdc_clockload
xrg0 rr0 vdd vss tdc_gates n=4
xrl1 rr1 ru1 vdd vss tdc_clockload
xrg1 rr1 vdd vss tdc_gates n=4
xrl2 rr2 ru2 vdd vss tdc_clockload
xrg2 rr2 vdd vss tdc_gates n=4
xrl3 rr3 ru3 vdd vss tdc_clockload
xrg3 rr3 vdd vss tdc_gates n=4
xrl4 rr4 ru4 vdd vss tdc_clockload
xrg4 rr4 vdd vss tdc_gates n=4
xrl5 rr5 ru5 vdd vss tdc_clockload
xrg5 rr5 vdd vss tdc_gates n=4
xrl6 rr6 ru6 vdd vss tdc_clockload
xrg6 rr6 vdd vss tdc_gates n=4
xrl7 rr7 ru7 vdd vss tdc_clockload
xrg7 rr7 vdd vss tdc_gates n=4
xrl8 rr8 ru8 vdd vss tdc_clockload
xrg8 rr8 vdd vss tdc_gates n=4

* copy of the select path with its other inputs tied, so start and stop see the same gates

xcpra rr8 vdd vdd cpra vdd vss tdc_nand3 wn=2u wp=1.2u
xcprb cpra vdd cprb vdd vss tdc_nand2 wn=2u wp=4u
xcprc cprb vss cprc vdd vss tdc_nor2 wn=2u wp=5u
xcprd cprc vdd cprd vdd vss tdc_nand2 wn=2u wp=4u
xcpfa ru8 vdd vdd cpfa vdd vss tdc_nand3 wn=1.75u wp=1.35u
xcpfb cpfa vdd cpfb vdd vss tdc_nand2 wn=2u wp=3.5u
xcpfc cpfb vss cpfc vdd vss tdc_nor2 wn=1.75u wp=5u
xcpfd cpfc vdd cpfd vdd vss tdc_nand2 wn=2u wp=3.5u

* start is the first replica edge after the arm, stop the selected tap
xfsr armr cprd en zsr vdd vss tdc_flop
xfpr vdd stopr en zpr vdd vss tdc_flop
xfsf armf cpfd en zsf vdd vss tdc_flop
xfpf vdd stopf en zpf vdd vss tdc_flop

* fixed delay on both stops, so a zero residue sits about half a tap inside the span
xdr1 zpr zpr1 vdd vss tdc_inv wn=1.5u wp=3u
xdr2 zpr1 zpr2 vdd vss tdc_inv wn=3u wp=6u
xdf1 zpf zpf1 vdd vss tdc_inv wn=1.5u wp=3u
xdf2 zpf1 zpf2 vdd vss tdc_inv wn=3u wp=6u

* sud launch, from the falling wave at the end of the chain and a slow rc, so the pair
* reaches array 1 well over 1 ns after REF falls at every corner
xlr u17 lr vss rhigh w=0.5u l=6u
xlc lr vss cap_cmim w=5u l=5u
xlb lr lb vdd vss tdc_inv wn=0.5u wp=1u
* la also opens the sud register, 16 pass gates
xla ref lb la vdd vss tdc_nor2 wn=1u wp=4u
xlab la lab vdd vss tdc_inv wn=1.5u wp=3u
xlad lab lad vdd vss tdc_inv wn=3u wp=6u

* sud replica, chain stages with the chain's load, one tap a stage

xsu0 lad lab sr0 su0 vdd vss tdc_stage
xsu1 sr0 su0 sr1 su1 vdd vss tdc_stage
xsu2 sr1 su1 sr2 su2 vdd vss tdc_stage
xsu3 sr2 su2 sr3 su3 vdd vss tdc_stage
cwsr0 sr0 vss 6f
cwsu0 su0 vss 4f
xsl0 sr0 su0 vdd vss tdc_clockload
xsg0 sr0 vdd vss tdc_gates n=4
cwsr1 sr1 vss 6f
cwsu1 su1 vss 4f
xsl1 sr1 su1 vdd vss tdc_clockload
xsg1 sr1 vdd vss tdc_gates n=4
cwsr2 sr2 vss 6f
cwsu2 su2 vss 4f
xsl2 sr2 su2 vdd vss tdc_clockload
xsg2 sr2 vdd vss tdc_gates n=4

* line drivers, one gate type on every line, the fast lines' drivers as much wider as their
* first stage; the sud pair falls on array 1's drivers while the flip-flops are cleared
xls1 zsr su1 s1 vdd vss tdc_nand2 wn=1u wp=2u
xlf1 zpr2 su2 f1 vdd vss tdc_nand2 wn=2.6u wp=5.2u
xls2 zsf vdd s2 vdd vss tdc_nand2 wn=1u wp=2u
xlf2 zpf2 vdd f2 vdd vss tdc_nand2 wn=2.6u wp=5.2u

* sud register, transparent from the launch until REF rises, so it closes on the finished reading
* the pass device lifts tn only to about vdd - vt, so the inverter after it switches low and the long
* feedback inverter, weak enough to overwrite, restores the full level

xg0 tr0 la tn0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm0 tn0 mb0 vdd vss tdc_inv wn=0.6u wp=0.3u
xw0 mb0 tn0 vdd vss tdc_inv wn=0.15u wp=0.15u l=1u
xg1 tr1 la tn1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm1 tn1 mb1 vdd vss tdc_inv wn=0.6u wp=0.3u
xw1 mb1 tn1 vdd vss tdc_inv wn=0.15u wp=0.15u l=1u
xg2 tr2 la tn2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 tn2 mb2 vdd vss tdc_inv wn=0.6u wp=0.3u
xw2 mb2 tn2 vdd vss tdc_inv wn=0.15u wp=0.15u l=1u
xg3 tr3 la tn3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm3 tn3 mb3 vdd vss tdc_inv wn=0.6u wp=0.3u
xw3 mb3 tn3 vdd vss tdc_inv wn=0.15u wp=0.15u l=1u
xg4 tr4 la tn4 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 tn4 mb4 vdd vss tdc_inv wn=0.6u wp=0.3u
xw4 mb4 tn4 vdd vss tdc_inv wn=0.15u wp=0.15u l=1u
xg5 tr5 la tn5 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm5 tn5 mb5 vdd vss tdc_inv wn=0.6u wp=0.3u
xw5 mb5 tn5 vdd vss tdc_inv wn=0.15u wp=0.15u l=1u
xg6 tr6 la tn6 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm6 tn6 mb6 vdd vss tdc_inv wn=0.6u wp=0.3u
xw6 mb6 tn6 vdd vss tdc_inv wn=0.15u wp=0.15u l=1u
xg7 tr7 la tn7 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm7 tn7 mb7 vdd vss tdc_inv wn=0.6u wp=0.3u
xw7 mb7 tn7 vdd vss tdc_inv wn=0.15u wp=0.15u l=1u
xg8 tr8 la tn8 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm8 tn8 mb8 vdd vss tdc_inv wn=0.6u wp=0.3u
xw8 mb8 tn8 vdd vss tdc_inv wn=0.15u wp=0.15u l=1u
xg9 tr9 la tn9 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm9 tn9 mb9 vdd vss tdc_inv wn=0.6u wp=0.3u
xw9 mb9 tn9 vdd vss tdc_inv wn=0.15u wp=0.15u l=1u
xg10 tr10 la tn10 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm10 tn10 mb10 vdd vss tdc_inv wn=0.6u wp=0.3u
xw10 mb10 tn10 vdd vss tdc_inv wn=0.15u wp=0.15u l=1u
xg11 tr11 la tn11 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm11 tn11 mb11 vdd vss tdc_inv wn=0.6u wp=0.3u
xw11 mb11 tn11 vdd vss tdc_inv wn=0.15u wp=0.15u l=1u
xg12 tr12 la tn12 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm12 tn12 mb12 vdd vss tdc_inv wn=0.6u wp=0.3u
xw12 mb12 tn12 vdd vss tdc_inv wn=0.15u wp=0.15u l=1u
xg13 tr13 la tn13 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm13 tn13 mb13 vdd vss tdc_inv wn=0.6u wp=0.3u
xw13 mb13 tn13 vdd vss tdc_inv wn=0.15u wp=0.15u l=1u
xg14 tr14 la tn14 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm14 tn14 mb14 vdd vss tdc_inv wn=0.6u wp=0.3u
xw14 mb14 tn14 vdd vss tdc_inv wn=0.15u wp=0.15u l=1u
xg15 tr15 la tn15 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm15 tn15 mb15 vdd vss tdc_inv wn=0.6u wp=0.3u
xw15 mb15 tn15 vdd vss tdc_inv wn=0.15u wp=0.15u l=1u
.ends tdc
