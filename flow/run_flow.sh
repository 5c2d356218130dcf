#!/bin/bash
# ==============================================================================
# run_flow.sh    Trim search through ORFS, timed at two corners
# ==============================================================================

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
cores=${FLOW_CORES:-1}
variant=$work/results/sky130hd/trim_sar/base
logs=$work/logs/sky130hd/trim_sar/base
lib_dir=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib

setup=failed
hold=failed
violations=failed

report() {
  echo "setup_slack_ns = $setup"
  echo "hold_slack_ns = $hold"
  echo "route_violations = $violations"
  [[ $setup != failed && $hold != failed && $violations != failed ]]
  exit $?
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

[[ -n ${PDK_ROOT:-} && -d ${FLOW_HOME:-} ]] || { echo "error: PDK_ROOT or FLOW_HOME not set" >&2; report; }

# Start clean, and keep the caller's make options out of ORFS: it would reuse
# any stage older than its inputs' dates
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

TIMEFORMAT='flow cpu_s = %U user %S system, wall_s = %R'
{ time env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
         NUM_CORES="$cores" finish > "$work/orfs.log" 2>&1; } 2> "$work/flow_time.log" || report

# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------

# The router's last count; a missing log or count is a failure, never a zero
count=$(grep -h 'Number of violations = ' "$logs/5_2_route.log" 2>/dev/null | tail -n 1 \
          | sed -E 's/.*Number of violations = ([0-9]+).*/\1/')
[[ $count =~ ^[0-9]+$ ]] && violations=$count

# ------------------------------------------------------------------------------
# Timing, one corner an OpenROAD run
# ------------------------------------------------------------------------------

setups=()
holds=()
for corner in slow fast; do
  case $corner in
    slow) lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  CORNER_LIB=$lib RESULTS_DIR=$variant SDC_FILE=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" \
    > "$work/sta_$corner.log" 2>&1 || report
  corner_setup=$(sed -n 's/^corner_setup_slack_ns = //p' "$work/sta_$corner.log")
  corner_hold=$(sed -n 's/^corner_hold_slack_ns = //p' "$work/sta_$corner.log")
  [[ $corner_setup =~ ^-?[0-9]+\.[0-9]+$ && $corner_hold =~ ^-?[0-9]+\.[0-9]+$ ]] || report
  setups+=("$corner_setup")
  holds+=("$corner_hold")
done
setup=$(printf '%s\n' "${setups[@]}" | sort -g | head -n 1)
hold=$(printf '%s\n' "${holds[@]}" | sort -g | head -n 1)

report
