#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

for tool in make yosys openroad klayout; do
  command -v "$tool" > /dev/null || { echo "missing tool: $tool"; exit 1; }
done

root=$PWD
flow_home=${FLOW_HOME:-/opt/orfs/flow}
config=$root/flow/config.mk
orfs=(make --no-print-directory -C "$flow_home" DESIGN_CONFIG="$config")

flow_var() {
  local value
  value=$("${orfs[@]}" "print-$1" | sed -n "s/^$1: //p")
  [ -n "$value" ] || { echo "the flow gives no $1" >&2; return 1; }
  echo "$value"
}

count_violations() {
  local count
  count=$(grep -c 'violation type' "$1") || [ $? = 1 ] || { echo "unreadable $1" >&2; return 1; }
  echo "$count"
}

work=$(flow_var WORK_HOME)
platform=$(flow_var PLATFORM_DIR)
results=$(flow_var RESULTS_DIR)
reports=$(flow_var REPORTS_DIR)

# fresh work folder
case $work in "$root"/build/*) ;; *) echo "WORK_HOME $work is outside build/"; exit 1 ;; esac
rm -rf "$work"
mkdir -p "$work/platform"

# run-time copies of the platform's tracks and global routing setup
sed -E 's/^make_tracks (Metal[1-5]) .*/make_tracks \1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42/' \
  "$platform/make_tracks.tcl" > "$work/platform/make_tracks.tcl"
sed -E 's/^(set_global_routing_layer_adjustment .*) 0\.05$/\1 0.3/' \
  "$platform/fastroute.tcl" > "$work/platform/fastroute.tcl"
[ "$(grep -c -- '-x_pitch 0.48 .*-y_pitch 0.42$' "$work/platform/make_tracks.tcl")" = 5 ] \
  || { echo "the platform's make_tracks.tcl has changed"; exit 1; }
grep -q ' 0\.3$' "$work/platform/fastroute.tcl" || { echo "the platform's fastroute.tcl has changed"; exit 1; }

# synthesis to the routed and finished layout
"${orfs[@]}" finish > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; exit 1; }

odb=$results/6_final.odb
spef=$results/6_final.spef
route_drc=$reports/5_route_drc.rpt
for file in "$odb" "$spef"; do
  [ -s "$file" ] || { echo "missing or empty $file"; exit 1; }
done

# the router's own check on the final database, and its antenna check
cat > "$work/final_checks.tcl" <<'EOF'
read_db $::env(CAL_ODB)
drt::check_drc -output_file $::env(CAL_WORK)/6_final_drc.rpt
puts "antenna_violations = [check_antennas -report_file $::env(CAL_WORK)/6_final_antenna.rpt]"
EOF
CAL_ODB=$odb CAL_WORK=$work openroad -no_init -no_splash -exit "$work/final_checks.tcl" \
  > "$work/final_checks.log" 2>&1 || { tail -20 "$work/final_checks.log"; exit 1; }
antenna=$(sed -n 's/^antenna_violations = \([0-9]\+\)$/\1/p' "$work/final_checks.log")
[ -n "$antenna" ] || { echo "no antenna count in $work/final_checks.log"; exit 1; }
# the router leaves its report empty when it ends clean, and a missing one fails
routed=$(count_violations "$route_drc")
final=$(count_violations "$work/6_final_drc.rpt")
violations=$((routed + final + antenna))

# each corner alone on the final parasitics, with the SDC as the flow read it after the tree
cat > "$work/corner.tcl" <<'EOF'
foreach lib $::env(CAL_LIBS) { read_liberty $lib }
read_db $::env(CAL_ODB)
read_spef $::env(CAL_SPEF)
set ::clock_tree_built 1
source $::env(CAL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CAL_SPEF)
if {![check_setup -verbose]} { error "check_setup found paths without constraints" }
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
foreach {name side} {setup max hold min} {
  set slack [sta::worst_slack_cmd $side]
  if {$slack > 1e-3} { error "no $name path was timed" }
  puts "$name = [sta::format_time $slack 4]"
}
EOF
setup=
hold=
for corner in slow fast; do
  log=$work/timing_$corner.log
  CAL_LIBS=$(flow_var "${corner^^}_LIB_FILES") CAL_ODB=$odb CAL_SPEF=$spef CAL_SDC=$root/flow/swale_cal.sdc \
    openroad -no_init -no_splash -exit "$work/corner.tcl" > "$log" 2>&1 || { tail -20 "$log"; exit 1; }
  corner_setup=$(sed -n 's/^setup = \(-\?[0-9.]\+\)$/\1/p' "$log")
  corner_hold=$(sed -n 's/^hold = \(-\?[0-9.]\+\)$/\1/p' "$log")
  [ -n "$corner_setup" ] && [ -n "$corner_hold" ] || { echo "no finite slack in $log"; exit 1; }
  setup=$(printf '%s\n' $setup "$corner_setup" | sort -g | head -1)
  hold=$(printf '%s\n' $hold "$corner_hold" | sort -g | head -1)
done

echo "violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
