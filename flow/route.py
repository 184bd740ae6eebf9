"""Detailed-route iterations, their violations and the routed wire length from the flow's 5_2_route.json.

python flow/route.py METRICS_JSON
"""

import json
import re
import sys
from pathlib import Path

ITERATION = re.compile(r"detailedroute__route__drc_errors__iter:(\d+)")


class RouteError(ValueError):
    pass


def figures(metrics, source="the metrics"):
    """(violations after each iteration in the order run, final violations, wire length in um)."""
    found = {}
    for key, value in metrics.items():
        match = ITERATION.fullmatch(key)
        if match:
            if not isinstance(value, int) or isinstance(value, bool) or value < 0:
                raise RouteError(f"{source}: {key} = {value!r} is not a count")
            found[int(match[1])] = value
    if not found:
        raise RouteError(f"{source}: no detailed-route iteration")
    if sorted(found) != list(range(len(found))):
        raise RouteError(f"{source}: the iterations {sorted(found)} do not run from 0 without a gap")
    final, length = metrics.get("detailedroute__route__drc_errors"), metrics.get("detailedroute__route__wirelength")
    for key, value in (("drc_errors", final), ("wirelength", length)):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise RouteError(f"{source}: no readable detailedroute__route__{key}")
    if final != found[len(found) - 1]:
        raise RouteError(f"{source}: {final} violations at the end, but {found[len(found) - 1]} after the last iteration")
    return [found[k] for k in range(len(found))], final, length


def lines(path):
    path = Path(path)
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise RouteError(f"{path}: not readable ({error})") from None
    if not isinstance(metrics, dict):
        raise RouteError(f"{path}: not a table of metrics")
    violations, _, length = figures(metrics, path)
    return [f"detailed-route iterations: {len(violations)}, violations after each: {', '.join(map(str, violations))}",
            f"signal wire length: {length:g} um"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python flow/route.py METRICS_JSON", file=sys.stderr)
        return 1
    try:
        print("\n".join(lines(argv[0])))
    except RouteError as error:
        print(f"route.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
