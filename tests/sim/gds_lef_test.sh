#!/usr/bin/env bash
# GDS and LEF step cases
set -uo pipefail
cases=tests/cases/gds_lef
script=scripts/magic/gds_lef.tcl
rc=${PDK_ROOT:-}/sky130A/libs.tech/magic/sky130A.magicrc
failures=0

# Require the tool and the kit
command -v magic > /dev/null || { echo "WRONG: magic is not on the PATH"; exit 1; }
[ -f "$rc" ] || { echo "WRONG: no Magic rc file at $rc"; exit 1; }

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/mag" "$work/gds" "$work/lef"
cp $cases/*.mag "$work/mag/"

expect() {  # expect pass|fail TEXT CELL
    local want=$1 text=$2 cell=$3 got
    if DIR="$work" CELL="$cell" magic -dnull -noconsole -rcfile "$rc" $script > "$work/$cell.log" 2>&1; then
        got=pass
    else
        got=fail
    fi
    if [ "$got" = "$want" ]; then echo "ok: $text"; else echo "WRONG: $text ($got, not $want)"; failures=$((failures + 1)); fi
}

# Write one cut into the obstructions in um
expect pass "a cell with one mcon" tavel_test_cut
if grep -A1 "LAYER mcon ;" "$work/lef/tavel_test_cut.lef" | grep -q "RECT 0.145 0.145 0.315 0.315 ;"; then
    echo "ok: the cut is an obstruction at 0.145 0.145 0.315 0.315"
else
    echo "WRONG: the cut is not in the obstructions"
    failures=$((failures + 1))
fi

# Refuse a layout without cuts and a missing layout
expect fail "a cell without an mcon" tavel_test_nocut
expect fail "a missing layout" tavel_test_absent

if [ "$failures" -ne 0 ]; then echo "gds_lef_test: $failures wrong"; exit 1; fi
echo "gds_lef_test: every case as expected"
