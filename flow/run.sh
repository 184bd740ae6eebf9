#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
[ $# -eq 1 ] || { echo "usage: flow/run.sh DESIGN_FOLDER" >&2; exit 1; }
design=$(cd "$1" 2>/dev/null && pwd) || { echo "run.sh: no design folder $1" >&2; exit 1; }
config=$design/config.mk
work=$(realpath -m "${BLOCK_WORK:-$root/build/$(basename "$design")}")
python=$root/.venv/bin/python
liberty=$(realpath -m "${CHIRB_LIBERTY:-$root/lib/chirb_typ_1p20V_25C_nominal.lib}")
cores=${NUM_CORES:-$(nproc)}
start=$(date +%s)

# inputs
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
[ -f "$config" ] || { echo "run.sh: $config is missing" >&2; exit 1; }
[ -x "$python" ] || { echo "run.sh: $python is missing; run make venv first" >&2; exit 1; }
[ -f "$liberty" ] || { echo "run.sh: no Liberty $liberty" >&2; exit 1; }
for cell in $(sed -n 's/^MACRO //p' "$root/lef/chirb.lef"); do
  [ -f "$root/build/gds/$cell.gds" ] || { echo "run.sh: build/gds/$cell.gds is missing; run make cells first" >&2; exit 1; }
done
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" CHIRB_PYTHON="$python" CHIRB_LIBERTY="$liberty")
name=$("${flow[@]}" print-DESIGN_NAME 2>/dev/null | sed -n 's/^DESIGN_NAME: //p')
[ -n "$name" ] || { echo "run.sh: $config sets no DESIGN_NAME" >&2; exit 1; }
"$python" "$root/flow/platform/cells.py" "$root/flow/platform/config.mk" "$root/lef/chirb.lef" "$liberty"
results=$work/results/ihp-sg13g2/$name/base
logs=$work/logs/ihp-sg13g2/$name/base

# every run starts afresh, so no step is taken from an older one
rm -rf "$work"/{logs,objects,reports,results}
rm -f "$work"/6_final.* "$work"/*.txt "$work"/*.log "$work"/*.spef "$work"/chirb_tech.lef
mkdir -p "$work"

# synthesis, floorplan, taps, PDN, placement, clock tree, routing, fill and GDS
echo "run.sh: $name from synthesis to GDS on $cores cores"
"${flow[@]}" NUM_CORES="$cores" finish > "$work/flow.log" 2>&1 \
  || { tail -n 30 "$work/flow.log" >&2; echo "run.sh: the flow failed; see $work/flow.log" >&2; exit 1; }
for file in 6_final.odb 6_final.gds 6_final.v 6_final.sdc; do
  cp "$results/$file" "$work/$file"
done
# OpenRCX's extraction of the routed wires, with the rules that the platform's RCX_RULES names
cp "$results/6_final.spef" "$work/block.spef"

# clock latency, skew and worst slacks on the routed parasitics
DESIGN_NAME=$name CHIRB_LIBERTY=$liberty BLOCK_WORK=$work sta -exit -no_init "$root/flow/clock.tcl" > "$work/clock.log" 2>&1 \
  || { cat "$work/clock.log" >&2; exit 1; }

# taps of the final layout and the design's figures
PLATFORM_DIR=$root/flow/platform CHIRB_PYTHON=$python BLOCK_WORK=$work ROUTE_METRICS=$logs/5_2_route.json \
  ROOT=$root openroad -exit -no_init "$root/flow/summary.tcl" > "$work/summary.log" 2>&1 \
  || { cat "$work/summary.log" >&2; exit 1; }

cat "$work/summary.txt" "$work/clock.txt"
echo "run.sh: done in $(( $(date +%s) - start )) s"
