* nf_filter: fourth-order Butterworth, two biquads on one pole frequency
* Each biquad has its own mode lines, with the main shunts of its load cells on a pair apart from
* its transconductors, so that no one driver of nf_ctrl carries more than its kit buffer allows
.subckt nf_filter inp inn outp outn hi1 hi1_b part1 part1_b load1 load1_b
+ hi2 hi2_b part2 part2_b load2 load2_b c0 c1 c2 c3 vbp vbn vdd vss
xbq1 inp inn midp midn hi1 hi1_b part1 part1_b load1 load1_b c0 c1 c2 c3 vbp vbn vdd vss nf_biquad1
xbq2 midp midn outp outn hi2 hi2_b part2 part2_b load2 load2_b c0 c1 c2 c3 vbp vbn vdd vss nf_biquad2
.ends nf_filter
