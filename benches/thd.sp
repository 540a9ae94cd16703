nectunefilter thd: 150 mVppd at a quarter of cutoff, code 0, high, low and middle mode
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
vsigp sp cm dc 0 ac 0.5 sin(0 0.0375 100e6)
vsign sn cm dc 0 ac -0.5 sin(0 -0.0375 100e6)
rsp sp inp 50
rsn sn inn 50
vrefcm rcm 0 {vdd/2}
rrp rcm refp 50
rrn rcm refn 50

* mode set of the run: high and low mode, or the middle mode alone with midrun = 1, so that
* the middle mode's run goes on beside the other two
.param midrun=0
vmidrun midrun 0 {midrun}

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
op
let vhigh = v(vsup)
set high = "$&vhigh"
let middle_only = v(midrun)
set modes = ( hi lo )
if middle_only > 0.5
  set modes = ( mid )
  alter vmode dc = 0
end
echo $modes > thd_modes.txt

* each mode: its cutoff first, then the tone at a quarter of it, 24 periods of which the post
* script takes the last 8
foreach mode $modes
  strcmp low "$mode" "lo"
  if $low = 0
    alter vmode dc = 0
    op
  end
  strcmp middle "$mode" "mid"
  if $middle = 0
    alter vmid dc = $high
    op
  end
  alter @vsigp[sin] = [ 0 0.0375 100e6 ]
  alter @vsign[sin] = [ 0 -0.0375 100e6 ]
  ac dec 100 1e6 2e10
  let gain = db(v(outp) - v(outn))
  let gain_low = 0
  let fc = 0
  meas ac gain_low find gain at=1e6
  let gain_3db = gain_low - 3.0103
  meas ac fc when gain=gain_3db cross=1
  let f0 = fc / 4
  echo "$&f0" > thd_f0_{$mode}.txt
  alter @vsigp[sin] = [ 0 0.0375 $&f0 ]
  alter @vsign[sin] = [ 0 -0.0375 $&f0 ]
  let period = 1 / f0
  let tstep = period / 256
  let tstop = 24 * period
  tran $&tstep $&tstop 0 $&tstep
  let vod = v(outp) - v(outn)
  write thd_{$mode}.raw vod
end
.endc
.end
