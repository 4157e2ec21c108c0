#!/bin/bash
# Sequencer through the stock OpenROAD flow on sky130_fd_sc_hd, then its routed slack and violations
set -euo pipefail

root=$(pwd)
mkdir -p "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
run=$(cd "$SIGNOFF_DIR" && pwd)
work=$run/orfs
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
config=$root/flow/orfs/config.mk

test -f "$root/rtl/furlet_seq.sv" || { echo "run_flow: start in the project root" >&2; exit 1; }
test -n "${FLOW_HOME:-}" || { echo "run_flow: FLOW_HOME is not set" >&2; exit 1; }

# the flow, from the RTL as it stands
rm -rf "$work"
mkdir -p "$work"
if ! (cd "$work" && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" \
    NUM_CORES=2) > "$run/flow.log" 2>&1; then
  tail -n 40 "$run/flow.log" >&2
  echo "run_flow: the flow failed, see $run/flow.log" >&2
  exit 1
fi

results=$work/results/sky130hd/furlet_seq/base
for file in 6_final.odb 6_final.spef 6_final.gds; do
  test -s "$results/$file" || { echo "run_flow: $results/$file is missing" >&2; exit 1; }
done

# one Liberty corner in each session
for corner in slow fast; do
  case $corner in
    slow) lib=$kit/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
    fast) lib=$kit/sky130_fd_sc_hd__ff_100C_1v95.lib ;;
  esac
  out=$run/figures_$corner.txt
  rm -f "$out"
  extra=()
  if [ $corner = slow ]; then
    extra=(DRC_REPORT="$run/final_drc.rpt")
  fi
  if ! env FIGURE_LIB="$lib" FIGURE_CORNER=$corner FINAL_ODB="$results/6_final.odb" \
      FINAL_SPEF="$results/6_final.spef" FURLET_SDC="$root/flow/orfs/furlet_seq.sdc" \
      FIGURE_OUT="$out" "${extra[@]}" \
      openroad -no_init -exit -threads 2 "$root/flow/orfs/figures.tcl" > "$run/sta_$corner.log" 2>&1; then
    tail -n 20 "$run/sta_$corner.log" >&2
    echo "run_flow: timing at $corner failed, see $run/sta_$corner.log" >&2
    exit 1
  fi
done

# each figure exactly once, as a number, from its own corner
number='-?[0-9]+(\.[0-9]+)?'
check() {
  local file=$1 name
  shift
  if [ "$(wc -l < "$file")" != $# ]; then
    echo "run_flow: $file does not hold exactly $*" >&2
    exit 1
  fi
  for name in "$@"; do
    if [ "$(grep -cE "^$name = $number\$" "$file" 2>/dev/null)" != 1 ]; then
      echo "run_flow: $name was not read from $file" >&2
      exit 1
    fi
  done
}
check "$run/figures_slow.txt" route_violations setup_slack_slow_ns hold_slack_slow_ns
check "$run/figures_fast.txt" setup_slack_fast_ns hold_slack_fast_ns
cat "$run/figures_slow.txt" "$run/figures_fast.txt"
