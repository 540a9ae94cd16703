* nf_gdq2: damping load of biquad 2, self-connected inverters at 0.68 times nf_gm
.subckt nf_gdq2 p n hi hi_b part part_b vbp vbn vdd vss

* every device width is 0.68 times nf_gm, so Q follows gm through the modes; the factor sits
* below the ideal 0.765 because each node's own conductance adds to the damping
* The degeneration resistors are only 0.54 times as wide as nf_gm's, which sets the low-mode
* damping and so the low-mode Q at code 0.
xmn_p p p vssip vss sg13_lv_nmos w=16.32u l=0.4u ng=5
xmp_p p p vddip vdd sg13_lv_pmos w=44.06u l=0.24u ng=11
xmn_n n n vssin vss sg13_lv_nmos w=16.32u l=0.4u ng=5
xmp_n n n vddin vdd sg13_lv_pmos w=44.06u l=0.24u ng=11

* shunts and partial shunts as nf_gm, scaled; tails of exactly half nf_gm's, the NMOS half as
* two unit devices in series, because the low-mode common mode follows the ratio of the two
* tails and only whole copies of the unit tail track over temperature
xssp_p vddip hi_b vdd vdd sg13_lv_pmos w=130.6u l=0.13u ng=8
xssp_n vddin hi_b vdd vdd sg13_lv_pmos w=130.6u l=0.13u ng=8
xssn_p vssip hi vss vss sg13_lv_nmos w=59.84u l=0.13u ng=16
xssn_n vssin hi vss vss sg13_lv_nmos w=59.84u l=0.13u ng=16
* partial shunts at nf_gm's lengths, fingers no taller than the main shunts'
xsp_p vddip part_b vdd vdd sg13_lv_pmos w=10.54u l=0.52u ng=1
xsp_n vddin part_b vdd vdd sg13_lv_pmos w=10.54u l=0.52u ng=1
xsn_p vssip part vss vss sg13_lv_nmos w=4.08u l=0.8u ng=2
xsn_n vssin part vss vss sg13_lv_nmos w=4.08u l=0.8u ng=2
xtp_p vddip vbp vdd vdd sg13_lv_pmos w=28u l=0.5u ng=2
xtp_n vddin vbp vdd vdd sg13_lv_pmos w=28u l=0.5u ng=2
xtn_p vssip vbn tp vss sg13_lv_nmos w=3u l=1u ng=1
xtn2_p tp vbn vss vss sg13_lv_nmos w=3u l=1u ng=1
xtn_n vssin vbn tn vss sg13_lv_nmos w=3u l=1u ng=1
xtn2_n tn vbn vss vss sg13_lv_nmos w=3u l=1u ng=1
* PMOS rails' resistor split at its middle with a gate capacitor to vss, as in nf_gm; the
* capacitor is half of nf_gm's for half its tails
xrdp_a vddip vddim vss rppd w=0.54u l=4.5u b=0
xrdp_b vddim vddin vss rppd w=0.54u l=4.5u b=0
xcdp vss vddim vss vss sg13_lv_nmos w=13u l=12u ng=1
xrdn vssip vssin vss rppd w=0.54u l=9u b=0
.ends nf_gdq2
