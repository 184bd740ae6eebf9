#!/usr/bin/env bash
# Delay change with VPW of a three-stage INV_X1 chain, for each input edge, at typ 1.2 V 25 C.
set -euo pipefail
cd "$(dirname "$0")/../.."
signoff extract signoff/chirb.toml INV_X1
run=build/studies/bias_edges
mkdir -p "$run"
cp studies/bias_edges/chain.sp "$run/"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
cd "$run"
PDK=ihp-sg13g2 ngspice -b chain.sp > chain.out 2>&1 || { echo "ngspice failed, see $run/chain.out"; exit 1; }
python3 - <<'PY'
import re
rows = [tuple(float(x) for x in m) for m in re.findall(r"vpw = (\S+) rising_ps = (\S+) falling_ps = (\S+)", open("chain.out").read())]
if len(rows) != 3:
    raise SystemExit("chain.out does not hold three measured bias points")
table = {vpw: (rising, falling) for vpw, rising, falling in rows}
print("| input edge | VPW -0.25 V (ps) | 0 V (ps) | +0.3 V (ps) | range (% of nominal) |")
print("|---|---|---|---|---|")
for k, edge in enumerate(("rising", "falling")):
    slow, nominal, fast = (table[v][k] * 1e12 for v in (-0.25, 0.0, 0.3))
    print(f"| {edge} | {slow:.1f} | {nominal:.1f} | {fast:.1f} | {100 * (slow - fast) / nominal:.1f} |")
PY
