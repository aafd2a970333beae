#!/bin/sh
# Kit's KLayout LVS of one drawn block, or of the macro against its own netlist: scripts/layout_lvs.sh BLOCK GDSDIR [NETLIST.cdl]
set -u
block=$1
gds=$2/$block.gds
run=$2/lvs/$block
python=${PYTHON_EXE:-python3}
deck=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py

rm -rf "$run"
mkdir -p "$run"
test -f "$gds" || { echo "$block: $gds is missing" >&2; exit 1; }
# A whole macro is compared cell by cell, since flattening it turns its cells' pin labels into names of its own ports.
mode=flat
if [ $# -ge 3 ]; then
    test -f "$3" || { echo "$block: $3 is missing" >&2; exit 1; }
    cp "$3" "$run/$block.cdl"
    mode=deep
else
    python3 scripts/sp_to_cdl.py "circuits/$block.sp" -o "$run/$block.cdl" || exit 1
fi

# run_lvs.py exits 0 on a mismatch too, so the verdict is read from its summary.
"$python" "$deck" --layout="$gds" --netlist="$run/$block.cdl" --topcell="$block" --run_dir="$run" --run_mode=$mode > "$run/run.log" 2>&1
code=$?
status=$(sed -n 's/.*| Status *| \([A-Z]*\) .*/\1/p' "$run/run.log" | tail -n 1)
test -f "$run/$block.lvsdb" || { echo "$block: no LVS report (exit $code), see $run/run.log" >&2; exit 1; }
case $status in
    PASS) echo "$block: LVS PASS" ;;
    FAIL) echo "$block: LVS FAIL, see $run/run.log" >&2; exit 1 ;;
    *) echo "$block: no LVS status in $run/run.log (exit $code)" >&2; exit 1 ;;
esac
