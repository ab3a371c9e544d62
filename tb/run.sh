#!/usr/bin/env bash
# Bench ctl_bench: culmen_ctl in Icarus against tb/culmen_ctl_tb.sv
set -euo pipefail
cd "$(dirname "$0")/.."

work="${SIGNOFF_DIR:-build/ctl_sim}"
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/culmen_ctl_tb.vvp" rtl/culmen_ctl.sv tb/culmen_ctl_tb.sv
vvp -n "$work/culmen_ctl_tb.vvp" | tee "$work/sim.log"

# A run that stops early prints no figures, or only some: that fails the bench.
grep -q '^\S*: \$finish called' "$work/sim.log" || { echo "ctl_bench: the simulation did not finish" >&2; exit 1; }
for figure in failures x_outputs; do
  count=$(grep -cE "^$figure = [0-9]+$" "$work/sim.log" || true)
  if [ "$count" -ne 1 ]; then
    echo "ctl_bench: $figure printed $count times, expected once" >&2
    exit 1
  fi
done
