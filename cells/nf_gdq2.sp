* nf_gdq2: damping load of biquad 2, self-connected inverters at 0.68 times nf_gm
.subckt nf_gdq2 p n hi hi_b vbp vbn vdd vss

* every width is 0.68 times nf_gm, so Q follows gm through both modes; the factor sits
* below the ideal 0.765 because each node's own conductance adds to the damping
xmn_p p p vssi vss sg13_lv_nmos w=16.32u l=0.4u ng=8
xmp_p p p vddi vdd sg13_lv_pmos w=44.06u l=0.24u ng=22
xmn_n n n vssi vss sg13_lv_nmos w=16.32u l=0.4u ng=8
xmp_n n n vddi vdd sg13_lv_pmos w=44.06u l=0.24u ng=22

* shunts and tails as nf_gm, scaled
xss_p vddi hi_b vdd vdd sg13_lv_pmos w=174.1u l=0.13u ng=44
xss_n vssi hi vss vss sg13_lv_nmos w=59.84u l=0.13u ng=15
xtail_p vddi vbp vdd vdd sg13_lv_pmos w=43.52u l=1u ng=10
xtail_n vssi vbn vss vss sg13_lv_nmos w=1.36u l=1u ng=1

* wire load estimate
cwp p vss 5f
cwn n vss 5f
.ends nf_gdq2
