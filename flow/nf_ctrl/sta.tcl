# OpenSTA of the routed nf_ctrl; the caller has read one corner's Liberty
read_verilog $::env(NF_NETLIST)
link_design nf_ctrl
read_sdc $::env(NF_SDC)
read_spef $::env(NF_SPEF)

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -fields {slew cap fanout} -digits 4
report_checks -path_delay min -fields {slew cap fanout} -digits 4
report_check_types -max_capacitance -max_slew -max_fanout -digits 4

# Lines that scripts/flow_figures.py reads
puts "corner $::env(NF_CORNER)"
puts "setup_slack_ns [format %.4f [worst_slack -max]]"
puts "hold_slack_ns [format %.4f [worst_slack -min]]"
puts "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_fanout_violations [sta::max_fanout_violation_count]"
