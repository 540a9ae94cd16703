case ac: the core's response
.include $ROOT/netlist/core.sp
vsup vdd 0 {vdd}
vinp inp 0 dc 0.6 ac 0.5
vinn inn 0 dc 0.6 ac -0.5
xdut inp inn outp outn vdd 0 core
.end
