case power: the pad load alone
vsup vdd 0 {vdd}
xpad pad vdd 0 pad
.end
