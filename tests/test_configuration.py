import tomllib

import pytest

from conftest import ROOT
from georelax.characterise import GMIN
from georelax.names import names

# configuration and the template whose cells it lists
CONFIGURATIONS = {
    "georelax_a": "a",
    "georelax_b": "b",
    "georelax_b_dense": "b",
}


def configuration(name):
    return tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())


@pytest.mark.parametrize("name", CONFIGURATIONS)
def test_signoff_simulates_at_the_characterisation_gmin(name):
    assert configuration(name)["spice"]["options"] == f"gmin={GMIN:g}"


@pytest.mark.parametrize("name", CONFIGURATIONS)
def test_signoff_lists_exactly_the_template_cells(name):
    listed = configuration(name)["library"]["cells"]
    assert listed == names(ROOT / "templates" / f"{CONFIGURATIONS[name]}.toml")
