* nectunefilter: filter core, bias and common-mode loop, control, tap, test and reference paths
.subckt nectunefilter inp inn outp outn mode mid code3 code2 code1 code0 sel1 sel0 test_en
+ refp refn padp padn rpadp rpadn vdd vddt vss

* control
xctrl mode mid code3 code2 code1 code0 sel1 sel0 test_en
+ hi1 hi1_b part1 part1_b load1 load1_b hi2 hi2_b part2 part2_b load2 load2_b
+ hi hi_b part part_b c3 c2 c1 c0 en0 en1 en2
+ bufen rhi rhi_b rpart rpart_b vdd vss nf_ctrl

* bias and low-mode common-mode loop
xbias vbp vbt vdd vss nf_bias
xrep vcmref vrep vbp vbn vdd vss nf_cmrep
xamp vrep vcmref vbn vbp vdd vss nf_cmamp

* filter core
xfilt inp inn outp outn hi1 hi1_b part1 part1_b load1 load1_b hi2 hi2_b part2 part2_b load2 load2_b c0 c1 c2 c3 vbp vbn vdd vss nf_filter

* output tap, unity gain into a self-connected load, keeps the buffer off the output node
xtap outp outn tapn tapp hi hi_b part part_b vbp vbn vdd vss nf_gm
xtapl tapp tapn tapp tapn hi hi_b part part_b vbp vbn vdd vss nf_gm
xsense outp outn vcm nf_cmsense

* test path
xmux tapp tapn inp inn vcm vcmref muxp muxn en0 en1 en2 vdd vss nf_mux
xbuf muxp muxn padp padn bufen vbt vddt vss nf_buf

* reference path, a copy of the tap, the mux channel and the buffer
* With test_en low the reference tap idles on its low-mode tails, which also bound its
* current when refp and refn are left open; the sense resistors hold them at vcmref.
xrhold refp refn vcmref nf_cmsense
xrtap refp refn rtapn rtapp rhi rhi_b rpart rpart_b vbp vbn vdd vss nf_gm
xrtapl rtapp rtapn rtapp rtapn rhi rhi_b rpart rpart_b vbp vbn vdd vss nf_gm
xrmux rtapp rtapn vcmref vcmref vcmref vcmref rmuxp rmuxn bufen vss vss vdd vss nf_mux
xrbuf rmuxp rmuxn rpadp rpadn bufen vbt vddt vss nf_buf
.ends nectunefilter
