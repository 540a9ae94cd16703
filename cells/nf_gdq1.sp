* nf_gdq1: damping load of biquad 1, self-connected inverters at 1.77 times nf_gm
.subckt nf_gdq1 p n hi hi_b vbp vbn vdd vss

* every width is 1.77 times nf_gm, so Q follows gm through both modes; the factor sits
* below the ideal 1.848 because each node's own conductance adds to the damping
xmn_p p p vssi vss sg13_lv_nmos w=42.48u l=0.4u ng=21
xmp_p p p vddi vdd sg13_lv_pmos w=114.7u l=0.24u ng=57
xmn_n n n vssi vss sg13_lv_nmos w=42.48u l=0.4u ng=21
xmp_n n n vddi vdd sg13_lv_pmos w=114.7u l=0.24u ng=57

* shunts and tails as nf_gm, scaled
xss_p vddi hi_b vdd vdd sg13_lv_pmos w=453.1u l=0.13u ng=113
xss_n vssi hi vss vss sg13_lv_nmos w=155.8u l=0.13u ng=39
xtail_p vddi vbp vdd vdd sg13_lv_pmos w=113.28u l=1u ng=28
xtail_n vssi vbn vss vss sg13_lv_nmos w=3.54u l=1u ng=1

* wire load estimate
cwp p vss 5f
cwn n vss 5f
.ends nf_gdq1
