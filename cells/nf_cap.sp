* nf_cap: bridging MIM array, base C0 plus four binary bits
.subckt nf_cap p n c0 c1 c2 c3 vdd vss

* base capacitor, C0 = 200 fF at 1.5 fF/um2, as two halves of opposite orientation, so p and
* n each carry one bottom plate and see the same capacitance to the substrate
xcba p n cap_cmim w=8.165u l=8.165u
xcbb n p cap_cmim w=8.165u l=8.165u

* bit k: two MIMs of 2^(k+1) C0 in series, bottom plates on the switch nodes
xc0p p x0 cap_cmim w=16.330u l=16.330u
xc0n n y0 cap_cmim w=16.330u l=16.330u
xc1p p x1 cap_cmim w=23.094u l=23.094u
xc1n n y1 cap_cmim w=23.094u l=23.094u
xc2p p x2 cap_cmim w=32.660u l=32.660u
xc2n n y2 cap_cmim w=32.660u l=32.660u
xc3p p x3 cap_cmim w=46.188u l=46.188u
xc3n n y3 cap_cmim w=46.188u l=46.188u

* bit switches, width doubles with the bit so every bit has the same Ron C
* bit 3 is about 10 Ohm against 3.2 pF, a zero near 5 GHz
xs0 x0 c0 y0 vss sg13_lv_nmos w=8u l=0.13u ng=2
xs1 x1 c1 y1 vss sg13_lv_nmos w=16u l=0.13u ng=4
xs2 x2 c2 y2 vss sg13_lv_nmos w=32u l=0.13u ng=8
xs3 x3 c3 y3 vss sg13_lv_nmos w=64u l=0.13u ng=16

* pull-downs hold the switch nodes at vss while the bit is on
* An off bit's nodes stay at vss on leakage, so turning the bit on moves no switch node and
* puts no common mode on p and n. Leaked up to vdd, every code change swung them by the supply.
* 1 um clears the switch's charge three times faster at slow than 0.5 um did
xd0x x0 h0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xd0y y0 h0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xd1x x1 h1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xd1y y1 h1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xd2x x2 h2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xd2y y2 h2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xd3x x3 h3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xd3y y3 h3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* pull-down gate delay
* The pull-downs turn off 2 to 5 ns after the switch, so they take back the charge that the
* switch leaves on its nodes when it turns off. Turning off with it, they left that charge on
* p and n as common mode, which low mode took over 100 ns to clear.
* 0.15/2 um pass devices with gate at vdd, the resistor of the delay
xh0 c0 vdd h0 vss sg13_lv_nmos w=0.15u l=2u ng=1
xh1 c1 vdd h1 vss sg13_lv_nmos w=0.15u l=2u ng=1
xh2 c2 vdd h2 vss sg13_lv_nmos w=0.15u l=2u ng=1
xh3 c3 vdd h3 vss sg13_lv_nmos w=0.15u l=2u ng=1
* 2/2 um gate capacitors, about 60 fF, the capacitor of the delay
* Without them the pass device's channel charge lifted h_k to about twice vdd when c_k fell.
xm0 vss h0 vss vss sg13_lv_nmos w=2u l=2u ng=1
xm1 vss h1 vss vss sg13_lv_nmos w=2u l=2u ng=1
xm2 vss h2 vss vss sg13_lv_nmos w=2u l=2u ng=1
xm3 vss h3 vss vss sg13_lv_nmos w=2u l=2u ng=1

* The MIM bottom plates' capacitance to the substrate (about 1 percent of each MIM) is not
* in the kit's model; it comes with the extracted layout, which carries the Metal5 plates.
.ends nf_cap
