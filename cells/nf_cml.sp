* nf_cml: Nauta node load, self-connected Gmc and cross-coupled Gmb inverters
.subckt nf_cml p n hi hi_b vbp vbn vdd vss

* The inverters whose gates sit on p share the p-side rails, so Gmc and Gmb of one side see
* the same low-mode degeneration and keep their ratio.

* Gmc, self-connected, gmc + gmb equals one signal inverter
xmcn_p p p vssip vss sg13_lv_nmos w=11.25u l=0.4u ng=6
xmcp_p p p vddip vdd sg13_lv_pmos w=30.38u l=0.24u ng=16
xmcn_n n n vssin vss sg13_lv_nmos w=11.25u l=0.4u ng=6
xmcp_n n n vddin vdd sg13_lv_pmos w=30.38u l=0.24u ng=16

* Gmb, cross-coupled, 9 percent wider than Gmc, so gmb - gmc cancels most of
* the node's output conductance while the nominal net stays positive at every corner
xmbn_p n p vssip vss sg13_lv_nmos w=12.26u l=0.4u ng=6
xmbp_p n p vddip vdd sg13_lv_pmos w=33.11u l=0.24u ng=16
xmbn_n p n vssin vss sg13_lv_nmos w=12.26u l=0.4u ng=6
xmbp_n p n vddin vdd sg13_lv_pmos w=33.11u l=0.24u ng=16

* shunts, bridges, tails and degeneration as nf_gm
xssp_p vddip hi_b vdd vdd sg13_lv_pmos w=128u l=0.13u ng=32
xssp_n vddin hi_b vdd vdd sg13_lv_pmos w=128u l=0.13u ng=32
xssn_p vssip hi vss vss sg13_lv_nmos w=44u l=0.13u ng=11
xssn_n vssin hi vss vss sg13_lv_nmos w=44u l=0.13u ng=11
xbrp vddip hi_b vddin vdd sg13_lv_pmos w=256u l=0.13u ng=64
xbrn vssip hi vssin vss sg13_lv_nmos w=88u l=0.13u ng=22
xtp_p vddip vbp vdd vdd sg13_lv_pmos w=96u l=1u ng=24
xtp_n vddin vbp vdd vdd sg13_lv_pmos w=96u l=1u ng=24
xtn_p vssip vbn vss vss sg13_lv_nmos w=3u l=1u ng=1
xtn_n vssin vbn vss vss sg13_lv_nmos w=3u l=1u ng=1
xrdp vddip vddin vss rppd w=1u l=10u b=0
xrdn vssip vssin vss rppd w=1u l=10u b=0

* wire load estimate
cwp p vss 5f
cwn n vss 5f
.ends nf_cml
