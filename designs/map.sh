#!/usr/bin/env bash
# Yosys maps designs/map.v onto the libraries of one run
set -euo pipefail
cd "$(dirname "$0")/.."
run=${1:?usage: designs/map.sh runs/NAME [SAMPLES]}
samples=${2:-}
out=$run/map
# take the per-cell files, since the merged codrift__CORNER.lib holds the same cells again
libs=()
for lib in "$run"/liberty/*.lib; do
    case $(basename "$lib") in
        codrift__*) ;;
        *) libs+=("$lib") ;;
    esac
done
[ ${#libs[@]} -gt 0 ] && [ -f "${libs[0]}" ] || { echo "map: no Liberty files in $run/liberty" >&2; exit 1; }
# add the stamped samples of cells that the run did not write
if [ -n "$samples" ]; then
    [ -d "$samples" ] || { echo "map: $samples is missing" >&2; exit 1; }
    for lib in "$samples"/*.lib; do
        name=$(basename "$lib")
        case $name in
            codrift__*) ;;
            *) [ -f "$run/liberty/$name" ] || libs+=("$lib") ;;
        esac
    done
fi
mkdir -p "$out"

# read every written library, synthesise, map the latch and the flop
script="$out/map.ys"
: > "$script"
for lib in "${libs[@]}"; do
    echo "read_liberty -lib $lib" >> "$script"
done
# each sequential cell from whichever library holds it
lib_of() {
    local lib
    for lib in "${libs[@]}"; do
        case $(basename "$lib") in
            "$1"__*) echo "$lib"; return ;;
        esac
    done
    echo "map: no library holds $1" >&2
    exit 1
}
latch_lib=$(lib_of sg13g2_dlhq_1)
flop_lib=$(lib_of sg13g2_dfrbp_2)
cat >> "$script" <<YOSYS
read_slang designs/map.v
synth -top map_latch_gate
dfflibmap -liberty $latch_lib -liberty $flop_lib
opt_clean
stat
write_verilog -noattr $out/map_mapped.v
YOSYS
echo "map: yosys on ${#libs[@]} libraries"
TMPDIR=/tmp yosys -q -l "$out/map.log" -s "$script" > /dev/null

# judge the log and the netlist
if grep -qiE "warning:" "$out/map.log"; then
    grep -iE "warning:" "$out/map.log" >&2
    echo "map: yosys warned" >&2
    exit 1
fi
if grep -qE '\\\$_|\$_[A-Z]' "$out/map_mapped.v"; then
    echo "map: unmapped internal cells remain in $out/map_mapped.v" >&2
    exit 1
fi
for cell in sg13g2_dlhq_1 sg13g2_dfrbp_2 sg13g2_lgcp_1; do
    grep -q "^  $cell " "$out/map_mapped.v" || { echo "map: $cell is not in the mapped netlist" >&2; exit 1; }
done
echo "map: latch mapped onto sg13g2_dlhq_1, flop onto sg13g2_dfrbp_2, clock gate kept as sg13g2_lgcp_1, no warning"
