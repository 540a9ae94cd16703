* nf_biquad2: two-integrator loop, Q 1.3066
.subckt nf_biquad2 inp inn v2p v2n hi hi_b part part_b load load_b c0 c1 c2 c3 vbp vbn vdd vss
xg1 inp inn v1n v1p hi hi_b part part_b vbp vbn vdd vss nf_gm
xg4 v2p v2n v1p v1n hi hi_b part part_b vbp vbn vdd vss nf_gm
xg3 v1p v1n v2n v2p hi hi_b part part_b vbp vbn vdd vss nf_gm
xgd v1p v1n load load_b part part_b vbp vbn vdd vss nf_gdq2
xl1 v1p v1n load load_b part part_b vbp vbn vdd vss nf_cml
xl2 v2p v2n load load_b part part_b vbp vbn vdd vss nf_cml
xc1 v1p v1n c0 c1 c2 c3 vdd vss nf_cap
xc2 v2p v2n c0 c1 c2 c3 vdd vss nf_cap
* routing estimate until the biquad is drawn
* Floorplan: nf_cml, nf_gdq2 and the three nf_gm in one row with 2 um gaps, then the second
* nf_cml, with one nf_cap above the row and one below. Each v1 wire runs 171 um along the row
* from the first nf_cml to the third nf_gm, 10 um down into each of its five cells and 85 um to
* its array (306 um); each v2 wire runs 92 um, 30 um into its three cells and 85 um (207 um).
* A 0.3 um Metal3 wire has 66 aF/um to the substrate and 119 aF/um over a Metal2 plane (the
* kit's Magic extraction rules, Nominal capacitances); half of each run lies over the cells'
* Metal2, which gives about 93 aF/um.
crv1p v1p vss 28f
crv1n v1n vss 28f
crv2p v2p vss 19f
crv2n v2n vss 19f
.ends nf_biquad2
