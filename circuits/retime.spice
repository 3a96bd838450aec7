* positive-edge tspc flip-flop, q takes the complement of d
.subckt retime_dffp d clk q vdd vss o=1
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
* output stage, o scales it for the output inverter of the second flip-flop
* it must swing its load within the low half of a ckv cycle, the only time it drives
xp7 q y vdd vdd sg13_lv_pmos w={1.6u*o} l=0.13u as={0.544p*o} ad={0.544p*o} ps={2*(1.6u*o+0.34u)} pd={2*(1.6u*o+0.34u)}
* kept below stage 2 so a held high dips only briefly
xn8 q clk n3 vss sg13_lv_nmos w={0.6u*o} l=0.13u as={0.204p*o} ad={0.204p*o} ps={2*(0.6u*o+0.34u)} pd={2*(0.6u*o+0.34u)}
xn9 n3 y vss vss sg13_lv_nmos w={0.6u*o} l=0.13u as={0.204p*o} ad={0.204p*o} ps={2*(0.6u*o+0.34u)} pd={2*(0.6u*o+0.34u)}
.ends

.subckt retime ref ckv ckr vdd vss

* local ckv complement, so both stages act on ckv falling edges
* its delay adds to ckr's, so it is sized for a 20 ps edge on the two clock inputs at ss
xpk ckvb ckv vdd vdd sg13_lv_pmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnk ckvb ckv vss vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ref input, also the load ref sees
xpr refb ref vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnr refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* two stages
* the second samples a full ckv period after the first, which is the first stage's time to resolve
xf1 refb ckvb hold vdd vss retime_dffp
xf2 hold ckvb late vdd vss retime_dffp o=2.5

* output inverter
* late dips by less than 0.2 v at clock edges while it holds a high, well clear of the inverter threshold
* drives about 25 ff of counter inputs and wire
xp1 ckr late vdd vdd sg13_lv_pmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn1 ckr late vss vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire load
cw1 late vss 1f

.ends
