#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
work=$run/orfs
logs=$work/logs/sky130hd/eupnix_ctrl/base
reports=$work/reports/sky130hd/eupnix_ctrl/base
log=$run/flow.log
rm -rf "$work"
mkdir -p "$work"
: > "$log"

orfs() {
  make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@" \
    >> "$log" 2>&1 || { tail -40 "$log"; echo "flow failed, see $log" >&2; exit 1; }
}

# synthesis to the final report; the flow's make lvs fails as installed, so it is not run
orfs finish

# timing and electrical checks, one corner at a time
for corner in slow fast; do
  EUPNIX_CORNER=$corner orfs run RUN_SCRIPT="$root/flow/figures.tcl" RUN_LOG_NAME_STEM="figures_$corner"
done

# a figure over both corners (least, most or sum); a missing or unreadable one stops the script
figure() {
  awk -v name="$1" -v how="$2" '
    $1 == name {
      if ($2 !~ /^-?[0-9]+(\.[0-9]+)?$/) { unread = 1; exit 1 }
      count++
      total += $2
      if (count == 1 || $2 < least) least = $2
      if (count == 1 || $2 > most) most = $2
    }
    END {
      if (unread || count != 2) exit 1
      print (how == "least" ? least : how == "most" ? most : total)
    }' "$reports/eupnix_figures_slow.txt" "$reports/eupnix_figures_fast.txt" \
    || { echo "$1 not read at both corners" >&2; return 1; }
}

setup=$(figure setup_slack_ns least)
hold=$(figure hold_slack_ns least)
slew=$(figure slew_violations sum)
capacitance=$(figure capacitance_violations sum)
cells=$(figure cells least)
width=$(figure die_width_um least)
height=$(figure die_height_um least)
antenna=$(figure antenna_violations most)
drc=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
  "$logs/5_2_route.json")

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "drc_violations = $drc"
echo "antenna_violations = $antenna"
echo "electrical_violations = $(( slew + capacitance ))"

# detailed-route DRC, antennas, and the Liberty's slew and capacitance limits at both corners; no fanout limit is set
echo "violations = $(( drc + antenna + slew + capacitance ))"
echo "cells = $cells"
echo "die_width_um = $width"
echo "die_height_um = $height"
