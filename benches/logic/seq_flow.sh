#!/bin/bash
set -u

root=$PWD
work=${SIGNOFF_DIR:-$root/build/flow}
figures="python3 $root/tools/logic_figures.py"
[ -n "${FLOW_HOME:-}" ] || { echo "FLOW_HOME is not set" >&2; exit 1; }
mkdir -p "$work" && cd "$work" || exit 1

# STOCK FLOW
# The flow's make does not track its configuration, so its work folder is emptied first.
flow_work=$work/orfs
rm -rf "$flow_work"
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/seq/config.mk" WORK_HOME="$flow_work" NUM_CORES=1)
if ! "${flow[@]}" > flow.log 2>&1; then
  tail -n 40 flow.log
  echo "the flow failed" >&2
  exit 1
fi

results=$flow_work/results/sky130hd/seq/base
logs=$flow_work/logs/sky130hd/seq/base
for file in "$results/6_final.v" "$results/6_final.sdc" "$results/6_final.spef" "$logs/5_2_route.json"; do
  [ -s "$file" ] || { echo "missing $file" >&2; exit 1; }
done

# ROUTE
$figures route "$logs/5_2_route.json" || exit 1

# TIMING
# Each corner is timed alone, so that neither takes the other's clock latency.
$figures derate "$results/6_final.sdc" || exit 1
"${flow[@]}" print-SLOW_LIB_FILES print-FAST_LIB_FILES > libs.txt 2>&1 || { cat libs.txt; exit 1; }

time_corner() {
  local corner=$1 path=$2 name=$3
  local lib
  lib=$(sed -n "s/^${corner}_LIB_FILES: //p" libs.txt)
  if [ -z "$lib" ] || [ "$lib" != "${lib%% *}" ] || [ ! -s "$lib" ]; then
    echo "no single Liberty file for the $corner corner: '$lib'" >&2
    return 1
  fi

  cat > "sta_$corner.tcl" <<TCL
read_liberty $lib
read_verilog $results/6_final.v
link_design seq
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
report_units
report_checks -path_delay $path -digits 4
report_worst_slack -$path -digits 4
TCL
  if ! sta -no_init -no_splash -exit "sta_$corner.tcl" > "sta_$corner.log" 2>&1; then
    cat "sta_$corner.log"
    return 1
  fi
  $figures slack "$path" "$name" "sta_$corner.log"
}

time_corner SLOW max setup_slack_ns || exit 1
time_corner FAST min hold_slack_ns || exit 1
