case cmstep: the bias cell alone
vsup vdd 0 {vdd}
xbias vb vdd 0 bias
.end
