* bias: case cell
.subckt bias vb vdd vss
.ends bias
