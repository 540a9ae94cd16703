* nf_cml: Nauta node load, self-connected Gmc and cross-coupled Gmb inverters
.subckt nf_cml p n hi hi_b vbp vbn vdd vss

* Gmc, self-connected, gmc + gmb equals one signal inverter
xmcn_p p p vssi vss sg13_lv_nmos w=11.25u l=0.4u ng=6
xmcp_p p p vddi vdd sg13_lv_pmos w=30.38u l=0.24u ng=16
xmcn_n n n vssi vss sg13_lv_nmos w=11.25u l=0.4u ng=6
xmcp_n n n vddi vdd sg13_lv_pmos w=30.38u l=0.24u ng=16

* Gmb, cross-coupled, 9 percent wider than Gmc, so gmb - gmc cancels most of
* the node's output conductance while the nominal net stays positive at every corner
xmbn_p n p vssi vss sg13_lv_nmos w=12.26u l=0.4u ng=6
xmbp_p n p vddi vdd sg13_lv_pmos w=33.11u l=0.24u ng=16
xmbn_n p n vssi vss sg13_lv_nmos w=12.26u l=0.4u ng=6
xmbp_n p n vddi vdd sg13_lv_pmos w=33.11u l=0.24u ng=16

* shunts and tails as nf_gm, same total current
xss_p vddi hi_b vdd vdd sg13_lv_pmos w=256u l=0.13u ng=64
xss_n vssi hi vss vss sg13_lv_nmos w=88u l=0.13u ng=22
xtail_p vddi vbp vdd vdd sg13_lv_pmos w=64u l=1u ng=16
xtail_n vssi vbn vss vss sg13_lv_nmos w=2u l=1u ng=1

* wire load estimate
cwp p vss 5f
cwn n vss 5f
.ends nf_cml
