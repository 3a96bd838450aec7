.subckt dco_coarse_bit top bottom code vdd vss n=1
* n whole unit cells a bit keep the bank binary down to fringe and junction
* unit of about 10 fF a side sets the lsb near 5 MHz
xcap_p top plate_p cap_cmim w=2.52u l=2.52u m={n}
xcap_n bottom plate_n cap_cmim w=2.52u l=2.52u m={n}
* one 3 um finger a unit, q about 37 at 4 GHz, a third of the unit cap left when open
xswitch plate_p gate plate_n vss sg13_lv_nmos w={3u*n} l=0.13u ng={n}
+ as={0.57p*n} ad={0.57p*n} ps={6.76u*n} pd={6.76u*n}
* The plates follow the code, so an open switch sits reverse biased at vdd and a closed one
* gets its full gate drive. About 180 kohm a unit, scaled as 1/n so every bit settles alike.
xbias_p plate_p code vss rhigh w=0.5u l=56u m={n}
xbias_n plate_n code vss rhigh w=0.5u l=56u m={n}
* minimum inverter, drives one gate at band-search rate
xinv_p gate code vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_n gate code vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends dco_coarse_bit

.subckt dco_fine_unit top bottom code vddf vss
* One driver serves both varactors of a unit. Their gates share a control node that sits at
* a virtual ground for the tank, so a resistor pull-up to vddf is enough for the high level.
* smallest kit varactor
xvar_p top control top vss sg13_lv_nmos w=0.15u l=0.13u rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xvar_n bottom control bottom vss sg13_lv_nmos w=0.15u l=0.13u rfmode=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* on resistance a twentieth of the pull-up
xdriver control code vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* about 230 kohm, 5 uA from vddf while the bit is set
xpullup vddf control vss rhigh w=0.5u l=70u
.ends dco_fine_unit

.subckt dco oscp oscn ib dcostart c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ vdd vddf vss

* tail mirror
* ib sees vdd less 0.65 V at 100 uA, which leaves the bias sink its headroom
xref ib ib vdd vdd sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 90 fingers of the reference. The tail sits in triode at ss, where its width and gate drive
* set the pairs' headroom and with it the start-up gain; a wider reference costs that gain.
xtail tail tailgate vdd vdd sg13_lv_pmos w=900u l=0.3u ng=90 as=180p ad=171p ps=996u pd=934.2u

* tail gate filter
* The mirror multiplies the bias block's noise power by its ratio squared, so the tail gate
* is filtered near 16 kHz, well below the loop's offsets.
* about 1 Mohm
xfilter_r ib tailgate vss rhigh w=0.5u l=300u
* about 10 pF to vdd, so the gate follows the supply as the tail's source does
xfilter_c tailgate vdd cap_cmim w=82u l=82u
* Shorts the resistor during the dco start wait, which leaves the reference's 1/gm of about
* 1 kohm on the plate, some 10 ns. Its source sits near 0.55 V, so a 1.2 V gate keeps it on.
xfilter_switch ib dcostart tailgate vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.06p ad=0.76p ps=6.12u pd=3.52u

* cross-coupled pairs
* Wide pairs work near weak inversion, where they give the most gm for the little headroom
* left at ss. The start-up gain there with the hot coil sets the nmos width, and the pmos
* pair is kept narrower because its gate charge costs tuning range. Each pmos body is tied to
* the tail to drop its threshold.
xpair_pp oscp oscn tail tail sg13_lv_pmos w=240u l=0.13u ng=48 as=48.6p ad=45.6p ps=279.4u pd=258.2u
xpair_pn oscn oscp tail tail sg13_lv_pmos w=240u l=0.13u ng=48 as=48.6p ad=45.6p ps=279.4u pd=258.2u
xpair_np oscp oscn vss vss sg13_lv_nmos w=120u l=0.13u ng=40 as=25.05p ad=22.8p ps=151.7u pd=135.2u
xpair_nn oscn oscp vss vss sg13_lv_nmos w=120u l=0.13u ng=40 as=25.05p ad=22.8p ps=151.7u pd=135.2u

* fixed tank capacitance
* Two plates in opposite sense keep both sides equal. They set the top of the range, which is
* lowest at ff, where the pairs' capacitance grows; about 130 fF each puts it near 4.22 GHz.
xfixed_p oscp oscn cap_cmim w=9.3u l=9.3u
xfixed_n oscn oscp cap_cmim w=9.3u l=9.3u

* coarse bank
xcoarse0 oscp oscn c0 vdd vss dco_coarse_bit n=1
xcoarse1 oscp oscn c1 vdd vss dco_coarse_bit n=2
xcoarse2 oscp oscn c2 vdd vss dco_coarse_bit n=4
xcoarse3 oscp oscn c3 vdd vss dco_coarse_bit n=8
xcoarse4 oscp oscn c4 vdd vss dco_coarse_bit n=16
xcoarse5 oscp oscn c5 vdd vss dco_coarse_bit n=32
xcoarse6 oscp oscn c6 vdd vss dco_coarse_bit n=64

