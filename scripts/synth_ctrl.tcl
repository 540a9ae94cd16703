# Synthesis of nf_ctrl onto the sg13g2 standard cells.
# Run from the project root: TMPDIR=/tmp yosys -c scripts/synth_ctrl.tcl
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/ctrl
if {[info exists ::env(NF_CTRL_OUT)]} {
  set out $::env(NF_CTRL_OUT)
}
file mkdir $out

# Output loads from the schematics
exec python3 scripts/ctrl_loads.py --loads $out/loads.txt

read_liberty -lib $liberty
read_slang rtl/nf_ctrl.sv
synth -flatten -top nf_ctrl

# abc takes one load, in fF, for every output. Each output then gets a buffer of its own sized to
# its line, so abc's outputs only drive the input of a buf_16 (about 16 fF).
set constr [open $out/nf_ctrl.constr w]
puts $constr "set_driving_cell sg13g2_buf_1"
puts $constr "set_load 16"
close $constr

# Pass-through outputs get a buffer for abc to size
insbuf

abc -liberty $liberty -constr $out/nf_ctrl.constr -D 200
opt_clean
write_json $out/nf_ctrl.mapped.json

# A buffer for each output's line
exec python3 scripts/ctrl_loads.py --loads $out/loads.txt --size $out/nf_ctrl.mapped.json $out/nf_ctrl.sized.json > $out/drivers.txt
design -reset
read_json $out/nf_ctrl.sized.json
hierarchy -top nf_ctrl

check -assert
stat -liberty $liberty

write_json $out/nf_ctrl.json
write_verilog -noattr $out/nf_ctrl.v
