* nf_gm: two-mode Nauta transconductor, one inverter per side on shared inner rails
.subckt nf_gm inp inn outp outn hi hi_b vbp vbn vdd vss

* signal inverters
* L 0.18 um gives the best inverter gm/Cg at ss, 1.08 V, -40 C (device tables)
* 24 um NMOS carries 0.65 mA at tt; PMOS 2.7 times wider puts the trip point at mid-rail
xmn1 outp inp vssi vss sg13_lv_nmos w=24u l=0.18u ng=12
xmp1 outp inp vddi vdd sg13_lv_pmos w=64.8u l=0.18u ng=32
xmn2 outn inn vssi vss sg13_lv_nmos w=24u l=0.18u ng=12
xmp2 outn inn vddi vdd sg13_lv_pmos w=64.8u l=0.18u ng=32

* high-mode shunts, 10 mV drop at 1.3 mA (tt)
xss_p vddi hi_b vdd vdd sg13_lv_pmos w=256u l=0.13u ng=64
xss_n vssi hi vss vss sg13_lv_nmos w=88u l=0.13u ng=22

* low-mode tails
* PMOS tail mirrors nf_bias (8 times its reference device), long L for output resistance and matching
xtail_p vddi vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=8
* NMOS tail in triode, gate set by the replica loop
xtail_n vssi vbn vss vss sg13_lv_nmos w=2u l=1u ng=1
.ends nf_gm
