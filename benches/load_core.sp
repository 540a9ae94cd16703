nectunefilter load_core: conductances of the drawn load cells in high mode, nodes held at mid-rail
.option method=gear reltol=1e-4

vsup vdd 0 {vdd}

* high mode with the partial shunts on; the tails are held off since the shunts short them
vhi hi 0 {vdd}
vhib hi_b 0 0
vpart part 0 {vdd}
vpartb part_b 0 0
rvbp vdd vbp 1k
rvbn vbn 0 1k
vcm cm 0 {vdd/2}

* differential drive for nf_cml, nf_gdq1 and nf_gdq2
vlp lp cm dc 0 ac 0.5
vln ln cm dc 0 ac -0.5
xl lp ln hi hi_b part part_b vbp vbn vdd 0 nf_cml
vqp qp cm dc 0 ac 0.5
vqn qn cm dc 0 ac -0.5
xq1 qp qn hi hi_b part part_b vbp vbn vdd 0 nf_gdq1
vrp rp cm dc 0 ac 0.5
vrn rn cm dc 0 ac -0.5
xq2 rp rn hi hi_b part part_b vbp vbn vdd 0 nf_gdq2

* common-mode drive for nf_cmload
vmp mp cm dc 0 ac 1
vmn mn cm dc 0 ac 1
xcm mp mn hi hi_b part part_b vbp vbn vdd 0 nf_cmload

.control
op
ac lin 1 1e3 1e3
let cml_gd_ms = real(i(vln) - i(vlp)) * 1000
let gdq1_gd_ms = real(i(vqn) - i(vqp)) * 1000
let gdq2_gd_ms = real(i(vrn) - i(vrp)) * 1000
let cmload_gcm_ms = -real(i(vmp) + i(vmn)) * 1000
echo "cml_gd_ms = $&cml_gd_ms"
echo "gdq1_gd_ms = $&gdq1_gd_ms"
echo "gdq2_gd_ms = $&gdq2_gd_ms"
echo "cmload_gcm_ms = $&cmload_gcm_ms"
.endc
.end
