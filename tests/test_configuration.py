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


@pytest.mark.parametrize("name", ["georelax_b", "georelax_b_dense"])
def test_every_corner_of_template_b_names_its_liberty(name):
    limits = tomllib.loads((ROOT / "signoff" / "georelax_b.limits.toml").read_text())
    corners = {corner["name"]: corner["lib"] for corner in configuration(name)["corner"]}
    assert set(corners) == {corner["name"] for corner in limits["corner"]}
    assert corners == {"tt": ["lib/georelax_b__tt_025C_1v80.lib"], "ss": ["lib/georelax_b__ss_100C_1v60.lib"]}
    for libs in corners.values():
        assert all((ROOT / lib).is_file() for lib in libs)


@pytest.mark.parametrize("name", ["georelax_a", "georelax_b"])
def test_every_committed_view_of_a_template_is_rebuilt(name):
    rows = {row["committed"]: row["built"] for row in configuration(name)["rebuilt"]}
    committed = sorted((ROOT / "lib").glob(f"{name}__*")) + sorted((ROOT / "verilog").glob(f"{name}__*")) + \
        sorted((ROOT / "reports").glob(f"*{name}*"))
    assert committed
    for path in committed:
        relative = path.relative_to(ROOT)
        assert any(relative.match(pattern) for pattern in rows), relative
