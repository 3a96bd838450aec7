* static master-slave flip-flop on the falling edge of ckv, q takes d and qb its complement
* clocked inverters throughout, so a ckvb that lags ckv cannot race through both latches
.subckt retime_dffs d ckv ckvb q qb vdd vss master=1 slave=1 keeper=1
* master, open while ckv is high, has the high half cycle to swing the slave's gates either way
xpm1 nm1 d vdd vdd sg13_lv_pmos w={2.0u*master} l=0.13u as={2.0u*master*0.34u} ad={2.0u*master*0.34u} ps={2*(2.0u*master+0.34u)} pd={2*(2.0u*master+0.34u)}
xpm2 x ckvb nm1 vdd sg13_lv_pmos w={2.0u*master} l=0.13u as={2.0u*master*0.34u} ad={2.0u*master*0.34u} ps={2*(2.0u*master+0.34u)} pd={2*(2.0u*master+0.34u)}
xnm2 x ckv nm2 vss sg13_lv_nmos w={1.0u*master} l=0.13u as={1.0u*master*0.34u} ad={1.0u*master*0.34u} ps={2*(1.0u*master+0.34u)} pd={2*(1.0u*master+0.34u)}
xnm1 nm2 d vss vss sg13_lv_nmos w={1.0u*master} l=0.13u as={1.0u*master*0.34u} ad={1.0u*master*0.34u} ps={2*(1.0u*master+0.34u)} pd={2*(1.0u*master+0.34u)}
* slave, open while ckv is low, drives q and its load itself
* q rises through the pmos pair as soon as ckv falls, with no gate in the way, so the pair is wide
xps1 ns1 x vdd vdd sg13_lv_pmos w={2.0u*slave} l=0.13u ng=2 as={2.0u*slave*0.34u} ad={2.0u*slave*0.19u} ps={2*2.0u*slave+1.36u} pd={2.0u*slave+0.76u}
xps2 q ckv ns1 vdd sg13_lv_pmos w={2.0u*slave} l=0.13u ng=2 as={2.0u*slave*0.34u} ad={2.0u*slave*0.19u} ps={2*2.0u*slave+1.36u} pd={2.0u*slave+0.76u}
* q falls after ckvb rises and nothing times that edge, so the nmos pair is half as wide
xns2 q ckvb ns2 vss sg13_lv_nmos w={1.0u*slave} l=0.13u as={1.0u*slave*0.34u} ad={1.0u*slave*0.34u} ps={2*(1.0u*slave+0.34u)} pd={2*(1.0u*slave+0.34u)}
xns1 ns2 x vss vss sg13_lv_nmos w={1.0u*slave} l=0.13u as={1.0u*slave*0.34u} ad={1.0u*slave*0.34u} ps={2*(1.0u*slave+0.34u)} pd={2*(1.0u*slave+0.34u)}
* feedback inverter, drives only the keeper
* nmos as wide as the pmos, so a rising q that ends the low half cycle short of the rail still
* trips it and the keeper completes the edge
xpq qb q vdd vdd sg13_lv_pmos w={0.6u*keeper} l=0.13u as={0.6u*keeper*0.34u} ad={0.6u*keeper*0.34u} ps={2*(0.6u*keeper+0.34u)} pd={2*(0.6u*keeper+0.34u)}
xnq qb q vss vss sg13_lv_nmos w={0.6u*keeper} l=0.13u as={0.6u*keeper*0.34u} ad={0.6u*keeper*0.34u} ps={2*(0.6u*keeper+0.34u)} pd={2*(0.6u*keeper+0.34u)}
* keeper, drives q while ckv is high, so that the stage is static and a partial edge on q
* regenerates before the slave opens again
* it never drives against the slave, so it can be strong
xpf1 nf1 qb vdd vdd sg13_lv_pmos w={0.6u*keeper} l=0.13u as={0.6u*keeper*0.34u} ad={0.6u*keeper*0.34u} ps={2*(0.6u*keeper+0.34u)} pd={2*(0.6u*keeper+0.34u)}
xpf2 q ckvb nf1 vdd sg13_lv_pmos w={0.6u*keeper} l=0.13u as={0.6u*keeper*0.34u} ad={0.6u*keeper*0.34u} ps={2*(0.6u*keeper+0.34u)} pd={2*(0.6u*keeper+0.34u)}
xnf2 q ckv nf2 vss sg13_lv_nmos w={0.3u*keeper} l=0.13u as={0.3u*keeper*0.34u} ad={0.3u*keeper*0.34u} ps={2*(0.3u*keeper+0.34u)} pd={2*(0.3u*keeper+0.34u)}
xnf1 nf2 qb vss vss sg13_lv_nmos w={0.3u*keeper} l=0.13u as={0.3u*keeper*0.34u} ad={0.3u*keeper*0.34u} ps={2*(0.3u*keeper+0.34u)} pd={2*(0.3u*keeper+0.34u)}
.ends

