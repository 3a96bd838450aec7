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

.subckt tdc_nor2 a b y vdd vss wn=0.5u wp=2u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xpa y a m vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
xpb m b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends

* one stage of a pseudo-differential chain, r rises while f falls
.subckt tdc_stage ir if r f vdd vss wn=1.7u wp=3.4u wx=1u
xr if r vdd vss tdc_inv wn={wn} wp={wp}
xf ir f vdd vss tdc_inv wn={wn} wp={wp}
* cross-coupled pull-downs hold the two sides of a stage together, without them the even and
* odd taps drift apart as two separate chains
xxr r f vss vss sg13_lv_nmos w={wx} l=0.13u as={wx*0.34e-6} ad={wx*0.34e-6} ps={2*(wx+0.34e-6)} pd={2*(wx+0.34e-6)}
xxf f r vss vss sg13_lv_nmos w={wx} l=0.13u as={wx*0.34e-6} ad={wx*0.34e-6} ps={2*(wx+0.34e-6)} pd={2*(wx+0.34e-6)}
.ends

* positive-edge tspc flip-flop on a tap, q is the complement of d and y equals d while the tap is high
.subckt tdc_sampler d clk q y vdd vss
* series pull-up about as strong as the single pull-down, so both data edges set up alike
xp1 n1 d vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2 x clk n1 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn3 x d vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
* slow precharge, so y stays low until the falling tap has turned xn8 off and q keeps its level
xp4 y clk vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* wide, y carries two stack gates and must settle two taps after the clock
xn5 y clk n2 vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xn6 n2 x vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xp7 q y vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
* pull-down as strong as xp7, so q turns the keeper on as soon as y sits above mid-rail
xn8 q clk n3 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn9 n3 y vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* keeper, pulls a partly discharged y back up after a marginal sample, weak enough not to slow
* a clean discharge
xk y q vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends

* nmos stack onto a dynamic node, the tap at the bottom: a stack whose tap rose earlier
* discharges only its own inner nodes, which an off code gate keeps off the node, so the node's
* load does not grow with the tap that stops it (with the tap on top it grew 7 to 12 ps a tap)
.subckt tdc_stack3 node tap b c vss wt=1.5u wd=1u
xb node b m1 vss sg13_lv_nmos w={wd} l=0.13u as={wd*0.34e-6} ad={wd*0.34e-6} ps={2*(wd+0.34e-6)} pd={2*(wd+0.34e-6)}
xc m1 c m2 vss sg13_lv_nmos w={wd} l=0.13u as={wd*0.34e-6} ad={wd*0.34e-6} ps={2*(wd+0.34e-6)} pd={2*(wd+0.34e-6)}
xt m2 tap vss vss sg13_lv_nmos w={wt} l=0.13u as={wt*0.34e-6} ad={wt*0.34e-6} ps={2*(wt+0.34e-6)} pd={2*(wt+0.34e-6)}
.ends

.subckt tdc ref ckv ckvb dither0 dither1 dither2 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11
+ tc12 s1 f1 s2 f2 tr0 tr1 tr2 tr3 tr4 tr5 tr6 tr7 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 vdd vss

* reference input, weak and loaded so tap 0 comes about 150 ps after the window opens
xin ref refx vdd vss tdc_inv wn=1u wp=2u
xinc refx vss cap_cmim w=4.5u l=4.5u

* dither, each switch adds its channel and open source junction to refx when on
xd0 refx dither0 dc0 vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xd1 refx dither1 dc1 vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xd2 refx dither2 dc2 vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* second polarity for the chain, the cross-coupled stages take out its one-gate skew before tap 3
xhr refx hr vdd vss tdc_inv wn=1.5u wp=3u

