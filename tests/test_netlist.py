import pytest

from conftest import ROOT
from georelax import build, columns, lef, netlist


@pytest.mark.parametrize("row, width, expected", [
    ("n", 355, "sky130_fd_pr__special_nfet_01v8"), ("n", 360, "sky130_fd_pr__special_nfet_01v8"),
    ("n", 415, "sky130_fd_pr__special_nfet_01v8"), ("n", 420, "sky130_fd_pr__nfet_01v8"),
    ("p", 420, "sky130_fd_pr__pfet_01v8_hvt"),
])
def test_device_model_by_width(row, width, expected):
    assert netlist.model(row, width, 420) == expected


def test_ports_and_directions(template_a):
    cell = columns.load(ROOT / "cells" / "lpsr_nand2.cell", template_a)
    assert netlist.ports(cell) == ["A", "B", "SLP", "SLPB", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert lef.direction(cell, "Y") == "OUTPUT" and lef.direction(cell, "SLPB") == "INPUT"


def test_layout_size_is_whole_sites(template_a):
    cell, rects, width, minimum, _ = build.layout(ROOT / "cells" / "lpsr_nand2.cell", template_a)
    assert width % template_a.site_width == 0 and minimum <= width < minimum + template_a.site_width


def test_build_command_fails_on_a_bad_source(tmp_path, capsys):
    template = str(ROOT / "templates" / "a.toml")
    assert build.main(["--template", template, "--out", str(tmp_path), str(ROOT / "tests/cases/garbled.cell")]) == 1
    assert "cannot read row token" in capsys.readouterr().err
    assert build.main(["--template", template, "--out", str(tmp_path), str(tmp_path / "absent.cell")]) == 1
