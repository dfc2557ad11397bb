#!/usr/bin/env bash
# Test logic through the kit's stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
platform=$FLOW_HOME/platforms/ihp-sg13g2
mkdir -p "$work"
cd "$work"

# flow, two cores, its own folders under the work folder
export DOBEX_ROOT=$root
rm -rf logs objects reports results
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > flow.log 2>&1; then
  tail -40 flow.log >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

results=$work/results/ihp-sg13g2/dobex_test/base
reports=$work/reports/ihp-sg13g2/dobex_test/base
logs=$work/logs/ihp-sg13g2/dobex_test/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
  [[ -f $file ]] || { echo "missing $file" >&2; exit 1; }
done

# slack at both corners and antenna check on the routed design
export FLOW_RESULTS=$results
export SLOW_LIB=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
openroad -no_init -no_splash -exit -threads 2 "$root/flow/report.tcl" > report.log 2>&1 || {
  tail -20 report.log >&2
  exit 1
}

python3 "$root/flow/figures.py" report.log "$logs/5_2_route.log" "$reports/5_route_drc.rpt"
