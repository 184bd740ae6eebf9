import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chirb import build, template  # noqa: E402


@pytest.fixture(scope="session")
def tmpl():
    return template.load()


@pytest.fixture(scope="session")
def built_gds():
    """The GDS of every built cell, as make cells wrote it."""
    folder = ROOT / "build" / "gds"
    paths = {name: folder / f"{name}.gds" for name in build.CELLS}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        pytest.fail(f"run make cells first; missing {', '.join(missing)}")
    return paths


def listed_misses():
    """Cases listed in signoff/pending under keys miss:NODEID, with their reasons."""
    misses = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        key, _, reason = line.partition(" ")
        if key.startswith("miss:"):
            misses[key.removeprefix("miss:")] = reason.strip()
    return misses


def pytest_collection_modifyitems(config, items):
    """A listed miss is reported as such and does not fail the run; one that passes fails, so the list stays true."""
    misses = listed_misses()
    found = {item.nodeid for item in items}
    files = {nodeid.partition("::")[0] for nodeid in found}
    for nodeid in misses:
        if nodeid.partition("::")[0] in files and nodeid not in found:
            raise pytest.UsageError(f"signoff/pending lists miss:{nodeid}, which is no test")
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {misses[item.nodeid]}", strict=True))
