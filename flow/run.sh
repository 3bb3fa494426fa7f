#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/counter/base
reports=$work/reports/sky130hd/counter/base
logs=$work/logs/sky130hd/counter/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
threads=2

fail() { echo "flow: $*" >&2; exit 1; }

# STOCK FLOW
# A stale result must never be timed, so every run starts from an empty work folder.
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=$threads > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; fail "stock flow failed, see $work/flow.log"; }
for file in "$results/6_final.odb" "$results/6_final.gds" "$logs/5_2_route.log"; do
    [[ -s $file ]] || fail "missing $file"
done

# ROUTING DRC
# The router leaves its report empty when it is clean, and lists one violation a block, each
# opened by a line naming its type.
[[ -f $reports/5_route_drc.rpt ]] || fail "missing $reports/5_route_drc.rpt"
routing_drc=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)
last_count=$(grep -o 'Number of violations = [0-9]*' "$logs/5_2_route.log" | tail -n 1 | grep -o '[0-9]*$') \
    || fail "no violation count in $logs/5_2_route.log"
[[ $routing_drc == "$last_count" ]] || fail "router report has $routing_drc violations, its log $last_count"

# SIGN-OFF TIMING
# Each corner is timed in a session of its own, with only that corner's Liberty loaded. The
# platform's OpenRCX rules have one nominal corner and the kit's extraction corners lie about a
# tenth either side, so the routed design is extracted afresh and scaled by 1.1 at the slow corner
# and 0.9 at the fast one.
cat > "$work/time_corner.tcl" <<'EOF'
set corner $::env(CORNER)
set spef $::env(WORK)/6_final_$corner.spef
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $::env(RC_SCALE) -cc_factor $::env(RC_SCALE) -gndc_factor $::env(RC_SCALE)
write_spef $spef
read_spef $spef
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# PARASITICS
# A short SPEF leaves nets bare. The tree's dummy loads drive no net and are left out.
proc terminals {name} {
    set block [ord::get_db_block]
    set term [$block findITerm $name]
    if {$term eq "NULL"} { set term [$block findBTerm $name] }
    if {$term eq "NULL"} { error "no terminal $name" }
    set net [$term getNet]
    if {$net eq "NULL"} { return 0 }
    return [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
}

set annotation $::env(WORK)/annotation_$corner.rpt
report_parasitic_annotation -report_unannotated > $annotation
set report [open $annotation]
foreach line [split [read $report] "\n"] {
    if {[regexp {^ (\S+)$} $line -> name] && [terminals $name] > 1} {
        error "no parasitics on the net of $name"
    }
}
close $report

sta::set_recovery_removal_checks_enabled 1

report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3 > $::env(WORK)/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3 > $::env(WORK)/hold_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(WORK)/electrical_$corner.rpt
check_setup -verbose > $::env(WORK)/check_setup_$corner.rpt

# A design with no timed path would report an unbounded slack.
foreach {name side} {setup max hold min} {
    set slack [worst_slack -$side]
    if {abs($slack) > 1000} { error "no $name path timed at $corner" }
    puts "${name}_slack_${corner}_ns = [format %.4f $slack]"
}
puts "electrical_${corner} = [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"
set report [open $::env(WORK)/check_setup_$corner.rpt]
puts "check_setup_warnings_${corner} = [regexp -all -line {^Warning} [read $report]]"
close $report

if {$corner eq "slow"} {
    puts "antenna = [check_antennas -report_file $::env(WORK)/antenna.rpt]"
    set cells 0
    set area 0.0
    set block [ord::get_db_block]
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP ENDCAP_PRE}} continue
        if {[string match *decap* [$master getName]] || [string match *fill* [$master getName]]} continue
        incr cells
        set area [expr {$area + [$master getWidth] * [$master getHeight]}]
    }
    set microns [$block getDbUnitsPerMicron]
    set die [$block getDieArea]
    puts "cells = $cells"
    puts "cell_area_um2 = [format %.1f [expr {$area / $microns / $microns}]]"
    puts "die_area_um2 = [format %.1f [expr {[$die dx] * [$die dy] / double($microns) / $microns}]]"
}
EOF

: > "$work/figures.txt"
for corner in slow fast; do
    case $corner in
        slow) lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib scale=1.1 ;;
        fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib scale=0.9 ;;
    esac
    CORNER=$corner CORNER_LIB=$lib RC_SCALE=$scale RESULTS=$results WORK=$work SDC=$root/flow/counter.sdc \
        RCX_RULES=$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules \
        openroad -no_init -no_splash -threads $threads -exit "$work/time_corner.tcl" > "$work/time_$corner.log" 2>&1 \
        || { tail -n 20 "$work/time_$corner.log" >&2; fail "timing at $corner failed"; }
    grep -E '^[a-z_0-9]+ = -?[0-9.]+$' "$work/time_$corner.log" >> "$work/figures.txt"
done

figure() {
    local value
    value=$(awk -v name="$1" '$1 == name { print $3 }' "$work/figures.txt")
    [[ $value =~ ^-?[0-9.]+$ ]] || fail "no figure $1"
    echo "$value"
}

# FIGURES
setup_slow=$(figure setup_slack_slow_ns)
setup_fast=$(figure setup_slack_fast_ns)
hold_slow=$(figure hold_slack_slow_ns)
hold_fast=$(figure hold_slack_fast_ns)
antenna=$(figure antenna)
electrical_slow=$(figure electrical_slow)
electrical_fast=$(figure electrical_fast)
warnings_slow=$(figure check_setup_warnings_slow)
warnings_fast=$(figure check_setup_warnings_fast)
cells=$(figure cells)
cell_area=$(figure cell_area_um2)
die_area=$(figure die_area_um2)
setup_worst=$(awk -v a="$setup_slow" -v b="$setup_fast" 'BEGIN { print (a < b ? a : b) }')
hold_worst=$(awk -v a="$hold_slow" -v b="$hold_fast" 'BEGIN { print (a < b ? a : b) }')
(( warnings_slow + warnings_fast == 0 )) || fail "check_setup warns, see $work/check_setup_*.rpt"

echo "setup_slack_ns = $setup_worst"
echo "hold_slack_ns = $hold_worst"
echo "violations = $(( routing_drc + antenna + electrical_slow + electrical_fast ))"
echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "routing_drc = $routing_drc"
echo "antenna_violations = $antenna"
echo "electrical_violations = $(( electrical_slow + electrical_fast ))"
echo "cells = $cells"
echo "cell_area_um2 = $cell_area"
echo "die_area_um2 = $die_area"
