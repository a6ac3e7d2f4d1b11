#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cell=sar8_comparator
gds=
cdl=
run=
read_only=0
time_limit=900

usage() {
    echo "usage: $0 [--cell NAME] [--gds PATH] [--cdl PATH] [--run DIR] [--read-only]" >&2
}

while [[ $# -gt 0 ]]; do
    case $1 in
        --cell) cell=$2; shift 2 ;;
        --gds) gds=$2; shift 2 ;;
        --cdl) cdl=$2; shift 2 ;;
        --run) run=$2; shift 2 ;;
        --read-only) read_only=1; shift ;;
        *) usage; echo "lvs-klayout: fail unknown argument $1"; exit 2 ;;
    esac
done
gds=${gds:-$root/build/gds/$cell.gds}
cdl=${cdl:-$root/build/netlist/$cell.cdl}
run=${run:-$root/build/lvs_klayout/$cell}

fail() {
    echo "lvs-klayout: fail $cell: $*"
    exit 1
}

# a command that stops the script under set -e still leaves a closing line
trap 'echo "lvs-klayout: fail $cell: command failed at line $LINENO of $0"' ERR

# inputs
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
[[ -n ${PYTHON_EXE:-} ]] || fail "PYTHON_EXE is not set"
deck=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
[[ -f $deck ]] || fail "kit LVS runner $deck not found"
[[ -s $gds ]] || fail "layout $gds missing or empty"
[[ -s $cdl ]] || fail "netlist $cdl missing or empty"
grep -qiE "^\.subckt[[:space:]]+$cell([[:space:]]|$)" "$cdl" || fail "netlist $cdl has no .subckt $cell"
schematic_devices=$(grep -ciE '^M' "$cdl" || true)
[[ $schematic_devices -gt 0 ]] || fail "netlist $cdl has no M lines"

# the kit names its reports after the layout file up to the first dot
base=$(basename "$gds")
base=${base%%.*}

# run the deck
if [[ $read_only -eq 0 ]]; then
    rm -rf "$run"
    mkdir -p "$run"
    status=0
    timeout "$time_limit" "$PYTHON_EXE" "$deck" \
        --layout="$gds" --netlist="$cdl" --topcell="$cell" --run_dir="$run" \
        > "$run/run_lvs.out" 2>&1 || status=$?
    if [[ $status -eq 124 ]]; then
        fail "run_lvs.py timed out after $time_limit s, see $run/run_lvs.out"
    elif [[ $status -ne 0 ]]; then
        fail "run_lvs.py exited with $status, see $run/run_lvs.out"
    fi
fi

# status line of the runner's own log
[[ -d $run ]] || fail "run folder $run missing"
shopt -s nullglob
logs=("$run"/lvs_run_*.log)
shopt -u nullglob
[[ ${#logs[@]} -eq 1 ]] || fail "expected one lvs_run_*.log in $run, found ${#logs[@]}"
main_log=${logs[0]}
status_lines=$(grep -E '\|[[:space:]]*Status[[:space:]]*\|' "$main_log" || true)
[[ -n $status_lines ]] || fail "no Status line in $main_log"
[[ $(printf '%s\n' "$status_lines" | wc -l) -eq 1 ]] || fail "more than one Status line in $main_log"
status_pattern='\|[[:space:]]*Status[[:space:]]*\|[[:space:]]*([A-Z_]+)[[:space:]]*\|[[:space:]]*$'
[[ $status_lines =~ $status_pattern ]] || fail "cannot read Status line in $main_log: $status_lines"
deck_status=${BASH_REMATCH[1]}
case $deck_status in
    PASS) ;;
    FAIL) fail "netlists do not match (Status FAIL), see $run" ;;
    *) fail "Status $deck_status in $main_log" ;;
esac

# verdict of the deck in the KLayout log
layout_log=$run/$base.log
[[ -s $layout_log ]] || fail "KLayout log $layout_log missing or empty"
if grep -q "Netlists don't match" "$layout_log"; then
    fail "netlists do not match ($layout_log)"
fi
grep -q "Congratulations! Netlists match." "$layout_log" || fail "no match verdict in $layout_log"

# cross reference in the database
lvsdb=$run/$base.lvsdb
[[ -s $lvsdb ]] || fail "report $lvsdb missing or empty"
head -n 1 "$lvsdb" | grep -q '^#%lvsdb-klayout' || fail "report $lvsdb is not a KLayout LVS database"
xref=$(awk -v top="$cell" '
    function state(text) { gsub(/[()]/, "", text); return text }
    /^Z\($/ { inside = 1; next }
    !inside { next }
    /^ X\(/ {
        n = split(substr($0, 4), field, " ")
        circuits++
        if (tolower(field[1]) == tolower(top) || tolower(field[2]) == tolower(top)) top_seen++
        if (n < 3 || state(field[3]) !~ /^(1|W)$/) bad_circuits++
        next
    }
    /^   [NPDX]\(/ {
        items++
        if (state($NF) !~ /^(1|W)$/ || index($0, "()") > 0) bad_items++
        next
    }
    END { printf "%d %d %d %d %d\n", circuits, top_seen, bad_circuits, items, bad_items }
' "$lvsdb") || fail "cannot read $lvsdb"
read -r circuits top_seen bad_circuits items bad_items <<< "$xref"
[[ $circuits -gt 0 ]] || fail "no cross reference in $lvsdb"
[[ $top_seen -eq 1 ]] || fail "cell $cell not found once in the cross reference of $lvsdb"
[[ $bad_circuits -eq 0 ]] || fail "$bad_circuits circuit(s) not matched in $lvsdb"
[[ $items -gt 0 ]] || fail "no nets, pins or devices in the cross reference of $lvsdb"
[[ $bad_items -eq 0 ]] || fail "$bad_items net(s), pin(s) or device(s) without a matching counterpart in $lvsdb"

extracted=$run/${base}_extracted.cir
layout_devices=$(grep -ciE '^M' "$extracted" 2>/dev/null || true)
echo "lvs-klayout: Status PASS, $items cross-referenced items, $schematic_devices schematic MOS lines, ${layout_devices:-0} extracted MOS, run folder $run"
echo "lvs-klayout: pass $cell"
