nectunefilter main: 2 MHz and 100 MHz tones, pins switch from low mode, code 15 to high mode, code 0
.include $ROOT/netlist/nf_biquad1.sp
.include $ROOT/netlist/nf_biquad2.sp
.include $ROOT/netlist/nf_filter.sp
.include $ROOT/netlist/nectunefilter.sp
.option method=gear reltol=1e-4

* supplies through their source resistance, 20 mVpp ripple at 10 MHz on vdd
vsup vsup 0 dc {vdd} sin({vdd} 0.01 10e6)
rsup vsup vdd 0.5
vsupt vsupt 0 {vddt}
rsupt vsupt vddt 0.5

* differential 50 Ohm source at mid-rail
vcm cm 0 {vdd/2}
* two tones of 40 mVppd each
vsigp sp tone2p sin(0 0.01 100e6)
vsign sn tone2n sin(0 -0.01 100e6)
vlowp tone2p cm sin(0 0.01 2e6)
vlown tone2n cm sin(0 -0.01 2e6)
rsp sp inp 50
rsn sn inn 50
vrefcm rcm 0 {vdd/2}
rrp rcm refp 50
rrn rcm refn 50

* pins, low mode and code 15 until 1.1 us, then high mode and code 0 with 100 ps edges
.param tsw=1.1u
vmode mode_s 0 pwl(0 0 {tsw} 0 {tsw+100p} {vdd})
rmode mode_s mode 100
vmid mid_s 0 0
rmid mid_s mid 100
vc3 c3_s 0 pwl(0 {vdd} {tsw} {vdd} {tsw+100p} 0)
rc3 c3_s code3 100
vc2 c2_s 0 pwl(0 {vdd} {tsw} {vdd} {tsw+100p} 0)
rc2 c2_s code2 100
vc1 c1_s 0 pwl(0 {vdd} {tsw} {vdd} {tsw+100p} 0)
rc1 c1_s code1 100
vc0 c0_s 0 pwl(0 {vdd} {tsw} {vdd} {tsw+100p} 0)
rc0 c0_s code0 100
vs1 sel1 0 0
vs0 sel0 0 0
vten test_en 0 0

xdut inp inn outp outn mode mid code3 code2 code1 code0 sel1 sel0 test_en refp refn
+ padp padn rpadp rpadn vdd vddt 0 nectunefilter

* next stage and pad loads
cloadp outp 0 100f
cloadn outn 0 100f
xpadp padp vddt 0 nf_pad
xpadn padn vddt 0 nf_pad
xrpadp rpadp vddt 0 nf_pad
xrpadn rpadn vddt 0 nf_pad
rpp padp vddt 50
rpn padn vddt 50
rrpp rpadp vddt 50
rrpn rpadn vddt 50

.control
set filetype=binary
* steps of at most 400 ps, 25 to a period of the 100 MHz tone; against 200 ps, at tt, the
* figures moved by 0.008 dB (gain_db) and 0.53 dB (rej_db, 59.4 dB), and the run took 398 s
* instead of 778 s
tran 100p 2u 0 400p
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
write main.raw vid vod
.endc
.end
