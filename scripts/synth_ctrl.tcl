# Synthesis of nf_ctrl onto the sg13g2 standard cells.
# Run from the project root: TMPDIR=/tmp yosys -c scripts/synth_ctrl.tcl
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/ctrl
file mkdir $out

read_liberty -lib $liberty
read_slang rtl/nf_ctrl.sv
synth -flatten -top nf_ctrl

# Output load for abc
# abc takes one load for every output and reads it in fF. We give all of them the 2 pF
# of gate load that the bit-3 array switches put on c3.
set constr [open $out/nf_ctrl.constr w]
puts $constr "set_driving_cell sg13g2_buf_1"
puts $constr "set_load 2000"
close $constr

# Pass-through outputs get a buffer for abc to size
insbuf

abc -liberty $liberty -constr $out/nf_ctrl.constr -D 200
opt_clean
check -assert
stat -liberty $liberty

write_json $out/nf_ctrl.json
write_verilog -noattr $out/nf_ctrl.v
