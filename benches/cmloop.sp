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

* low mode
alterparam modeon = 0
reset
set good = 1
set before = "$curplot"
op
strcmp fresh "$curplot" "$before"
if $fresh = 0
  set good = 0
end
let vbn_lo = v(vbn)
let err_lo_mv = (v(vrep) - v(vcmref)) * 1000
echo "vbn_lo = $&vbn_lo"
echo "err_lo_mv = $&err_lo_mv"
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
let t0_lo_db = -1e3
let ugf_lo = -1
let ph_lo = -1e3
meas ac t0_lo_db find tdb at=1e3
meas ac ugf_lo when tdb=0 fall=1
meas ac ph_lo find tph when tdb=0 fall=1
if t0_lo_db = -1e3
  set good = 0
end
if ugf_lo = -1
  set good = 0
end
if ph_lo = -1e3
  set good = 0
end
let pm_lo_deg = 0
let ugf_lo_mhz = 0
if $good = 1
  let pm_lo_deg = 180 + ph_lo
  let ugf_lo_mhz = ugf_lo / 1e6
  let loops_now = $loops + 1
  set loops = "$&loops_now"
end
echo "pm_lo_deg = $&pm_lo_deg"
echo "ugf_lo_mhz = $&ugf_lo_mhz"
set pmlo = "$&pm_lo_deg"

* high mode
alterparam modeon = 1
reset
set good = 1
set before = "$curplot"
op
strcmp fresh "$curplot" "$before"
if $fresh = 0
  set good = 0
end
let vbn_hi = v(vbn)
let err_hi_mv = (v(vrep) - v(vcmref)) * 1000
echo "vbn_hi = $&vbn_hi"
echo "err_hi_mv = $&err_hi_mv"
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
let t0_hi_db = -1e3
let ugf_hi = -1
let ph_hi = -1e3
meas ac t0_hi_db find tdb at=1e3
meas ac ugf_hi when tdb=0 fall=1
meas ac ph_hi find tph when tdb=0 fall=1
if t0_hi_db = -1e3
  set good = 0
end
if ugf_hi = -1
  set good = 0
end
if ph_hi = -1e3
  set good = 0
end
let pm_hi_deg = 0
let ugf_hi_mhz = 0
if $good = 1
  let pm_hi_deg = 180 + ph_hi
  let ugf_hi_mhz = ugf_hi / 1e6
  let loops_now = $loops + 1
  set loops = "$&loops_now"
end
echo "pm_hi_deg = $&pm_hi_deg"
echo "ugf_hi_mhz = $&ugf_hi_mhz"
set pmhi = "$&pm_hi_deg"

* middle mode
alterparam modeon = 0
alterparam midon = 1
reset
set good = 1
set before = "$curplot"
op
strcmp fresh "$curplot" "$before"
if $fresh = 0
  set good = 0
end
let vbn_mid = v(vbn)
let err_mid_mv = (v(vrep) - v(vcmref)) * 1000
echo "vbn_mid = $&vbn_mid"
echo "err_mid_mv = $&err_mid_mv"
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
let t0_mid_db = -1e3
let ugf_mid = -1
let ph_mid = -1e3
meas ac t0_mid_db find tdb at=1e3
meas ac ugf_mid when tdb=0 fall=1
meas ac ph_mid find tph when tdb=0 fall=1
if t0_mid_db = -1e3
  set good = 0
end
if ugf_mid = -1
  set good = 0
end
if ph_mid = -1e3
  set good = 0
end
let pm_mid_deg = 0
let ugf_mid_mhz = 0
if $good = 1
  let pm_mid_deg = 180 + ph_mid
  let ugf_mid_mhz = ugf_mid / 1e6
  let loops_now = $loops + 1
  set loops = "$&loops_now"
end
echo "pm_mid_deg = $&pm_mid_deg"
echo "ugf_mid_mhz = $&ugf_mid_mhz"
set pmmid = "$&pm_mid_deg"

* worst of the three modes
let pm_deg = $pmlo
if $pmhi < pm_deg
  let pm_deg = $pmhi
end
if $pmmid < pm_deg
  let pm_deg = $pmmid
end
echo "pm_deg = $&pm_deg"
echo "loops_done = $loops"
.endc
.end
