import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "kaygap"
TABLE_MODULES = ("kit", "runner", "raw", "store", "lookup", "tables", "mos", "pnp", "resistor", "mismatch")
ABOVE = ("size", "predict", "core", "smallsignal")


def imports(module):
    """The kaygap modules that one module imports, at its top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse((PACKAGE / f"{module}.py").read_text())):
        if isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("kaygap"):
            parts = node.module.split(".")
            found.update([parts[1]] if len(parts) > 1 else [alias.name for alias in node.names])
        elif isinstance(node, ast.Import):
            found.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith("kaygap."))
    return found


def reached(module):
    seen, waiting = set(), [module]
    while waiting:
        for name in imports(waiting.pop()) - seen:
            seen.add(name)
            waiting.append(name)
    return seen


@pytest.mark.parametrize("module", TABLE_MODULES)
def test_table_modules_stand_below_the_sizer(module):
    assert not reached(module) & set(ABOVE)


def test_design_reader_stands_below_the_tables():
    assert reached("design") <= {"netlist"}
    assert "design" in imports("mos") and "design" in imports("size")


def test_a_lazy_import_is_seen(tmp_path, monkeypatch):
    (tmp_path / "lazy.py").write_text("def read():\n    from kaygap.size import Design\n")
    monkeypatch.setattr(__import__(__name__), "PACKAGE", tmp_path)
    assert imports("lazy") == {"size"}
