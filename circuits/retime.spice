* positive-edge tspc flip-flop, q takes the complement of d
.subckt retime_dffp d clk q vdd vss
* two pmos in series, twice the nmos
xp1 n1 d vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xp2 x clk n1 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* single nmos, light load on d
xn3 x d vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* precharge within half a cycle
xp4 y clk vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* evaluate pair, wide because its gain near the threshold of x sets how fast a marginal sample resolves
* the clocked nmos sits next to y so x only couples into n2
xn5 y clk n2 vss sg13_lv_nmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xn6 n2 x vss vss sg13_lv_nmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
* output stage, drives only the master of the static flip-flop
xp7 q y vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
* kept below stage 2 so a held high dips only briefly
xn8 q clk n3 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn9 n3 y vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends

* static master-slave flip-flop on the falling edge of ckv, q takes the complement of d
* clocked inverters throughout, so the floating output of the first stage sees gates only
* and a ckvb that lags ckv cannot race through both latches
.subckt retime_dffs d ckv ckvb q vdd vss
* master, open while ckv is high, holds x for the low half cycle only
xpm1 nm1 d vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpm2 x ckvb nm1 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnm2 x ckv nm2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm1 nm2 d vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* slave, open while ckv is low, sets the edge of q right after ckv falls
xps1 ns1 x vdd vdd sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xps2 s ckv ns1 vdd sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xns2 s ckvb ns2 vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xns1 ns2 x vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output inverter, drives the keeper and the ckr driver
xpq q s vdd vdd sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnq q s vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* keeper, drives s while ckv is high so that q is static
* minimum size, because it only holds s against leakage and coupling
xpf1 nf1 q vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpf2 s ckvb nf1 vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnf2 s ckv nf2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnf1 nf2 q vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends

.subckt retime ref ckv ckr vdd vss

* local ckv complement, clocks the first stage and both clocked inverter pairs of the second
* sized for a 20 ps edge on its load at ss
xpk ckvb ckv vdd vdd sg13_lv_pmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnk ckvb ckv vss vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ref input, also the load ref sees
xpr refb ref vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnr refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* two stages on ckv falling edges
* the second samples a full ckv period after the first, which is the first stage's time to resolve
xf1 refb ckvb hold vdd vss retime_dffp
xf2 hold ckv ckvb late vdd vss retime_dffs

* output inverter, drives about 25 ff of counter inputs and wire
* ckr starts to rise as ckv falls, so it reaches the counter within about 50 ps of that edge
xp1 ckr late vdd vdd sg13_lv_pmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn1 ckr late vss vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire load
cw1 late vss 1f

.ends
