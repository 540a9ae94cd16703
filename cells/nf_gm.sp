* nf_gm: two-mode Nauta transconductor, one inverter per side on shared inner rails
.subckt nf_gm inp inn outp outn hi hi_b vbp vbn vdd vss

* signal inverters
* NMOS at 0.4 um, because the kit's reverse short-channel effect lowers its Vt there and
* nearly doubles the mid-rail current at ss, -40 C against 0.18 um; the extra overdrive and
* area cut the supply-ripple conversion of a Vt offset (design notes, supply rejection)
* PMOS at 0.24 um, where its mid-rail current per width peaks at ss, -40 C
* 24 um NMOS carries about 0.6 mA at tt; PMOS 2.7 times wider puts the trip point near mid-rail
* 3 um NMOS and 4 um PMOS fingers give four and eight two-finger units a side, which interleave
* exactly in common centroid and keep the drawn cell's device count low
xmn1 outp inp vssi vss sg13_lv_nmos w=24u l=0.4u ng=8
xmp1 outp inp vddi vdd sg13_lv_pmos w=64.8u l=0.24u ng=16
xmn2 outn inn vssi vss sg13_lv_nmos w=24u l=0.4u ng=8
xmp2 outn inn vddi vdd sg13_lv_pmos w=64.8u l=0.24u ng=16

* high-mode shunts, 10 mV drop at 1.3 mA (tt); they are switches that need no matching, so
* wide fingers (8 um and 11 um) keep the drawn cell's device count, and the run time of every
* bench that simulates it extracted, low; 8 um PMOS fingers keep the PMOS inverters within the
* latch-up rule's 20 um of the well tie
xss_p vddi hi_b vdd vdd sg13_lv_pmos w=256u l=0.13u ng=32
xss_n vssi hi vss vss sg13_lv_nmos w=88u l=0.13u ng=8

* low-mode tails
* PMOS tail mirrors nf_bias (8 times its reference device), long L for output resistance and
* matching; 64 um keeps it in saturation with the 0.1 V that low mode leaves it at ss, -40 C
xtail_p vddi vbp vdd vdd sg13_lv_pmos w=64u l=1u ng=16
* NMOS tail in triode, gate set by the replica loop
xtail_n vssi vbn vss vss sg13_lv_nmos w=2u l=1u ng=1
.ends nf_gm
