* cap: case cell
.subckt cap a b
.ends cap
