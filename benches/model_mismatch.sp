nectunefilter model mismatch: spread of nf_gm transconductance and of the array's code-0 capacitance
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

* ports held at vcmref, as in the block bench
ehold hold 0 vcmref 0 1
vgp gp hold dc 0 ac 0.5
vgn gn hold dc 0 ac -0.5

* one nf_gm driven at its input with its outputs held, and one array at code 0 driven across
.subckt copy gp gn hold hi hi_b part part_b vbp vbn vdd
vop op hold dc 0 ac 0
von on hold dc 0 ac 0
xgm gp gn op on hi hi_b part part_b vbp vbn vdd 0 nf_gm
vcp cp hold dc 0 ac 0.5
vcn cn hold dc 0 ac -0.5
xcap cp cn 0 0 0 0 vdd 0 nf_cap
.ends copy

* every copy draws its own mismatch
x1 gp gn hold hi hi_b part part_b vbp vbn vdd copy
x2 gp gn hold hi hi_b part part_b vbp vbn vdd copy
x3 gp gn hold hi hi_b part part_b vbp vbn vdd copy
x4 gp gn hold hi hi_b part part_b vbp vbn vdd copy
x5 gp gn hold hi hi_b part part_b vbp vbn vdd copy
x6 gp gn hold hi hi_b part part_b vbp vbn vdd copy
x7 gp gn hold hi hi_b part part_b vbp vbn vdd copy
x8 gp gn hold hi hi_b part part_b vbp vbn vdd copy
x9 gp gn hold hi hi_b part part_b vbp vbn vdd copy
x10 gp gn hold hi hi_b part part_b vbp vbn vdd copy
x11 gp gn hold hi hi_b part part_b vbp vbn vdd copy
x12 gp gn hold hi hi_b part part_b vbp vbn vdd copy
x13 gp gn hold hi hi_b part part_b vbp vbn vdd copy
x14 gp gn hold hi hi_b part part_b vbp vbn vdd copy
x15 gp gn hold hi hi_b part part_b vbp vbn vdd copy
x16 gp gn hold hi hi_b part part_b vbp vbn vdd copy
.control
set filetype=binary
set good = 1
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

  set before = "$curplot"
  ac lin 1 1e8 1e8
  strcmp fresh "$curplot" "$before"
  if $fresh = 0
    set good = 0
  end
  * every branch current of the one-point sweep
  write mismatch_{$mode}.raw
end

if $good = 1
  echo "mismatch_done = 1"
else
  echo "mismatch_done = 0"
end
.endc
.end