* coarse chain, tap k rises k stages after tap 0
* 1.7u/3.4u give about 49 ps a tap at tt with a sampler clock and up to four stack gates
xc0 hr refx t0 u0 vdd vss tdc_stage wn=1.7u wp=3.4u wx=1u
xc1 t0 u0 t1 u1 vdd vss tdc_stage wn=1.7u wp=3.4u wx=1u
xc2 t1 u1 t2 u2 vdd vss tdc_stage wn=1.7u wp=3.4u wx=1u
xc3 t2 u2 t3 u3 vdd vss tdc_stage wn=1.7u wp=3.4u wx=1u
xc4 t3 u3 t4 u4 vdd vss tdc_stage wn=1.7u wp=3.4u wx=1u
xc5 t4 u4 t5 u5 vdd vss tdc_stage wn=1.7u wp=3.4u wx=1u
xc6 t5 u5 t6 u6 vdd vss tdc_stage wn=1.7u wp=3.4u wx=1u
xc7 t6 u6 t7 u7 vdd vss tdc_stage wn=1.7u wp=3.4u wx=1u
xc8 t7 u7 t8 u8 vdd vss tdc_stage wn=1.7u wp=3.4u wx=1u
xc9 t8 u8 t9 u9 vdd vss tdc_stage wn=1.7u wp=3.4u wx=1u
xc10 t9 u9 t10 u10 vdd vss tdc_stage wn=1.7u wp=3.4u wx=1u
xc11 t10 u10 t11 u11 vdd vss tdc_stage wn=1.7u wp=3.4u wx=1u
xc12 t11 u11 t12 u12 vdd vss tdc_stage wn=1.7u wp=3.4u wx=1u
xc13 t12 u12 t13 u13 vdd vss tdc_stage wn=1.7u wp=3.4u wx=1u
xc14 t13 u13 t14 u14 vdd vss tdc_stage wn=1.7u wp=3.4u wx=1u
xc15 t14 u14 t15 u15 vdd vss tdc_stage wn=1.7u wp=3.4u wx=1u
xc16 t15 u15 t16 u16 vdd vss tdc_stage wn=1.7u wp=3.4u wx=1u

* taps without a sampler carry its clock load, about 14 ff
xct13 t13 vss cap_cmim w=3.1u l=3.1u
xct14 t14 vss cap_cmim w=3.1u l=3.1u
xct15 t15 vss cap_cmim w=3.1u l=3.1u

* window, open from REF until the last stage, so no tap that times a stop carries its load
xenb ref u16 enb vdd vss tdc_nand2 wn=3u wp=3u
xen enb en vdd vss tdc_inv wn=5u wp=10u

* gated data, dn drives the samplers and both drive the start replicas
* dn carries 13 sampler inputs, about 64 um of gate, so the last stage is 8u/16u
xdpb ckv en dpb vdd vss tdc_nand2 wn=6u wp=6u
xdnb ckvb en dnb vdd vss tdc_nand2 wn=6u wp=6u
xdp dpb dp vdd vss tdc_inv wn=8u wp=16u
xdn dnb dn vdd vss tdc_inv wn=8u wp=16u
* dp carries the samplers' load as well, so both replicas start from the same slope
xdpc dp vss cap_cmim w=5u l=5u

* samplers
xs0 dn t0 tc0 y0 vdd vss tdc_sampler
xs1 dn t1 tc1 y1 vdd vss tdc_sampler
xs2 dn t2 tc2 y2 vdd vss tdc_sampler
xs3 dn t3 tc3 y3 vdd vss tdc_sampler
xs4 dn t4 tc4 y4 vdd vss tdc_sampler
xs5 dn t5 tc5 y5 vdd vss tdc_sampler
xs6 dn t6 tc6 y6 vdd vss tdc_sampler
xs7 dn t7 tc7 y7 vdd vss tdc_sampler
xs8 dn t8 tc8 y8 vdd vss tdc_sampler
xs9 dn t9 tc9 y9 vdd vss tdc_sampler
xs10 dn t10 tc10 y10 vdd vss tdc_sampler
xs11 dn t11 tc11 y11 vdd vss tdc_sampler
xs12 dn t12 tc12 y12 vdd vss tdc_sampler

