nectunefilter model blocks: small-signal, noise and DC curves of every block that the model reads
.option method=gear reltol=1e-4

vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vsupt vsupt 0 {vddt}
rsupt vsupt vddt 0.5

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

* Every signal port is held at the integrator nodes' design level, vcmref. The follower is
* part of the fixture only, so that the held level tracks the corner as the nodes do.
ehold hold 0 vcmref 0 1

* nf_gm driven at its input, outputs held
vgaip gaip hold dc 0 ac 0.5
vgain gain hold dc 0 ac -0.5
vgaop gaop hold dc 0 ac 0
vgaon gaon hold dc 0 ac 0
xgma gaip gain gaop gaon hi hi_b part part_b vbp vbn vdd 0 nf_gm

* nf_gm driven at its output, inputs held
vgbip gbip hold dc 0 ac 0
vgbin gbin hold dc 0 ac 0
vgbop gbop hold dc 0 ac 0.5
vgbon gbon hold dc 0 ac -0.5
xgmb gbip gbin gbop gbon hi hi_b part part_b vbp vbn vdd 0 nf_gm

* node loads
vclp clp hold dc 0 ac 0.5
vcln cln hold dc 0 ac -0.5
xcml clp cln hi hi_b part part_b vbp vbn vdd 0 nf_cml
vcmp cmp hold dc 0 ac 0.5
vcmn cmn hold dc 0 ac -0.5
xcmload cmp cmn hi hi_b part part_b vbp vbn vdd 0 nf_cmload
vd1p d1p hold dc 0 ac 0.5
vd1n d1n hold dc 0 ac -0.5
xgdq1 d1p d1n hi hi_b part part_b vbp vbn vdd 0 nf_gdq1
vd2p d2p hold dc 0 ac 0.5
vd2n d2n hold dc 0 ac -0.5
xgdq2 d2p d2n hi hi_b part part_b vbp vbn vdd 0 nf_gdq2
vsnp snp hold dc 0 ac 0.5
vsnn snn hold dc 0 ac -0.5
xsense snp snn sncm nf_cmsense

* capacitor array at every code
vbit1 b1 0 {vdd}
vbit0 b0 0 0
vkp0 kp0 hold dc 0 ac 0.5
vkn0 kn0 hold dc 0 ac -0.5
xcap0 kp0 kn0 b0 b0 b0 b0 vdd 0 nf_cap
vkp1 kp1 hold dc 0 ac 0.5
vkn1 kn1 hold dc 0 ac -0.5
xcap1 kp1 kn1 b1 b0 b0 b0 vdd 0 nf_cap
vkp2 kp2 hold dc 0 ac 0.5
vkn2 kn2 hold dc 0 ac -0.5
xcap2 kp2 kn2 b0 b1 b0 b0 vdd 0 nf_cap
vkp3 kp3 hold dc 0 ac 0.5
vkn3 kn3 hold dc 0 ac -0.5
xcap3 kp3 kn3 b1 b1 b0 b0 vdd 0 nf_cap
vkp4 kp4 hold dc 0 ac 0.5
vkn4 kn4 hold dc 0 ac -0.5
xcap4 kp4 kn4 b0 b0 b1 b0 vdd 0 nf_cap
vkp5 kp5 hold dc 0 ac 0.5
vkn5 kn5 hold dc 0 ac -0.5
xcap5 kp5 kn5 b1 b0 b1 b0 vdd 0 nf_cap
vkp6 kp6 hold dc 0 ac 0.5
vkn6 kn6 hold dc 0 ac -0.5
xcap6 kp6 kn6 b0 b1 b1 b0 vdd 0 nf_cap
vkp7 kp7 hold dc 0 ac 0.5
vkn7 kn7 hold dc 0 ac -0.5
xcap7 kp7 kn7 b1 b1 b1 b0 vdd 0 nf_cap
vkp8 kp8 hold dc 0 ac 0.5
vkn8 kn8 hold dc 0 ac -0.5
xcap8 kp8 kn8 b0 b0 b0 b1 vdd 0 nf_cap
vkp9 kp9 hold dc 0 ac 0.5
vkn9 kn9 hold dc 0 ac -0.5
xcap9 kp9 kn9 b1 b0 b0 b1 vdd 0 nf_cap
vkp10 kp10 hold dc 0 ac 0.5
vkn10 kn10 hold dc 0 ac -0.5
xcap10 kp10 kn10 b0 b1 b0 b1 vdd 0 nf_cap
vkp11 kp11 hold dc 0 ac 0.5
vkn11 kn11 hold dc 0 ac -0.5
xcap11 kp11 kn11 b1 b1 b0 b1 vdd 0 nf_cap
vkp12 kp12 hold dc 0 ac 0.5
vkn12 kn12 hold dc 0 ac -0.5
xcap12 kp12 kn12 b0 b0 b1 b1 vdd 0 nf_cap
vkp13 kp13 hold dc 0 ac 0.5
vkn13 kn13 hold dc 0 ac -0.5
xcap13 kp13 kn13 b1 b0 b1 b1 vdd 0 nf_cap
vkp14 kp14 hold dc 0 ac 0.5
vkn14 kn14 hold dc 0 ac -0.5
xcap14 kp14 kn14 b0 b1 b1 b1 vdd 0 nf_cap
vkp15 kp15 hold dc 0 ac 0.5
vkn15 kn15 hold dc 0 ac -0.5
xcap15 kp15 kn15 b1 b1 b1 b1 vdd 0 nf_cap

