import ast

import pytest

from conftest import ROOT


def module_name(path, root):
    parts = list(path.relative_to(root).with_suffix("").parts)
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imported(node, name, is_package, modules):
    """The modules of the package that one import statement names, as dotted names."""
    if isinstance(node, ast.Import):
        return [alias.name for alias in node.names if alias.name in modules]
    if node.level:
        base = name.split(".")
        base = base[:len(base) - node.level + (1 if is_package else 0)]
        prefix = ".".join(base + ([node.module] if node.module else []))
    else:
        prefix = node.module or ""
    found = [f"{prefix}.{alias.name}" for alias in node.names if f"{prefix}.{alias.name}" in modules]
    if prefix in modules and len(found) < len(node.names):
        found.append(prefix)
    return found


def import_graph(root, package):
    """{module: set of modules of the package it imports anywhere in its text}; a file that does not parse
    stops the test."""
    files = sorted((root / package).rglob("*.py"))
    modules = {module_name(path, root): path for path in files}
    graph = {}
    for name, path in modules.items():
        tree = ast.parse(path.read_text(), filename=str(path))
        is_package = path.name == "__init__.py"
        graph[name] = {target for node in ast.walk(tree) if isinstance(node, (ast.Import, ast.ImportFrom))
                       for target in imported(node, name, is_package, modules)}
    return graph


def cycles(graph):
    """Every module from which a chain of imports leads back to it, with one such chain."""
    found = {}
    for start in sorted(graph):
        stack, seen = [(start, [start])], set()
        while stack:
            module, chain = stack.pop()
            for target in sorted(graph.get(module, ())):
                if target == start:
                    found.setdefault(start, chain + [start])
                elif target not in seen:
                    seen.add(target)
                    stack.append((target, chain + [target]))
    return found


def test_no_module_of_chirb_imports_a_module_that_imports_it():
    graph = import_graph(ROOT, "chirb")
    assert {"chirb.runs", "chirb.logic", "chirb.sequential", "chirb.characterise", "chirb.benches.bias_stress"} <= set(graph)
    assert "chirb.runs" in graph["chirb.logic"] and "chirb.runs" in graph["chirb.sequential"]
    assert cycles(graph) == {}


def write_package(root, files):
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


@pytest.mark.parametrize("files, chain", [
    ({"fake/__init__.py": "", "fake/a.py": "from . import b\n", "fake/b.py": "from .a import run\n"},
     ["fake.a", "fake.b", "fake.a"]),
    # an import inside a function and an absolute one close the same loop
    ({"fake/__init__.py": "", "fake/a.py": "def f():\n    import fake.b\n", "fake/b.py": "from fake import a\n"},
     ["fake.a", "fake.b", "fake.a"]),
    # a loop through a subpackage and its parent's module
    ({"fake/__init__.py": "", "fake/runs.py": "from .sub import bench\n", "fake/sub/__init__.py": "",
      "fake/sub/bench.py": "from ..runs import simulate\n"}, ["fake.runs", "fake.sub.bench", "fake.runs"]),
])
def test_planted_import_cycle_is_found(tmp_path, files, chain):
    write_package(tmp_path, files)
    found = cycles(import_graph(tmp_path, "fake"))
    assert found[chain[0]] == chain


def test_package_without_a_cycle_passes(tmp_path):
    write_package(tmp_path, {"fake/__init__.py": "", "fake/runs.py": "import os\n", "fake/a.py": "from . import runs\n",
                             "fake/b.py": "from .runs import simulate\nfrom . import a\n"})
    assert cycles(import_graph(tmp_path, "fake")) == {}


def test_module_that_does_not_parse_fails(tmp_path):
    write_package(tmp_path, {"fake/__init__.py": "", "fake/a.py": "from . import (\n"})
    with pytest.raises(SyntaxError):
        import_graph(tmp_path, "fake")


# the Makefile draws a cell again when one of LAYOUT_SOURCES changes, so the list must hold every module
# that drawing a cell imports

def layout_sources(makefile):
    """The chirb modules of the Makefile's LAYOUT_SOURCES, as dotted names; a Makefile without it fails."""
    text = makefile.read_text().replace("\\\n", " ")
    line = next((line for line in text.splitlines() if line.startswith("LAYOUT_SOURCES :=")), None)
    if line is None:
        raise ValueError(f"{makefile} has no LAYOUT_SOURCES")
    listed = line.split("addprefix chirb/,", 1)[1].split(")", 1)[0].split()
    return {"chirb" if name == "__init__.py" else "chirb." + name.removesuffix(".py") for name in listed}


def drawing_modules(root, graph):
    """chirb.build and every chirb module that it or a cell's layout.py imports, followed through the graph."""
    names = set(graph)
    wanted = ["chirb", "chirb.build"]
    for path in sorted((root / "cells").glob("*/layout.py")):
        tree = ast.parse(path.read_text(), filename=str(path))
        wanted += [target for node in ast.walk(tree) if isinstance(node, (ast.Import, ast.ImportFrom))
                   for target in imported(node, "layout", False, names)]
    found = set()
    while wanted:
        module = wanted.pop()
        if module not in found:
            found.add(module)
            wanted += sorted(graph.get(module, ()))
    return found


def test_the_makefile_draws_again_on_every_module_that_drawing_imports():
    found = drawing_modules(ROOT, import_graph(ROOT, "chirb"))
    assert {"chirb.build", "chirb.families", "chirb.finish", "chirb.kit"} <= found
    assert found <= layout_sources(ROOT / "Makefile")


def test_a_drawing_module_left_out_of_the_makefile_is_found(tmp_path):
    makefile = tmp_path / "Makefile"
    makefile.write_text((ROOT / "Makefile").read_text().replace(" families.py", ""))
    missing = drawing_modules(ROOT, import_graph(ROOT, "chirb")) - layout_sources(makefile)
    assert missing == {"chirb.families"}
    makefile.write_text("all:\n")
    with pytest.raises(ValueError, match="has no LAYOUT_SOURCES"):
        layout_sources(makefile)
