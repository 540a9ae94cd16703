* nf_cmamp: error amplifier of the low-mode common-mode loop, drives vbn
.subckt nf_cmamp inp inn out vbp vdd vss

* tail, 2 times Iref
xpb nb vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xnb nb nb vss vss sg13_lv_nmos w=4u l=1u ng=1
xnt tail nb vss vss sg13_lv_nmos w=8u l=1u ng=2

* reference low-pass, 100 kOhm and about 3.5 pF
* vcmref follows a supply step at once, while the filter's low-mode level answers
* vbn faster than the replica does, so an unfiltered step made vbn overshoot and
* the output common mode ring
xrf inn ref vss rppd w=0.5u l=48u b=3
xcf vss ref vss vss sg13_lv_nmos w=15u l=20u ng=1

* NMOS pair, because a PMOS pair has no headroom at 1.08 V and -40 C
* out rises with inp and a higher vbn pulls vrep down, so the loop is negative
* long L for gain, since out sits anywhere from 0.52 V to 0.8 V over the corners
xn1 d1 inp tail vss sg13_lv_nmos w=4u l=4u ng=1
xn2 out ref tail vss sg13_lv_nmos w=4u l=4u ng=1
xp1 d1 d1 vdd vdd sg13_lv_pmos w=8u l=2u ng=1
xp2 out d1 vdd vdd sg13_lv_pmos w=8u l=2u ng=1

* compensation, about 19 pF with a 6 kOhm zero resistor
* The replica's gain from vbn to vrep spans 0.3 to 15 over the corners, since the
* NMOS tails come close to saturation at fast and cold. The cap sets the dominant
* pole at the low end, and the zero holds the phase where the replica node turns
* into a second integrator at the high end. Above the zero the amplifier drives the
* zero resistor in parallel with the whole filter's tail gates on vbn, which makes a
* pole; with 17 kOhm and 6 pF that pole left 35 degrees in high mode at fast and
* -40 C, where vbn carries less load than in low mode and the crossover is highest.
* A third of the resistor and three times the cap keep the zero where it was and
* move that pole up threefold.
xrz out cz vss rppd w=1u l=22u b=0
xcc vss cz vss vss sg13_lv_nmos w=60u l=25u ng=3
.ends nf_cmamp
