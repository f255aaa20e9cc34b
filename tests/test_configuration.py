import tomllib

import pytest

from conftest import ROOT
from georelax.characterise import GMIN
from georelax.names import names

CONFIGURATIONS = {"a": ROOT / "signoff" / "georelax_a.toml", "b": ROOT / "signoff" / "georelax_b.toml"}


def configuration(template):
    return tomllib.loads(CONFIGURATIONS[template].read_text())


@pytest.mark.parametrize("template", ["a", "b"])
def test_signoff_simulates_at_the_characterisation_gmin(template):
    assert configuration(template)["spice"]["options"] == f"gmin={GMIN:g}"


@pytest.mark.parametrize("template", ["a", "b"])
def test_signoff_lists_exactly_the_template_cells(template):
    assert configuration(template)["library"]["cells"] == names(ROOT / "templates" / f"{template}.toml")