* start replicas, 10 stages of about 45 ps, loaded apart so each array's codes sit mid-range
* per-stage delay stays under half the 125 ps pulse, longer stages lose the first ckv pulse
* the falling replica's nmos is as wide as its pmos, because with 2:1 stages the first gated
* ckv-low pulse (about 105 ps) shrank and died before the last stage
xdpr1 dp dp1 vdd vss tdc_inv wn=1u wp=2u
xdpc1 dp1 vss cap_cmim w=2.0u l=2.0u
xdpr2 dp1 dp2 vdd vss tdc_inv wn=1u wp=2u
xdpc2 dp2 vss cap_cmim w=2.0u l=2.0u
xdpr3 dp2 dp3 vdd vss tdc_inv wn=1u wp=2u
xdpc3 dp3 vss cap_cmim w=2.0u l=2.0u
xdpr4 dp3 dp4 vdd vss tdc_inv wn=1u wp=2u
xdpc4 dp4 vss cap_cmim w=2.0u l=2.0u
xdpr5 dp4 dp5 vdd vss tdc_inv wn=1u wp=2u
xdpc5 dp5 vss cap_cmim w=2.0u l=2.0u
xdpr6 dp5 dp6 vdd vss tdc_inv wn=1u wp=2u
xdpc6 dp6 vss cap_cmim w=2.0u l=2.0u
xdpr7 dp6 dp7 vdd vss tdc_inv wn=1u wp=2u
xdpc7 dp7 vss cap_cmim w=2.0u l=2.0u
xdpr8 dp7 dp8 vdd vss tdc_inv wn=1u wp=2u
xdpc8 dp8 vss cap_cmim w=2.0u l=2.0u
xdpr9 dp8 dp9 vdd vss tdc_inv wn=1u wp=2u
xdpc9 dp9 vss cap_cmim w=2.0u l=2.0u
xdpr10 dp9 dpd vdd vss tdc_inv wn=1u wp=2u
xdpc10 dpd vss cap_cmim w=2.0u l=2.0u
xdnr1 dn dn1 vdd vss tdc_inv wn=1.5u wp=1.5u
xdnc1 dn1 vss cap_cmim w=2.05u l=2.05u
xdnr2 dn1 dn2 vdd vss tdc_inv wn=1.5u wp=1.5u
xdnc2 dn2 vss cap_cmim w=2.05u l=2.05u
xdnr3 dn2 dn3 vdd vss tdc_inv wn=1.5u wp=1.5u
xdnc3 dn3 vss cap_cmim w=2.05u l=2.05u
xdnr4 dn3 dn4 vdd vss tdc_inv wn=1.5u wp=1.5u
xdnc4 dn4 vss cap_cmim w=2.05u l=2.05u
xdnr5 dn4 dn5 vdd vss tdc_inv wn=1.5u wp=1.5u
xdnc5 dn5 vss cap_cmim w=2.05u l=2.05u
xdnr6 dn5 dn6 vdd vss tdc_inv wn=1.5u wp=1.5u
xdnc6 dn6 vss cap_cmim w=2.05u l=2.05u
xdnr7 dn6 dn7 vdd vss tdc_inv wn=1.5u wp=1.5u
xdnc7 dn7 vss cap_cmim w=2.05u l=2.05u
xdnr8 dn7 dn8 vdd vss tdc_inv wn=1.5u wp=1.5u
xdnc8 dn8 vss cap_cmim w=2.05u l=2.05u
xdnr9 dn8 dn9 vdd vss tdc_inv wn=1.5u wp=1.5u
xdnc9 dn9 vss cap_cmim w=2.05u l=2.05u
xdnr10 dn9 dnd vdd vss tdc_inv wn=1.5u wp=1.5u
xdnc10 dnd vss cap_cmim w=2.05u l=2.05u