* fine bank
* The units hang on their own bus behind a series plate on each side, which divides a unit's
* step down to about 175 kHz at tt. The smallest varactor alone gives about three times that.
* about 150 fF against some 115 fF on the bus, which also divides the bus swing
xfine_series_p oscp finep cap_cmim w=10u l=10u
xfine_series_n oscn finen cap_cmim w=10u l=10u
* Both buses sit near 0.2 V, so with the swing on them an off varactor's junction sees at
* most about 0.2 V forward, short of conduction. The divider is held by its own plate.
* about 39 and 7.8 kohm, 25 uA, for 0.2 V
xfine_top vdd finebias vss rhigh w=0.5u l=12u
xfine_bottom finebias vss vss rhigh w=0.5u l=2.3u
* About 0.25 pF, 1.6 ns with the divider. At 1 pF the bus still crept by some 0.4 MHz a
* nanosecond, 2.5 ns after a whole-bank step (ff).
xfine_hold finebias vss cap_cmim w=13u l=13u
* about 10 kohm on some 250 fF, 2.5 ns for the bus itself
xfine_bias_p finep finebias vss rhigh w=0.5u l=3u
xfine_bias_n finen finebias vss rhigh w=0.5u l=3u
xfine0 finep finen f0 vddf vss dco_fine_unit
xfine1 finep finen f1 vddf vss dco_fine_unit
xfine2 finep finen f2 vddf vss dco_fine_unit
xfine3 finep finen f3 vddf vss dco_fine_unit
xfine4 finep finen f4 vddf vss dco_fine_unit
xfine5 finep finen f5 vddf vss dco_fine_unit
xfine6 finep finen f6 vddf vss dco_fine_unit
xfine7 finep finen f7 vddf vss dco_fine_unit
xfine8 finep finen f8 vddf vss dco_fine_unit
xfine9 finep finen f9 vddf vss dco_fine_unit
xfine10 finep finen f10 vddf vss dco_fine_unit
xfine11 finep finen f11 vddf vss dco_fine_unit
xfine12 finep finen f12 vddf vss dco_fine_unit
xfine13 finep finen f13 vddf vss dco_fine_unit
xfine14 finep finen f14 vddf vss dco_fine_unit
xfine15 finep finen f15 vddf vss dco_fine_unit
xfine16 finep finen f16 vddf vss dco_fine_unit
xfine17 finep finen f17 vddf vss dco_fine_unit
xfine18 finep finen f18 vddf vss dco_fine_unit
xfine19 finep finen f19 vddf vss dco_fine_unit
xfine20 finep finen f20 vddf vss dco_fine_unit
xfine21 finep finen f21 vddf vss dco_fine_unit
xfine22 finep finen f22 vddf vss dco_fine_unit
xfine23 finep finen f23 vddf vss dco_fine_unit
xfine24 finep finen f24 vddf vss dco_fine_unit
xfine25 finep finen f25 vddf vss dco_fine_unit
xfine26 finep finen f26 vddf vss dco_fine_unit
xfine27 finep finen f27 vddf vss dco_fine_unit
xfine28 finep finen f28 vddf vss dco_fine_unit
xfine29 finep finen f29 vddf vss dco_fine_unit
xfine30 finep finen f30 vddf vss dco_fine_unit
xfine31 finep finen f31 vddf vss dco_fine_unit
xfine32 finep finen f32 vddf vss dco_fine_unit
xfine33 finep finen f33 vddf vss dco_fine_unit
xfine34 finep finen f34 vddf vss dco_fine_unit
xfine35 finep finen f35 vddf vss dco_fine_unit
xfine36 finep finen f36 vddf vss dco_fine_unit
xfine37 finep finen f37 vddf vss dco_fine_unit
xfine38 finep finen f38 vddf vss dco_fine_unit
xfine39 finep finen f39 vddf vss dco_fine_unit
xfine40 finep finen f40 vddf vss dco_fine_unit
xfine41 finep finen f41 vddf vss dco_fine_unit
xfine42 finep finen f42 vddf vss dco_fine_unit
xfine43 finep finen f43 vddf vss dco_fine_unit
xfine44 finep finen f44 vddf vss dco_fine_unit
xfine45 finep finen f45 vddf vss dco_fine_unit
xfine46 finep finen f46 vddf vss dco_fine_unit
xfine47 finep finen f47 vddf vss dco_fine_unit
xfine48 finep finen f48 vddf vss dco_fine_unit
xfine49 finep finen f49 vddf vss dco_fine_unit
xfine50 finep finen f50 vddf vss dco_fine_unit
xfine51 finep finen f51 vddf vss dco_fine_unit
xfine52 finep finen f52 vddf vss dco_fine_unit
xfine53 finep finen f53 vddf vss dco_fine_unit
xfine54 finep finen f54 vddf vss dco_fine_unit
xfine55 finep finen f55 vddf vss dco_fine_unit
xfine56 finep finen f56 vddf vss dco_fine_unit
xfine57 finep finen f57 vddf vss dco_fine_unit
xfine58 finep finen f58 vddf vss dco_fine_unit
xfine59 finep finen f59 vddf vss dco_fine_unit
xfine60 finep finen f60 vddf vss dco_fine_unit
xfine61 finep finen f61 vddf vss dco_fine_unit
xfine62 finep finen f62 vddf vss dco_fine_unit
xfine63 finep finen f63 vddf vss dco_fine_unit

* estimated wire loads
cwire_oscp oscp vss 25f
cwire_oscn oscn vss 25f
cwire_tail tail vss 20f
cwire_tailgate tailgate vss 10f
cwire_finep finep vss 15f
cwire_finen finen vss 15f
.ends dco
