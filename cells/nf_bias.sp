* nf_bias: constant-gm reference (beta multiplier) for the low-mode tails and the test buffers
.subckt nf_bias vbp vbt vdd vss

* NMOS pair, 1:4, at about the low-mode inversion level of the signal inverters
xn1 n1 n1 vss vss sg13_lv_nmos w=16u l=1u ng=4
xn2 d2 n1 ns vss sg13_lv_nmos w=64u l=1u ng=16

* cascode holds the drain of xn2 at about v(n1), because its DIBL alone
* moved Iref by 5 percent per 100 mV of supply
xc2 vbp vc d2 vss sg13_lv_nmos w=8u l=1u ng=2
xp3 vc vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xc3 vc vc n3 vss sg13_lv_nmos w=8u l=1u ng=2
xn3 n3 n3 vss vss sg13_lv_nmos w=16u l=1u ng=4

* PMOS mirror, xp2 is the reference device that every low-mode tail copies
xp1 n1 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xp2 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* Iref is set by this resistor
xr ns vss vss rppd w=1u l=35u b=0

* start-up
* xsu is a weak pull-up, so xsd (a copy of xn1) pulls the gate of xsi to vss once the loop conducts
xsu st vss vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1
xsd st n1 vss vss sg13_lv_nmos w=16u l=1u ng=4
xsi vbp st n1 vss sg13_lv_nmos w=1u l=0.5u ng=1

* test buffer reference, 10 times Iref
xpt vbt vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=10
xnt vbt vbt vss vss sg13_lv_nmos w=2u l=1u ng=2
.ends nf_bias
