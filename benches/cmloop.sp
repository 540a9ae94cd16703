nectunefilter cmloop: loop gain of the low-mode common-mode loop, opened at the output of nf_cmamp
.include $ROOT/netlist/nf_biquad1.sp
.include $ROOT/netlist/nf_biquad2.sp
.include $ROOT/netlist/nf_filter.sp
.option method=gear reltol=1e-4

* The top cell ties nf_cmamp straight to vbn, so the loop is rebuilt here from
* the same cells with every vbn load of the top: the filter, both taps and both tap loads.

* supplies through their source resistance
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vsupt vsupt 0 {vddt}
rsupt vsupt vddt 0.5

* differential 50 Ohm source at mid-rail
vcm cm 0 {vdd/2}
rsp cm inp 50
rsn cm inn 50
rrp cm refp 50
rrn cm refn 50

* pins, code 0, mode changed between runs
.param modeon=0
.param midon=0
vmode mode_s 0 {vdd*modeon}
rmode mode_s mode 100
vmid mid_s 0 {vdd*midon}
rmid mid_s mid 100
vcode code_s 0 0
rc3 code_s code3 100
rc2 code_s code2 100
rc1 code_s code1 100
rc0 code_s code0 100
vsel sel 0 0
vten test_en 0 0
xctrl mode mid code3 code2 code1 code0 sel sel test_en
+ hi1 hi1_b part1 part1_b load1 load1_b hi2 hi2_b part2 part2_b load2 load2_b
+ hi hi_b part part_b c3 c2 c1 c0 en0 en1 en2
+ bufen rhi rhi_b rpart rpart_b vdd 0 nf_ctrl

* bias and the loop, broken between the amplifier output (amp) and vbn
xbias vbp vbt vdd 0 nf_bias
xrep vcmref vrep vbp vbn vdd 0 nf_cmrep
xamp vrep vcmref amp vbp vdd 0 nf_cmamp
vprobe vbn amp dc 0 ac 1
iprobe 0 vbn dc 0 ac 0

* vbn loads as in the top cell
xfilt inp inn outp outn hi1 hi1_b part1 part1_b load1 load1_b hi2 hi2_b part2 part2_b load2 load2_b c0 c1 c2 c3 vbp vbn vdd 0 nf_filter
xtap outp outn tapn tapp hi hi_b part part_b vbp vbn vdd 0 nf_gm
xtapl tapp tapn tapp tapn hi hi_b part part_b vbp vbn vdd 0 nf_gm
xrhold refp refn vcmref nf_cmsense
xrtap refp refn rtapn rtapp rhi rhi_b rpart rpart_b vbp vbn vdd 0 nf_gm
xrtapl rtapp rtapn rtapp rtapn rhi rhi_b rpart rpart_b vbp vbn vdd 0 nf_gm
xsense outp outn vcm nf_cmsense
cloadp outp 0 100f
cloadn outn 0 100f

.control
* Loop gain by voltage and current injection at the break (Tian's method),
* which holds with both the amplifier and the vbn load seen at the break.
* A mode whose analyses or measures fail reads as 0 deg and is not counted in loops_done.
set loops = 0

set worst = 1e3

foreach mode lo hi mid
  strcmp low "$mode" "lo"
  strcmp high "$mode" "hi"
  alterparam modeon = 0
  alterparam midon = 1
  if $low = 0
    alterparam midon = 0
  end
  if $high = 0
    alterparam modeon = 1
    alterparam midon = 0
  end
  reset
  set good = 1
  set before = "$curplot"
  op
  strcmp fresh "$curplot" "$before"
  if $fresh = 0
    set good = 0
  end
  let vbn_now = v(vbn)
  let err_mv = (v(vrep) - v(vcmref)) * 1000
  echo "vbn_{$mode} = $&vbn_now"
  echo "err_{$mode}_mv = $&err_mv"

  * voltage injection, then current injection
  set before = "$curplot"
  ac dec 20 1e3 1e10
  strcmp fresh "$curplot" "$before"
  if $fresh = 0
    set good = 0
  end
  let vv = v(vbn)
  let iv = i(vprobe)
  set vinj = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  set before = "$curplot"
  ac dec 20 1e3 1e10
  strcmp fresh "$curplot" "$before"
  if $fresh = 0
    set good = 0
  end
  let t = -1/(1 - 1/(2*({$vinj}.iv*v(vbn) - {$vinj}.vv*i(vprobe)) + {$vinj}.vv + i(vprobe)))
  let tdb = db(t)
  let tph = cph(t) * 180 / pi

  * failing defaults, kept by a measure that fails
  let t0_db = -1e3
  let ugf = -1
  let ph = -1e3
  meas ac t0_db find tdb at=1e3
  meas ac ugf when tdb=0 fall=1
  meas ac ph find tph when tdb=0 fall=1
  if t0_db = -1e3
    set good = 0
  end
  if ugf = -1
    set good = 0
  end
  if ph = -1e3
    set good = 0
  end
  let pm_now = 0
  let ugf_mhz = 0
  if $good = 1
    let pm_now = 180 + ph
    let ugf_mhz = ugf / 1e6
    let loops_now = $loops + 1
    set loops = "$&loops_now"
  end
  echo "pm_{$mode}_deg = $&pm_now"
  echo "ugf_{$mode}_mhz = $&ugf_mhz"
  if pm_now < $worst
    set worst = "$&pm_now"
  end
end

* worst of the three modes
let pm_deg = $worst
echo "pm_deg = $&pm_deg"
echo "loops_done = $loops"
.endc
.end
