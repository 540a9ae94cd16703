nectunefilter startup: bias, vbn and output common mode after a 100 ns and a 20 us supply ramp
.include $ROOT/netlist/nf_biquad1.sp
.include $ROOT/netlist/nf_biquad2.sp
.include $ROOT/netlist/nf_filter.sp
.include $ROOT/netlist/nectunefilter.sp
.option method=gear reltol=1e-4

* ramp length and mode, changed between runs
.param tramp=100n
.param modeon=0
.param midon=0

* supplies ramp from 0 through their source resistance
* The dc values are the steady supplies of the operating point that each run is judged against.
vsup vsup 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsup vsup vdd 0.5
vsupt vsupt 0 dc {vddt} pwl(0 0 {tramp} {vddt})
rsupt vsupt vddt 0.5

* differential 50 Ohm source, its common mode follows the supply
vcm cm 0 dc {vdd/2} pwl(0 0 {tramp} {vdd/2})
rsp cm inp 50
rsn cm inn 50
rrp cm refp 50
rrn cm refn 50

* pins, code 0, test path off, mode pin follows the supply when high
vmode mode_s 0 dc {vdd*modeon} pwl(0 0 {tramp} {vdd*modeon})
rmode mode_s mode 100
vmid mid_s 0 dc {vdd*midon} pwl(0 0 {tramp} {vdd*midon})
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
rpp padp vddt 50
rpn padn vddt 50
rrpp rpadp vddt 50
rrpn rpadn vddt 50

* Nodeset vbp near its running level, because a bias with a broken start-up also has a
* dead solution, and a dead operating point would let a dead start pass.
.nodeset v(xdut.vbp)={vdd-0.5}

.control
* A run settles once vbp, vbn and the output common mode stay within 2 percent of their
* values at its end, and it must end within 10 percent of the operating point in Iref,
* vbn and the output common mode. Every node starts at 0 V, so the last crossing of the
* 2 percent band exists in a live run. A run that stops early, or whose operating point
* or measures fail, reads as 1000 us and is not counted in runs_done.
set tfast = 0
set tslow = 0
set runs = 0

foreach ramp 100n 20u
  * modes 0 low, 1 high, 2 middle
  foreach mode 0 1 2
    alterparam tramp = $ramp
    if $mode = 2
      alterparam modeon = 0
      alterparam midon = 1
    else
      alterparam modeon = $mode
      alterparam midon = 0
    end
    reset
    set good = 1

    * Iref is the drain current of xn2, the resistor branch of nf_bias. The save list
    * is given again after every reset, which drops it.
    save v(xdut.vbp) v(xdut.vbn) v(outp) v(outn) @n.xdut.xbias.xn2.nsg13_lv_nmos[ids]

    * operating point, supplies steady
    set before = "$curplot"
    op
    strcmp fresh "$curplot" "$before"
    if $fresh = 0
      set good = 0
    end
    let iref_op = -1
    let vbn_op = -1
    let ocm_op = -1
    if $good = 1
      let iref_op = @n.xdut.xbias.xn2.nsg13_lv_nmos[ids]
      let vbn_op = v(xdut.vbn)
      let ocm_op = (v(outp) + v(outn)) / 2
    end
    set iref_ref = "$&iref_op"
    set vbn_ref = "$&vbn_op"
    set ocm_ref = "$&ocm_op"

    * ramp
    let tstop = $ramp + 8u
    set before = "$curplot"
    * Steps of at most 40 ns. Against 10 ns the settling times moved by less than 2 ns (slow,
    * -40 C, all six runs), and the bench took 390 s instead of 878 s.
    tran 2n $&tstop 0 40n
    strcmp fresh "$curplot" "$before"
    if $fresh = 0
      set good = 0
    end
    let tend = $ramp
    let tlast = tend + 8u - 1n
    let tdone = vecmax(time)
    if tdone < tlast
      set good = 0
    end

    * failing defaults, kept by a measure that fails
    let iref = @n.xdut.xbias.xn2.nsg13_lv_nmos[ids]
    let ocm = (v(outp) + v(outn)) / 2
    let iref_end = -1
    let vbp_end = -1
    let vbn_end = -1
    let ocm_end = -1
    let tvbp = 1
    let tvbn = 1
    let tocm = 1
    meas tran iref_end find iref at=$&tlast
    meas tran vbp_end find v(xdut.vbp) at=$&tlast
    meas tran vbn_end find v(xdut.vbn) at=$&tlast
    meas tran ocm_end find ocm at=$&tlast
    if iref_end = -1
      set good = 0
    end
    if vbp_end = -1
      set good = 0
    end
    if vbn_end = -1
      set good = 0
    end
    if ocm_end = -1
      set good = 0
    end

    * settling, against the end of the run
    if $good = 1
      let evbp = abs(v(xdut.vbp) - vbp_end) / vbp_end
      let evbn = abs(v(xdut.vbn) - vbn_end) / vbn_end
      let eocm = abs(ocm - ocm_end) / ocm_end
      meas tran tvbp when evbp=0.02 cross=last
      meas tran tvbn when evbn=0.02 cross=last
      meas tran tocm when eocm=0.02 cross=last
    end
    if tvbp = 1
      set good = 0
    end
    if tvbn = 1
      set good = 0
    end
    if tocm = 1
      set good = 0
    end

    * end state against the operating point
    let iref_dev = 100
    let vbn_dev = 100
    let ocm_dev = 100
    if $good = 1
      if $iref_ref > 0
        let iref_dev = abs(iref_end / $iref_ref - 1) * 100
      end
      if $vbn_ref > 0
        let vbn_dev = abs(vbn_end / $vbn_ref - 1) * 100
      end
      if $ocm_ref > 0
        let ocm_dev = abs(ocm_end / $ocm_ref - 1) * 100
      end
    end

    let tset_us = 1e3
    if $good = 1
      let tset = tvbp
      if tvbn > tset
        let tset = tvbn
      end
      if tocm > tset
        let tset = tocm
      end
      let tset_us = (tset - tend) * 1e6
      if tset_us < 0
        let tset_us = 0
      end
      if iref_dev > 10
        let tset_us = 1e3
      end
      if vbn_dev > 10
        let tset_us = 1e3
      end
      if ocm_dev > 10
        let tset_us = 1e3
      end
      let runs_now = $runs + 1
      set runs = "$&runs_now"
    end
    echo "ramp $ramp mode $mode: Iref $&iref_end A (op $iref_ref, $&iref_dev %), vbn $&vbn_end V (op $vbn_ref, $&vbn_dev %), ocm $&ocm_end V (op $ocm_ref, $&ocm_dev %), settled after $&tset_us us"

    * worst of each ramp
    if $ramp = 100n
      if tset_us > $tfast
        set tfast = "$&tset_us"
      end
    else
      if tset_us > $tslow
        set tslow = "$&tset_us"
      end
    end
  end
end

echo "t_fast_us = $tfast"
echo "t_slow_us = $tslow"
echo "runs_done = $runs"
.endc
.end
