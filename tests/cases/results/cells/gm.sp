* gm: case cell
.subckt gm inp inn outp outn vb vdd vss
.ends gm
