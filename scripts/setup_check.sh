#!/usr/bin/env bash
# Latch setup check against two transients

set -euo pipefail

usage() {
    echo "usage: $0 CELL LIBERTY NETLIST CORNER_PROCESS VDD TEMP [SLEW_INDEX D_SLEW_INDEX]" >&2
    echo "  SLEW_INDEX picks the enable slew (index_1), D_SLEW_INDEX the data slew (index_2)," >&2
    echo "  both counted from 1, and both 1 (the fastest corner of the table) when left out" >&2
    exit 2
}
[ "$#" -eq 6 ] || [ "$#" -eq 8 ] || usage

cell=$1 liberty=$2 netlist=$3 process=$4 vdd=$5 temp=$6
enable_index=${7:-1} data_index=${8:-1}
number='^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$'
[[ $vdd =~ $number ]] && [[ $temp =~ $number ]] || usage
[[ $enable_index =~ ^[1-9][0-9]*$ ]] && [[ $data_index =~ ^[1-9][0-9]*$ ]] || usage

# Q must end within this share of the rail of its level, SETTLE_NS after the
# last edge
RAIL_SHARE=0.10
SETTLE_NS=5
LEAD_NS=1
SHORT_SHARE=0.30
OPTIONS="gmin=1e-15 abstol=1e-15"
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
models="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

fail() { echo "setup check: $*" >&2; exit 1; }

# Check the inputs
for file in "$liberty" "$netlist" "$models"; do
    [ -r "$file" ] || fail "cannot read $file"
done
grep -qx "[.]lib $process" "$models" || fail "no section $process in $models"
command -v ngspice > /dev/null || fail "no ngspice on PATH"

