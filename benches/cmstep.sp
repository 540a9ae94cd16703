nectunefilter cmstep: output common mode after a 50 mV supply step, every mode at both end codes
.include $ROOT/netlist/nf_biquad1.sp
.include $ROOT/netlist/nf_biquad2.sp
.include $ROOT/netlist/nf_filter.sp
.include $ROOT/netlist/nectunefilter.sp
.option method=gear reltol=1e-4

* setting, changed between runs
.param modeon=0
.param midon=0
.param codeon=0
.param tstep=50n

* 50 mV step on vdd with a 100 ps edge, through the supply's source resistance
vsup vsup 0 pwl(0 {vdd} {tstep} {vdd} {tstep+100p} {vdd+0.05})
rsup vsup vdd 0.5
vsupt vsupt 0 {vddt}
rsupt vsupt vddt 0.5

* differential 50 Ohm source at mid-rail
vcm cm 0 {vdd/2}
rsp cm inp 50
rsn cm inn 50
rrp cm refp 50
rrn cm refn 50

* pins, test path off
vmode mode_s 0 {vdd*modeon}
rmode mode_s mode 100
vmid mid_s 0 {vdd*midon}
rmid mid_s mid 100
vcode code_s 0 {vdd*codeon}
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
rpp padp vddt 50
rpn padn vddt 50
rrpp rpadp vddt 50
rrpn rpadn vddt 50

.control
* The excursion is how far the output common mode leaves the band between its level
* before the step and its settled level, so a kick either way counts in low mode too.
* A run that stops early or whose measures fail reads as 1000 percent and a share of 0,
* and is not counted in runs_done.
set ring = 0
set frac = 0.5
set fracdev = 0
set runs = 0

* modes 0 low, 1 high, 2 middle
* The middle mode's common mode is self-biased as in high mode and settles in well under
* a microsecond, so its runs stop at 1.05 us rather than the low mode's 4.05 us.
foreach mode 0 1 2
  foreach code 0 1
    if $mode = 2
      alterparam modeon = 0
      alterparam midon = 1
      set tstop = 1.05u
      set tlast = 1.049u
    else
      alterparam modeon = $mode
      alterparam midon = 0
      set tstop = 4.05u
      set tlast = 4.049u
    end
    alterparam codeon = $code
    reset
    set good = 1
    set before = "$curplot"
    * Steps of at most 10 ns. Against 2 ns every figure moved by less than 0.1 percentage
    * point (fast, -40 C, all six runs), and the bench took 233 s instead of 596 s, since
    * the quiet microseconds after the step were simulated at the step limit.
    tran 0.1n $tstop 0 10n
    strcmp fresh "$curplot" "$before"
    if $fresh = 0
      set good = 0
    end
    let tdone = vecmax(time)
    if tdone < $tlast
      set good = 0
    end

    * failing defaults, kept by a measure that fails
    let ocm = (v(outp) + v(outn)) / 2
    let share = ocm / v(vdd)
    let ocm_pre = -1
    let ocm_end = -1
    let frac_pre = -1
    let frac_end = -1
    let peak_above = -1
    let peak_below = -1
    meas tran ocm_pre find ocm at=49n
    meas tran ocm_end find ocm at=$tlast
    meas tran frac_pre find share at=49n
    meas tran frac_end find share at=$tlast
    let top = ocm_pre
    let bottom = ocm_end
    if ocm_end > ocm_pre
      let top = ocm_end
      let bottom = ocm_pre
    end
    let above = ocm - top
    let below = bottom - ocm
    meas tran peak_above max above from=50n to=$tstop
    meas tran peak_below max below from=50n to=$tstop
    if ocm_pre = -1
      set good = 0
    end
    if ocm_end = -1
      set good = 0
    end
    if frac_pre = -1
      set good = 0
    end
    if frac_end = -1
      set good = 0
    end
    if peak_above = -1
      set good = 0
    end
    if peak_below = -1
      set good = 0
    end

    let ring_pct = 1e3
    let move_mv = 0
    let dev_pre = 1
    let dev_end = 1
    if $good = 1
      let peak = peak_above
      if peak_below > peak
        let peak = peak_below
      end
      if peak < 0
        let peak = 0
      end
      let ring_pct = peak / 0.05 * 100
      let move_mv = (ocm_end - ocm_pre) * 1000
      let dev_pre = abs(frac_pre - 0.5)
      let dev_end = abs(frac_end - 0.5)
      let runs_now = $runs + 1
      set runs = "$&runs_now"
    else
      let frac_pre = 0
      let frac_end = 0
    end
    echo "mode $mode code $code: ocm $&ocm_pre to $&ocm_end V ($&move_mv mV), ring $&ring_pct %, share $&frac_pre to $&frac_end"

    * worst case
    if ring_pct > $ring
      set ring = "$&ring_pct"
    end
    if dev_pre > $fracdev
      set fracdev = "$&dev_pre"
      set frac = "$&frac_pre"
    end
    if dev_end > $fracdev
      set fracdev = "$&dev_end"
      set frac = "$&frac_end"
    end
  end
end

echo "cm_ring_pct = $ring"
echo "vcm_frac = $frac"
echo "runs_done = $runs"
.endc
.end