* output tap in mission mode, every channel open
* The mux outputs are held: in the top cell they float on the idle buffer's gates, which keeps
* them near AC ground, and left floating here they fail the DC sweep's operating point at slow.
vtmp tmp hold dc 0 ac 0.5
vtmn tmn hold dc 0 ac -0.5
xtapm tmp tmn mtapn mtapp hi hi_b part part_b vbp vbn vdd 0 nf_gm
xtapml mtapp mtapn mtapp mtapn hi hi_b part part_b vbp vbn vdd 0 nf_gm
xmuxm mtapp mtapn hold hold hold hold hold hold b0 b0 b0 vdd 0 nf_mux

* output tap into the test path, channel 0 on, buffer on, pads as in the benches
vtpp tpp hold dc 0 ac 0.5
vtpn tpn hold dc 0 ac -0.5
xtap tpp tpn tapn tapp hi hi_b part part_b vbp vbn vdd 0 nf_gm
xtapl tapp tapn tapp tapn hi hi_b part part_b vbp vbn vdd 0 nf_gm
xmux tapp tapn hold hold hold hold muxp muxn b1 b0 b0 vdd 0 nf_mux
xbuf muxp muxn padp padn b1 vbt vddt 0 nf_buf
xpadp padp vddt 0 nf_pad
xpadn padn vddt 0 nf_pad
rpp padp vddt 50
rpn padn vddt 50

* reference path as in the top cell, driven at the level that the tester sets on refp and refn
* The tester sets the filter output's own level (datasheet, Production test), and these runs
* hold every filter node at vcmref, so the reference tap is held there too.
vrtp rtp hold dc 0 ac 0.5
vrtn rtn hold dc 0 ac -0.5
xrtap rtp rtn rtapn rtapp hi hi_b part part_b vbp vbn vdd 0 nf_gm
xrtapl rtapp rtapn rtapp rtapn hi hi_b part part_b vbp vbn vdd 0 nf_gm
xrmux rtapp rtapn hold hold hold hold rmuxp rmuxn b1 b0 b0 vdd 0 nf_mux
xrbuf rmuxp rmuxn rpadp rpadn b1 vbt vddt 0 nf_buf
xrpadp rpadp vddt 0 nf_pad
xrpadn rpadn vddt 0 nf_pad
rrpp rpadp vddt 50
rrpn rpadn vddt 50

* DC curves: one differential sweep drives an nf_gm input and every node load
vdc dcp hold dc 0
edc dcn hold dcp hold -1
vxop xop hold dc 0
vxon xon hold dc 0
xgmx dcp dcn xop xon hi hi_b part part_b vbp vbn vdd 0 nf_gm
vxclp dcp xclp dc 0
vxcln dcn xcln dc 0
xcmlx xclp xcln hi hi_b part part_b vbp vbn vdd 0 nf_cml
vxcmp dcp xcmp dc 0
vxcmn dcn xcmn dc 0
xcmloadx xcmp xcmn hi hi_b part part_b vbp vbn vdd 0 nf_cmload
vxd1p dcp xd1p dc 0
vxd1n dcn xd1n dc 0
xgdq1x xd1p xd1n hi hi_b part part_b vbp vbn vdd 0 nf_gdq1
vxd2p dcp xd2p dc 0
vxd2n dcn xd2n dc 0
xgdq2x xd2p xd2n hi hi_b part part_b vbp vbn vdd 0 nf_gdq2

