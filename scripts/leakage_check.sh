#!/usr/bin/env bash
# Leakage check against a low-gmin operating point

set -euo pipefail

[ "$#" -eq 3 ] || { echo "usage: $0 CELL LIBERTY NETLIST" >&2; exit 2; }

# The deck is written here, apart from tavel char, with the kit's whole tt
# section and a gmin a thousand times below the one in signoff/tavel.toml
GMIN=1e-18
LIMIT=0.10
cell=$1 liberty=$2 netlist=$3
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
models="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
for file in "$liberty" "$netlist" "$models"; do
    [ -r "$file" ] || { echo "leakage check: cannot read $file" >&2; exit 1; }
done

# Find the least-leaking state
least=$(awk -v cell="$cell" '
    /^[[:space:]]*cell[[:space:]]*\(/ { inside = index($0, "\"" cell "\"") > 0 }
    inside && /leakage_power[[:space:]]*\(/ { value = ""; when = ""; open = 1; next }
    inside && open && /value[[:space:]]*:/ { gsub(/[^0-9.eE+-]/, "", $3); value = $3 }
    inside && open && /when[[:space:]]*:/ { when = $0; sub(/.*:[[:space:]]*"/, "", when); sub(/".*/, "", when) }
    inside && open && /}/ {
        open = 0
        if (value == "" || when == "") { print "garbled"; exit }
        print value, when
    }' "$liberty" | sort -g | head -n 1)
case "$least" in
    ""|garbled) echo "leakage check: no complete leakage_power group of $cell in $liberty" >&2; exit 1 ;;
esac
read -r liberty_nw when <<< "$least"

ports=$(awk -v cell="$cell" 'tolower($1) == ".subckt" && $2 == cell { for (i = 3; i <= NF; ++i) printf "%s ", $i; exit }' "$netlist")
[ -n "$ports" ] || { echo "leakage check: no .subckt $cell in $netlist" >&2; exit 1; }

# Find the cell's input pins, each of which the state must set
inputs=$(awk -v cell="$cell" '
    /^[[:space:]]*cell[[:space:]]*\(/ { inside = index($0, "\"" cell "\"") > 0 }
    inside && /^[[:space:]]*pin[[:space:]]*\(/ { pin = $0; sub(/[^"]*"/, "", pin); sub(/".*/, "", pin) }
    inside && pin != "" && /direction[[:space:]]*:[[:space:]]*"?input/ { print pin; pin = "" }' "$liberty")
[ -n "$inputs" ] || { echo "leakage check: no input pin of $cell in $liberty" >&2; exit 1; }

# Write the deck, inputs at the state's levels
folder=$(mktemp -d)
trap 'rm -rf "$folder"' EXIT
deck="$folder/leakage.sp"
{
    echo "* $cell leakage in state $when, gmin $GMIN"
    echo ".lib $models tt"
    echo ".include $netlist"
    echo ".temp 25"
    echo ".option gmin=$GMIN abstol=$GMIN"
    echo "xdut $ports $cell"
    for port in $ports; do
        case "$port" in
            VPWR|VPB) echo "v_$port $port 0 1.8" ;;
            VGND|VNB) echo "v_$port $port 0 0" ;;
            *)
                level=""
                IFS='&' read -ra terms <<< "$when"
                for term in "${terms[@]}"; do
                    [ "$term" = "$port" ] && level=1.8
                    [ "$term" = "!$port" ] && level=0
                done
                if [ -z "$level" ]; then
                    if grep -qx "$port" <<< "$inputs"; then
                        echo "leakage check: state $when sets no level on input $port" >&2
                        exit 1
                    fi
                    continue
                fi
                echo "v_$port $port 0 $level"
                ;;
        esac
    done
    echo ".control"
    echo "set num_threads=1"
    echo "op"
    echo "print -(i(v_VPWR) + i(v_VPB)) * 1.8e9"
    echo ".endc"
    echo ".end"
} > "$deck"

# Require every input of the state
IFS='&' read -ra terms <<< "$when"
for term in "${terms[@]}"; do
    grep -q "^v_${term#!} " "$deck" || { echo "leakage check: $term of state $when is not a port of $cell" >&2; exit 1; }
done

OMP_NUM_THREADS=1 ngspice -b "$deck" > "$folder/leakage.log" 2>&1 || { tail -5 "$folder/leakage.log"; echo "leakage check: ngspice failed" >&2; exit 1; }
simulated_nw=$(awk '/^-\(i\(v_vpwr\) \+ i\(v_vpb\)\) \* 1.8e9 = / { print $NF }' "$folder/leakage.log")
[ -n "$simulated_nw" ] || { tail -5 "$folder/leakage.log"; echo "leakage check: no figure in the ngspice output" >&2; exit 1; }

"$(dirname "$0")/within_share.sh" "$liberty_nw" "$simulated_nw" "$LIMIT" \
    "$cell leakage in state $when: Liberty $liberty_nw nW, operating point at gmin $GMIN $simulated_nw nW"
