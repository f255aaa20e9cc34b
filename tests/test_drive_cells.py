import tomllib

import pytest

from conftest import ROOT
from georelax import build, netlist, symbolic

CELLS = ROOT / "cells"


def template_cells(name):
    return tomllib.loads((ROOT / "templates" / f"{name}.toml").read_text())["cells"]


def devices(name, template):
    cell = symbolic.parse(CELLS / f"{name}.cell")
    return cell, netlist.devices(cell, template)


@pytest.mark.parametrize("name, fingers, output, gate", [
    ("inv_1", 1, "Y", "A"), ("inv_2", 2, "Y", "A"), ("inv_4", 4, "Y", "A"), ("buf_4", 4, "X", "n1"),
])
def test_fingers_share_one_diffusion_in_each_row(template_b, name, fingers, output, gate):
    cell, found = devices(name, template_b)
    assert [segment.row for segment in cell.segments] == ["p", "n"]
    for row, rail, width in (("p", "VPWR", 1000), ("n", "VGND", 650)):
        stage = [d for d in found if d[0].startswith(f"M{row}") and d[2] == gate]
        assert len(stage) == fingers
        assert all({d[1], d[3]} == {output, rail} and d[6] == width for d in stage)


def test_buffer_takes_the_kit_buf_1_widths(template_b):
    _, found = devices("buf_1", template_b)
    assert sorted((d[5], d[6]) for d in found) == [
        ("sky130_fd_pr__nfet_01v8", 520), ("sky130_fd_pr__nfet_01v8", 520),
        ("sky130_fd_pr__pfet_01v8_hvt", 790), ("sky130_fd_pr__pfet_01v8_hvt", 790)]


def test_tie_outputs_each_have_a_device_and_no_gate_on_a_rail(template_b):
    _, found = devices("tie", template_b)
    pull_up = [d for d in found if "pfet" in d[5]]
    pull_down = [d for d in found if "nfet" in d[5]]
    assert len(pull_up) == len(pull_down) == 1
    assert {pull_up[0][1], pull_up[0][3]} == {"VPWR", "HI"} and pull_up[0][2] == "LO"
    assert {pull_down[0][1], pull_down[0][3]} == {"VGND", "LO"} and pull_down[0][2] == "HI"


@pytest.mark.parametrize("template, edit, reason", [
    ("a", ("A/1.00", "A/1.20"), "pfet width 1.200 um does not fit the 1.000 um row of template a"),
    ("b", ("0.65", "1.30"), "nfet width 1.300 um does not fit the 1.000 um row of template b"),
])
def test_source_that_does_not_fit_fails_naming_the_reason(tmp_path, capsys, template, edit, reason):
    source = tmp_path / "wide.cell"
    name = "inv_1" if template == "a" else "inv_2"
    source.write_text((CELLS / f"{name}.cell").read_text().replace(*edit))
    for suffix in (".spice", ".v"):
        (tmp_path / f"wide{suffix}").write_text((CELLS / f"{name}{suffix}").read_text())
    out = tmp_path / "out"
    assert build.main(["--template", str(ROOT / "templates" / f"{template}.toml"), "--out", str(out),
                       str(source)]) == 1
    error = capsys.readouterr().err
    assert f"template {template}, {source}" in error and reason in error
    assert not (out / "gds").exists()


def test_wider_pfet_that_fails_a_builds_in_b(tmp_path, template_b):
    source = tmp_path / "wide.cell"
    source.write_text((CELLS / "inv_1.cell").read_text().replace("A/1.00", "A/1.20"))
    cell, rects, width, *_ = build.layout(source, template_b)
    assert width % template_b.site_width == 0


def test_every_template_b_cell_with_a_pin_has_a_function():
    table = tomllib.loads((CELLS / "functions.toml").read_text())
    for stem in template_cells("b"):
        cell = symbolic.parse(CELLS / f"{stem}.cell")
        if cell.pins:
            assert cell.name in table, cell.name


def test_inverters_buffers_and_tie_stay_out_of_template_a():
    assert not {"inv_1", "inv_2", "inv_4", "buf_1", "buf_4", "tie"} & set(template_cells("a"))
