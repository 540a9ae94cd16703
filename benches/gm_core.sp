nectunefilter gm_core: nf_gm high-mode transconductance into outputs held at mid-rail
.option method=gear reltol=1e-4

vsup vsup 0 {vdd}
rsup vsup vdd 0.5

* high mode; the tails are held off since the shunts short them in this mode
vhi hi_s 0 {vdd}
rhi hi_s hi 1k
vhib hi_b_s 0 0
rhib hi_b_s hi_b 1k
vpart part_s 0 {vdd}
rpart part_s part 1k
vpartb part_b_s 0 0
rpartb part_b_s part_b 1k
rvbp vdd vbp 1k
rvbn vbn 0 1k

vcm cm 0 {vdd/2}
vgp gp_s cm dc 0 ac 0.5
vgn gn_s cm dc 0 ac -0.5
rgp gp_s gp 50
rgn gn_s gn 50
vop op cm 0
von on cm 0
xgm gp gn op on hi hi_b part part_b vbp vbn vdd 0 nf_gm

.control
op
ac lin 1 1e3 1e3
let gm_hi_ms = real(i(von) - i(vop)) * 1000
echo "gm_hi_ms = $&gm_hi_ms"
.endc
.end
