#!/bin/sh
set -eu
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

root=$(cd "$(dirname "$0")/.." && pwd)
folder=${SIGNOFF_DIR:-build/flow}
mkdir -p "$folder"
folder=$(cd "$folder" && pwd)
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

step() {
  report=$1
  shift
  if ! "$@" > "$report" 2>&1; then
    tail -n 20 "$report"
    echo "$* failed, see $folder/$report" >&2
    exit 1
  fi
}

# start clean so that no report outlives the run that made it
cd "$folder"
rm -rf objects logs reports results flow.log check.rpt timing_*.rpt leakage_*.rpt

# flow, then KLayout DRC on the final GDS
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$folder" NUM_CORES=2 all drc > flow.log 2>&1; then
  tail -n 40 flow.log
  echo "flow failed, see $folder/flow.log" >&2
  exit 1
fi

export FLOW_RESULTS="$folder/results/sky130hd/sequencer/base"
export FLOW_REPORTS="$folder/reports/sky130hd/sequencer/base"

# routing checks
step check.rpt openroad -no_init -no_splash -exit "$root/flow/check.tcl"

# timing at each corner alone
for corner in ss_100C_1v60 ff_n40C_1v95; do
  export FLOW_LIBERTY="$liberty/sky130_fd_sc_hd__$corner.lib"
  step "timing_$corner.rpt" sta -no_init -no_splash -exit "$root/flow/timing.tcl"
done

# leakage with en low
for corner in ff_100C_1v95 ss_100C_1v60; do
  export FLOW_LIBERTY="$liberty/sky130_fd_sc_hd__$corner.lib"
  step "leakage_$corner.rpt" sta -no_init -no_splash -exit "$root/flow/leakage.tcl"
done

python3 "$root/flow/report.py" "$folder"
