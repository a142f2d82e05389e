#!/bin/sh
# Standby bench: the analog IP in power-down with the routed controller beside it
set -eu

root=$(pwd)
work=${SIGNOFF_DIR:?}

# CI routes the controller while sign-off starts, and holds build/flow.lock
# until the flow has ended, so the bench waits for that lock first.
flock build/flow.lock true
view=build/flow/haush_ctrl_standby.spice
if [ ! -s "$view" ]; then
  echo "standby: no $view; make flow writes it"
  exit 1
fi

sed -e "s|\$SIGNOFF_HEADER|${SIGNOFF_HEADER:?}|" -e "s|\$SIGNOFF_NETLIST|${SIGNOFF_NETLIST:?}|" \
  -e "s|\$ROOT|$root|" benches/standby.spice > "$work/standby.spice"
cd "$work"
if ! ngspice -b standby.spice > run.log 2>&1; then
  tail -20 run.log
  echo "standby: ngspice failed"
  exit 1
fi
if grep -q '^Error' run.log; then
  grep '^Error' run.log | head -5
  echo "standby: ngspice reported an error"
  exit 1
fi
grep -E '^[a-z_0-9]+ = ' run.log
