"""Searches for the edge between failing and passing values of a constraint or pulse width."""

import dataclasses
import math

from .runs import CharacteriseError


class SearchError(CharacteriseError):
    """A search bracket did not hold the edge, or the edge was not found within the step count."""


# bisection on a pass or fail judgement

def bisect(passes, low, high, resolution, count):
    """(failing end, passing end) of a bracket narrowed to within resolution around the edge of passes().

    Either end may be the passing one. A bracket whose ends both pass or both fail, and a bracket
    still wider than resolution after count halvings, stop the search.
    """
    low_passes, high_passes = passes(low), passes(high)
    if low_passes == high_passes:
        raise SearchError(f"the bracket {low:.4g} to {high:.4g} ns does not hold the edge: "
                          f"both ends {'pass' if low_passes else 'fail'}")
    bad, good = (low, high) if high_passes else (high, low)
    for _ in range(count):
        if abs(good - bad) <= resolution:
            break
        middle = (bad + good) / 2
        if passes(middle):
            good = middle
        else:
            bad = middle
    if abs(good - bad) > resolution:
        raise SearchError(f"the edge lies between {bad:.4g} and {good:.4g} ns after {count} halvings, "
                          f"wider than {resolution:g} ns")
    return bad, good


def find_edge(passes, centre, width, search, pass_above=True):
    """The passing end of the edge nearest centre: bracketed within width of centre, and moved outwards at
    twice the width, at most widen_count times, while both ends give the same answer."""
    known = {}

    def cached(value):
        key = round(value, 9)
        if key not in known:
            known[key] = bool(passes(value))
        return known[key]

    low, high = centre - width, centre + width
    for _ in range(search["widen_count"]):
        low_passes = cached(low)
        if low_passes != cached(high):
            break
        width *= 2
        if low_passes == pass_above:
            low, high = low - width, low
        else:
            low, high = high, high + width
    return bisect(cached, low, high, search["resolution_ns"], search["bisection_count"])[1]


# steps on a measured margin

@dataclasses.dataclass(frozen=True)
class Edge:
    value: float       # the passing end of the last bracket, ns
    slope: float       # the level's change per ns near the edge, or None where it was not measured
    runs: int


def passing(margin):
    return margin is not None and margin <= 0


def check_order(trials, tolerance):
    """Every failing value must lie below every passing value, and the margin must not rise with the value
    among failing runs by more than tolerance; either would leave a second edge for a step to land on. A
    margin that rises among passing runs is allowed, because it stays below the limit: the clock to output
    delay dips a little below its value far from the clock where the data edge comes just before it."""
    ordered = sorted(trials.items())
    fails = [value for value, margin in ordered if not passing(margin)]
    passes = [value for value, margin in ordered if passing(margin)]
    if fails and passes and max(fails) > min(passes):
        raise SearchError(f"{min(passes):.5g} ns passes but {max(fails):.5g} ns above it fails: "
                          "the margin is not monotonic in the value")
    measured = [(value, margin) for value, margin in ordered if margin is not None and margin > 0]
    for (value, margin), (later, after) in zip(measured, measured[1:]):
        if after > margin + tolerance:
            raise SearchError(f"the margin rises from {margin:.5g} at {value:.5g} ns to {after:.5g} at {later:.5g} ns "
                              "among failing runs: it is not monotonic in the value")


def level(margin, floor):
    """The logarithm of a run's measurement over its limit (1 + margin), on which the search steps, or None
    where nothing was measured or the measurement lies below floor of the limit and says nothing of its
    distance from the edge. The push-out decays about exponentially away from the edge, so the logarithm
    lies close to a straight line."""
    if margin is None or 1 + margin < floor:
        return None
    return math.log(1 + margin)


def secant_slope(levels, values):
    """The level's change per ns between the first two values with a level, or None."""
    measured = [value for value in values if levels[value] is not None]
    if len(measured) < 2:
        return None
    first, second = measured[:2]
    slope = (levels[first] - levels[second]) / (first - second)
    return slope if slope < 0 else None


