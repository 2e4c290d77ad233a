#!/usr/bin/env bash
# Deliberate test bug: characterises sg13g2_dlhq_1 from a copy of the kit netlist in which
# XN0, the NMOS of the GATE inverter, is drawn at double length (260 nm instead of 130 nm).
set -euo pipefail
cd "$(dirname "$0")/../.."

# count cores without OMP_NUM_THREADS, which signoff sets to 1 for the
# tools it runs and which nproc would report as the core count
jobs=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

# copy the netlist with the longer device
mkdir -p build/faults
netlist=build/faults/sg13g2_stdcell_dlhq_xn0_long.spice
awk '
    $1 == ".subckt" && $2 == "sg13g2_dlhq_1" { inside = 1 }
    inside && $1 == "XN0" { if (sub(/ l=130\.00n /, " l=260.00n ")) changed++ }
    $1 == ".ends" { inside = 0 }
    { print }
    END { if (changed != 1) { print "XN0 of sg13g2_dlhq_1 was not found once" > "/dev/stderr"; exit 1 } }
' "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" > "$netlist"
grep -n "^XN0 GATE_B GATE" "$netlist" | head -n 3

# characterise sg13g2_dlhq_1 again from it on the kit's grids; the longer XN0
# shows at the kit's own grid points, so the sample's refined grids add time and no catch
[ -x target/release/codrift ] || cargo build --release --locked
sample=doc/samples/sg13g2_dlhq_1__mos_tt.lib
[ -f "$sample" ] || { echo "$sample is missing, so there is nothing to replace" >&2; exit 1; }
target/release/codrift run --corner mos_tt --temp 27 --cells sg13g2_dlhq_1 \
    --netlist "$netlist" --name fault_dlhq --jobs "$jobs" --no-refine

# put its library where signoff reads the sample, in signoff's copy of the project
cp runs/fault_dlhq/liberty/sg13g2_dlhq_1__mos_tt.lib "$sample"
echo "fault: $sample now holds the library of the longer XN0"
