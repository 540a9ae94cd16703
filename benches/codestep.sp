nectunefilter codestep: output common mode after the code steps from 0 to 15 and back, every mode
.include $ROOT/netlist/nf_biquad1.sp
.include $ROOT/netlist/nf_biquad2.sp
.include $ROOT/netlist/nf_filter.sp
.include $ROOT/netlist/nectunefilter.sp
.option method=gear reltol=1e-4

* setting and step times, changed between runs
.param modeon=0
.param midon=0
.param tup=0.2u
.param tdown=0.7u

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

* pins, test path off, all four code pins from 0 to 15 at tup and back at tdown
vmode mode_s 0 {vdd*modeon}
rmode mode_s mode 100
vmid mid_s 0 {vdd*midon}
rmid mid_s mid 100
vcode code_s 0 pwl(0 0 {tup} 0 {tup+100p} {vdd} {tdown} {vdd} {tdown+100p} 0)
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
set runs = 0
set kick_lo = 1e4
set recover_lo = 1e4
set kick_hi = 1e4
set recover_hi = 1e4
set kick_mid = 1e4
set recover_mid = 1e4

* Both steps are held to the common mode before the first one, because the operating point
* does not depend on the code. A run that stops early, a measure that fails or a common mode
* that still moves before the first step reads as 10000 mV and 10000 ns and is not counted in
* runs_done. A step whose common mode is still out of the band at the end of its segment
* reads as 10000 ns.
* modes 0 low, 1 high, 2 middle
foreach mode 0 1 2

  * step times, each segment well past the mode's recovery limit
  * The step limits are 4, 1 and 2 ns. Against 1, 0.5 and 0.5 ns the recovery times moved by
  * less than 0.02 ns and the kicks by less than 0.2 mV (slow, -40 C), and the bench took
  * 163 s instead of 262 s.
  if $mode = 0
    set up = 0.2e-6
    set down = 0.7e-6
    set stop = 1.2e-6
    set maxstep = 4e-9
  end
  if $mode = 1
    set up = 0.1e-6
    set down = 0.2e-6
    set stop = 0.3e-6
    set maxstep = 1e-9
  end
  if $mode = 2
    set up = 0.1e-6
    set down = 0.3e-6
    set stop = 0.5e-6
    set maxstep = 2e-9
  end

  * run, fresh and complete
  if $mode = 2
    alterparam modeon = 0
    alterparam midon = 1
  else
    alterparam modeon = $mode
    alterparam midon = 0
  end
  alterparam tup = $up
  alterparam tdown = $down
  reset
  set good = 1
  set before = "$curplot"
  tran 0.1n $stop 0 $maxstep
  strcmp fresh "$curplot" "$before"
  if $fresh = 0
    set good = 0
  end
  let tdone = vecmax(time)
  if tdone < $stop - 1e-12
    set good = 0
  end

  * failing defaults, kept by a measure that fails
  let ocm = (v(outp) + v(outn)) / 2
  let ref = -1
  let quiet = 1
  let peak_up = -1
  let peak_down = -1
  let end_up = 1
  let end_down = 1
  let calm_up = -1
  let calm_down = -1
  let settle_from = $up - 100e-9
  let settle_to = $up
  let up_end = $down
  let down_end = $stop
  meas tran ref avg ocm from=$&settle_from to=$&settle_to
  let dev = abs(ocm - ref)
  meas tran quiet max dev from=$&settle_from to=$&settle_to
  meas tran peak_up max dev from=$up to=$down
  meas tran peak_down max dev from=$down to=$stop
  meas tran end_up find dev at=$&up_end
  meas tran end_down find dev at=$&down_end
  if ref = -1
    set good = 0
  end
  if quiet > 0.01
    set good = 0
  end
  if peak_up = -1
    set good = 0
  end
  if peak_down = -1
    set good = 0
  end
  if end_up = 1
    set good = 0
  end
  if end_down = 1
    set good = 0
  end

  * recovery: the last time the excursion falls back into the 10 mV band
  let recover_up = 0
  let recover_down = 0
  if end_up > 0.01
    let recover_up = 1e-5
  else
    if peak_up > 0.01
      meas tran calm_up when dev=0.01 fall=last from=$up to=$down
      let recover_up = calm_up - $up
      if calm_up = -1
        set good = 0
      end
    end
  end
  if end_down > 0.01
    let recover_down = 1e-5
  else
    if peak_down > 0.01
      meas tran calm_down when dev=0.01 fall=last from=$down to=$stop
      let recover_down = calm_down - $down
      if calm_down = -1
        set good = 0
      end
    end
  end

  let kick_mv = 1e4
  let recover_ns = 1e4
  if $good = 1
    let kick_mv = peak_up * 1e3
    if peak_down > peak_up
      let kick_mv = peak_down * 1e3
    end
    let recover_ns = recover_up * 1e9
    if recover_down > recover_up
      let recover_ns = recover_down * 1e9
    end
    let runs_now = $runs + 1
    set runs = "$&runs_now"
  end
  echo "mode $mode: common mode $&ref V, up $&peak_up V back in $&recover_up s, down $&peak_down V back in $&recover_down s"
  if $mode = 0
    set kick_lo = "$&kick_mv"
    set recover_lo = "$&recover_ns"
  end
  if $mode = 1
    set kick_hi = "$&kick_mv"
    set recover_hi = "$&recover_ns"
  end
  if $mode = 2
    set kick_mid = "$&kick_mv"
    set recover_mid = "$&recover_ns"
  end
end

echo "cm_kick_lo_mv = $kick_lo"
echo "recover_lo_ns = $recover_lo"
echo "cm_kick_hi_mv = $kick_hi"
echo "recover_hi_ns = $recover_hi"
echo "cm_kick_mid_mv = $kick_mid"
echo "recover_mid_ns = $recover_mid"
echo "runs_done = $runs"
.endc
.end
