* core: two gm cells on one capacitor, biased
.subckt core inp inn outp outn vdd vss
xbias vb vdd vss bias
xgm1 inp inn outp outn vb vdd vss gm
xgm2 outp outn outp outn vb vdd
+ vss gm
xcap outp outn cap w=1u
.ends core
