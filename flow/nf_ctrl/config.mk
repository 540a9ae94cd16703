# nf_ctrl in the stock flow, run by scripts/flow_ctrl.sh, which sets NF_ROOT
export DESIGN_NAME = nf_ctrl
export DESIGN_NICKNAME = nf_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(NF_ROOT)/rtl/nf_ctrl.sv
export SDC_FILE = $(NF_ROOT)/flow/nf_ctrl/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The gate netlist of scripts/synth_ctrl.tcl, which the SPICE benches simulate too. It gives every
# output a buffer sized to its line, which the flow keeps and does not buffer again.
export SYNTH_NETLIST_FILES = $(NF_CTRL_NETLIST)
export PRE_FLOORPLAN_TCL = $(NF_ROOT)/flow/nf_ctrl/keep_lines.tcl
export DONT_BUFFER_PORTS = 1

# Repair at both timing corners, with the platform's slow and fast Liberty
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan. The platform's grid starts its TopMetal1 straps 13.6 um into the core and needs
# about 54 um of core width for them, while the cells take about 400 um2, so the core is set
# by hand.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.6

# Routing grid on the cells' pitch
export MAKE_TRACKS = $(NF_ROOT)/flow/nf_ctrl/make_tracks.tcl
export FASTROUTE_TCL = $(NF_ROOT)/flow/nf_ctrl/fastroute.tcl

# The platform's decap fillers are left out, and the fillers go in before detailed routing
# so that its DRC covers them
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(NF_ROOT)/flow/nf_ctrl/fill.tcl
