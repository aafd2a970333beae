#!/usr/bin/env bash
# Sequencer testbenches in Icarus, from the project's root
set -euo pipefail

work=${SIGNOFF_DIR:-build/sequencer_bench}
limit=300
mkdir -p "$work"

fail() {
    echo "sequencer_bench: $*" >&2
    exit 1
}

# model delays
plusargs=$(python3 scripts/va_parameters.py model/pomspike.va t_trigger tau_spike) \
    || fail "model/pomspike.va lacks a parameter that the model needs"

# compile
timeout "$limit" iverilog -g2012 -o "$work/macro_tb" \
    benches/sequencer/macro_tb.sv model/pomspike_macro.sv rtl/sequencer.sv \
    || fail "macro_tb does not compile"
timeout "$limit" iverilog -g2012 -o "$work/reset_tb" \
    benches/sequencer/reset_tb.sv rtl/sequencer.sv \
    || fail "reset_tb does not compile"

# run
simulate() {
    local name=$1 status=0
    shift
    timeout "$limit" vvp -n "$work/$name" "$@" > "$work/$name.log" 2>&1 || status=$?
    if ((status == 124)); then
        fail "$name was stopped after $limit s"
    elif ((status != 0)); then
        cat "$work/$name.log"
        fail "$name stopped with status $status"
    fi
}
# shellcheck disable=SC2086
simulate macro_tb $plusargs
simulate reset_tb

grep -v '\$finish called' "$work/macro_tb.log"
grep -v '\$finish called' "$work/reset_tb.log"

# figures, last in each log
last_figure() {
    grep -E '^[A-Za-z_]+ = ' "$1" | tail -n 1
}
[[ $(last_figure "$work/macro_tb.log") =~ ^failures\ =\ [0-9]+$ ]] \
    || fail "macro_tb printed no failures line"
[[ $(last_figure "$work/reset_tb.log") =~ ^unknown_outputs\ =\ [0-9]+$ ]] \
    || fail "reset_tb printed no unknown_outputs line"
