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
.subckt counter_dffp_nand2 a b clk q vdd vss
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
* drives one flip-flop input within half a cycle, nmos kept below stage 2 so a held high dips only briefly
xp7 q y vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xn8 q clk n3 vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn9 n3 y vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends

* negative-edge tspc flip-flop, q takes the complement of d
.subckt counter_dffn d clk q vdd vss
* clocked by g, which stays high for one ckv cycle and low for three, so every device is small
xp1 x d vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn2 x d n1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn3 n1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn4 y clk vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* the clocked pmos sits next to y as in counter_dffp
xp5 n2 x vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xp6 y clk n2 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* drives one ripple clock and one capture input, sharp edges because the full carry has three cycles
xp7 n3 clk vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xp8 q y n3 vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xn9 q y vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
.ends

* tspc latch with a nand2 in its first stage, q = a and b while clk is high, held while clk is low
.subckt counter_latch_nand2 a b clk q vdd vss
* slow inputs, minimum pull-up
xp1a x a vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xp1b x b vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* three nmos in series, clock last to arrive and at the top
* a ckr edge just before ckv rises must reach q within the high half cycle, so the stack is wide
xn3 x clk n1 vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2a n1 a n2 vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2b n2 b vss vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* second stage drives the wide nand nmos and the flag stack within the high half cycle
xp4 q x vdd vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xn5 q clk n3 vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xn6 n3 x vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
.ends

.subckt counter ckv ckr q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* low pair, a johnson counter on ckv
* states (a b) run 10 11 01 00, which are the low counts 0 1 2 3
xa b ckv a vdd vss counter_dffp s=2.5 o=2.5
xb ab ckv b vdd vss counter_dffp s=2.5 o=2.5
* inside the 4.32 ghz loop, drives flop b, the q1 sampler and the decode
xpi ab a vdd vdd sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xni ab a vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* drives the q0 sampler, small to keep the load on b down
xpbb bb b vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbb bb b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* low sampler on ckr
* ab and bb settle later after a ckv edge than a and b, which centres the sampling window on a late ckr
* first stages at 1.5 size, because x has to rise between ab or bb settling and ckr
xs0 bb ckr bs vdd vss counter_dffp s=1.5 o=0.75
xs1 ab ckr sa vdd vss counter_dffp s=1.5 o=0.75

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

* quarter-rate gating
* hb is low during count 3, registered from the count 2 decode
* g is hb a cycle later and inverted, high during count 0
* g is never held high across an edge, so it has none of the dips a tspc output shows then
* g must settle before ckv falls, so its flip-flop is sized as the johnson pair with a stronger output
xh ab b ckv hb vdd vss counter_dffp_nand2
xg hb ckv g vdd vss counter_dffp s=2.5 o=4
* s is ckr and zb as they stood when ckv last fell
* a ckr edge later than that waits for the next quarter-rate window
xs ckr zb ckv s vdd vss counter_latch_nand2
* drives the nand and the flag stack, sized for a 20 ps edge
xpk ckvb ckv vdd vdd sg13_lv_pmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnk ckvb ckv vss vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* clksb = nand(ckvb, g, s), low while ckv is low in count 0 when a capture is due
* g and s only move after ckvb has fallen, so the window opens and closes on ckv
* three nmos in series open the window into six capture clocks and the wire, ckvb arrives last and sits at the top
* at ss the window is barely longer than the fall through the stack, so the stack is wide
xne1 clksb ckvb ne1 vss sg13_lv_nmos w=5.0u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xne2 ne1 g ne2 vss sg13_lv_nmos w=5.0u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xne3 ne2 s vss vss sg13_lv_nmos w=5.0u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* the closing edge follows ckv rising and times the capture, so its pmos is wide
xpe1 clksb ckvb vdd vdd sg13_lv_pmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* the other two only hold clksb high
xpe2 clksb g vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpe3 clksb s vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* capture done flag, pulled low in the window and set again while ckr is low
* the window needs s, so it never overlaps a low ckr and the pmos never fights the stack
* zb floats above vdd after ckr rises, and three nmos in series must pull it below the latch threshold in the window
xnz1 zb ckvb nz1 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnz2 nz1 g nz2 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnz3 nz2 s vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpz zb ckr vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* upper ripple counter, r counts down so its complement counts up
* r0 moves on the falling edge of g, just after the capture, and the full carry has until the next window, three cycles
* at ss and 4.32 ghz the full carry takes most of that, so the ripple flip-flops are sized for speed, not count
xr0 r0 g r0 vdd vss counter_dffn
xr1 r1 r0 r1 vdd vss counter_dffp s=1.5 o=1.5
xr2 r2 r1 r2 vdd vss counter_dffp s=1.5 o=1.5
xr3 r3 r2 r3 vdd vss counter_dffp s=1.5 o=1.5
xr4 r4 r3 r4 vdd vss counter_dffp s=1.5 o=1.5
xr5 r5 r4 r5 vdd vss counter_dffp s=1.5 o=1.5

* upper capture on the rising edge of clksb, which is the ckv rising edge into count 1
* the ripple moves only after g falls and has settled long before, so the capture always takes a whole value
* the outputs are driven while clksb is high, which is nearly the whole quarter-rate period
* first stages at half size to lighten clksb, because their input has been steady for three cycles
xc0 r0 clksb q2 vdd vss counter_dffp s=0.5 o=0.75
xc1 r1 clksb q3 vdd vss counter_dffp s=0.5 o=0.75
xc2 r2 clksb q4 vdd vss counter_dffp s=0.5 o=0.75
xc3 r3 clksb q5 vdd vss counter_dffp s=0.5 o=0.75
xc4 r4 clksb q6 vdd vss counter_dffp s=0.5 o=0.75
xc5 r5 clksb q7 vdd vss counter_dffp s=0.5 o=0.75

* wire loads
cw1 ckv vss 6f
cw2 clksb vss 5f
cw3 ckr vss 3f
cw4 a vss 2f
cw5 b vss 2f

.ends
