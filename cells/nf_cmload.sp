* nf_cmload: common-mode-only load for the input node of biquad 1
.subckt nf_cmload p n hi hi_b part part_b vbp vbn vdd vss

* The input transconductor's gates sit at the source's fixed common mode, so its PMOS
* pushes the whole supply ripple into V1 as common-mode current. Equal self-connected
* and cross-coupled inverters double the common-mode conductance there while their
* differential conductances cancel, which leaves Q and the cutoff alone.
xmcn_p p p vssip vss sg13_lv_nmos w=12u l=0.4u ng=4
xmcp_p p p vddip vdd sg13_lv_pmos w=32.4u l=0.24u ng=8
xmcn_n n n vssin vss sg13_lv_nmos w=12u l=0.4u ng=4
xmcp_n n n vddin vdd sg13_lv_pmos w=32.4u l=0.24u ng=8
xmbn_p n p vssip vss sg13_lv_nmos w=12u l=0.4u ng=4
xmbp_p n p vddip vdd sg13_lv_pmos w=32.4u l=0.24u ng=8
xmbn_n p n vssin vss sg13_lv_nmos w=12u l=0.4u ng=4
xmbp_n p n vddin vdd sg13_lv_pmos w=32.4u l=0.24u ng=8

* shunts, partial shunts, tails and degeneration as nf_cml
xssp_p vddip hi_b vdd vdd sg13_lv_pmos w=192u l=0.13u ng=12
xssp_n vddin hi_b vdd vdd sg13_lv_pmos w=192u l=0.13u ng=12
xssn_p vssip hi vss vss sg13_lv_nmos w=88u l=0.13u ng=22
xssn_n vssin hi vss vss sg13_lv_nmos w=88u l=0.13u ng=22
xsp_p vddip part_b vdd vdd sg13_lv_pmos w=15.5u l=0.52u ng=1
xsp_n vddin part_b vdd vdd sg13_lv_pmos w=15.5u l=0.52u ng=1
* two fingers keep the NMOS switch row at the main shunts' height
xsn_p vssip part vss vss sg13_lv_nmos w=6u l=0.8u ng=2
xsn_n vssin part vss vss sg13_lv_nmos w=6u l=0.8u ng=2
xtp_p vddip vbp vdd vdd sg13_lv_pmos w=56u l=0.5u ng=4
xtp_n vddin vbp vdd vdd sg13_lv_pmos w=56u l=0.5u ng=4
xtn_p vssip vbn vss vss sg13_lv_nmos w=3u l=1u ng=1
xtn_n vssin vbn vss vss sg13_lv_nmos w=3u l=1u ng=1
* PMOS rails' resistor split at its middle with a gate capacitor to vss, as in nf_gm
xrdp_a vddip vddim vss rppd w=1u l=4.5u b=0
xrdp_b vddim vddin vss rppd w=1u l=4.5u b=0
xcdp vss vddim vss vss sg13_lv_nmos w=26u l=12u ng=2
xrdn vssip vssin vss rppd w=1u l=9u b=0
.ends nf_cmload