* port currents as noise outputs, one volt an ampere
hnp_gm np_gm 0 vgaop 1
hnn_gm nn_gm 0 vgaon 1
hnp_cml np_cml 0 vclp 1
hnn_cml nn_cml 0 vcln 1
hnp_cmload np_cmload 0 vcmp 1
hnn_cmload nn_cmload 0 vcmn 1
hnp_gdq1 np_gdq1 0 vd1p 1
hnn_gdq1 nn_gdq1 0 vd1n 1
hnp_gdq2 np_gdq2 0 vd2p 1
hnn_gdq2 nn_gdq2 0 vd2n 1
hnp_sense np_sense 0 vsnp 1
hnn_sense nn_sense 0 vsnn 1
hnp_cap0 np_cap0 0 vkp0 1
hnn_cap0 nn_cap0 0 vkn0 1
hnp_cap15 np_cap15 0 vkp15 1
hnn_cap15 nn_cap15 0 vkn15 1

.control
set filetype=binary
set good = 1

* high, middle and low mode
foreach mode hi mid lo
  strcmp high "$mode" "hi"
  strcmp middle "$mode" "mid"
  if $high <> 0
    alter vhi dc = 0
    alter vhib dc = $vhigh
    * the partial shunts stay on in middle mode
    if $middle <> 0
      alter vpart dc = 0
      alter vpartb dc = $vhigh
    end
  end

  set before = "$curplot"
  op
  strcmp fresh "$curplot" "$before"
  if $fresh = 0
    set good = 0
  end
  let supply = v(vsup)
  set vhigh = "$&supply"
  let hold_v = v(hold)
  let vbn_v = v(vbn)
  write op_{$mode}.raw hold_v vbn_v

  * admittances, differential current into the p port per volt across the pair
  set before = "$curplot"
  ac dec 20 1e5 2e10
  strcmp fresh "$curplot" "$before"
  if $fresh = 0
    set good = 0
  end
  let y11 = -(i(vgaip) - i(vgain)) / 2
  let y21 = -(i(vgaop) - i(vgaon)) / 2
  let y12 = -(i(vgbip) - i(vgbin)) / 2
  let y22 = -(i(vgbop) - i(vgbon)) / 2
  let y_cml = -(i(vclp) - i(vcln)) / 2
  let y_cmload = -(i(vcmp) - i(vcmn)) / 2
  let y_gdq1 = -(i(vd1p) - i(vd1n)) / 2
  let y_gdq2 = -(i(vd2p) - i(vd2n)) / 2
  let y_sense = -(i(vsnp) - i(vsnn)) / 2
  let y_tap = -(i(vtmp) - i(vtmn)) / 2
  let y_tap_test = -(i(vtpp) - i(vtpn)) / 2
  let y_reference_tap = -(i(vrtp) - i(vrtn)) / 2
  let main_path = v(padp) - v(padn)
  let reference_path = v(rpadp) - v(rpadn)
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let y_cap$code = -(i(vkp$code) - i(vkn$code)) / 2
  end
  write y_{$mode}.raw y11 y21 y12 y22 y_cml y_cmload y_gdq1 y_gdq2 y_sense
  + y_tap y_tap_test y_reference_tap main_path reference_path
  + y_cap0 y_cap1 y_cap2 y_cap3 y_cap4 y_cap5 y_cap6 y_cap7
  + y_cap8 y_cap9 y_cap10 y_cap11 y_cap12 y_cap13 y_cap14 y_cap15

  * output noise current of each block with its ports held, V per root Hz at one volt an ampere
  foreach block gm cml cmload gdq1 gdq2 sense cap0 cap15
    set before = "$curplot"
    noise v(np_$block, nn_$block) vgaip dec 10 1e5 2e10
    strcmp fresh "$curplot" "$before"
    if $fresh = 0
      set good = 0
    end
    setplot previous
    write noise_{$mode}_{$block}.raw onoise_spectrum
  end

  * DC transfer curves, differential current into the p port
  set before = "$curplot"
  dc vdc -0.6 0.6 0.01
  strcmp fresh "$curplot" "$before"
  if $fresh = 0
    set good = 0
  end
  let i_gm = -(i(vxop) - i(vxon)) / 2
  let i_cml = (i(vxclp) - i(vxcln)) / 2
  let i_cmload = (i(vxcmp) - i(vxcmn)) / 2
  let i_gdq1 = (i(vxd1p) - i(vxd1n)) / 2
  let i_gdq2 = (i(vxd2p) - i(vxd2n)) / 2
  write dc_{$mode}.raw i_gm i_cml i_cmload i_gdq1 i_gdq2
end

if $good = 1
  echo "blocks_done = 1"
else
  echo "blocks_done = 0"
end
.endc
.end
