import ast
import shutil

import pytest

from conftest import ROOT
from georelax import build

TEMPLATE_A = str(ROOT / "templates" / "a.toml")


def copied(tmp_path, suffixes):
    for suffix in suffixes:
        shutil.copy(ROOT / "cells" / f"lpsr_nand2{suffix}", tmp_path / f"lpsr_nand2{suffix}")
    return tmp_path / "lpsr_nand2.cell"


@pytest.mark.parametrize("present, missing", [
    ((".cell", ".v"), "has no schematic"),
    ((".cell", ".spice"), "has no Verilog model"),
])
def test_missing_companion_fails_and_writes_nothing(tmp_path, capsys, present, missing):
    source = copied(tmp_path, present)
    out = tmp_path / "out"
    assert build.main(["--template", TEMPLATE_A, "--out", str(out), str(source)]) == 1
    assert f"cell lpsr_nand2_1 {missing}" in capsys.readouterr().err
    assert not out.exists() or not any(p.is_file() for p in out.rglob("*"))


def test_complete_source_builds_every_view(tmp_path):
    source = copied(tmp_path, (".cell", ".spice", ".v"))
    out = tmp_path / "out"
    assert build.main(["--template", TEMPLATE_A, "--out", str(out), str(source)]) == 0
    for folder, suffix in (("gds", "gds"), ("lef", "lef"), ("netlist", "spice"),
                           ("schematic", "spice"), ("verilog", "v")):
        assert (out / folder / f"georelax_a__lpsr_nand2_1.{suffix}").is_file()


def imports(module):
    tree = ast.parse((ROOT / "georelax" / f"{module}.py").read_text())
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.module == "georelax":
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("georelax."):
            found.add(node.module.split(".")[1])
    return found


def test_package_modules_import_without_a_circle():
    modules = sorted(p.stem for p in (ROOT / "georelax").glob("*.py") if p.stem != "__init__")
    graph = {m: imports(m) & set(modules) for m in modules}
    done, active = set(), []

    def visit(module):
        assert module not in active, "import circle: " + " -> ".join(active + [module])
        if module in done:
            return
        active.append(module)
        for other in sorted(graph[module]):
            visit(other)
        active.pop()
        done.add(module)

    for module in modules:
        visit(module)
