* pad: case cell
.subckt pad pad vdd vss
.ends pad
