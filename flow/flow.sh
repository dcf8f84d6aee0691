#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export LOGIC_SDC=$root/flow/pemtagcam_logic.sdc

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Tools keep settings under HOME and scratch files under TMPDIR, so both
# stay inside the build folder.
rm -rf "$work"
mkdir -p "$work/home" "$work/tmp"
export HOME=$work/home TMPDIR=$work/tmp
start=$SECONDS

# the kit's DRC deck asks for four threads
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" >"$work/drc.lydrc"
grep -q '^threads(1)' "$work/drc.lydrc" || fail "no thread count in the DRC deck"

# stock flow and its DRC, two threads
timeout 1200 make -C "$work" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  KLAYOUT_DRC_FILE="$work/drc.lydrc" all drc \
  >"$work/flow.log" 2>&1 || fail "the stock flow failed or timed out, see build/flow/flow.log"

results=$work/results/sky130hd/pemtagcam_logic/base
reports=$work/reports/sky130hd/pemtagcam_logic/base
logs=$work/logs/sky130hd/pemtagcam_logic/base
[[ -s $results/6_final.odb && -s $results/6_final.gds ]] || fail "no final layout"

# one session for each corner, with that corner's Liberty and RC rules
declare -A corner_liberty=([slow]=ss_100C_1v60 [fast]=ff_n40C_1v95)
declare -A corner_rules=([slow]=max [fast]=min)
for corner in slow fast; do
  antenna=()
  [[ $corner == slow ]] && antenna=(ANTENNA_REPORT="$work/antenna.rpt")
  (cd "$work" && env "${antenna[@]}" \
    CORNER_LIBERTY="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__${corner_liberty[$corner]}.lib" \
    CORNER_RULES="$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.${corner_rules[$corner]}.calibre" \
    ROUTED_ODB="$results/6_final.odb" CORNER_SPEF="$work/$corner.spef" CORNER_REPORT="$work/timing_$corner.rpt" \
    timeout 300 openroad -no_init -no_splash -threads 2 -exit "$root/flow/corner_timing.tcl") \
    >"$work/timing_$corner.log" 2>&1 || fail "timing at $corner failed or timed out, see build/flow/timing_$corner.log"
done

# one line, one number, or no figure at all
figure() {
  local lines value
  lines=$(grep -E "^$2 = " "$1" || true)
  [[ -n $lines && $(wc -l <<<"$lines") -eq 1 ]] || fail "no single line '$2' in ${1#"$root"/}"
  value=${lines#* = }
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "'$lines' in ${1#"$root"/} is no number"
  echo "$value"
}

# The router reports its last count in the log, and lists each violation
# left in its report.
route_log=$logs/5_2_route.log
[[ -s $route_log ]] || fail "no routing log"
route_count=$(grep -E '^\[INFO DRT-0199\] +Number of violations = [0-9]+\.?$' "$route_log" | tail -1 | grep -oE '[0-9]+\.?$' | tr -d . || true)
[[ -n $route_count ]] || fail "no violation count in the routing log"
[[ -f $reports/5_route_drc.rpt ]] || fail "no routing DRC report"
route_listed=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
((route_listed == route_count)) || fail "routing log counts $route_count violations, its report lists $route_listed"

# each marker of the layout's DRC
drc_database=$reports/6_drc.lyrdb
grep -q '</report-database>' "$drc_database" 2>/dev/null || fail "no complete DRC report"
drc_count=$(grep -c '<item>' "$drc_database" || true)

antenna_count=$(figure "$work/timing_slow.log" antenna_violations)

violations=$((route_count + drc_count + antenna_count))
summary="routing $route_count, layout DRC $drc_count, antenna $antenna_count"
worst=
for corner in slow fast; do
  log=$work/timing_$corner.log
  for name in setup_slack_ns hold_slack_ns; do
    value=$(figure "$log" $name)
    summary+=", $corner ${name%_ns} $value ns"
    if [[ -z $worst ]] || awk -v a="$value" -v b="$worst" 'BEGIN { exit !(a < b) }'; then
      worst=$value
    fi
  done
  for name in slew_violations capacitance_violations fanout_violations constraint_problems; do
    value=$(figure "$log" $name)
    summary+=", $corner ${name%_violations} $value"
    violations=$((violations + value))
  done
done
echo "$summary, $(((SECONDS - start) / 60)) min" >&2

# routing DRC of the routed design, DRC of its GDS, and antenna, slew,
# capacitance and fanout violations and check_setup problems at each corner
echo "violations = $violations"
# worst setup, recovery, hold or removal slack of the slow and fast corners,
# each alone with its own RC, derated 5% early and late
echo "worst_slack_ns = $worst"
