* nf_gm: two-mode Nauta transconductor, each side on its own inner rails
.subckt nf_gm inp inn outp outn hi hi_b part part_b vbp vbn vdd vss

* signal inverters
* NMOS at 0.4 um, because the kit's reverse short-channel effect lowers its Vt there and
* nearly doubles the mid-rail current at ss, -40 C against 0.18 um; the extra overdrive and
* area cut the supply-ripple conversion of a Vt offset (design notes, supply rejection)
* PMOS at 0.24 um, where its mid-rail current per width peaks at ss, -40 C
* 24 um NMOS carries about 0.6 mA at tt; PMOS 2.7 times wider puts the trip point near mid-rail
* 3 um NMOS and 4 um PMOS fingers give four and eight two-finger units a side, which interleave
* exactly in common centroid and keep the drawn cell's device count low
xmn1 outp inp vssip vss sg13_lv_nmos w=24u l=0.4u ng=8
xmp1 outp inp vddip vdd sg13_lv_pmos w=64.8u l=0.24u ng=16
xmn2 outn inn vssin vss sg13_lv_nmos w=24u l=0.4u ng=8
xmp2 outn inn vddin vdd sg13_lv_pmos w=64.8u l=0.24u ng=16

* high-mode shunts, one set a side, each as wide as the shared rail's set was, so each side's
* signal current returns to the supply through about 8 Ohm and high-mode gm stays within
* 2 percent of one shared rail; a bridge switch between the sides' rails did as well but
* put its capacitance straight across the degeneration and cost low-mode Q at code 0
* 16 um PMOS fingers keep the drawn cell's device count low; each switch row has a well tie
* beside it for the latch-up rule
xssp_p vddip hi_b vdd vdd sg13_lv_pmos w=192u l=0.13u ng=12
xssp_n vddin hi_b vdd vdd sg13_lv_pmos w=192u l=0.13u ng=12
xssn_p vssip hi vss vss sg13_lv_nmos w=88u l=0.13u ng=8
xssn_n vssin hi vss vss sg13_lv_nmos w=88u l=0.13u ng=8

* middle-mode partial shunts, on in high mode too
* About 2 percent of the main shunts' conductance. Each rail then returns to its supply
* through a few hundred Ohm, which degenerates the inverter to about a third of its
* high-mode gm and puts the middle mode's cutoffs between the low mode's and the high mode's
* at every corner.
* In middle mode their threshold mismatch sets each side's rail resistance and turns supply
* ripple into a differential output, so they are long. 6/0.8 um and 15.5/0.52 um match the
* on-resistance of 1.84/0.13 um and 4/0.13 um switches at tt (about 430 and 560 Ohm at
* 0.15 V) with 20 and 15 times their gate area.
xsp_p vddip part_b vdd vdd sg13_lv_pmos w=15.5u l=0.52u ng=1
xsp_n vddin part_b vdd vdd sg13_lv_pmos w=15.5u l=0.52u ng=1
xsn_p vssip part vss vss sg13_lv_nmos w=6u l=0.8u ng=1
xsn_n vssin part vss vss sg13_lv_nmos w=6u l=0.8u ng=1

* low-mode tails, one pair a side
* PMOS tail mirrors nf_bias, about 45 uA a side at tt; 0.5 um rather than the reference's
* 1 um keeps the gate load on vbp, and so the start-up time, low, at 56 um; 16 um fingers as the shunts
xtp_p vddip vbp vdd vdd sg13_lv_pmos w=56u l=0.5u ng=4
xtp_n vddin vbp vdd vdd sg13_lv_pmos w=56u l=0.5u ng=4
* NMOS tails in triode, gate set by the replica loop; 3 um keeps vbn near 0.6 V
xtn_p vssip vbn vss vss sg13_lv_nmos w=3u l=1u ng=1
xtn_n vssin vbn vss vss sg13_lv_nmos w=3u l=1u ng=1

* low-mode degeneration between the sides' rails, about 2.4 kOhm each
* The devices run at three times the old low-mode current and the resistors take gm down to
* about 0.8 mS at tt, so the inverters keep their overdrive at the specified swing. The
* resistors carry almost no current in high mode, where the shunts tie both ends to the supply.
* The PMOS rails' resistor is split at its middle, which no differential current reaches,
* and a gate capacitor holds that middle to vss. On a supply step the inner PMOS rails,
* which their shunts and tails tie to vdd, otherwise jumped with vdd and the low-mode
* common mode overshot its settled level by 37 percent of the step at fast and -40 C.
* About 3.9 pF (312 um2 at about 12.6 fF/um2, the gate inverted at about 1.07 V) on each
* unit of tail current; two 13 um fingers at 12 um fill the drawn cell's width.
xrdp_a vddip vddim vss rppd w=1u l=4.5u b=0
xrdp_b vddim vddin vss rppd w=1u l=4.5u b=0
xcdp vss vddim vss vss sg13_lv_nmos w=26u l=12u ng=2
xrdn vssip vssin vss rppd w=1u l=9u b=0
.ends nf_gm
