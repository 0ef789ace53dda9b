#!/usr/bin/env bash
# Leakage check cases
set -uo pipefail
cases=tests/cases/leakage
netlist=tests/cases/char/tavel_test_adder.spice
latch=tests/cases/char/tavel_test_latch.spice
failures=0

expect() {  # expect pass|fail TEXT COMMAND...
    local want=$1 text=$2
    shift 2
    if "$@" > /dev/null 2>&1; then got=pass; else got=fail; fi
    if [ "$got" = "$want" ]; then echo "ok: $text"; else echo "WRONG: $text ($got, not $want)"; failures=$((failures + 1)); fi
}

expect fail "a missing Liberty file" scripts/leakage_check.sh tavel_ama1_1 $cases/absent.lib $netlist
expect fail "a missing netlist" scripts/leakage_check.sh tavel_ama1_1 $cases/other_cell.lib $cases/absent.spice
expect fail "a Liberty file without the cell" scripts/leakage_check.sh tavel_ama1_1 $cases/other_cell.lib $netlist
expect fail "a leakage group without its state" scripts/leakage_check.sh tavel_ama1_1 $cases/garbled.lib $netlist
expect fail "a netlist without the cell" scripts/leakage_check.sh tavel_cma_1 $cases/other_cell.lib $netlist
expect fail "a state with a pin the netlist lacks" scripts/leakage_check.sh tavel_test_adder $cases/unknown_pin.lib $netlist
expect fail "a state that leaves an input unset" scripts/leakage_check.sh tavel_test_adder $cases/missing_input.lib $netlist
expect fail "a Liberty cell with no input pin" scripts/leakage_check.sh tavel_test_adder $cases/no_inputs.lib $netlist

# A latch state naming Q sets it by a nodeset, which must hold in the operating point
echo "simulating two latch states"
expect pass "a latch state with Q held by D" scripts/leakage_check.sh tavel_test_latch $cases/latch_stored_one.lib $latch
expect fail "a latch state with Q against D" scripts/leakage_check.sh tavel_test_latch $cases/latch_unheld.lib $latch
expect fail "a latch state with Q that leaves WE unset" scripts/leakage_check.sh tavel_test_latch $cases/latch_no_enable.lib $latch

# A figure that ngspice prints in two writes around a warning on standard
# error is read whole; in one file with the warning it would read 4.3 nW
fake=$(mktemp -d)
trap 'rm -rf "$fake"' EXIT
cp tests/cases/leakage/split_ngspice.sh "$fake/ngspice" && chmod 755 "$fake/ngspice"
expect pass "a figure printed in two writes around a warning" \
    env PATH="$fake:$PATH" scripts/leakage_check.sh tavel_test_latch $cases/latch_stored_one.lib $latch

# A level of Q that is not a number from end to end fails, though awk would
# read 1.8x as 1.8
cp tests/cases/leakage/garbled_level_ngspice.sh "$fake/ngspice" && chmod 755 "$fake/ngspice"
expect fail "a level of Q printed as 1.8x" \
    env PATH="$fake:$PATH" scripts/leakage_check.sh tavel_test_latch $cases/latch_stored_one.lib $latch

# The 10 % bound, just within and just past, above and below the reference
expect pass "9.9 % above" scripts/within_share.sh 1.099 1.0 0.10 case
expect fail "10.1 % above" scripts/within_share.sh 1.101 1.0 0.10 case
expect pass "9.9 % below" scripts/within_share.sh 0.901 1.0 0.10 case
expect fail "10.1 % below" scripts/within_share.sh 0.899 1.0 0.10 case
expect fail "a figure that is not a number" scripts/within_share.sh 1.0x 1.0 0.10 case
expect fail "a reference of zero" scripts/within_share.sh 1.0 0 0.10 case

[ "$failures" -eq 0 ] || { echo "$failures cases wrong"; exit 1; }
