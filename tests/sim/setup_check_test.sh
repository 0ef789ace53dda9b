#!/usr/bin/env bash
# Setup check cases
set -uo pipefail
cases=tests/cases/setup
netlist=tests/cases/char/tavel_test_latch.spice
check=scripts/setup_check.sh
failures=0

expect() {  # expect pass|fail|usage TEXT COMMAND...
    local want=$1 text=$2 status
    shift 2
    "$@" > /dev/null 2>&1
    status=$?
    case "$status" in
        0) got=pass ;;
        2) got=usage ;;
        *) got=fail ;;
    esac
    if [ "$got" = "$want" ]; then echo "ok: $text"; else echo "WRONG: $text ($got, not $want)"; failures=$((failures + 1)); fi
}

# Refuse bad arguments
expect usage "too few arguments" $check tavel_test_latch $cases/holds.lib $netlist tt 1.8
expect usage "one slew index without the other" $check tavel_test_latch $cases/holds.lib $netlist tt 1.8 25 1
expect usage "a slew index of 0" $check tavel_test_latch $cases/holds.lib $netlist tt 1.8 25 0 1
expect usage "a supply that is not a number" $check tavel_test_latch $cases/holds.lib $netlist tt 1.8V 25

# Refuse bad inputs before any simulation
expect fail "a missing Liberty file" $check tavel_test_latch $cases/absent.lib $netlist tt 1.8 25
expect fail "a missing netlist" $check tavel_test_latch $cases/holds.lib $cases/absent.spice tt 1.8 25
expect fail "a process the models lack" $check tavel_test_latch $cases/holds.lib $netlist nokit 1.8 25
expect fail "a Liberty file without the cell" $check tavel_test_latch $cases/other_cell.lib $netlist tt 1.8 25
expect fail "a netlist without the cell" $check tavel_other_latch $cases/other_cell.lib $netlist tt 1.8 25
expect fail "a cell without a latch group" $check tavel_test_latch $cases/no_latch.lib $netlist tt 1.8 25
expect fail "a cell without a setup_falling group" $check tavel_test_latch $cases/no_setup.lib $netlist tt 1.8 25
expect fail "a setup_falling group without rise_constraint" $check tavel_test_latch $cases/no_rise.lib $netlist tt 1.8 25
expect fail "a garbled setup value" $check tavel_test_latch $cases/garbled.lib $netlist tt 1.8 25
expect fail "a setup table with a short row" $check tavel_test_latch $cases/short_row.lib $netlist tt 1.8 25
expect fail "a setup table in picoseconds" $check tavel_test_latch $cases/picoseconds.lib $netlist tt 1.8 25
expect fail "an entry past the table" $check tavel_test_latch $cases/holds.lib $netlist tt 1.8 25 4 1

# Simulate around the latch's own setup, which lies between 0.03375 and 0.03391
# ns at tt, 1.8 V, 25 C and 0.01 ns slews
echo "simulating, about 10 s a case"
expect pass "a setup of 0.041 ns, whose 70 % misses" $check tavel_test_latch $cases/holds.lib $netlist tt 1.8 25
expect pass "the same setup picked by its indices" $check tavel_test_latch $cases/holds.lib $netlist tt 1.8 25 1 1
expect fail "the 9 ns entry next to it" $check tavel_test_latch $cases/holds.lib $netlist tt 1.8 25 2 1
expect fail "a setup of 2 ns, whose 70 % still stores" $check tavel_test_latch $cases/too_large.lib $netlist tt 1.8 25
expect fail "a setup of -0.5 ns, which does not store" $check tavel_test_latch $cases/too_small.lib $netlist tt 1.8 25
expect fail "a setup of 0.053 ns, whose 70 % just stores" $check tavel_test_latch $cases/seventy_stores.lib $netlist tt 1.8 25
expect fail "a setup of 0.031 ns, just short of the latch's own" $check tavel_test_latch $cases/just_short.lib $netlist tt 1.8 25

# A level that ngspice prints in two writes around a warning on standard
# error is read whole; in one file with the warning it would read 1 V, which
# does not store
fake=$(mktemp -d)
trap 'rm -rf "$fake"' EXIT
cp tests/cases/setup/split_ngspice.sh "$fake/ngspice" && chmod 755 "$fake/ngspice"
expect pass "a level printed in two writes around a warning" \
    env PATH="$fake:$PATH" $check tavel_test_latch $cases/holds.lib $netlist tt 1.8 25

[ "$failures" -eq 0 ] || { echo "$failures cases wrong"; exit 1; }
