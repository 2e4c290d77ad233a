#!/usr/bin/env bash
# Merged library as a drop-in for the kit's cells
set -euo pipefail
cd "$(dirname "$0")/.."
run=${1:?usage: tests/dropin.sh runs/NAME}
codrift=${CODRIFT:-target/release/codrift}
pending=${DROPIN_PENDING:-signoff/pending}
out=$run/dropin

fail() {
    echo "dropin: $*" >&2
    exit 1
}

# check tools and inputs
for tool in sta python3; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
[ -x "$codrift" ] || fail "$codrift is not built"
[ -f "$run/manifest.json" ] || fail "$run/manifest.json is missing"
[ -f "$pending" ] || fail "$pending is missing"
merged=("$run"/liberty/codrift__*.lib)
[ ${#merged[@]} -eq 1 ] && [ -f "${merged[0]}" ] || fail "$run/liberty holds no single codrift__CORNER.lib"
merged=${merged[0]}
mapped=$run/map/map_mapped.v
[ -f "$mapped" ] || fail "$mapped is missing (bash designs/map.sh $run writes it)"

# find the kit library of the run's corner
kit_liberty=$(python3 - "$run/manifest.json" << 'PYTHON'
import json, os, sys, tomllib

manifest = json.load(open(sys.argv[1]))
kit = tomllib.load(open(f"kits/{manifest['kit']}.toml", "rb"))
corner = next(c for c in kit["corner"] if c["name"] == manifest["corner"])
print(corner["liberty"].replace("$PDK_ROOT", os.environ["PDK_ROOT"]))
PYTHON
) || fail "cannot find the kit library of $run/manifest.json (PDK_ROOT must be set)"
[ -f "$kit_liberty" ] || fail "kit library $kit_liberty is missing"
mkdir -p "$out"
echo "dropin: kit library $kit_liberty"
echo "dropin: merged library $merged"

# Run one OpenSTA script and fail on a warning, an error or a script that stopped early,
# because OpenSTA exits 0 after a failed command.
sta_clean() {
    local name=$1 script=$2 log=$out/$1.log status=0
    shift 2
    DROPIN_LIBERTY="$*" DROPIN_MAPPED="$mapped" sta -no_init -no_splash -exit "$script" > "$log" 2>&1 || status=$?
    if grep -iE 'warning|error' "$log" >&2; then
        fail "OpenSTA complained on $name, see $log"
    fi
    [ "$status" -eq 0 ] || fail "OpenSTA exited with status $status on $name, see $log"
    grep -qx 'dropin: script done' "$log" || fail "OpenSTA stopped before the end of $script on $name, see $log"
}

# collect the checks of one set of libraries
sta_checks() {
    local name=$1
    echo "dropin: OpenSTA on designs/dropin.tcl with the $name case: ${*:3}"
    sta_clean "$@"
    if grep '^dropin unparsed ' "$out/$name.log" >&2; then
        fail "a path of the $name case has no check line that designs/dropin.tcl knows"
    fi
    grep '^dropin check ' "$out/$name.log" | sed 's/^dropin check //' | sort -u > "$out/$name.checks"
    grep '^dropin fanout ' "$out/$name.log" | sed 's/^dropin fanout //' | sort -u > "$out/$name.fanout"
}

# read the merged library alone
echo "dropin: OpenSTA reads the merged library alone"
sta_clean read_merged designs/dropin_read.tcl "$merged"

# check the kit's full library
sta_checks kit designs/dropin.tcl "$kit_liberty"

# check the merged library beside the kit's other cells
echo "dropin: writing the kit library without the run's cells"
"$codrift" kit-others --run "$run" --out "$out/kit_others.lib" || fail "codrift kit-others failed"
sta_checks merged designs/dropin.tcl "$merged" "$out/kit_others.lib"

# compare the timing checks
kit_count=$(wc -l < "$out/kit.checks")
merged_count=$(wc -l < "$out/merged.checks")
echo "dropin: $kit_count timing checks in the kit case, $merged_count in the merged case"
[ "$kit_count" -gt 0 ] || fail "OpenSTA found no timing check in the kit case"
# A pulse-width check that only the kit's library has is a listed miss when its arc
# stands on signoff/pending, since such an arc is left out of the written library.
cell_of() {
    local design=$1 instance=$2 netlist
    case $design in
        gated) netlist=designs/gated.v ;;
        *) netlist=$mapped ;;
    esac
    awk -v name="$instance" '$2 == name || $2 == "\\" name { print $1; exit }' "$netlist"
}
listed=0
unlisted=0
while read -r design pin kind rest; do
    cell=$(cell_of "$design" "${pin%/*}")
    row="arc:$cell/${pin##*/}/${pin##*/}/min_pulse_width"
    if [[ $kind == *pulse_width* && -n $cell ]] && grep -q "^$row " "$pending"; then
        echo "dropin: listed miss, only in the kit case: $design $pin $kind (signoff/pending $row)"
        listed=$((listed + 1))
    else
        echo "dropin: only in the kit case: $design $pin $kind $rest" >&2
        unlisted=$((unlisted + 1))
    fi
done < <(comm -23 "$out/kit.checks" "$out/merged.checks")
if [ -n "$(comm -13 "$out/kit.checks" "$out/merged.checks")" ]; then
    comm -13 "$out/kit.checks" "$out/merged.checks" | sed 's/^/dropin: only in the merged case: /' >&2
    unlisted=$((unlisted + 1))
fi
[ "$unlisted" -eq 0 ] || fail "the timing checks differ"

# compare max fanout against the kit's limit of 8
for name in kit merged; do
    for expected in "fanout_10 latch/Q limit 8 fanout 10 VIOLATED" "fanout_8 latch/Q limit 8 fanout 8 MET"; do
        grep -qxF "$expected" "$out/$name.fanout" || {
            sed 's/^/dropin: found /' "$out/$name.fanout" >&2
            fail "the $name case does not report $expected"
        }
    done
done
echo "dropin: max fanout 8 holds in both cases"
if [ "$listed" -gt 0 ]; then
    echo "dropin: the merged library gives the kit's timing checks but $listed, each on signoff/pending"
else
    echo "dropin: PASS, the merged library gives the kit's $kit_count timing checks"
fi
