* nf_bias: constant-gm reference (beta multiplier) for the low-mode tails and the test buffers
.subckt nf_bias vbp vbt vdd vss

* NMOS pair, 1:4, in weak inversion like the low-mode signal inverters, so Iref
* comes out proportional to absolute temperature and their gm stays nearly flat
xn1 n1 n1 vss vss sg13_lv_nmos w=16u l=1u ng=4
xn2 d2 n1 ns vss sg13_lv_nmos w=64u l=1u ng=16

* cascode holds the drain of xn2 at about v(n1), because its DIBL alone
* moved Iref by 5 percent per 100 mV of supply (now under 1 percent)
* xp3, xc3 and xn3 are one more Iref branch that sets the cascode gate
xc2 vbp vc d2 vss sg13_lv_nmos w=8u l=1u ng=2
xp3 vc vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xc3 vc vc n3 vss sg13_lv_nmos w=8u l=1u ng=2
xn3 n3 n3 vss vss sg13_lv_nmos w=16u l=1u ng=4

* PMOS mirror, xp2 is the reference device that every low-mode tail copies
* (each side of nf_gm has a tail of 12 of them)
xp1 n1 vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xp2 vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* Iref is about 45 mV / R at 27 C and rises with absolute temperature.
* R = 260 Ohm * l / w + 70 Ohm, about 10.2 kOhm here for 4.4 uA at tt, which puts the
* low-mode code-15 cutoff at 22.6 MHz at fast (ac bench).
* To trim, scale l by the inverse of the wanted change in Iref (43 to 52 mV
* over R between 18 kOhm and 4.6 kOhm).
xr ns vss vss rppd w=1u l=39u b=0

* start-up
* xsi pulls vbp down until the mirror feeds xn1, then xsd, half of xn1, takes st
* low and sinks four times what the long pull-up xsu can supply
xsu st vss vdd vdd sg13_lv_pmos w=0.5u l=30u ng=1
xsd st n1 vss vss sg13_lv_nmos w=8u l=1u ng=2
xsi vbp st vss vss sg13_lv_nmos w=1u l=1u ng=1

* test buffer reference, 10 times Iref (about 44 uA at tt)
xpt vbt vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=20
xnt vbt vbt vss vss sg13_lv_nmos w=2u l=1u ng=2
.ends nf_bias
