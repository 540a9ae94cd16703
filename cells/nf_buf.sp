* nf_buf: open-drain test buffer on vddt, 50 Ohm to vddt at each pad
.subckt nf_buf inp inn outp outn en vbt vddt vss

* input pair, 4 mA a side near 0.5 V Vgs
* L 0.5 um puts the kit's reverse short-channel Vt dip under the mid-rail input
xin_p outn inp tail vss sg13_lv_nmos w=240u l=0.5u ng=48
xin_n outp inn tail vss sg13_lv_nmos w=240u l=0.5u ng=48

* tail, 320 copies of the nf_bias reference device (w=2u l=1u ng=2)
* The tail sits near 0.1 V, deep in triode, so it is twice the 160 copies that 8 mA would need in saturation.
xtail tail tailg vss vss sg13_lv_nmos w=640u l=1u ng=320

* power-down: tail gate passed from vbt, or held at vss
* The switches carry no DC current, so minimum-length devices suffice. On enable, the tail gates of
* both buffers are charged from nf_bias's 50 uA, which takes about 160 ns to reach 90 percent current.
xpass_n tailg en vbt vss sg13_lv_nmos w=2u l=0.13u ng=1
xpass_p tailg en_b vbt vddt sg13_lv_pmos w=4u l=0.13u ng=1
xoff tailg en_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* enable inverter
xinv_n en_b en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv_p en_b en vddt vddt sg13_lv_pmos w=2u l=0.13u ng=1
.ends nf_buf
