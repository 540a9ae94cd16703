#!/usr/bin/env bash
# nf_ctrl through the kit's stock OpenROAD flow, then OpenSTA at its slow and fast corners
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

for tool in make yosys openroad sta klayout python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: FLOW_HOME does not hold the stock flow" >&2; exit 1; }

# Output loads for the SDC, and the gate netlist with a buffer sized to each line
python3 scripts/ctrl_loads.py --sdc "$work/loads.sdc"
export NF_LOADS=$work/loads.sdc
mkdir -p "$work/ctrl"
NF_CTRL_OUT=$work/ctrl TMPDIR=/tmp yosys -q -l "$work/ctrl/yosys.log" -c scripts/synth_ctrl.tcl >/dev/null

orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/nf_ctrl/config.mk" WORK_HOME="$work/orfs"
      NF_ROOT="$root" NF_CTRL_NETLIST="$work/ctrl/nf_ctrl.v" NUM_CORES=1)

# Fresh run, since the flow's make would reuse an older database
rm -rf "$work/orfs"
start=$SECONDS
if ! "${orfs[@]}" finish >"$work/orfs.log" 2>&1; then
  tail -n 30 "$work/orfs.log" >&2
  echo "flow: the stock flow failed, see $work/orfs.log" >&2
  exit 1
fi
echo "stock flow took $((SECONDS - start)) s"

results=$work/orfs/results/ihp-sg13g2/nf_ctrl/base

# OpenSTA with one corner's Liberty at a time, as the flow lists them
for corner in slow fast; do
  variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  libraries=$("${orfs[@]}" -s "print-$variable" | sed -n "s/^$variable: *//p")
  [ -n "$libraries" ] || { echo "flow: the flow lists no $variable" >&2; exit 1; }
  script=$work/sta_$corner.tcl
  : >"$script"
  for library in $libraries; do
    echo "read_liberty $library" >>"$script"
  done
  echo "source $root/flow/nf_ctrl/sta.tcl" >>"$script"
  if ! NF_CORNER=$corner NF_NETLIST=$results/6_final.v NF_SPEF=$results/6_final.spef \
       NF_SDC=$root/flow/nf_ctrl/constraint.sdc \
       sta -no_init -no_splash -exit "$script" >"$work/sta_$corner.rpt" 2>&1; then
    tail -n 20 "$work/sta_$corner.rpt" >&2
    echo "flow: OpenSTA failed at the $corner corner" >&2
    exit 1
  fi
done

python3 scripts/flow_figures.py "$work"