# Read the latch, its output and the setup_falling rise_constraint of its data pin
read_setup() {
    awk -v cell="$cell" -v enable_index="$enable_index" -v data_index="$data_index" '
    function trim(text) { gsub(/^[[:space:]]+|[[:space:]]+$/, "", text); return text }
    function bare(text) { text = trim(text); sub(/;$/, "", text); gsub(/"/, "", text); return trim(text) }
    function numeric(text) { return text ~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/ }
    function refuse(text) { print "error " text; failed = 1; exit }
    function list(text, items,    count, i) {
        gsub(/["\\]/, "", text)
        count = split(text, items, ",")
        for (i = 1; i <= count; ++i) {
            items[i] = trim(items[i])
            if (!numeric(items[i])) refuse("\"" items[i] "\" is not a number")
        }
        return count
    }

    # Join continued lines and drop comments
    {
        line = $0
        while (sub(/\\[[:space:]]*$/, "", line) && (getline more) > 0) line = line more
        while (commented || line ~ /\/\*/) {
            if (commented) {
                if (!sub(/^.*\*\//, "", line)) { line = ""; break }
                commented = 0
            } else if (!sub(/\/\*.*\*\//, "", line)) {
                sub(/\/\*.*/, "", line); commented = 1
            }
        }
    }

    # Open a group
    line ~ /^[[:space:]]*[A-Za-z_]+[[:space:]]*\([^)]*\)[[:space:]]*\{/ {
        name = line; sub(/^[[:space:]]*/, "", name); sub(/[[:space:]]*\(.*/, "", name)
        argument = line; sub(/^[^(]*\(/, "", argument); sub(/\).*/, "", argument)
        group[++depth] = name
        argument = bare(argument)
        if (name == "cell" && argument == cell) { found = 1; within = depth }
        if (within && name == "pin") pin = argument
        if (within && name == "latch") { ++latches; split(argument, stored, ","); stored_name = trim(stored[1]) }
        if (within && name == "timing") { type = related = ""; rise = 0; delete table }
        if (within && name == "rise_constraint" && group[depth - 1] == "timing") rise = 1
    }

    # Read attributes
    within && line ~ /^[[:space:]]*[A-Za-z_0-9]+[[:space:]]*:/ {
        key = line; sub(/^[[:space:]]*/, "", key); sub(/[[:space:]]*:.*/, "", key)
        value = line; sub(/^[^:]*:/, "", value); value = bare(value)
        if (group[depth] == "latch" && key == "enable") enable = value
        if (group[depth] == "latch" && key == "data_in") data = value
        if (group[depth] == "pin" && key == "direction") direction[pin] = value
        if (group[depth] == "pin" && key == "function") function_of[pin] = value
        if (group[depth] == "timing" && key == "timing_type") type = value
        if (group[depth] == "timing" && key == "related_pin") related = value
    }
    !within && line ~ /^[[:space:]]*time_unit[[:space:]]*:/ { unit = line; sub(/^[^:]*:/, "", unit); unit = bare(unit) }
    within && group[depth] == "rise_constraint" && line ~ /^[[:space:]]*(index_1|index_2|values)[[:space:]]*\(/ {
        key = line; sub(/^[[:space:]]*/, "", key); sub(/[[:space:]]*\(.*/, "", key)
        value = line; sub(/^[^(]*\(/, "", value)
        if (!sub(/\)[[:space:]]*;?[[:space:]]*$/, "", value)) refuse(key " of the setup table is not closed")
        table[key] = value
    }

    # Close groups, keeping each setup_falling table of the cell
    {
        closing = line; count = gsub(/\}/, "", closing)
        for (; count > 0; --count) {
            if (depth == 0) refuse("a closing brace without its group")
            if (within && group[depth] == "timing" && type == "setup_falling") {
                ++setups
                setup_pin[setups] = pin; setup_related[setups] = related; setup_rise[setups] = rise
                setup_index_1[setups] = table["index_1"]; setup_index_2[setups] = table["index_2"]
                setup_values[setups] = table["values"]
            }
            if (depth == within) within = 0
            --depth
        }
    }

    END {
        if (failed) exit
        if (depth != 0) refuse("unclosed group")
        if (unit != "1ns") refuse("time_unit is \"" unit "\", not \"1ns\"")
        if (!found) refuse("no cell " cell)
        if (latches != 1 || enable == "" || data == "") refuse(cell " has no single latch group with enable and data_in")
        outputs = 0
        for (name in direction) if (direction[name] == "output") { ++outputs; output = name }
        if (outputs != 1) refuse(cell " has " outputs " output pins, not one")
        if (output in function_of && function_of[output] != stored_name)
            refuse("output " output " has function \"" function_of[output] "\", not the stored level " stored_name)

        chosen = 0
        for (i = 1; i <= setups; ++i)
            if (setup_pin[i] == data && setup_related[i] == enable) {
                if (chosen) refuse("pin " data " has two setup_falling groups related to " enable)
                chosen = i
            }
        if (!chosen) refuse("pin " data " has no setup_falling group related to " enable)
        if (!setup_rise[chosen]) refuse("the setup_falling group of " data " has no rise_constraint")
        if (setup_index_1[chosen] == "" || setup_index_2[chosen] == "" || setup_values[chosen] == "")
            refuse("the setup_falling rise_constraint of " data " lacks index_1, index_2 or values")

        columns = list(setup_index_2[chosen], data_slews)
        rows_expected = list(setup_index_1[chosen], enable_slews)
        text = setup_values[chosen]; rows = 0
        while (match(text, /"[^"]*"/)) {
            count = list(substr(text, RSTART, RLENGTH), row)
            if (count != columns) refuse("a row of the setup table has " count " values, not " columns)
            ++rows
            if (rows == enable_index) setup = row[data_index]
            text = substr(text, RSTART + RLENGTH)
        }
        if (rows != rows_expected) refuse("the setup table has " rows " rows, not " rows_expected)
        if (enable_index > rows || data_index > columns) refuse("no entry " enable_index ", " data_index " in the " rows " x " columns " setup table")
        if (enable_slews[enable_index] <= 0 || data_slews[data_index] <= 0) refuse("a slew of the setup table is not positive")
        print "ok", enable, data, output, enable_slews[enable_index], data_slews[data_index], setup
    }' "$liberty"
}
reading=$(read_setup)
[ -n "$reading" ] || fail "nothing read from $liberty"
[ "${reading%% *}" = ok ] || fail "$liberty: ${reading#error }"
read -r _ enable data output enable_slew data_slew setup <<< "$reading"

ports=$(awk -v cell="$cell" 'tolower($1) == ".subckt" && $2 == cell { for (i = 3; i <= NF; ++i) printf "%s ", $i; exit }' "$netlist")
[ -n "$ports" ] || fail "no .subckt $cell in $netlist"
for port in "$enable" "$data" "$output" VPWR VPB VGND VNB; do
    grep -qw -- "$port" <<< "$ports" || fail "$port is not a port of $cell in $netlist"
done
for port in $ports; do
    case "$port" in
        VPWR|VPB|VGND|VNB|"$enable"|"$data"|"$output") ;;
        *) fail "port $port of $cell is neither a supply nor $enable, $data or $output" ;;
    esac
done

# Shorten by 30 % of the magnitude, so a negative setup moves further out
short=$(awk -v s="$setup" -v share="$SHORT_SHARE" 'BEGIN { printf "%.6g", s - share * (s < 0 ? -s : s) }')
echo "$cell at $process, $vdd V, $temp C: setup_falling rise_constraint of $data to $enable" \
     "at $enable slew $enable_slew ns (index $enable_index), $data slew $data_slew ns (index $data_index) is $setup ns"

# Place the edges of one run: data ramp, enable ramp, last edge
edges() {
    awk -v margin="$1" -v enable_slew="$enable_slew" -v data_slew="$data_slew" -v lead="$LEAD_NS" 'BEGIN {
        enable_ramp = enable_slew / 0.6; data_ramp = data_slew / 0.6
        data_half = lead + data_ramp / 2 + enable_ramp / 2 + (margin < 0 ? -margin : margin)
        enable_half = data_half + margin
        last = data_half + data_ramp / 2
        if (enable_half + enable_ramp / 2 > last) last = enable_half + enable_ramp / 2
        printf "%.6f %.6f %.6f %.6f %.6f\n", data_half - data_ramp / 2, data_half + data_ramp / 2,
            enable_half - enable_ramp / 2, enable_half + enable_ramp / 2, last
    }'
}

# Write one deck with an instance per run, since loading the models takes
# most of the time of a run
folder=$(mktemp -d)
trap 'rm -rf "$folder"' EXIT
deck="$folder/setup.sp" log="$folder/setup.log" errors="$folder/setup.err"
last=0
{
    echo "* $cell setup check, $data rising $setup and $short ns before $enable falls"
    echo ".lib $(realpath "$models") $process"
    echo ".include $(realpath "$netlist")"
    echo ".temp $temp"
    echo ".option $OPTIONS"
    for port in VPWR VPB; do echo "v_$port $port 0 $vdd"; done
    for port in VGND VNB; do echo "v_$port $port 0 0"; done
    for run in value short; do
        [ "$run" = value ] && margin=$setup || margin=$short
        read -r data_start data_end enable_start enable_end run_last <<< "$(edges "$margin")"
        last=$(awk -v a="$last" -v b="$run_last" 'BEGIN { print (a > b ? a : b) }')
        connections=""
        for port in $ports; do
            case "$port" in
                VPWR|VPB|VGND|VNB) connections+=" $port" ;;
                *) connections+=" ${port}_$run" ;;
            esac
        done
        echo "x_$run$connections $cell"
        echo "v_${data}_$run ${data}_$run 0 pwl(0 0 ${data_start}n 0 ${data_end}n $vdd)"
        echo "v_${enable}_$run ${enable}_$run 0 pwl(0 $vdd ${enable_start}n $vdd ${enable_end}n 0)"
    done
    read -r stop step <<< "$(awk -v last="$last" -v settle="$SETTLE_NS" -v enable_slew="$enable_slew" -v data_slew="$data_slew" 'BEGIN {
        step = (enable_slew < data_slew ? enable_slew : data_slew) / 0.6 / 10
        printf "%.6f %.6f\n", last + settle, (step > 0.01 ? 0.01 : step)
    }')"
    echo ".control"
    echo "set num_threads=1"
    echo "tran ${step}n ${stop}n 0 ${step}n"
    for run in value short; do
        echo "let end_$run = v(${output}_$run)[length(v(${output}_$run)) - 1]"
        echo "print end_$run"
    done
    echo ".endc"
    echo ".end"
} > "$deck"

# Run both in the deck's folder, which also takes the model checker's
# bsim4v5.out, then read Q at the end of each. Standard error goes apart:
# ngspice writes its output in 4096-byte blocks and its model warnings at
# once, so in one file a warning could cut a printed level.
(cd "$folder" && OMP_NUM_THREADS=1 ngspice -b "$deck" > "$log" 2> "$errors") ||
    { tail -5 "$log" "$errors" >&2; fail "ngspice failed"; }
if grep -q -e '^[[:space:]]*Error' -e '^[[:space:]]*ERROR' "$log" "$errors"; then
    grep -h -m 3 -e '^[[:space:]]*Error' -e '^[[:space:]]*ERROR' "$log" "$errors" >&2
    fail "ngspice reported an error"
fi
for run in value short; do
    level=$(awk -v name="end_$run" '$1 == name && $2 == "=" { print $3; exit }' "$log")
    [[ $level =~ $number ]] || { tail -5 "$log" >&2; fail "no end level of $output in the run at the $run"; }
    printf -v "at_$run" '%s' "$level"
done
echo "setup $setup ns: $output ends at $at_value V"
echo "setup $short ns: $output ends at $at_short V"

# Judge both end levels
awk -v stored="$at_value" -v missed="$at_short" -v vdd="$vdd" -v share="$RAIL_SHARE" -v short="$SHORT_SHARE" \
    -v cell="$cell" -v setup="$setup" 'BEGIN {
    band = share * vdd
    stores = stored >= vdd - band
    misses = missed <= band
    printf "%s setup %s ns: %s at the value, %s %.0f %% short of it\n", cell, setup,
        stores ? "stores" : "does not store", misses ? "misses" : "does not miss", 100 * short
    print (stores && misses) ? "PASS" : "FAIL"
    exit (stores && misses) ? 0 : 1
}'
