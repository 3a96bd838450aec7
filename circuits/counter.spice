* positive-edge tspc flip-flop, q takes the complement of d
.subckt counter_dffp d clk q vdd vss s=1 o=1
* two pmos in series, twice the nmos
xp1 n1 d vdd vdd sg13_lv_pmos w={0.8u*s} l=0.13u as={0.272p*s} ad={0.272p*s} ps={2*(0.8u*s+0.34u)} pd={2*(0.8u*s+0.34u)}
* as xp1
xp2 x clk n1 vdd sg13_lv_pmos w={0.8u*s} l=0.13u as={0.272p*s} ad={0.272p*s} ps={2*(0.8u*s+0.34u)} pd={2*(0.8u*s+0.34u)}
* single nmos, light load on d
xn3 x d vss vss sg13_lv_nmos w={0.4u*s} l=0.13u as={0.136p*s} ad={0.136p*s} ps={2*(0.4u*s+0.34u)} pd={2*(0.4u*s+0.34u)}
* precharge has to finish within the low half of a 4.32 ghz cycle
xp4 y clk vdd vdd sg13_lv_pmos w={0.8u*s} l=0.13u as={0.272p*s} ad={0.272p*s} ps={2*(0.8u*s+0.34u)} pd={2*(0.8u*s+0.34u)}
* evaluate path sets clock to q
* the clocked nmos sits next to y, so x only couples into n2, which is already low when y falls
xn5 y clk n2 vss sg13_lv_nmos w={0.8u*s} l=0.13u as={0.272p*s} ad={0.272p*s} ps={2*(0.8u*s+0.34u)} pd={2*(0.8u*s+0.34u)}
xn6 n2 x vss vss sg13_lv_nmos w={0.8u*s} l=0.13u as={0.272p*s} ad={0.272p*s} ps={2*(0.8u*s+0.34u)} pd={2*(0.8u*s+0.34u)}
* drives the output load
xp7 q y vdd vdd sg13_lv_pmos w={0.8u*o} l=0.13u as={0.272p*o} ad={0.272p*o} ps={2*(0.8u*o+0.34u)} pd={2*(0.8u*o+0.34u)}
* weaker than stage 2 so y falls before q dips
xn8 q clk n3 vss sg13_lv_nmos w={0.5u*o} l=0.13u as={0.17p*o} ad={0.17p*o} ps={2*(0.5u*o+0.34u)} pd={2*(0.5u*o+0.34u)}
* as xn8
xn9 n3 y vss vss sg13_lv_nmos w={0.5u*o} l=0.13u as={0.17p*o} ad={0.17p*o} ps={2*(0.5u*o+0.34u)} pd={2*(0.5u*o+0.34u)}
.ends

.subckt counter ckv ckr q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* low pair, a johnson counter on ckv
* states (a b) run 10 11 01 00, which are the low counts 0 1 2 3
* flop a, the ab inverter and flop b form a loop that must close within one ckv cycle at ss
xa b ckv a vdd vss counter_dffp s=3.5 o=4
xb ab ckv b vdd vss counter_dffp s=3.5 o=4
* inside the loop, drives flop b, the capture flag and the ripple clock
xpi ab a vdd vdd sg13_lv_pmos w=5.0u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xni ab a vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
* drives the capture flag, which must settle before ckr rises at ss
xpbb bb b vdd vdd sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnbb bb b vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ripple clock, rises with a at count 0, minimum size so it adds little to ab
xpar ar ab vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnar ar ab vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* low sampler on ckr
* a and b hold from their clock to q after one ckv rising edge to the same after the next, and ckr
* rises about that long after the falling edge between, so the samplers take them near the middle
* of that window at every corner
* the outputs are driven while ckr is high, which covers the read on REF's falling edge
* q1 = not a comes straight from its sampler, which drives q1's logic load and the decode
xs0 b ckr nb vdd vss counter_dffp
xs1 a ckr q1 vdd vss counter_dffp o=1.5

* q0 = xnor(a, b), after the sampler so that no gate delay sits ahead of it
* minimum size, drive the decode only
xpsa sa q1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnsa sa q1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpbs bs nb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnbs bs nb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* two pmos pairs and two nmos pairs drive q0 and its logic load
xpx1 nx1 sa vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpx2 q0 bs nx1 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpx3 nx3 q1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpx4 q0 nb nx3 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnx1 q0 sa nx2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnx2 nx2 nb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnx3 q0 q1 nx4 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnx4 nx4 bs vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* upper ripple counter, r counts down so its complement counts up
* r0 moves when a rises into count 0, so the full carry has three cycles before count 3
xr0 r0 ar r0 vdd vss counter_dffp
xr1 r1 r0 r1 vdd vss counter_dffp
xr2 r2 r1 r2 vdd vss counter_dffp
xr3 r3 r2 r3 vdd vss counter_dffp
xr4 r4 r3 r4 vdd vss counter_dffp
xr5 r5 r4 r5 vdd vss counter_dffp

* upper capture flag
* zb is set while ckr is low and falls at the first count 3 that ckr is high in, which is the count
* of the low sample or the next count 3 after it, so the ripple has settled and stays so for half a
* cycle or more, and the upper count matches the low sample
* low counts 0 to 2 wait for count 3 of the same group, and a ckr edge in count 3 is taken at once
xpz zb ckr vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* three nmos in series, in this order so that zb never shares charge with a node left low while
* ckr is high, only in count 3, when it is meant to fall
xnz1 zb bb nz1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnz2 nz1 ab nz2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnz3 nz2 ckr vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* keepers, long so that the precharge and the stack each overcome them, hold zb once set
* through the rest of ckr's high time, so clks rises exactly once
xpzk zb clks vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnzk zb clks vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* drives six capture clocks and the wire
xpck clks zb vdd vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnck clks zb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* upper capture on the rising edge of clks
* the outputs are driven while clks is high, from the capture until ckr falls
* first stages at half size to lighten clks, because their input has been steady for two cycles
xc0 r0 clks q2 vdd vss counter_dffp s=0.5 o=0.75
xc1 r1 clks q3 vdd vss counter_dffp s=0.5 o=0.75
xc2 r2 clks q4 vdd vss counter_dffp s=0.5 o=0.75
xc3 r3 clks q5 vdd vss counter_dffp s=0.5 o=0.75
xc4 r4 clks q6 vdd vss counter_dffp s=0.5 o=0.75
xc5 r5 clks q7 vdd vss counter_dffp s=0.5 o=0.75

* wire loads
cw1 ckv vss 6f
cw2 clks vss 5f
cw3 ckr vss 3f
cw4 a vss 2f
cw5 b vss 2f
cw6 ab vss 2f

.ends
