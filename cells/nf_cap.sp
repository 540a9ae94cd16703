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
xd0x x0 c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd0y y0 c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd1x x1 c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd1y y1 c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd2x x2 c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd2y y2 c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd3x x3 c3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd3y y3 c3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* always-off PMOS leak the switch nodes of an off bit up to vdd, so the switch junctions
* stay reverse-biased and add less to code 0; an on bit's pull-downs override their
* leakage, and a gated pull-up loaded the low-mode nodes through the MIMs
xu0x x0 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xu0y y0 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xu1x x1 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xu1y y1 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xu2x x2 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xu2y y2 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xu3x x3 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xu3y y3 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* The MIM bottom plates' capacitance to the substrate (about 1 percent of each MIM) is not
* in the kit's model; it comes with the extracted layout, which carries the Metal5 plates.
.ends nf_cap
