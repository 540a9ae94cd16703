nectunefilter modestep: output common mode after mode steps high, middle, low and back, code 0
.include $ROOT/netlist/nf_biquad1.sp
.include $ROOT/netlist/nf_biquad2.sp
.include $ROOT/netlist/nf_filter.sp
.include $ROOT/netlist/nectunefilter.sp
.option method=gear reltol=1e-4

* step times, repeated in the segments below
* The low-mode segment is 1.6 us long. At fast and -40 C the common mode is still 6.5 mV
* short of its operating point 700 ns after the step and comes within 1 mV after about 1.3 us.
.param t1=0.1u
.param t2=0.4u
.param t3=2.0u
.param t4=2.5u
.param tedge=100p

* supplies through their source resistance
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vsupt vsupt 0 {vddt}
rsupt vsupt vddt 0.5

* differential 50 Ohm source at mid-rail, a 2 MHz tone of 40 mVppd
vcm cm 0 {vdd/2}
vsigp sp cm sin(0 0.01 2e6)
vsign sn cm sin(0 -0.01 2e6)
rsp sp inp 50
rsn sn inn 50
vrefcm rcm 0 {vdd/2}
rrp rcm refp 50
rrn rcm refn 50

* pins: high mode, middle at t1, low at t2, middle at t3, high at t4; code 0, test path off
* The dc values set the operating points of each mode and equal the pwl's start.
vmode mode_s 0 dc {vdd} pwl(0 {vdd} {t1} {vdd} {t1+tedge} 0 {t4} 0 {t4+tedge} {vdd})
rmode mode_s mode 100
vmid mid_s 0 dc 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0
+ {t3} 0 {t3+tedge} {vdd} {t4} {vdd} {t4+tedge} 0)
rmid mid_s mid 100
vcode code_s 0 0
rc3 code_s code3 100
rc2 code_s code2 100
rc1 code_s code1 100
rc0 code_s code0 100
vsel sel 0 0
rs1 sel sel1 100
rs0 sel sel0 100
vten ten_s 0 0
rten ten_s test_en 100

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
set steps = 0
set kick_hi_mid = 1e4
set recover_hi_mid = 1e4
set kick_mid_lo = 1e4
set recover_mid_lo = 1e4
set kick_lo_mid = 1e4
set recover_lo_mid = 1e4
set kick_mid_hi = 1e4
set recover_mid_hi = 1e4
set good = 1

* settled levels: operating point of the top cell in each mode
op
let pin_high = v(vsup)
let level = (v(outp) + v(outn)) / 2
set level_high = "$&level"
alter vmode dc = 0
alter vmid dc = $&op1.pin_high
op
let level = (v(outp) + v(outn)) / 2
set level_middle = "$&level"
alter vmid dc = 0
op
let level = (v(outp) + v(outn)) / 2
set level_low = "$&level"
alter vmode dc = $&op1.pin_high

* An operating point that fails makes no plot, so the third one would not be op3.
strcmp fresh "$curplot" "op3"
if $fresh ne 0
  set good = 0
end
echo "common mode at the operating points: high $level_high V, middle $level_middle V, low $level_low V"

* run, fresh and complete
* Steps of at most 2 ns. Against 1 ns the figures at fast and -40 C moved by less than
* 0.02 ns and 0.02 mV.
set stop = 2.8e-6
set before = "$curplot"
tran 0.1n $stop 0 2n
strcmp fresh "$curplot" "$before"
if $fresh = 0
  set good = 0
end
let tdone = vecmax(time)
if tdone < $stop - 1e-12
  set good = 0
end
let ocm = (v(outp) + v(outn)) / 2

* Each step is held to the operating point of the new mode. A segment must end settled
* there: its last 100 ns must lie within 1 mV of that level and move by less than 1 mV, or
* the step reads 10000 ns. A run that stops early, a measure that fails or a high mode that
* is not settled so before the first step reads 10000 mV and 10000 ns and is not counted in
* steps_done.
let quiet = 1
let start_level = -1
meas tran quiet pp ocm from=0.05e-6 to=0.1e-6
meas tran start_level avg ocm from=0.05e-6 to=0.1e-6
if quiet > 1e-3
  set good = 0
end
if abs(start_level - $level_high) > 1e-3
  set good = 0
end

* steps 1 high to middle, 2 middle to low, 3 low to middle, 4 middle to high
foreach step 1 2 3 4
  if $step = 1
    set from = 0.1e-6
    set to = 0.4e-6
    set level = $level_middle
  end
  if $step = 2
    set from = 0.4e-6
    set to = 2.0e-6
    set level = $level_low
  end
  if $step = 3
    set from = 2.0e-6
    set to = 2.5e-6
    set level = $level_middle
  end
  if $step = 4
    set from = 2.5e-6
    set to = 2.8e-6
    set level = $level_high
  end

  * failing defaults, kept by a measure that fails
  set ok = $good
  let end_level = -1
  let drift = 1
  let peak = -1
  let calm = -1
  let settle_from = $to - 100e-9
  meas tran end_level avg ocm from=$&settle_from to=$to
  meas tran drift pp ocm from=$&settle_from to=$to
  let dev = abs(ocm - $level)
  meas tran peak max dev from=$from to=$to
  if end_level = -1
    set ok = 0
  end
  if peak = -1
    set ok = 0
  end

  * recovery: the last time the excursion falls back into the 10 mV band
  let recover = 0
  if drift > 1e-3 | abs(end_level - $level) > 1e-3
    let recover = 1e-5
  else
    if peak > 0.01
      meas tran calm when dev=0.01 fall=last from=$from to=$to
      let recover = calm - $from
      if calm = -1
        set ok = 0
      end
    end
  end

  let kick_mv = 1e4
  let recover_ns = 1e4
  if $ok = 1
    let kick_mv = peak * 1e3
    let recover_ns = recover * 1e9
    let steps_now = $steps + 1
    set steps = "$&steps_now"
  end
  echo "step $step: operating point $level V, segment ends at $&end_level V, $&peak V off, back in $&recover s"
  if $step = 1
    set kick_hi_mid = "$&kick_mv"
    set recover_hi_mid = "$&recover_ns"
  end
  if $step = 2
    set kick_mid_lo = "$&kick_mv"
    set recover_mid_lo = "$&recover_ns"
  end
  if $step = 3
    set kick_lo_mid = "$&kick_mv"
    set recover_lo_mid = "$&recover_ns"
  end
  if $step = 4
    set kick_mid_hi = "$&kick_mv"
    set recover_mid_hi = "$&recover_ns"
  end
end

echo "kick_hi_mid_mv = $kick_hi_mid"
echo "recover_hi_mid_ns = $recover_hi_mid"
echo "kick_mid_lo_mv = $kick_mid_lo"
echo "recover_mid_lo_ns = $recover_mid_lo"
echo "kick_lo_mid_mv = $kick_lo_mid"
echo "recover_lo_mid_ns = $recover_lo_mid"
echo "kick_mid_hi_mv = $kick_mid_hi"
echo "recover_mid_hi_ns = $recover_mid_hi"
echo "steps_done = $steps"
.endc
.end
