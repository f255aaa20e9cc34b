import re
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT
from georelax import build, columns, names

GENERATE = ROOT / "blocks" / "flow" / "generate.py"
TAPKAPWR = ROOT / "cells" / "tapkapwr.cell"


def band(template, layer):
    return next(b for b in template.bands if b.layer == layer)


def drawn(rects, layer):
    return [r for r in rects if r.layer == layer]


# tap drawing
def test_template_a_taps_keep_the_implant_spacing_from_a_neighbour(template_a):
    _, rects, *_ = build.layout(TAPKAPWR, template_a)
    nsdm, psdm = band(template_a, "nsdm"), band(template_a, "psdm")
    spacing = template_a.rules.nm("nsd.2")
    assert spacing == template_a.rules.nm("psd.2")

    # the p row's tap takes nsdm, the n row's tap psdm, each 0.38 um from the neighbour's own
    swapped_n = min(r.y0 for r in drawn(rects, "nsdm") if r.y0 > 0)
    swapped_p = max(r.y1 for r in drawn(rects, "psdm") if r.y1 < template_a.row_height)
    assert swapped_n == nsdm.top + spacing
    assert swapped_p == psdm.bottom - spacing

    # and each tap keeps the enclosure that the band gives the diffusion window
    [top, bottom] = sorted(drawn(rects, "tap"), key=lambda r: -r.y0)
    assert top.y0 - swapped_n == template_a.p_bottom - psdm.bottom
    assert swapped_p - bottom.y1 == nsdm.top - template_a.n_top


@pytest.mark.parametrize("name", ["a", "b"])
def test_taps_keep_the_implant_rows_at_the_row_edge(name, template_a, template_b):
    # the swapped implant ends at the row edge where the flipped neighbour's band, the opposite
    # implant, begins; each tap stays nsd.5a or psd.5a (0.125 um) inside the one and nsd.7 or
    # psd.7 (0.13 um) from the other
    template = template_a if name == "a" else template_b
    rules = template.rules
    _, rects, *_ = build.layout(TAPKAPWR, template)
    [top, bottom] = sorted(drawn(rects, "tap"), key=lambda r: -r.y0)
    nsdm_top = max(r.y1 for r in drawn(rects, "nsdm"))
    psdm_bottom = min(r.y0 for r in drawn(rects, "psdm"))
    assert nsdm_top == 2 * template.row_height - band(template, "psdm").top
    assert psdm_bottom == -band(template, "nsdm").bottom
    assert rules.nm("nsd.5a") == rules.nm("psd.5a") == 125
    assert rules.nm("nsd.7") == rules.nm("psd.7") == 130
    assert (nsdm_top - top.y1, bottom.y0 - psdm_bottom) == ((130, 130) if name == "a" else (140, 140))


def test_template_b_taps_need_no_setback(template_b):
    assert columns.tap_setback(template_b) == 0
    _, rects, *_ = build.layout(TAPKAPWR, template_b)
    [top, bottom] = sorted(drawn(rects, "tap"), key=lambda r: -r.y0)
    assert (top.y0, top.y1) == (template_b.p_bottom, template_b.p_top)
    assert (bottom.y0, bottom.y1) == (template_b.n_bottom, template_b.n_top)


@pytest.mark.parametrize("name", ["a", "b"])
def test_kapwr_tap_strap_stands_1_15_um_in(name, template_a, template_b):
    template = template_a if name == "a" else template_b
    cell, rects, width, *_ = build.layout(TAPKAPWR, template)
    [strap] = [r for r in rects if r.layer == "met2" and r.net == "KAPWR"]
    assert width == 5 * template.site_width
    assert strap.x0 + strap.x1 == width == 2300
    assert (strap.y0, strap.y1) == (0, template.row_height)


# characterised cells
def test_taps_are_left_out_of_the_characterised_cells():
    every = names.names(ROOT / "templates" / "a.toml")
    characterised = names.names(ROOT / "templates" / "a.toml", characterised=True)
    described = tomllib.loads((ROOT / "cells" / "functions.toml").read_text())
    assert "georelax_a__tapkapwr_1" in every and "georelax_a__tapkapwr_1" not in characterised
    assert "georelax_a__lpsr_inv_1" in characterised
    assert all(name.split("__")[1] in described for name in characterised)


# block generator
def placement(tmp_path, cells):
    template = tomllib.loads((ROOT / "templates" / "b.toml").read_text())
    library = template["library"]
    fill = template["fills"][-1]
    lefs = [ROOT / "build" / "lef" / f"{name}.lef"
            for name in [f"{template['site']}_site", template["tap"], fill] + cells]
    for lef in lefs:
        assert lef.is_file(), f"{lef} is missing; make library builds it"
    run = subprocess.run([sys.executable, str(GENERATE), "--template", str(ROOT / "templates" / "b.toml"),
                          "--lef", *map(str, lefs), "--left", fill, "--right", fill,
                          "--module", "block", "--out", str(tmp_path), *cells],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return (tmp_path / "placement.txt").read_text(), library


def rows_of(line):
    return {int(member.split(":")[0]) for member in line.split()[1:]}


def test_switched_region_holds_the_kapwr_columns_alone(tmp_path):
    text, library = placement(tmp_path, ["georelax_b__lpsr_nand2_1", "georelax_b__aobuf_1",
                                         "georelax_b__header_1", "georelax_b__tapkapwr_1"])
    lines = text.splitlines()
    assert f"switched {library}__tapkapwr_1 0 1" in lines
    region = {0, 1}
    for line in lines:
        if line.startswith("column") and "aobuf" in line:
            assert rows_of(line) == region
        elif line.startswith("column"):
            assert not rows_of(line) & region
        elif line.startswith("group"):
            assert int(line.split()[1]) not in region


def test_block_without_a_kapwr_tap_has_no_switched_region(tmp_path):
    cells = ["georelax_b__lpsr_nand2_1", "georelax_b__aobuf_1"]
    plain, _ = placement(tmp_path / "plain", cells)
    switched, _ = placement(tmp_path / "switched", cells + ["georelax_b__tapkapwr_1"])
    assert not [line for line in plain.splitlines() if line.startswith("switched")]
    rows = [int(re.match(r"core \d+ (\d+)", text)[1]) for text in (plain, switched)]
    assert rows[1] == rows[0] + 2
