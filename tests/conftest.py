import shutil
from pathlib import Path

import pytest

from georelax import template as template_module

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def template_a():
    return template_module.load(ROOT / "templates" / "a.toml", ROOT)


def edited_tree(tmp_path, rules_edit=None, template_edit=None):
    """A copy of rules/ and templates/ with one edit, so a test can change one row."""
    for folder in ("rules", "templates"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    if rules_edit:
        path = tmp_path / "rules" / "sky130_min.toml"
        path.write_text(rules_edit(path.read_text()))
    if template_edit:
        path = tmp_path / "templates" / "a.toml"
        path.write_text(template_edit(path.read_text()))
    return template_module.load(tmp_path / "templates" / "a.toml", tmp_path)
