nectunefilter cap_core: nf_cap differential capacitance at code 0
.option method=gear reltol=1e-4

vsup vdd 0 {vdd}

* code 0, every bit off
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0

vcm cm 0 {vdd/2}
vp p cm dc 0 ac 0.5
vn n cm dc 0 ac -0.5
xcap p n c0 c1 c2 c3 vdd 0 nf_cap

.control
op
ac lin 1 100e6 100e6
let c0_ff = imag(i(vn) - i(vp)) / 2 / (2 * 3.14159265 * 100e6) * 1e15
echo "c0_ff = $&c0_ff"
.endc
.end
