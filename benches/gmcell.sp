nectunefilter gmcell: nf_gm transconductance in every mode, the tails' own cut, low-mode THD and the integrator DC gain
.option method=gear reltol=1e-4

vsup vsup 0 {vdd}
rsup vsup vdd 0.5

* bias and common-mode loop as in the top cell
xbias vbp vbt vdd 0 nf_bias
xrep vcmref vrep vbp vbn vdd 0 nf_cmrep
xamp vrep vcmref vbn vbp vdd 0 nf_cmamp

* mode pins through 1 kOhm
vhi hi_s 0 {vdd}
rhi hi_s hi 1k
vhib hi_b_s 0 0
rhib hi_b_s hi_b 1k
vpart part_s 0 {vdd}
rpart part_s part 1k
vpartb part_b_s 0 0
rpartb part_b_s part_b 1k

* transconductance: outputs held at mid-rail
vcmb cmbuf 0 {vdd/2}
vgp gp_s cmbuf dc 0 ac 0.5 sin(0 0.0375 25e6)
vgn gn_s cmbuf dc 0 ac -0.5 sin(0 -0.0375 25e6)
rgp gp_s gp 50
rgn gn_s gn 50
vop op cmbuf 0
von on cmbuf 0
xgm gp gn op on hi hi_b part part_b vbp vbn vdd 0 nf_gm

* joins the two sides' inner rails for the tails' own cut, open otherwise
rjoinp xgm.vddip xgm.vddin 1e12
rjoinn xgm.vssip xgm.vssin 1e12

* integrator: nf_gm into its node load and the next stage's input
vip ip_s cmbuf dc 0 ac 0.5
vin in_s cmbuf dc 0 ac -0.5
rip ip_s ip 50
rin in_s in 50
xint ip in ip2 in2 hi hi_b part part_b vbp vbn vdd 0 nf_gm
xload ip2 in2 hi hi_b part part_b vbp vbn vdd 0 nf_cml
xnext ip2 in2 nx1 nx2 hi hi_b part part_b vbp vbn vdd 0 nf_gm
xnextl nx1 nx2 hi hi_b part part_b vbp vbn vdd 0 nf_cml

.control
* nf_gm inverts, so a healthy node swings in antiphase with the input. A node whose net
* conductance has gone negative swings in phase, and its gain is printed negative rather
* than as a large magnitude. A failed analysis prints every figure as 0.
set good = 1

* high mode
set before = "$curplot"
op
strcmp fresh "$curplot" "$before"
if $fresh = 0
  set good = 0
end
let supply = v(vsup)
set vhigh = "$&supply"
set before = "$curplot"
ac lin 1 1e3 1e3
strcmp fresh "$curplot" "$before"
if $fresh = 0
  set good = 0
end
let gm_hi = real(i(von) - i(vop))
let ratio = (v(ip2) - v(in2)) / (v(ip) - v(in))
let adc_hi = abs(ratio)
if real(ratio) >= 0
  let adc_hi = -abs(ratio)
end
set gmhi = "$&gm_hi"
set adchi = "$&adc_hi"

* middle mode, the partial shunts alone
alter vhi dc = 0
alter vhib dc = $vhigh
set before = "$curplot"
op
strcmp fresh "$curplot" "$before"
if $fresh = 0
  set good = 0
end
set before = "$curplot"
ac lin 1 1e3 1e3
strcmp fresh "$curplot" "$before"
if $fresh = 0
  set good = 0
end
let gm_mid = real(i(von) - i(vop))
let ratio = (v(ip2) - v(in2)) / (v(ip) - v(in))
let adc_mid = abs(ratio)
if real(ratio) >= 0
  let adc_mid = -abs(ratio)
end
set gmmid = "$&gm_mid"
set adcmid = "$&adc_mid"

* low mode
alter vpart dc = 0
alter vpartb dc = $vhigh
set before = "$curplot"
op
strcmp fresh "$curplot" "$before"
if $fresh = 0
  set good = 0
end
set before = "$curplot"
ac lin 1 1e3 1e3
strcmp fresh "$curplot" "$before"
if $fresh = 0
  set good = 0
end
let gm_lo = real(i(von) - i(vop))
let ratio = (v(ip2) - v(in2)) / (v(ip) - v(in))
let adc_lo = abs(ratio)
if real(ratio) >= 0
  let adc_lo = -abs(ratio)
end
set gmlo = "$&gm_lo"
set adclo = "$&adc_lo"


* The tails' own cut is the high-mode gm over the low-mode gm with the sides' rails joined,
* which takes the degeneration out and leaves the tails alone.
alter rjoinp = 1e-3
alter rjoinn = 1e-3
set before = "$curplot"
ac lin 1 1e3 1e3
strcmp fresh "$curplot" "$before"
if $fresh = 0
  set good = 0
end
let gm_joined = real(i(von) - i(vop))
set gmjoined = "$&gm_joined"
alter rjoinp = 1e12
alter rjoinn = 1e12

* 75 mV differential peak at 25 MHz into the held outputs, low mode; post_gmcell.py takes
* the THD of the output current over the last four periods
set before = "$curplot"
tran 50p 320n 0 50p
strcmp fresh "$curplot" "$before"
if $fresh = 0
  set good = 0
end
let iout = i(von) - i(vop)
write gmcell_lo.raw iout

let gm_hi_ms = 0
let gm_lo_ms = 0
let gm_ratio = 0
let tail_cut = 0
let adc_hi_vv = 0
let adc_lo_vv = 0
let gm_mid_ms = 0
let adc_mid_vv = 0
if $good = 1
  let gm_hi_ms = $gmhi * 1000
  let gm_lo_ms = $gmlo * 1000
  let gm_ratio = $gmhi / $gmlo
  let tail_cut = $gmhi / $gmjoined
  let adc_hi_vv = $adchi
  let adc_lo_vv = $adclo
  let gm_mid_ms = $gmmid * 1000
  let adc_mid_vv = $adcmid
end
echo "gm_hi_ms = $&gm_hi_ms"
echo "gm_lo_ms = $&gm_lo_ms"
echo "gm_ratio = $&gm_ratio"
echo "tail_cut = $&tail_cut"
echo "adc_hi = $&adc_hi_vv"
echo "adc_lo = $&adc_lo_vv"
echo "gm_mid_ms = $&gm_mid_ms"
echo "adc_mid = $&adc_mid_vv"
.endc
.end