* transition seen, 3 taps after the later sample so both samples have settled
* wider than the stop stacks because the seen edge must arm the start before the true edge
xrsn1 rsn t4 y0 tc1 vss tdc_stack3 wt=2u wd=1.5u
xrsn2 rsn t5 y1 tc2 vss tdc_stack3 wt=2u wd=1.5u
xrsn3 rsn t6 y2 tc3 vss tdc_stack3 wt=2u wd=1.5u
xrsn4 rsn t7 y3 tc4 vss tdc_stack3 wt=2u wd=1.5u
xrsn5 rsn t8 y4 tc5 vss tdc_stack3 wt=2u wd=1.5u
xrsn6 rsn t9 y5 tc6 vss tdc_stack3 wt=2u wd=1.5u
xrsn7 rsn t10 y6 tc7 vss tdc_stack3 wt=2u wd=1.5u
xrsn8 rsn t11 y7 tc8 vss tdc_stack3 wt=2u wd=1.5u
xrsn9 rsn t12 y8 tc9 vss tdc_stack3 wt=2u wd=1.5u
xfsn1 fsn t4 tc0 y1 vss tdc_stack3 wt=2u wd=1.5u
xfsn2 fsn t5 tc1 y2 vss tdc_stack3 wt=2u wd=1.5u
xfsn3 fsn t6 tc2 y3 vss tdc_stack3 wt=2u wd=1.5u
xfsn4 fsn t7 tc3 y4 vss tdc_stack3 wt=2u wd=1.5u
xfsn5 fsn t8 tc4 y5 vss tdc_stack3 wt=2u wd=1.5u
xfsn6 fsn t9 tc5 y6 vss tdc_stack3 wt=2u wd=1.5u
xfsn7 fsn t10 tc6 y7 vss tdc_stack3 wt=2u wd=1.5u
xfsn8 fsn t11 tc7 y8 vss tdc_stack3 wt=2u wd=1.5u
xfsn9 fsn t12 tc8 y9 vss tdc_stack3 wt=2u wd=1.5u
* high threshold, so the seen edge leaves before the slow node has fallen half way
xrs rsn rs vdd vss tdc_inv wn=0.3u wp=1.4u
xfs fsn fs vdd vss tdc_inv wn=0.3u wp=1.4u

* stop, tap delta + 5 after a rising edge and tap delta + 6 after a falling edge
xspr1 spr t6 y0 tc1 vss tdc_stack3
xspr2 spr t7 y1 tc2 vss tdc_stack3
xspr3 spr t8 y2 tc3 vss tdc_stack3
xspr4 spr t9 y3 tc4 vss tdc_stack3
xspr5 spr t10 y4 tc5 vss tdc_stack3
xspr6 spr t11 y5 tc6 vss tdc_stack3
xspr7 spr t12 y6 tc7 vss tdc_stack3
xspr8 spr t13 y7 tc8 vss tdc_stack3
xspr9 spr t14 y8 tc9 vss tdc_stack3
xspf1 spf t7 tc0 y1 vss tdc_stack3
xspf2 spf t8 tc1 y2 vss tdc_stack3
xspf3 spf t9 tc2 y3 vss tdc_stack3
xspf4 spf t10 tc3 y4 vss tdc_stack3
xspf5 spf t11 tc4 y5 vss tdc_stack3
xspf6 spf t12 tc5 y6 vss tdc_stack3
xspf7 spf t13 tc6 y7 vss tdc_stack3
xspf8 spf t14 tc7 y8 vss tdc_stack3
xspf9 spf t15 tc8 y9 vss tdc_stack3

