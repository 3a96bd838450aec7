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

* positive-edge tspc flip-flop with a nand2 in its first stage, q = nand(a, b)
.subckt counter_dffp_nand2 a b clk q vdd vss o=1
* parallel pmos under the clocked pmos, so x rises through two devices
xp1a n1 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xp1b n1 b vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xp2 x clk n1 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* two nmos in series, unclocked, light load on ab and b
xn3a x a n4 vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn3b n4 b vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* stage 2 and 3 sized as the johnson pair
xp4 y clk vdd vdd sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn5 y clk n2 vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn6 n2 x vss vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* drives its load within the high half cycle, the only time it pulls down, o scales it for a gate input
* nmos kept below stage 2 so a held high dips only briefly
xp7 q y vdd vdd sg13_lv_pmos w={1.6u*o} l=0.13u as={0.544p*o} ad={0.544p*o} ps={2*(1.6u*o+0.34u)} pd={2*(1.6u*o+0.34u)}
xn8 q clk n3 vss sg13_lv_nmos w={1.0u*o} l=0.13u as={0.34p*o} ad={0.34p*o} ps={2*(1.0u*o+0.34u)} pd={2*(1.0u*o+0.34u)}
xn9 n3 y vss vss sg13_lv_nmos w={1.0u*o} l=0.13u as={0.34p*o} ad={0.34p*o} ps={2*(1.0u*o+0.34u)} pd={2*(1.0u*o+0.34u)}
.ends

* negative-edge tspc flip-flop, q takes the complement of d
.subckt counter_dffn d clk q vdd vss
* its inputs are steady for a cycle or more before its clock falls, so the first two stages are small
xp1 x d vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn2 x d n1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn3 n1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn4 y clk vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* the clocked pmos sits next to y as in counter_dffp
xp5 n2 x vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xp6 y clk n2 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* drives one count bit and its logic load, or one ripple clock, while clk is low
xp7 n3 clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xp8 q y n3 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xn9 q y vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends

.subckt counter ckv ckr q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* low pair, a johnson counter on ckv
* states (a b) run 10 11 01 00, which are the low counts 0 1 2 3
* flop a, the ab inverter and flop b form a loop that must close within one ckv cycle
* at 2.5 and o=2.5 the pair alone ran a five-state cycle at ss and 4.27 ghz with the counter bench's ckv
* drive and its fanout, so both flip-flops are larger
xa b ckv a vdd vss counter_dffp s=3.5 o=4
xb ab ckv b vdd vss counter_dffp s=3.5 o=4
* inside the loop, drives flop b, the q1 sampler and the window decode, wide for the same reason
xpi ab a vdd vdd sg13_lv_pmos w=5.0u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xni ab a vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
* drives the q0 sampler and the window decode, small to keep the load on b down
xpbb bb b vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbb bb b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* low sampler
* ckr rises just after a ckv falling edge, where ab and bb can be moving at ss, so a latch open
* while ckv is high passes it on to the next rising edge as ckrl falling
* ab and bb move only after that edge and an inverter, so the samplers take the pair as it stood
* for the whole cycle before it
* ckrl must reach the rail within the high half cycle, else ckvb couples it back over the threshold and
* the samplers see a second edge (seen at ss with 1 um nmos), so the stack is wide for its 8 ff
xpl1 nl1 ckr vdd vdd sg13_lv_pmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpl2 ckrl ckvb nl1 vdd sg13_lv_pmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnl2 ckrl ckv nl2 vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xnl1 nl2 ckr vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
* outputs driven while ckrl is low, from the sample until ckr has fallen again
xs0 bb ckrl bs vdd vss counter_dffn
xs1 ab ckrl sa vdd vss counter_dffn

* q1 = not sa and q0 = xnor(sa, bs), after the sampler so that no gate delay sits ahead of it
* drives q1 and its logic load
xpq1 q1 sa vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnq1 q1 sa vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* minimum size, drives the clocked inverters only
xpnb bsb bs vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnnb bsb bs vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* two clocked inverters drive q0 and its logic load
xpx1 nx1 bsb vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpx2 q0 q1 nx1 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnx1 q0 sa nx2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnx2 nx2 bsb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpx3 nx3 bs vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpx4 q0 sa nx3 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnx3 q0 q1 nx4 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnx4 nx4 bs vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* quarter-rate capture window
* gb is low during count 0, registered from the count 3 decode, so it has a whole cycle to settle
xg ab bb ckv gb vdd vss counter_dffp_nand2
* sb is low while a capture is due, ckr and zb as they stood at the last ckv rising edge
* ckr rises within about 50 ps of a falling edge at ss, so it has half a cycle either side of this
* flip-flop's edge, where a sample on the falling edge met it mid-swing and left sb at mid-rail
* sb has to swing the nor's 6 um of gate within the high half cycle, else the window opens as a runt
* and zb is left at mid-rail (seen at ss with the plain output stage), so its output stage is larger
xs ckr zb ckv sb vdd vss counter_dffp_nand2 o=2.5
* clocks the ckr latch, about 6 um of gate
xpk ckvb ckv vdd vdd sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnk ckvb ckv vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* clks = nor(gb, sb), high in count 0 while a capture is due
* gb and sb both move just after rising edges, so the window lasts one whole cycle and its falling edge
* times the capture
* it drives six capture clocks and the wire, the falling edge through one nmos, so the nmos are wide
xpw1 nw1 gb vdd vdd sg13_lv_pmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpw2 clks sb nw1 vdd sg13_lv_pmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnw1 clks gb vss vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnw2 clks sb vss vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* capture done flag, pulled low in the window and set again while ckr is low
* the window opens after a rising edge and lasts a cycle, so zb is low well before xs samples it again
* the window needs ckr high, so the pmos never fights the nmos
xnz zb clks vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpz zb ckr vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* upper ripple counter, r counts down so its complement counts up
* r0 moves when a falls, on the ckv rising edge from count 1 to 2, one cycle after the capture
* window closes, so the full carry has three cycles to settle and never races the capture
* clocked from a, not ab, to keep the load inside the johnson loop down
xr0 r0 a r0 vdd vss counter_dffn
xr1 r1 r0 r1 vdd vss counter_dffp s=1.5 o=1.5
xr2 r2 r1 r2 vdd vss counter_dffp s=1.5 o=1.5
xr3 r3 r2 r3 vdd vss counter_dffp s=1.5 o=1.5
xr4 r4 r3 r4 vdd vss counter_dffp s=1.5 o=1.5
xr5 r5 r4 r5 vdd vss counter_dffp s=1.5 o=1.5

* upper capture on the falling edge of clks, at the end of the window
* the outputs are driven while clks is low, which is all but the window
xc0 r0 clks q2 vdd vss counter_dffn
xc1 r1 clks q3 vdd vss counter_dffn
xc2 r2 clks q4 vdd vss counter_dffn
xc3 r3 clks q5 vdd vss counter_dffn
xc4 r4 clks q6 vdd vss counter_dffn
xc5 r5 clks q7 vdd vss counter_dffn

* wire loads
cw1 ckv vss 6f
cw2 clks vss 5f
cw3 ckr vss 3f
cw7 ckrl vss 2f
cw4 a vss 2f
cw5 b vss 2f
cw6 ab vss 2f

.ends