def step_edge(margin, start, search, slope=None):
    """The edge of margin(value), which falls as the value rises: a run passes where its margin is 0 or less,
    and fails where it is above 0 or None (nothing measured).

    The search steps on the level of each run (level()) and starts at start. Outside a bracket it steps to the
    zero of the secant through the last two runs with a level, or of the neighbour's slope through the last
    one, and half the resolution past it, so that the next run tends to close a bracket; from a run with no
    level it steps bracket_ns, doubling each time. Inside a bracket it
    takes regula falsi with the Illinois weights. A failing end with no level is bisected, and so is a bracket
    that has not halved over two steps. No run is placed within the resolution of a bracket's end, so a
    bracket no wider than twice the resolution closes in one run. At most widen_count steps are taken outside
    a bracket and step_count runs in all. Returns the passing end of a bracket no wider than resolution_ns,
    with the level's slope there.
    """
    resolution, floor = search["resolution_ns"], search["floor_share"]
    trials, levels, widths, weights = {}, {}, [], {"low": 1.0, "high": 1.0}
    last_side, moves, step = None, 0, 0.0

    def run(value):
        key = round(value, 9)
        if key in trials:
            return key
        if len(trials) >= search["step_count"]:
            raise SearchError(f"no bracket within {resolution:g} ns after {len(trials)} runs: {format_trials(trials)}")
        trials[key] = margin(key)
        levels[key] = level(trials[key], floor)
        check_order(trials, search["monotonic_share"])
        return key

    run(start)
    while True:
        fails = sorted((value for value in trials if not passing(trials[value])), reverse=True)
        passes = sorted(value for value in trials if passing(trials[value]))
        if fails and passes:
            low, high = fails[0], passes[0]
            if high - low <= resolution:
                nearest = sorted(trials, key=lambda value: abs(value - high))
                return Edge(high, secant_slope(levels, nearest), len(trials))
            widths.append(high - low)
            side = "high" if passing(trials[run(inside(levels, low, high, weights, widths, resolution))]) else "low"
            other = "low" if side == "high" else "high"
            if side == last_side:
                weights[other] /= 2
            weights[side], last_side = 1.0, side
            continue
        moves += 1
        if moves > search["widen_count"]:
            ends = passes or fails
            raise SearchError(f"every run {'passes' if passes else 'fails'} from {min(ends):.5g} to {max(ends):.5g} ns "
                              f"after {search['widen_count']} steps outwards, so the edge lies outside: "
                              f"{format_trials(trials)}")
        # a step from a run with a level is at least twice the last such step, since a secant from one side of
        # a curved level can fall short every time
        ends = passes or fails
        reach = search["bracket_ns"] * 2 ** (moves - 1)
        if levels[ends[0]] is None:
            taken, step = reach, 0.0
        else:
            taken = step = max(outside(levels, ends, slope, resolution, reach), 2 * step)
        run(ends[0] - taken if passes else ends[0] + taken)


def inside(levels, low, high, weights, widths, resolution):
    """The next run inside the bracket (low, high)."""
    if high - low <= 2 * resolution:
        return (low + high) / 2
    low_level, high_level = levels[low], levels[high]
    if low_level is None or (len(widths) > 2 and widths[-1] > widths[-3] / 2):
        return (low + high) / 2
    if high_level is None:
        # a passing end with no level stands for a level well below the edge's
        high_level = min(level for level in levels.values() if level is not None) - 1
    low_level, high_level = low_level * weights["low"], high_level * weights["high"]
    estimate = low + (high - low) * low_level / (low_level - high_level)
    # a hair inside the resolution, so that a run there closes the bracket despite rounding
    return min(max(estimate, low + 0.99 * resolution), high - 0.99 * resolution)


def outside(levels, ends, slope, resolution, reach):
    """How far beyond the nearest of ends, all passing or all failing, the next run goes: to the zero of the
    secant and half the resolution past it, within the resolution and twice reach, or reach without a slope."""
    local = secant_slope(levels, ends)
    chosen = local if local is not None else slope
    if chosen is None:
        return reach
    step = abs(levels[ends[0]] / chosen) + resolution / 2
    return min(max(step, resolution), 2 * reach)


def format_trials(trials):
    return ", ".join(f"{value:.5g} ns: {'none' if margin is None else f'{margin:+.4g}'}"
                     for value, margin in sorted(trials.items()))
