nectunefilter psrr: 20 mV ripple at 10 MHz on vdd, code 0, high, middle and low mode
.include $ROOT/netlist/nf_biquad1.sp
.include $ROOT/netlist/nf_biquad2.sp
.include $ROOT/netlist/nf_filter.sp
.include $ROOT/netlist/nectunefilter.sp
.option method=gear reltol=1e-4

* supplies through their source resistance
vsup vsup 0 dc {vdd} ac 0.02
rsup vsup vdd 0.5
vsupt vsupt 0 {vddt}
rsupt vsupt vddt 0.5

* differential 50 Ohm source at mid-rail
vcm cm 0 {vdd/2}
vsigp sp cm dc 0
vsign sn cm dc 0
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
* high mode
op
let pin_high = v(vsup)
ac lin 1 10e6 10e6
let ripple = abs(v(vdd))
let out_ripple = abs(v(outp) - v(outn))
let psrr = 20 * log10(ripple / out_ripple)
let ripple_mv = ripple * 1000
echo "ripple_mv = $&ripple_mv"
echo "psrr_db = $&psrr"

* middle mode
alter vmode dc = 0
alter vmid dc = $&op1.pin_high
op
ac lin 1 10e6 10e6
let psrr_mid = 20 * log10(abs(v(vdd)) / abs(v(outp) - v(outn)))
echo "psrr_mid_db = $&psrr_mid"

* low mode
alter vmid dc = 0
op
ac lin 1 10e6 10e6
let psrr_lo = 20 * log10(abs(v(vdd)) / abs(v(outp) - v(outn)))
echo "psrr_lo_db = $&psrr_lo"
.endc
.end
