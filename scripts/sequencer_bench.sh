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

# Wake release from an empty hold to the first trigger edge it takes, at tt
# and at ss, 70 C, 1.2 V (extracted core, wake phases table). macro_tb runs at
# both ends.
releases=(early:10.4e-9 late:13.4e-9)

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
for release in "${releases[@]}"; do
    # shellcheck disable=SC2086
    simulate macro_tb $plusargs "+t_release=${release#*:}"
    mv "$work/macro_tb.log" "$work/macro_tb_${release%%:*}.log"
done
simulate reset_tb

# logs without their figure lines, which are summed below
figure_line='^[A-Za-z_]+ = '
hidden='^[A-Za-z_]+ = |\$finish called'
for release in "${releases[@]}"; do
    grep -Ev "$hidden" "$work/macro_tb_${release%%:*}.log" || true
done
grep -Ev "$hidden" "$work/reset_tb.log" || true

# figures, last in each log
last_figure() {
    grep -E "$figure_line" "$1" | tail -n 1
}
failures=0
for release in "${releases[@]}"; do
    line=$(last_figure "$work/macro_tb_${release%%:*}.log")
    [[ $line =~ ^failures\ =\ ([0-9]+)$ ]] \
        || fail "macro_tb printed no failures line at the ${release%%:*} release"
    failures=$((failures + BASH_REMATCH[1]))
done
line=$(last_figure "$work/reset_tb.log")
[[ $line =~ ^unknown_outputs\ =\ [0-9]+$ ]] \
    || fail "reset_tb printed no unknown_outputs line"

echo "failures = $failures"
echo "$line"
