nectunefilter testpath: tester path against the core probe at the six end settings, and mux off-isolation at 500 MHz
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

* differential 50 Ohm sources, the signal at mid-rail and the reference at the tester's level
vcm cm 0 {vdd/2}
vsigp sp cm dc 0 ac 0.5
vsign sn cm dc 0 ac 0.5 180
rsp sp inp 50
rsn sn inn 50
vrcm rcm 0 {vdd/2}
vrefp rp rcm dc 0 ac 0
vrefn rn rcm dc 0 ac 0 180
rrp rp refp 50
rrn rn refn 50

* pins, high mode, code 0, test path off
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
vs1 s1_s 0 0
rs1 s1_s sel1 100
vs0 s0_s 0 0
rs0 s0_s sel0 100
vten ten_s 0 0
rten ten_s test_en 100

xdut inp inn outp outn mode mid code3 code2 code1 code0 sel1 sel0 test_en refp refn
+ padp padn rpadp rpadn vdd vddt 0 nectunefilter

* next stage
cloadp outp 0 100f
cloadn outn 0 100f

* pads: ESD pair and pad capacitance, 50 Ohm bias tee of the tester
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

* DC gain and offset of the mux and buffer from the bypass (sel = 01), 10 mV either way
alter vten dc = $high
alter vs0 dc = $high
alter vsigp dc = 5e-3
alter vsign dc = -5e-3
op
let pad_up = v(padp) - v(padn)
set up = "$&pad_up"
alter vsigp dc = -5e-3
alter vsign dc = 5e-3
op
let pad_down = v(padp) - v(padn)
let dc_gain = ($up - pad_down) / 0.02
let dc_offset = ($up + pad_down) / 2
set gain = "$&dc_gain"
set offset = "$&dc_offset"
alter vsigp dc = 0
alter vsign dc = 0
alter vs0 dc = 0

* the six end settings, ending at low mode, code 15
foreach mode hi mid lo
  set fstart = 1e5
  set fstop = 2e9
  strcmp highmode "$mode" "hi"
  if $highmode = 0
    set fstart = 1e6
    set fstop = 2e10
  end
  strcmp middlemode "$mode" "mid"
  if $middlemode = 0
    alter vmode dc = 0
    alter vmid dc = $high
    set fstart = 1e6
    set fstop = 1e10
  end
  strcmp lowmode "$mode" "lo"
  if $lowmode = 0
    alter vmid dc = 0
  end
  foreach code 0 15
    set bit = 0
    if $code = 15
      set bit = $high
    end
    alter vc3 dc = $bit
    alter vc2 dc = $bit
    alter vc1 dc = $bit
    alter vc0 dc = $bit

    * reference level as the tester finds it: vcmref at refp and refn with the reference
    * sources open, plus the output's offset from vcmref on the common-mode channel (sel = 10)
    * The reference tap must sit at the main tap's level, because the tap's output level sets
    * the on-resistance of channel 0, whose pole with the buffer input lies near the hi0 cutoff.
    * out_cm only checks the tester's reading.
    alter vten dc = $high
    alter vs1 dc = $high
    alter rrp = 1e9
    alter rrn = 1e9
    op
    let level = (v(refp) + v(refn)) / 2 + (v(padp) - v(padn) - ($offset)) / $gain
    let out_cm = (v(outp) + v(outn)) / 2
    write tp_level_{$mode}{$code}.raw level out_cm
    set ref_level = "$&level"
    alter rrp = 50
    alter rrn = 50
    alter vs1 dc = 0
    alter vrcm dc = $ref_level

    * tester path, channel 0
    ac dec 50 $fstart $fstop
    let vod = v(padp) - v(padn)
    write tp_main_{$mode}{$code}.raw vod

    * reference path at that level
    alter vsigp acmag = 0
    alter vsign acmag = 0
    alter vrefp acmag = 0.5
    alter vrefn acmag = 0.5
    ac dec 50 $fstart $fstop
    let vod = v(rpadp) - v(rpadn)
    write tp_ref_{$mode}{$code}.raw vod
    alter vrefp acmag = 0
    alter vrefn acmag = 0
    alter vsigp acmag = 0.5
    alter vsign acmag = 0.5

    * core probe in mission mode
    alter vten dc = 0
    ac dec 50 $fstart $fstop
    let vod = v(outp) - v(outn)
    write tp_core_{$mode}{$code}.raw vod
  end
end

* Off-isolation at 500 MHz, one file a case
* Each channel's inputs are driven from the pins while another channel, or none, is selected.
* The post script reads every off case against the same channel's pad output when selected.
alter vten dc = $high

* bypass channel (1), differential input, low mode, code 15
* The filter stops 500 MHz at code 15 in low mode, so channel 0 carries no signal here.
alter vs1 dc = 0
alter vs0 dc = $high
ac lin 1 500e6 500e6
let vod = v(padp) - v(padn)
let vin = v(inp) - v(inn)
write tp_iso_byp_on.raw vod vin

alter vs0 dc = 0
ac lin 1 500e6 500e6
let vod = v(padp) - v(padn)
write tp_iso_byp_off0.raw vod

alter vs1 dc = $high
ac lin 1 500e6 500e6
let vod = v(padp) - v(padn)
write tp_iso_byp_off2.raw vod

alter vs0 dc = $high
ac lin 1 500e6 500e6
let vod = v(padp) - v(padn)
write tp_iso_byp_none.raw vod

* tap channel (0), differential input, high mode, code 0
alter vmode dc = $high
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
alter vs1 dc = 0
alter vs0 dc = 0
ac lin 1 500e6 500e6
let vod = v(padp) - v(padn)
let tap = v(xdut.tapp) - v(xdut.tapn)
write tp_iso_tap_on.raw vod tap

alter vs1 dc = $high
ac lin 1 500e6 500e6
let vod = v(padp) - v(padn)
let cmd = v(xdut.vcm) - v(xdut.vcmref)
write tp_iso_tap_off2.raw vod cmd

alter vs0 dc = $high
ac lin 1 500e6 500e6
let vod = v(padp) - v(padn)
write tp_iso_tap_none.raw vod

* common-mode channel (2), common-mode input, which moves vcm against vcmref
alter vsign acphase = 0
alter vs0 dc = 0
ac lin 1 500e6 500e6
let vod = v(padp) - v(padn)
let cmd = v(xdut.vcm) - v(xdut.vcmref)
write tp_iso_cm_on.raw vod cmd

alter vs1 dc = 0
ac lin 1 500e6 500e6
let vod = v(padp) - v(padn)
let tap = v(xdut.tapp) - v(xdut.tapn)
write tp_iso_cm_off0.raw vod tap

alter vs0 dc = $high
ac lin 1 500e6 500e6
let vod = v(padp) - v(padn)
let vin = v(inp) - v(inn)
write tp_iso_cm_off1.raw vod vin

alter vs1 dc = $high
ac lin 1 500e6 500e6
let vod = v(padp) - v(padn)
write tp_iso_cm_none.raw vod
.endc
.end
