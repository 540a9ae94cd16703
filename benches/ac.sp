nectunefilter ac: every mode at both end codes
.include $ROOT/netlist/nf_biquad1.sp
.include $ROOT/netlist/nf_biquad2.sp
.include $ROOT/netlist/nf_filter.sp
.include $ROOT/netlist/nectunefilter.sp
.option method=gear reltol=1e-4

* supplies through their source resistance
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vsupt vsupt 0 {vddt}
rsupt vsupt vddt 0.5

* input common mode, shifted from mid-rail by cm_offset
.param cm_offset=0

* differential 50 Ohm source
vcm cm 0 {vdd/2 + cm_offset}
vsigp sp cm dc 0 ac 0.5
vsign sn cm dc 0 ac -0.5
rsp sp inp 50
rsn sn inn 50
vrefcm rcm 0 {vdd/2}
rrp rcm refp 50
rrn rcm refn 50

* pins, mission mode
vmode mode_s 0 {vdd}
rmode mode_s mode 100
vmid mid_s 0 0
rmid mid_s mid 100
vc3 c3_s 0 0
rc3 c3_s code3 100
vc2 c2_s 0 0
rc2 c2_s code2 100
vc1 c1_s 0 0
rc1 c1_s code1 100
vc0 c0_s 0 0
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

* high mode, code 0
op
let code15 = v(vsup)
ac dec 50 1e6 2e10
let vod = v(outp) - v(outn)
write ac_hi0.raw vod

* high mode, code 15
alter vc3 dc = $&op1.code15
alter vc2 dc = $&op1.code15
alter vc1 dc = $&op1.code15
alter vc0 dc = $&op1.code15
op
ac dec 50 1e6 2e10
let vod = v(outp) - v(outn)
write ac_hi15.raw vod

* low mode, code 15
alter vmode dc = 0
op
ac dec 50 1e5 2e9
let vod = v(outp) - v(outn)
write ac_lo15.raw vod

* low mode, code 0
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
op
ac dec 50 1e5 2e9
let vod = v(outp) - v(outn)
write ac_lo0.raw vod

* middle mode, code 0
alter vmid dc = $&op1.code15
op
ac dec 50 1e6 1e10
let vod = v(outp) - v(outn)
write ac_mid0.raw vod

* middle mode, code 15
alter vc3 dc = $&op1.code15
alter vc2 dc = $&op1.code15
alter vc1 dc = $&op1.code15
alter vc0 dc = $&op1.code15
op
ac dec 50 1e6 1e10
let vod = v(outp) - v(outn)
write ac_mid15.raw vod
.endc
.end
