import dataclasses

import pytest

from conftest import CASES, ROOT
from georelax import build, lef

SOURCE = ROOT / "cells" / "lpsr_nand2.cell"


def lef_areas(path):
    """ANTENNAGATEAREA and ANTENNADIFFAREA of each pin of a written LEF, in um2."""
    found, pin = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            pin = words[1]
        elif words[:1] and words[0].startswith("ANTENNA"):
            found[pin] = (words[0], float(words[1]))
    return found


@pytest.mark.parametrize("name", ["a", "b"])
def test_gate_area_of_a_equals_w_times_l_from_the_source(tmp_path, name):
    # lpsr_nand2: A drives a 1.00 um pfet and a 0.65 um nfet, L 0.15 um
    template = ROOT / "templates" / f"{name}.toml"
    assert build.main(["--template", str(template), "--out", str(tmp_path), str(SOURCE)]) == 0
    areas = lef_areas(tmp_path / "lef" / f"georelax_{name}__lpsr_nand2_1.lef")
    assert areas["A"] == ("ANTENNAGATEAREA", pytest.approx((1.00 + 0.65) * 0.15, abs=1e-6))
    assert areas["SLPB"] == ("ANTENNAGATEAREA", pytest.approx((0.65 + 0.36) * 0.15, abs=1e-6))
    assert areas["Y"][0] == "ANTENNADIFFAREA" and areas["Y"][1] > 0
    assert set(areas) == {"A", "B", "SLP", "SLPB", "Y"}


def test_contacted_end_region_equals_the_rule_sum(template_a):
    # inverter: VPWR's region runs from the strip end to the gate, so it is the enclosure of the
    # contact (licon.5a 0.04), the contact (licon.1 0.17) and its space to the gate (licon.11 0.055)
    cell, rects, *_ = build.layout(CASES / "inverter.cell", template_a)
    gates, diffusion = lef.antenna_areas(cell, rects)
    rules = template_a.rules
    region = rules.nm("licon.5a") + rules.nm("licon.1") + rules.nm("licon.11")
    assert region == 265
    assert diffusion["VPWR"] == region * 1000
    assert diffusion["VGND"] == region * 650
    assert gates == {"A": 150 * (1000 + 650)}


def test_a_strip_without_its_gate_fails(template_a):
    cell, rects, *_ = build.layout(CASES / "inverter.cell", template_a)
    stripe = next(r for r in rects if r.layer == "poly" and r.role == "gate")
    moved = [dataclasses.replace(r, y0=r.y0 + 400) if r is stripe else r for r in rects]
    with pytest.raises(ValueError, match="2 diffusion nets for 0 gates"):
        lef.antenna_areas(cell, moved)
