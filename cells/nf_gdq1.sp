* nf_gdq1: damping load of biquad 1, self-connected inverters at 1.77 times nf_gm
.subckt nf_gdq1 p n hi hi_b part part_b vbp vbn vdd vss

* every device width is 1.77 times nf_gm, so Q follows gm through the modes; the factor sits
* below the ideal 1.848 because each node's own conductance adds to the damping
* The degeneration resistors are only 1.52 times as wide as nf_gm's, which sets the low-mode
* damping and so the low-mode Q at code 0.
xmn_p p p vssip vss sg13_lv_nmos w=42.48u l=0.4u ng=14
xmp_p p p vddip vdd sg13_lv_pmos w=114.7u l=0.24u ng=28
xmn_n n n vssin vss sg13_lv_nmos w=42.48u l=0.4u ng=14
xmp_n n n vddin vdd sg13_lv_pmos w=114.7u l=0.24u ng=28

* shunts and partial shunts as nf_gm, scaled; tails of exactly twice nf_gm's, because the
* low-mode common mode follows the ratio of the two tails and only whole copies of the
* unit tail track over temperature
xssp_p vddip hi_b vdd vdd sg13_lv_pmos w=339.8u l=0.13u ng=21
xssp_n vddin hi_b vdd vdd sg13_lv_pmos w=339.8u l=0.13u ng=21
xssn_p vssip hi vss vss sg13_lv_nmos w=155.8u l=0.13u ng=38
xssn_n vssin hi vss vss sg13_lv_nmos w=155.8u l=0.13u ng=38
* partial shunts at nf_gm's lengths, fingers no taller than the main shunts'
xsp_p vddip part_b vdd vdd sg13_lv_pmos w=27.44u l=0.52u ng=2
xsp_n vddin part_b vdd vdd sg13_lv_pmos w=27.44u l=0.52u ng=2
xsn_p vssip part vss vss sg13_lv_nmos w=10.62u l=0.8u ng=3
xsn_n vssin part vss vss sg13_lv_nmos w=10.62u l=0.8u ng=3
xtp_p vddip vbp vdd vdd sg13_lv_pmos w=112u l=0.5u ng=8
xtp_n vddin vbp vdd vdd sg13_lv_pmos w=112u l=0.5u ng=8
xtn_p vssip vbn vss vss sg13_lv_nmos w=6u l=1u ng=2
xtn_n vssin vbn vss vss sg13_lv_nmos w=6u l=1u ng=2
* PMOS rails' resistor split at its middle with a gate capacitor to vss, as in nf_gm; the
* capacitor is twice nf_gm's for twice its tails
xrdp_a vddip vddim vss rppd w=1.52u l=4.5u b=0
xrdp_b vddim vddin vss rppd w=1.52u l=4.5u b=0
xcdp vss vddim vss vss sg13_lv_nmos w=52u l=12u ng=4
xrdn vssip vssin vss rppd w=1.52u l=9u b=0
.ends nf_gdq1
