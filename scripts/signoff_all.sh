#!/usr/bin/env bash
# Every configuration in signoff/, side by side, as CI runs them; each one's
# log and exit code go to build/verdicts, and the logs print in turn at the end.
#
# pomspike's configuration, with its 43 pulse runs and its planted faults, is
# the longest, so it starts as soon as its blocks are drawn, before the whole
# macro is assembled and checked. The macro's own configuration, whose three
# pulse runs on the whole extracted macro are the longest single runs, starts
# at the same priority once the macro, its LVS and its LEF are built. The
# blocks' configurations are short and run at a lower priority, on the cores
# that the two leave idle.
#
# Needs make all, make layout, the routed sequencer and the whole netlist
# (make signoff builds them first). pomspike's flow bench reruns the flow in
# build/flow, so the macro's build below is told not to remake the flow's
# results, which it has already copied.
set -uo pipefail
cd "$(dirname "$0")/.."

verdicts=build/verdicts
flow_result=build/flow/results/ihp-sg13g2/sequencer/base
rm -rf "$verdicts"
mkdir -p "$verdicts"

run() {
    local name=$1 priority=$2
    nice -n "$priority" signoff run "signoff/$name.toml" > "$verdicts/$name.log" 2>&1
    echo $? > "$verdicts/$name.code"
}

configs=()
for config in signoff/*.toml; do
    case $config in *.limits.toml) continue ;; esac
    configs+=("$(basename "$config" .toml)")
done

run pomspike 0 &
for name in "${configs[@]}"; do
    case $name in pomspike|macro) ;; *) run "$name" 10 & ;; esac
done

if make -o layout -o "$flow_result/6_final.v" -o "$flow_result/6_final.gds" layout-lvs macro-lef \
        > build/layout-lvs.log 2>&1; then
    run macro 0 &
else
    echo "make layout-lvs macro-lef failed, so the macro's configuration did not run" > "$verdicts/macro.log"
    echo 1 > "$verdicts/macro.code"
fi
wait

cat build/layout-lvs.log
failed=""
for name in "${configs[@]}"; do
    cat "$verdicts/$name.log"
    test "$(cat "$verdicts/$name.code" 2>/dev/null)" = 0 || failed="$failed signoff/$name.toml"
done
if [ -n "$failed" ]; then
    echo "sign-off failed:$failed" >&2
    exit 1
fi
