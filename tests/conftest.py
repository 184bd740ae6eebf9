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
