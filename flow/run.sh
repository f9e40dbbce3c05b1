#!/bin/bash
# trim_sar through the stock OpenROAD flow on sky130hd, then timing after routing at each corner
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds the SKY130 kit}"
for tool in make openroad yosys klayout python3; do
  command -v "$tool" >/dev/null || { echo "run.sh: $tool not found" >&2; exit 1; }
done

work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results "$work"/timing "$work"/drc
mkdir -p "$work"/timing "$work"/drc

# Stock flow
# Its output goes to a log, because every "name = number" line on stdout is a figure.
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# Timing at each corner
# Slow takes the maximum RC rules and fast the minimum, one corner to an OpenROAD run.
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane
for corner in "slow ss_100C_1v60 max" "fast ff_n40C_1v95 min"; do
  read -r name liberty rc <<<"$corner"
  if ! FLOW_RESULTS="$work/results/sky130hd/trim_sar/base" FLOW_SDC="$root/flow/constraint.sdc" \
      CORNER_NAME="$name" CORNER_LIB="$lib/sky130_fd_sc_hd__$liberty.lib" \
      CORNER_RCX="$rules/rules.openrcx.sky130A.$rc.calibre" CORNER_OUT="$work/timing" \
      openroad -no_init -exit "$root/flow/corner_timing.tcl" >"$work/timing/$name.log" 2>&1; then
    tail -n 30 "$work/timing/$name.log" >&2
    echo "run.sh: timing at the $name corner failed" >&2
    exit 1
  fi
done

# The kit's KLayout DRC on the routed GDS, one thread
deck=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
if ! klayout -b -r "$deck" -rd input="$work/results/sky130hd/trim_sar/base/6_final.gds" -rd top_cell=trim_sar \
    -rd report="$work/drc/trim_sar.lyrdb" -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 \
    >"$work/drc/klayout.log" 2>&1; then
  tail -n 30 "$work/drc/klayout.log" >&2
  echo "run.sh: the kit's DRC deck failed" >&2
  exit 1
fi

python3 "$root/flow/flow_report.py" "$work"
