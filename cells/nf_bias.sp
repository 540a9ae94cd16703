* nf_bias: constant-gm reference (beta multiplier) for the low-mode tails and the test buffers
.subckt nf_bias vbp vbt vdd vss

* NMOS pair, 1:4, in weak inversion like the low-mode signal inverters, so Iref
* comes out proportional to absolute temperature and their gm stays nearly flat
* Every device of the reference is four times the width that 4.4 uA needs, with four
* times the current at the same densities, so vbp and the tails' currents stay put while
* vbp's source resistance falls fourfold. vbp carries every low-mode tail, whose drains
* jump at a mode step; at one width the low-mode common mode still drifted with vbp 700 ns
* after a middle-to-low step (modestep at tt, 85 C).
xn1 n1 n1 vss vss sg13_lv_nmos w=64u l=1u ng=16
xn2 d2 n1 ns vss sg13_lv_nmos w=256u l=1u ng=64

* cascode holds the drain of xn2 at about v(n1), because its DIBL alone
* moved Iref by 5 percent per 100 mV of supply (now under 1 percent)
* xp3, xc3 and xn3 are one more Iref branch that sets the cascode gate
xc2 vbp vc d2 vss sg13_lv_nmos w=32u l=1u ng=8
xp3 vc vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xc3 vc vc n3 vss sg13_lv_nmos w=32u l=1u ng=8
xn3 n3 n3 vss vss sg13_lv_nmos w=64u l=1u ng=16

* PMOS mirror, xp2 is the reference device that every low-mode tail copies
* (each side of nf_gm has a tail of three of them)
xp1 n1 vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xp2 vbp vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=8

* Iref is about 45 mV / R at 27 C and rises with absolute temperature.
* R = (260 Ohm * l + 70 Ohm um) / w, about 2.55 kOhm here for 17.7 uA at tt, which puts
* the low-mode code-15 cutoff at 22.7 MHz at fast (ac bench).
* To trim, scale l by the inverse of the wanted change in Iref (43 to 52 mV
* over R between 4.5 kOhm and 1.15 kOhm).
xr ns vss vss rppd w=4u l=39u b=0

* start-up
* xsi pulls vbp down until the mirror feeds xn1, then xsd, half of xn1, takes st
* low and sinks about sixteen times what the long pull-up xsu can supply
xsu st vss vdd vdd sg13_lv_pmos w=0.5u l=30u ng=1
xsd st n1 vss vss sg13_lv_nmos w=32u l=1u ng=8
xsi vbp st vss vss sg13_lv_nmos w=4u l=1u ng=4

* test buffer reference, 2.5 times Iref (about 44 uA at tt)
xpt vbt vbp vdd vdd sg13_lv_pmos w=80u l=1u ng=20
xnt vbt vbt vss vss sg13_lv_nmos w=2u l=1u ng=2
.ends nf_bias
