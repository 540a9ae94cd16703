nectunefilter startup: bias, vbn and output common mode after a 100 ns and a 20 us supply ramp
.include $ROOT/netlist/nf_biquad1.sp
.include $ROOT/netlist/nf_biquad2.sp
.include $ROOT/netlist/nf_filter.sp
.include $ROOT/netlist/nectunefilter.sp
.option method=gear reltol=1e-4

* ramp length and mode, changed between runs
.param tramp=100n
.param modeon=0

* supplies ramp from 0 through their source resistance
vsup vsup 0 pwl(0 0 {tramp} {vdd})
rsup vsup vdd 0.5
vsupt vsupt 0 pwl(0 0 {tramp} {vddt})
rsupt vsupt vddt 0.5

* differential 50 Ohm source, its common mode follows the supply
vcm cm 0 pwl(0 0 {tramp} {vdd/2})
rsp cm inp 50
rsn cm inn 50
rrp cm refp 50
rrn cm refn 50

* pins, code 0, test path off, mode pin follows the supply when high
vmode mode_s 0 pwl(0 0 {tramp} {vdd*modeon})
rmode mode_s mode 100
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

xdut inp inn outp outn mode code3 code2 code1 code0 sel1 sel0 test_en refp refn
+ padp padn rpadp rpadn vdd vddt 0 nectunefilter

* next stage and pad loads
cloadp outp 0 100f
cloadn outn 0 100f
rpp padp vddt 50
rpn padn vddt 50
rrpp rpadp vddt 50
rrpn rpadn vddt 50

.control
* Each node is settled once it stays within 2 percent of its value at the end of the
* run. Every node starts at 0 V, so the last crossing of the band always exists.
set tfast = 0
set tslow = 0

foreach ramp 100n 20u
  foreach mode 0 1
    alterparam tramp = $ramp
    alterparam modeon = $mode
    reset
    let tend = $ramp
    let tstop = tend + 8u
    tran 2n $&tstop 0 10n
    let ocm = (v(outp) + v(outn)) / 2
    let tlast = tstop - 1n
    meas tran vbp_end find v(xdut.vbp) at=$&tlast
    meas tran vbn_end find v(xdut.vbn) at=$&tlast
    meas tran ocm_end find ocm at=$&tlast
    let evbp = abs(v(xdut.vbp) - vbp_end) / vbp_end
    let evbn = abs(v(xdut.vbn) - vbn_end) / vbn_end
    let eocm = abs(ocm - ocm_end) / ocm_end
    meas tran tvbp when evbp=0.02 cross=last
    meas tran tvbn when evbn=0.02 cross=last
    meas tran tocm when eocm=0.02 cross=last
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
    echo "ramp $ramp mode $mode: vbp $&vbp_end vbn $&vbn_end ocm $&ocm_end, settled after $&tset_us us"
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
.endc
.end
