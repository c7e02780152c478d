"""No module of egrv/sweep imports, directly or through a chain, a module that imports it."""

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


class ImportCheckError(RuntimeError):
    """The package cannot be read."""


def imported_modules(tree, name, package, known):
    """The modules of known that one module's imports load, the package's own __init__ included."""
    found = set()

    def add(target):
        parts = target.split(".")
        found.update(".".join(parts[:count]) for count in range(1, len(parts) + 1))

    # Imports inside functions count, because a deferred import still closes the circle.
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                add(alias.name)
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                anchor = package.split(".")[: len(package.split(".")) - node.level + 1]
                base = ".".join(anchor + ([node.module] if node.module else []))
            else:
                base = node.module
            add(base)
            for alias in node.names:
                if f"{base}.{alias.name}" in known:
                    add(f"{base}.{alias.name}")
    return (found & known) - {name}


def import_cycles(folder, package):
    """The modules of the package in folder that reach themselves through their imports, sorted."""
    files = sorted(Path(folder).glob("*.py"))
    if not files:
        raise ImportCheckError(f"no modules in {folder}")
    names = {path: package if path.stem == "__init__" else f"{package}.{path.stem}" for path in files}
    known = set(names.values())

    imports = {}
    for path, name in names.items():
        try:
            tree = ast.parse(path.read_text(), filename=str(path))
        except (OSError, SyntaxError, ValueError) as error:
            raise ImportCheckError(f"cannot parse {path}: {error}") from error
        imports[name] = imported_modules(tree, name, package, known)

    cyclic = []
    for start in sorted(known):
        seen, pending = set(), list(imports[start])
        while pending:
            module = pending.pop()
            if module not in seen:
                seen.add(module)
                pending.extend(imports[module])
        if start in seen:
            cyclic.append(start)
    return cyclic


def test_sweep_has_no_import_cycle():
    assert import_cycles(ROOT / "egrv" / "sweep", "egrv.sweep") == []


# The check on made-up packages

def package(tmp_path, modules):
    folder = tmp_path / "pkg"
    folder.mkdir()
    (folder / "__init__.py").write_text("")
    for name, text in modules.items():
        (folder / f"{name}.py").write_text(text)
    return folder


def test_two_module_cycle_is_reported(tmp_path):
    folder = package(tmp_path, {
        "first": "from pkg.second import VALUE\n",
        "second": "import pkg.first\nVALUE = 1\n",
    })
    assert import_cycles(folder, "pkg") == ["pkg.first", "pkg.second"]


def test_three_module_cycle_is_reported(tmp_path):
    folder = package(tmp_path, {
        "first": "from pkg import second\n",
        "second": "from .third import run\n",
        "third": "def run():\n    from pkg.first import thing\n    return thing\n",
        "outside": "from pkg import first\n",
    })
    assert import_cycles(folder, "pkg") == ["pkg.first", "pkg.second", "pkg.third"]


def test_chain_without_the_closing_import_passes(tmp_path):
    folder = package(tmp_path, {
        "first": "import math\nfrom pkg import second\n",
        "second": "from .third import run\n",
        "third": "import json\n\ndef run():\n    return json.dumps(1)\n",
    })
    assert import_cycles(folder, "pkg") == []


def test_garbled_module_fails(tmp_path):
    folder = package(tmp_path, {"first": "from pkg import (second\n"})
    with pytest.raises(ImportCheckError, match="cannot parse"):
        import_cycles(folder, "pkg")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ImportCheckError, match="no modules"):
        import_cycles(tmp_path, "pkg")
