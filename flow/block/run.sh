#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
work=$(realpath -m "${BLOCK_WORK:-$root/build/block}")
python=$root/.venv/bin/python
liberty=$root/lib/chirb_typ_1p20V_25C_nominal.lib
design=chirb_block
results=$work/results/ihp-sg13g2/$design/base
logs=$work/logs/ihp-sg13g2/$design/base
start=$(date +%s)

# inputs
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
[ -x "$python" ] || { echo "run.sh: $python is missing; run make venv first" >&2; exit 1; }
for cell in $(sed -n 's/^MACRO //p' "$root/lef/chirb.lef"); do
  [ -f "$root/build/gds/$cell.gds" ] || { echo "run.sh: build/gds/$cell.gds is missing; run make cells first" >&2; exit 1; }
done

# every run starts afresh, so no step is taken from an older one
rm -rf "$work"/{synth,logs,objects,reports,results}
rm -f "$work"/6_final.* "$work"/*.txt "$work"/*.log
mkdir -p "$work/synth"

# synthesis onto Chirb's cells alone
echo "run.sh: synthesis"
CHIRB_LIBERTY=$liberty CHIRB_VERILOG=$root/flow/block/$design.v CHIRB_NETLIST=$work/synth/$design.v \
  DESIGN_NAME=$design TMPDIR=/tmp yosys -q -l "$work/synth/yosys.log" -c "$root/flow/block/synth.tcl" > /dev/null

# floorplan, taps, PDN, placement, clock tree, routing, fill and GDS
echo "run.sh: place and route"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/block/config.mk" WORK_HOME="$work" \
  NUM_CORES="$(nproc)" CHIRB_PYTHON="$python" finish > "$work/flow.log" 2>&1 \
  || { tail -n 30 "$work/flow.log" >&2; echo "run.sh: the flow failed; see $work/flow.log" >&2; exit 1; }
for name in 6_final.odb 6_final.gds 6_final.v 6_final.sdc; do
  cp "$results/$name" "$work/$name"
done
# OpenRCX's extraction of the routed wires, with the rules that the platform's RCX_RULES names
cp "$results/6_final.spef" "$work/block.spef"

# taps of the final layout and the block's figures
PLATFORM_DIR=$root/flow/platform CHIRB_PYTHON=$python BLOCK_WORK=$work ROUTE_LOG=$logs/5_2_route.log \
  openroad -exit -no_init "$root/flow/block/summary.tcl" > "$work/summary.log" 2>&1 \
  || { cat "$work/summary.log" >&2; exit 1; }

# clock latency and skew on the routed parasitics
CHIRB_LIBERTY=$liberty BLOCK_WORK=$work sta -exit -no_init "$root/flow/block/clock.tcl" > "$work/clock.log" 2>&1 \
  || { cat "$work/clock.log" >&2; exit 1; }

cat "$work/summary.txt" "$work/clock.txt"
echo "run.sh: done in $(( $(date +%s) - start )) s"
