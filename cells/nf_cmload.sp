* nf_cmload: common-mode-only load for the input node of biquad 1
.subckt nf_cmload p n hi hi_b vbp vbn vdd vss

* The input transconductor's gates sit at the source's fixed common mode, so its PMOS
* pushes the whole supply ripple into V1 as common-mode current. Equal self-connected
* and cross-coupled inverters double the common-mode conductance there while their
* differential conductances cancel, which leaves Q and the cutoff alone.
xmcn_p p p vssi vss sg13_lv_nmos w=12u l=0.4u ng=6
xmcp_p p p vddi vdd sg13_lv_pmos w=32.4u l=0.24u ng=16
xmcn_n n n vssi vss sg13_lv_nmos w=12u l=0.4u ng=6
xmcp_n n n vddi vdd sg13_lv_pmos w=32.4u l=0.24u ng=16
xmbn_p n p vssi vss sg13_lv_nmos w=12u l=0.4u ng=6
xmbp_p n p vddi vdd sg13_lv_pmos w=32.4u l=0.24u ng=16
xmbn_n p n vssi vss sg13_lv_nmos w=12u l=0.4u ng=6
xmbp_n p n vddi vdd sg13_lv_pmos w=32.4u l=0.24u ng=16

* shunts and tails as nf_cml
xss_p vddi hi_b vdd vdd sg13_lv_pmos w=256u l=0.13u ng=64
xss_n vssi hi vss vss sg13_lv_nmos w=88u l=0.13u ng=22
xtail_p vddi vbp vdd vdd sg13_lv_pmos w=64u l=1u ng=16
xtail_n vssi vbn vss vss sg13_lv_nmos w=2u l=1u ng=1

* wire load estimate
cwp p vss 5f
cwn n vss 5f
.ends nf_cmload
