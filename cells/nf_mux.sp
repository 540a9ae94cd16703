* nf_mux: three differential transmission-gate channels onto the test buffer
.subckt nf_mux a0p a0n a1p a1n a2p a2n yp yn en0 en1 en2 vdd vss

* channel 0
* L 0.5 um, where the reverse short-channel Vt dip lets a mid-rail signal pass at 1.08 V.
* 40 um a device gives about 120 Ohm at mid-rail (tt), so the 0.8 pF buffer input sets the pole.
xs0pn a0p en0 yp vss sg13_lv_nmos w=40u l=0.5u ng=8
xs0pp a0p en0_b yp vdd sg13_lv_pmos w=40u l=0.5u ng=8
xs0nn a0n en0 yn vss sg13_lv_nmos w=40u l=0.5u ng=8
xs0np a0n en0_b yn vdd sg13_lv_pmos w=40u l=0.5u ng=8

* channel 1
xs1pn a1p en1 yp vss sg13_lv_nmos w=40u l=0.5u ng=8
xs1pp a1p en1_b yp vdd sg13_lv_pmos w=40u l=0.5u ng=8
xs1nn a1n en1 yn vss sg13_lv_nmos w=40u l=0.5u ng=8
xs1np a1n en1_b yn vdd sg13_lv_pmos w=40u l=0.5u ng=8

* channel 2
xs2pn a2p en2 yp vss sg13_lv_nmos w=40u l=0.5u ng=8
xs2pp a2p en2_b yp vdd sg13_lv_pmos w=40u l=0.5u ng=8
xs2nn a2n en2 yn vss sg13_lv_nmos w=40u l=0.5u ng=8
xs2np a2n en2_b yn vdd sg13_lv_pmos w=40u l=0.5u ng=8

* enable inverters, only holding static gates, so small
xi0n en0_b en0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xi0p en0_b en0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xi1n en1_b en1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xi1p en1_b en1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xi2n en2_b en2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xi2p en2_b en2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends nf_mux
