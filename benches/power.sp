nectunefilter power: high mode, code 0, test path off, then on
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

* differential 50 Ohm source at mid-rail
vcm cm 0 {vdd/2}
vsigp sp cm dc 0
vsign sn cm dc 0
rsp sp inp 50
rsn sn inn 50
* refp and refn left open, as in a product where only the tester drives them, so
* their pad loads are all that hangs on them
xrefp refp vddt 0 nf_pad
xrefn refn vddt 0 nf_pad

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
* test path on at 200 ns
vten test_en_s 0 pwl(0 0 200n 0 200.1n {vdd})
rten test_en_s test_en 100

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
* Steps of at most 1 ns, since no signal runs and the averages are taken over quiet windows.
* Against 100 ps both figures agreed to 0.1 uW at tt, and the bench took 94 s instead of 600 s.
tran 100p 700n 0 1n
let p_core = v(vdd) * -i(vsup)
let p_test = v(vddt) * -i(vsupt)
meas tran core_vdd avg p_core from=100n to=200n
meas tran core_vddt avg p_test from=100n to=200n
meas tran on_vdd avg p_core from=600n to=700n
meas tran on_vddt avg p_test from=600n to=700n
let core_mw = (core_vdd + core_vddt) * 1000
let test_mw = (on_vddt + on_vdd - core_vdd) * 1000
echo "core_mw = $&core_mw"
echo "test_mw = $&test_mw"

* open reference inputs against vcmref, mission mode
let refp_off = v(refp) - v(xdut.vcmref)
let refn_off = v(refn) - v(xdut.vcmref)
meas tran refp_hold avg refp_off from=100n to=200n
meas tran refn_hold avg refn_off from=100n to=200n
let refp_mv = refp_hold * 1000
let refn_mv = refn_hold * 1000
echo "refp_mv = $&refp_mv"
echo "refn_mv = $&refn_mv"
.endc
.end
