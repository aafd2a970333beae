#!/usr/bin/env bash
# Sequencer through the stock flow, with its routing and timing figures
set -euo pipefail

root=$(pwd)
work=$root/build/flow
run=$work/results/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
sdc=$root/flow/sequencer/constraint.sdc

fail() {
    echo "flow_sequencer: $*" >&2
    exit 1
}

[ -f rtl/sequencer.sv ] || fail "start in the project's root"
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"

# flow
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
echo "flow_sequencer: running the flow, log in build/flow/flow.log" >&2
(cd "$work" && timeout 1200 make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/sequencer/config.mk" WORK_HOME=. NUM_CORES=2 finish) \
    > "$work/flow.log" 2>&1 || fail "the flow failed or timed out, see build/flow/flow.log"
echo "flow_sequencer: flow done in $((SECONDS - start)) s" >&2

# routing violations
route_log=$logs/5_2_route.log
drc_report=$reports/5_route_drc.rpt
[ -f "$route_log" ] || fail "no detailed routing log"
[ -f "$drc_report" ] || fail "no detailed routing DRC report"
grep -q 'DRT-0198' "$route_log" || fail "detailed routing did not complete"
violations=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\)\..*/\1/p' "$route_log" | tail -n 1)
[ -n "$violations" ] || fail "no violation count in $route_log"
markers=$(grep -c '^ *violation type' "$drc_report" || true)
[ "$markers" -eq "$violations" ] || fail "the router counted $violations violations but its report lists $markers"

# slack, one corner a session as in sign-off
cat > "$work/slack.tcl" <<'EOF'
read_liberty $::env(SLACK_LIBERTY)
read_db $::env(SLACK_RUN)/6_final.odb
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SLACK_RUN)/6_final.spef

# A driver with no net, such as a tree's dummy load, has nothing to annotate.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
foreach pin [regexp -all -inline {\S+/\S+} $annotation] {
  if {[[get_pins $pin] net] ne "NULL"} {
    error "$pin drives a net without parasitics"
  }
}

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "slack max [sta::worst_slack -max]"
puts "slack min [sta::worst_slack -min]"

# data_n launched at the falling edge of the clk port itself, so that the
# setup requirement is the period less the setup slack and the hold
# requirement is the hold slack negated
set_input_delay 0 -clock clk -clock_fall [get_ports data_n]
puts "data_n at zero input delay: its slacks below are read as requirements, not judged"
set period [get_property [get_clocks clk] period]
# Each slack is read before the next search or report, which frees the paths
# found (OpenROAD crashed in get_property on a freed path).
foreach side {max min} {
  set paths [find_timing_paths -from [get_ports data_n] -path_delay $side -group_path_count 1]
  if {[llength $paths] != 1} {
    error "no $side path from data_n"
  }
  set data_slack($side) [get_property [lindex $paths 0] slack]
  report_checks -from [get_ports data_n] -path_delay $side -format full_clock_expanded
}
puts "data setup [expr {$period - $data_slack(max)}]"
puts "data hold [expr {-$data_slack(min)}]"
EOF

setup=""
hold=""
data_setup=""
data_hold=""
for corner in slow fast; do
    case $corner in
        slow) lib=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    [ -f "$lib" ] || fail "no Liberty for the $corner corner"
    report=$work/timing_$corner.log
    SLACK_LIBERTY=$lib SLACK_RUN=$run SLACK_SDC=$sdc \
        timeout 300 openroad -no_init -no_splash -threads 2 -exit "$work/slack.tcl" > "$report" 2>&1 \
        || fail "timing at the $corner corner failed, see build/flow/timing_$corner.log"

    # OpenSTA gives about 1e30 when no path is constrained.
    for side in max min; do
        value=$(awk -v side="$side" '$1 == "slack" && $2 == side { print $3 }' "$report")
        [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] \
            || fail "no $side slack at the $corner corner"
        awk -v x="$value" 'BEGIN { exit !(x > -1e3 && x < 1e3) }' \
            || fail "$side slack at the $corner corner is $value, so nothing is timed"
        echo "flow_sequencer: $corner corner, $side slack $value ns" >&2
        if [ "$side" = max ]; then
            setup=$(awk -v a="$setup" -v b="$value" 'BEGIN { print (a == "" || b < a) ? b : a }')
        else
            hold=$(awk -v a="$hold" -v b="$value" 'BEGIN { print (a == "" || b < a) ? b : a }')
        fi
    done

    # data_n's own requirement at the falling edge, the larger of the corners
    for side in setup hold; do
        value=$(awk -v side="$side" '$1 == "data" && $2 == side { print $3 }' "$report")
        [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] \
            || fail "no data $side requirement at the $corner corner"
        awk -v x="$value" 'BEGIN { exit !(x > -20 && x < 20) }' \
            || fail "data $side requirement at the $corner corner is $value, so data_n is not timed"
        echo "flow_sequencer: $corner corner, data $side $value ns" >&2
        if [ "$side" = setup ]; then
            data_setup=$(awk -v a="$data_setup" -v b="$value" 'BEGIN { print (a == "" || b > a) ? b : a }')
        else
            data_hold=$(awk -v a="$data_hold" -v b="$value" 'BEGIN { print (a == "" || b > a) ? b : a }')
        fi
    done
done

echo "flow_sequencer: $((SECONDS - start)) s in all" >&2
echo "route_violations = $violations"
printf 'setup_slack_ns = %.4f\n' "$setup"
printf 'hold_slack_ns = %.4f\n' "$hold"
printf 'data_setup_ns = %.4f\n' "$data_setup"
printf 'data_hold_ns = %.4f\n' "$data_hold"
