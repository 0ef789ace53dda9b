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

# Find the cell's pins of one direction
pins() {
    awk -v cell="$cell" -v direction="$1" '
        /^[[:space:]]*cell[[:space:]]*\(/ { inside = index($0, "\"" cell "\"") > 0 }
        inside && /^[[:space:]]*pin[[:space:]]*\(/ { pin = $0; sub(/[^"]*"/, "", pin); sub(/".*/, "", pin) }
        inside && pin != "" && $0 ~ "direction[[:space:]]*:[[:space:]]*\"?" direction { print pin; pin = "" }' "$liberty"
}

# Find the inputs, each of which the state must set, and the outputs
inputs=$(pins input)
[ -n "$inputs" ] || { echo "leakage check: no input pin of $cell in $liberty" >&2; exit 1; }
outputs=$(pins output)

# Write the deck, inputs at the state's levels. An output named by the state
# (a latch's stored level) gets a nodeset, since a source there would force it.
folder=$(mktemp -d)
trap 'rm -rf "$folder"' EXIT
deck="$folder/leakage.sp"
held=""
# Count every source's power, an input held high included
sources="i(v_VPWR) + i(v_VPB)"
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
                if grep -qx "$port" <<< "$outputs"; then
                    echo ".nodeset v($port)=$level"
                    held+="$port $level"$'\n'
                else
                    echo "v_$port $port 0 $level"
                    if [ "$level" = 1.8 ]; then sources+=" + i(v_$port)"; fi
                fi
                ;;
        esac
    done
    echo ".control"
    echo "set num_threads=1"
    echo "op"
    echo "let leakage_nw = -($sources) * 1.8e9"
    echo "print leakage_nw"
    while read -r port level; do
        [ -z "$port" ] || echo "print v($port)"
    done <<< "$held"
    echo ".endc"
    echo ".end"
} > "$deck"

# Require every input of the state
IFS='&' read -ra terms <<< "$when"
for term in "${terms[@]}"; do
    grep -q -e "^v_${term#!} " -e "^[.]nodeset v(${term#!})=" "$deck" ||
        { echo "leakage check: $term of state $when is not a port of $cell" >&2; exit 1; }
done

# Standard error apart: ngspice writes its output in 4096-byte blocks and its
# model warnings at once, so in one file a warning could cut a printed figure
OMP_NUM_THREADS=1 ngspice -b "$deck" > "$folder/leakage.log" 2> "$folder/leakage.err" ||
    { tail -5 "$folder/leakage.log" "$folder/leakage.err"; echo "leakage check: ngspice failed" >&2; exit 1; }
if grep -q -e '^[[:space:]]*Error' -e '^[[:space:]]*ERROR' "$folder/leakage.log" "$folder/leakage.err"; then
    grep -h -m 3 -e '^[[:space:]]*Error' -e '^[[:space:]]*ERROR' "$folder/leakage.log" "$folder/leakage.err" >&2
    echo "leakage check: ngspice reported an error" >&2
    exit 1
fi
simulated_nw=$(awk '/^leakage_nw = / { print $NF }' "$folder/leakage.log")
[ -n "$simulated_nw" ] || { tail -5 "$folder/leakage.log"; echo "leakage check: no figure in the ngspice output" >&2; exit 1; }

# Refuse an operating point whose outputs left the state. A nodeset is only a
# starting guess, and an output stage that does not feed back into the stored
# node cannot pull the latch over.
while read -r port level; do
    [ -n "$port" ] || continue
    found=$(awk -v node="v($(tr '[:upper:]' '[:lower:]' <<< "$port"))" '$1 == node && $2 == "=" { print $3 }' "$folder/leakage.log")
    [ -n "$found" ] || { echo "leakage check: no level of output $port in the ngspice output" >&2; exit 1; }
    [[ $found =~ ^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$ ]] ||
        { echo "leakage check: level of output $port printed as \"$found\"" >&2; exit 1; }
    awk -v found="$found" -v level="$level" 'BEGIN { d = found - level; exit (d < 0 ? -d : d) <= 0.1 * 1.8 ? 0 : 1 }' || {
        echo "leakage check: output $port settled at $found V, not at $level V of state $when" >&2
        exit 1
    }
    echo "output $port at $found V, state level $level V"
done <<< "$held"

"$(dirname "$0")/within_share.sh" "$liberty_nw" "$simulated_nw" "$LIMIT" \
    "$cell leakage in state $when: Liberty $liberty_nw nW, operating point at gmin $GMIN $simulated_nw nW"
