"""The sign-off's benches, each run as python -m chirb.benches.NAME: bias_stress, bias_sweep and clock_branches."""

import os
import sys

from ..runs import BenchError, CharacteriseError


def environment(name):
    """A variable that the sign-off sets for the benches it starts; a bench run without it stops."""
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the sign-off starts this bench")
    return value


def bench_main(name, signoff_lines):
    """Every bench's main(): signoff_lines() reads the sign-off's environment, runs the bench and returns the
    lines to print. A bench that cannot form its figures prints why and returns 1."""
    try:
        lines = signoff_lines()
    except (CharacteriseError, OSError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines), flush=True)
    return 0
