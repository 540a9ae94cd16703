* nf_biquad1: two-integrator loop, Q 0.5412
.subckt nf_biquad1 inp inn v2p v2n hi hi_b part part_b c0 c1 c2 c3 vbp vbn vdd vss
xg1 inp inn v1n v1p hi hi_b part part_b vbp vbn vdd vss nf_gm
xg4 v2p v2n v1p v1n hi hi_b part part_b vbp vbn vdd vss nf_gm
xg3 v1p v1n v2n v2p hi hi_b part part_b vbp vbn vdd vss nf_gm
xgd v1p v1n hi hi_b part part_b vbp vbn vdd vss nf_gdq1
xl1 v1p v1n hi hi_b part part_b vbp vbn vdd vss nf_cml
xcm v1p v1n hi hi_b part part_b vbp vbn vdd vss nf_cmload
xl2 v2p v2n hi hi_b part part_b vbp vbn vdd vss nf_cml
xc1 v1p v1n c0 c1 c2 c3 vdd vss nf_cap
xc2 v2p v2n c0 c1 c2 c3 vdd vss nf_cap
.ends nf_biquad1
