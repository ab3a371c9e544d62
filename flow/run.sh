#!/usr/bin/env bash
# Bench ctl_flow: culmen_ctl through the kit's stock ORFS flow, then OpenSTA on the routed
# block with one Liberty corner at a time
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

# The flow runs outside the repository: in the folder given, else in signoff's run
# folder when that lies outside, else in a fresh temporary folder.
inside() { case "$1/" in "$root"/*) return 0 ;; *) return 1 ;; esac; }
if [ $# -ge 1 ]; then
  mkdir -p "$1"
  work=$(cd "$1" && pwd)
  if inside "$work"; then
    echo "ctl_flow: $1 lies inside the repository" >&2
    exit 2
  fi
elif [ -n "${SIGNOFF_DIR:-}" ] && mkdir -p "$SIGNOFF_DIR" && ! inside "$(cd "$SIGNOFF_DIR" && pwd)"; then
  work=$(cd "$SIGNOFF_DIR" && pwd)
else
  work=$(mktemp -d "${TMPDIR:-/tmp}/culmen_ctl_flow.XXXXXX")
  # Under signoff the logs and reports move to its run folder, and the 40 MB of the
  # flow's own folder go, so that repeated runs do not fill the disk.
  if [ -n "${SIGNOFF_DIR:-}" ]; then
    trap 'cp "$work"/*.log "$work"/*.rpt "$work"/orfs/reports/sky130hd/culmen_ctl/base/5_route_drc.rpt \
      "$SIGNOFF_DIR"/ 2>/dev/null || true; rm -rf "$work"' EXIT
  fi
fi
echo "ctl_flow: running in $work"

# run-time copies
cp flow/config.mk flow/constraint.sdc rtl/culmen_ctl.sv "$work/"

# At most 3 cores: the machine is shared.
make -C "$FLOW_HOME" DESIGN_CONFIG="$work/config.mk" WORK_HOME="$work/orfs" \
  CTL_RUN="$work" NUM_CORES=3 > "$work/flow.log" 2>&1 \
  || { tail -40 "$work/flow.log"; echo "ctl_flow: the flow failed (flow.log)" >&2; exit 1; }

results="$work/orfs/results/sky130hd/culmen_ctl/base"
reports="$work/orfs/reports/sky130hd/culmen_ctl/base"

# sign-off timing with the flow's own Liberty files, one at a time
for corner in slow fast; do
  liberty=$(make -s -f "$work/config.mk" CTL_RUN="$work" \
    --eval 'print-%: ; @echo $($*)' "print-${corner^^}_LIB_FILES")
  CTL_RESULTS="$results" CTL_LIB="$liberty" CTL_SDC="$work/constraint.sdc" \
    CTL_REPORT="$work/sta_$corner.rpt" \
    openroad -no_init -no_splash -exit flow/sta.tcl > "$work/sta_$corner.log" 2>&1 \
    || { cat "$work/sta_$corner.log"; echo "ctl_flow: OpenSTA failed at $corner" >&2; exit 1; }
done

python3 flow/ctl_figures.py "$work/sta_slow.rpt" "$work/sta_fast.rpt" \
  "$reports/5_route_drc.rpt" "$work/orfs/logs/sky130hd/culmen_ctl/base/5_2_route.log"
