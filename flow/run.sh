#!/bin/sh
# haush_ctrl through the stock OpenROAD flow, then the reports of the flow bench
set -eu

root=$(pwd)
work=${1:-build/flow}
case "$work" in
  /*) ;;
  *) work="$root/$work" ;;
esac
results=$work/results/sky130hd/haush_ctrl/base

# every run starts clean, because the stock flow does not see changes of its configuration
rm -rf "$work/results" "$work/logs" "$work/objects" "$work/reports" "$work/haush_ctrl.rpt" "$work/haush_ctrl.spice" \
  "$work/haush_ctrl_design.txt" "$work/haush_ctrl_standby.spice"
mkdir -p "$work"

if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    HAUSH_ROOT="$root" WORK_HOME="$work" > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log"
  echo "flow: the stock flow stopped"
  exit 1
fi

FLOW_RESULTS="$results" FLOW_REPORT="$work/haush_ctrl.rpt.new" FLOW_SDC=flow/haush_ctrl.sdc \
  openroad -no_init -exit flow/report.tcl > "$work/report.log" 2>&1 || {
  tail -20 "$work/report.log"
  echo "flow: the reports of the routed design failed"
  exit 1
}

FLOW_RESULTS="$results" FLOW_NETLIST="$work/haush_ctrl.spice" \
  openroad -no_init -exit flow/netlist.tcl > "$work/netlist.log" 2>&1 || {
  tail -20 "$work/netlist.log"
  echo "flow: the standard-cell netlist failed"
  exit 1
}

FLOW_RESULTS="$results" FLOW_DESIGN="$work/haush_ctrl_design.txt" \
  openroad -no_init -exit flow/standby.tcl > "$work/standby.log" 2>&1 || {
  tail -20 "$work/standby.log"
  echo "flow: the names and wire loads for the standby include failed"
  exit 1
}
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
python3 flow/standby.py --netlist "$work/haush_ctrl.spice" --design "$work/haush_ctrl_design.txt" \
  --verilog "$results/6_final.v" --liberty "$kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" \
  --kit-verilog "$kit/verilog" --out "$work/haush_ctrl_standby.spice" >> "$work/standby.log" 2>&1 || {
  tail -20 "$work/standby.log"
  echo "flow: the standby include failed"
  exit 1
}
mv "$work/haush_ctrl.rpt.new" "$work/haush_ctrl.rpt"
