import shutil
from pathlib import Path

import pytest

from georelax import template as template_module

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def template_a():
    return template_module.load(ROOT / "templates" / "a.toml", ROOT)


@pytest.fixture(scope="session")
def template_b():
    return template_module.load(ROOT / "templates" / "b.toml", ROOT)


def edited_tree(tmp_path, rules_edit=None, template_edit=None, name="a"):
    """A copy of rules/ and templates/ with one edit, so a test can change one row."""
    for folder in ("rules", "templates", "cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    template = tmp_path / "templates" / f"{name}.toml"
    if rules_edit:
        table = "sky130_min.toml" if name == "a" else "sky130_yield.toml"
        path = tmp_path / "rules" / table
        path.write_text(rules_edit(path.read_text()))
    if template_edit:
        template.write_text(template_edit(template.read_text()))
    return template_module.load(template, tmp_path)


def cycle_graph():
    """A graph whose li.3 edge and m1.5 edge back form a positive cycle: no layout exists."""
    from georelax import constraints
    graph = constraints.Graph()
    graph.add("L", "a", 100, "edge.li1")
    graph.add("a", "b", 170, "li.3")
    graph.add("b", "a", -120, "m1.5")
    graph.add("b", "R", 85, "edge.li1")
    return graph