* master-slave flip-flop on the falling edge of ckv for a ref that may change at that edge,
* q takes d
* its master latch closes through the slave, so a marginal sample regenerates while ckv is low
.subckt retime_sync d ckv ckvb q vdd vss master=1 slave=1 keeper=1
* master, open while ckv is high
xpm1 nm1 d vdd vdd sg13_lv_pmos w={2.0u*master} l=0.13u as={2.0u*master*0.34u} ad={2.0u*master*0.34u} ps={2*(2.0u*master+0.34u)} pd={2*(2.0u*master+0.34u)}
xpm2 m ckvb nm1 vdd sg13_lv_pmos w={2.0u*master} l=0.13u as={2.0u*master*0.34u} ad={2.0u*master*0.34u} ps={2*(2.0u*master+0.34u)} pd={2*(2.0u*master+0.34u)}
xnm2 m ckv nm2 vss sg13_lv_nmos w={1.0u*master} l=0.13u as={1.0u*master*0.34u} ad={1.0u*master*0.34u} ps={2*(1.0u*master+0.34u)} pd={2*(1.0u*master+0.34u)}
xnm1 nm2 d vss vss sg13_lv_nmos w={1.0u*master} l=0.13u as={1.0u*master*0.34u} ad={1.0u*master*0.34u} ps={2*(1.0u*master+0.34u)} pd={2*(1.0u*master+0.34u)}
* master keeper, open while ckv is low, closes the loop m, q, m
* it never drives against the master, so it is as strong as the slave allows
xpk1 nk1 q vdd vdd sg13_lv_pmos w={2.0u*keeper} l=0.13u as={2.0u*keeper*0.34u} ad={2.0u*keeper*0.34u} ps={2*(2.0u*keeper+0.34u)} pd={2*(2.0u*keeper+0.34u)}
xpk2 m ckv nk1 vdd sg13_lv_pmos w={2.0u*keeper} l=0.13u as={2.0u*keeper*0.34u} ad={2.0u*keeper*0.34u} ps={2*(2.0u*keeper+0.34u)} pd={2*(2.0u*keeper+0.34u)}
xnk2 m ckvb nk2 vss sg13_lv_nmos w={1.0u*keeper} l=0.13u as={1.0u*keeper*0.34u} ad={1.0u*keeper*0.34u} ps={2*(1.0u*keeper+0.34u)} pd={2*(1.0u*keeper+0.34u)}
xnk1 nk2 q vss vss sg13_lv_nmos w={1.0u*keeper} l=0.13u as={1.0u*keeper*0.34u} ad={1.0u*keeper*0.34u} ps={2*(1.0u*keeper+0.34u)} pd={2*(1.0u*keeper+0.34u)}
* slave, open while ckv is low, drives the next master's gates within the low half cycle
* q floats while ckv is high, after a low half cycle of regeneration
xps1 ns1 m vdd vdd sg13_lv_pmos w={2.0u*slave} l=0.13u ng=2 as={2.0u*slave*0.34u} ad={2.0u*slave*0.19u} ps={2*2.0u*slave+1.36u} pd={2.0u*slave+0.76u}
xps2 q ckv ns1 vdd sg13_lv_pmos w={2.0u*slave} l=0.13u ng=2 as={2.0u*slave*0.34u} ad={2.0u*slave*0.19u} ps={2*2.0u*slave+1.36u} pd={2.0u*slave+0.76u}
xns2 q ckvb ns2 vss sg13_lv_nmos w={1.0u*slave} l=0.13u as={1.0u*slave*0.34u} ad={1.0u*slave*0.34u} ps={2*(1.0u*slave+0.34u)} pd={2*(1.0u*slave+0.34u)}
xns1 ns2 m vss vss sg13_lv_nmos w={1.0u*slave} l=0.13u as={1.0u*slave*0.34u} ad={1.0u*slave*0.34u} ps={2*(1.0u*slave+0.34u)} pd={2*(1.0u*slave+0.34u)}
.ends

.subckt retime ref ckv ckr vdd vss

* local ckv complement, clocks the clocked inverters of both stages, about 14 um of gate
xpk ckvb ckv vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xnk ckvb ckv vss vss sg13_lv_nmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* two stages on ckv falling edges
* the first takes ref itself, its master is the load ref sees
* it regenerates a marginal sample for the whole low half cycle, and hold settles within it, so the
* second stage's master has the whole high half cycle
xf1 ref ckv ckvb hold vdd vss retime_sync master=4 slave=5 keeper=2.5
* the second drives ckr, about 45 ff of counter, logic and wire, straight from its slave
* its master swings the slave's 12 um of gate
xf2 hold ckv ckvb ckr late vdd vss retime_dffs master=6 slave=5 keeper=4

.ends
