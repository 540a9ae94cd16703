* nf_cml: Nauta node load, self-connected Gmc and cross-coupled Gmb inverters
.subckt nf_cml p n hi hi_b part part_b vbp vbn vdd vss

* Gmc and Gmb each have their own split rails, shunts, partial shunts, tails and degeneration,
* shunts in proportion to their widths. Each takes exactly half of nf_gm's tails a side (the NMOS half
* as two unit devices in series, as in nf_cmrep), because the low-mode common mode follows
* the ratio of the two tails and only exact copies of the unit track over temperature.

* Gmc, self-connected, gmc + gmb equals one signal inverter
xmcn_p p p vsscp vss sg13_lv_nmos w=11.25u l=0.4u ng=4
xmcp_p p p vddcp vdd sg13_lv_pmos w=30.38u l=0.24u ng=8
xmcn_n n n vsscn vss sg13_lv_nmos w=11.25u l=0.4u ng=4
xmcp_n n n vddcn vdd sg13_lv_pmos w=30.38u l=0.24u ng=8
xsscp_p vddcp hi_b vdd vdd sg13_lv_pmos w=91.9u l=0.13u ng=6
xsscp_n vddcn hi_b vdd vdd sg13_lv_pmos w=91.9u l=0.13u ng=6
xsscn_p vsscp hi vss vss sg13_lv_nmos w=42.11u l=0.13u ng=11
xsscn_n vsscn hi vss vss sg13_lv_nmos w=42.11u l=0.13u ng=11
* partial shunts at nf_gm's lengths
xspc_p vddcp part_b vdd vdd sg13_lv_pmos w=7.42u l=0.52u ng=1
xspc_n vddcn part_b vdd vdd sg13_lv_pmos w=7.42u l=0.52u ng=1
xsnc_p vsscp part vss vss sg13_lv_nmos w=2.87u l=0.8u ng=1
xsnc_n vsscn part vss vss sg13_lv_nmos w=2.87u l=0.8u ng=1
xtpc_p vddcp vbp vdd vdd sg13_lv_pmos w=28u l=0.5u ng=2
xtpc_n vddcn vbp vdd vdd sg13_lv_pmos w=28u l=0.5u ng=2
xtnc_p vsscp vbn tcp vss sg13_lv_nmos w=3u l=1u ng=1
xtnc2_p tcp vbn vss vss sg13_lv_nmos w=3u l=1u ng=1
xtnc_n vsscn vbn tcn vss sg13_lv_nmos w=3u l=1u ng=1
xtnc2_n tcn vbn vss vss sg13_lv_nmos w=3u l=1u ng=1
* nf_gm's resistors scaled to the narrower devices
* PMOS rails' resistor split at its middle with a gate capacitor to vss, as in nf_gm,
* half of nf_gm's for half its tails
xrdcp_a vddcp vddcm vss rppd w=1u l=9u b=0
xrdcp_b vddcm vddcn vss rppd w=1u l=9u b=0
xcdcp vss vddcm vss vss sg13_lv_nmos w=13u l=12u ng=1
xrdcn vsscp vsscn vss rppd w=1u l=18u b=0

* Gmb, cross-coupled, 9 percent wider than Gmc, so gmb - gmc cancels most of the node's
* output conductance in high mode while the nominal net stays positive at every corner
xmbn_p n p vssbp vss sg13_lv_nmos w=12.26u l=0.4u ng=4
xmbp_p n p vddbp vdd sg13_lv_pmos w=33.1u l=0.24u ng=8
xmbn_n p n vssbn vss sg13_lv_nmos w=12.26u l=0.4u ng=4
xmbp_n p n vddbn vdd sg13_lv_pmos w=33.1u l=0.24u ng=8
xssbp_p vddbp hi_b vdd vdd sg13_lv_pmos w=100.1u l=0.13u ng=6
xssbp_n vddbn hi_b vdd vdd sg13_lv_pmos w=100.1u l=0.13u ng=6
xssbn_p vssbp hi vss vss sg13_lv_nmos w=45.89u l=0.13u ng=11
xssbn_n vssbn hi vss vss sg13_lv_nmos w=45.89u l=0.13u ng=11
xspb_p vddbp part_b vdd vdd sg13_lv_pmos w=8.08u l=0.52u ng=1
xspb_n vddbn part_b vdd vdd sg13_lv_pmos w=8.08u l=0.52u ng=1
xsnb_p vssbp part vss vss sg13_lv_nmos w=3.13u l=0.8u ng=1
xsnb_n vssbn part vss vss sg13_lv_nmos w=3.13u l=0.8u ng=1
xtpb_p vddbp vbp vdd vdd sg13_lv_pmos w=28u l=0.5u ng=2
xtpb_n vddbn vbp vdd vdd sg13_lv_pmos w=28u l=0.5u ng=2
xtnb_p vssbp vbn tbp vss sg13_lv_nmos w=3u l=1u ng=1
xtnb2_p tbp vbn vss vss sg13_lv_nmos w=3u l=1u ng=1
xtnb_n vssbn vbn tbn vss sg13_lv_nmos w=3u l=1u ng=1
xtnb2_n tbn vbn vss vss sg13_lv_nmos w=3u l=1u ng=1
* In low mode the devices run at about three times the old current density, where go over
* gm is higher, and a 9 percent Gmb excess no longer covers it. Gmb's resistors are a sixth
* shorter than Gmc's, so Gmb is degenerated less and its excess grows in low mode alone
* (equal lengths left the gmcell bench's low-mode gain near 20 at tt).
* PMOS rails' resistor split with a gate capacitor to vss, as for Gmc
xrdbp_a vddbp vddbm vss rppd w=1u l=7.5u b=0
xrdbp_b vddbm vddbn vss rppd w=1u l=7.5u b=0
xcdbp vss vddbm vss vss sg13_lv_nmos w=13u l=12u ng=1
xrdbn vssbp vssbn vss rppd w=1u l=15.0u b=0
.ends nf_cml