* start, the first replica edge after the transition was seen, a small node for a fast edge
xsra str dpd sr vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsrb sr rs vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsfa stf dnd sf vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsfb sf fs vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* precharge while taps 1 and 16 are both low, after the falling wave has passed every stack
xpre u1 u16 preb vdd vss tdc_nand2 wn=1u wp=1u
xpcrsn rsn preb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcfsn fsn preb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcspr spr preb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcspf spf preb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcstr str preb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcstf stf preb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* keepers against charge sharing with the stacks whose tap rises first
xkrsn rsn rs vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkfsn fsn fs vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkspr spr f1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkspf spf f2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkstr str s1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkstf stf s2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* sud launch, the falling wave delayed by about 0.7 ns so the pair reaches array 1
* at least 1 ns after REF falls
xlr u16 lr vss rhigh w=0.5u l=10u
xlc lr vss cap_cmim w=5u l=5u
xlb lr refx lb vdd vss tdc_nand2 wn=1u wp=1u
xsr0 lb sr0 vdd vss tdc_inv wn=1.5u wp=3u
xsn0 lb vdd sf0 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsp0 lb vss sf0 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* sud pair, two stages sized and loaded as the chain to sit one tap apart; the launch skew and
* the cross-coupled hold leave them 119 ps apart at tt
xsu1 sr0 sf0 sud1 sud1b vdd vss tdc_stage wn=1.7u wp=3.4u wx=1u
xsu2 sud1 sud1b sud2 sud2b vdd vss tdc_stage wn=1.7u wp=3.4u wx=1u
xsu3 sud2 sud2b sud3 sud3b vdd vss tdc_stage wn=1.7u wp=3.4u wx=1u
xscsud1 sud1 vss cap_cmim w=2u l=2u
xscsud2 sud2 vss cap_cmim w=2u l=2u
xscsud3 sud3 vss cap_cmim w=2u l=2u

* line drivers, one gate type on both lines of a pair so their delays cancel
* the fast lines' first stage is 2.6 times the slow lines', so are their drivers
xls1 str sud1b s1 vdd vss tdc_nand2 wn=1u wp=2u
xlf1 spr sud2b f1 vdd vss tdc_nand2 wn=2.6u wp=5.2u
xls2 stf s2 vdd vss tdc_inv wn=1u wp=2u
xlf2 spf f2 vdd vss tdc_inv wn=2.6u wp=5.2u

* sud register, transparent from the sud launch until REF rises, so it closes on the finished reading
* the pass device lifts tn only to about vdd - vt, so the inverter after it switches low and the long
* feedback inverter, weak enough to overwrite, restores the full level
xlen ref lb len vdd vss tdc_nor2 wn=0.5u wp=2u
xg0 tr0 len tn0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm0 tn0 mb0 vdd vss tdc_inv wn=0.6u wp=0.3u
xw0 mb0 tn0 vdd vss tdc_inv wn=0.15u wp=0.15u l=1u
xg1 tr1 len tn1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm1 tn1 mb1 vdd vss tdc_inv wn=0.6u wp=0.3u
xw1 mb1 tn1 vdd vss tdc_inv wn=0.15u wp=0.15u l=1u
xg2 tr2 len tn2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 tn2 mb2 vdd vss tdc_inv wn=0.6u wp=0.3u
xw2 mb2 tn2 vdd vss tdc_inv wn=0.15u wp=0.15u l=1u
xg3 tr3 len tn3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm3 tn3 mb3 vdd vss tdc_inv wn=0.6u wp=0.3u
xw3 mb3 tn3 vdd vss tdc_inv wn=0.15u wp=0.15u l=1u
xg4 tr4 len tn4 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 tn4 mb4 vdd vss tdc_inv wn=0.6u wp=0.3u
xw4 mb4 tn4 vdd vss tdc_inv wn=0.15u wp=0.15u l=1u
xg5 tr5 len tn5 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm5 tn5 mb5 vdd vss tdc_inv wn=0.6u wp=0.3u
xw5 mb5 tn5 vdd vss tdc_inv wn=0.15u wp=0.15u l=1u
xg6 tr6 len tn6 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm6 tn6 mb6 vdd vss tdc_inv wn=0.6u wp=0.3u
xw6 mb6 tn6 vdd vss tdc_inv wn=0.15u wp=0.15u l=1u
xg7 tr7 len tn7 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm7 tn7 mb7 vdd vss tdc_inv wn=0.6u wp=0.3u
xw7 mb7 tn7 vdd vss tdc_inv wn=0.15u wp=0.15u l=1u
.ends tdc
