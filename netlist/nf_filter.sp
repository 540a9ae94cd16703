* nf_filter: fourth-order Butterworth, two biquads on one pole frequency
.subckt nf_filter inp inn outp outn hi hi_b c0 c1 c2 c3 vbp vbn vdd vss
xbq1 inp inn midp midn hi hi_b c0 c1 c2 c3 vbp vbn vdd vss nf_biquad1
xbq2 midp midn outp outn hi hi_b c0 c1 c2 c3 vbp vbn vdd vss nf_biquad2
.ends nf_filter
