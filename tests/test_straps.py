import pytest

from conftest import ROOT
from georelax import build, columns, symbolic
from georelax.symbolic import CellError

HEADER = ROOT / "cells" / "header.cell"
AOBUF = ROOT / "cells" / "aobuf.cell"
TAPKAPWR = ROOT / "cells" / "tapkapwr.cell"


def written(tmp_path, text):
    path = tmp_path / "edited.cell"
    path.write_text(text)
    return path


@pytest.mark.parametrize("source, net", [(HEADER, "VIRTPWR"), (AOBUF, "KAPWR"), (TAPKAPWR, "KAPWR")])
def test_strap_stands_at_the_centre_of_an_odd_site_count(template_a, template_b, source, net):
    for template in (template_a, template_b):
        cell, rects, width, minimum, _ = build.layout(source, template)
        sites = width // template.site_width
        strap = [r for r in rects if r.layer == "met2" and r.net == net]
        assert sites % 2 == 1 and len(strap) == 1
        assert strap[0].x0 + strap[0].x1 == width
        assert (strap[0].y0, strap[0].y1) == (0, template.row_height)


@pytest.mark.parametrize("source, net", [(HEADER, "VIRTPWR"), (AOBUF, "KAPWR"), (TAPKAPWR, "KAPWR")])
def test_strap_via_gets_a_second_cut_inside_the_strap(template_a, template_b, source, net):
    _, rects, *_ = build.layout(source, template_b)
    vias = [r for r in rects if r.layer == "via"]
    [strap] = [r for r in rects if r.layer == "met2"]
    assert strap.net == net and strap.x1 - strap.x0 == template_b.strap_width
    enclosure = template_b.rules.nm("m2.4")
    assert len(vias) == 2
    assert all(strap.x0 + enclosure <= v.x0 and v.x1 <= strap.x1 - enclosure for v in vias)

    # template A keeps one via, as its table asks for one cut
    _, rects, *_ = build.layout(source, template_a)
    assert len([r for r in rects if r.layer == "via"]) == 1


def test_virtual_supply_never_touches_the_rails(template_a):
    cell, rects, width, *_ = build.layout(HEADER, template_a)
    half = template_a.rail_met1 // 2
    for rect in rects:
        if rect.net == "VIRTPWR" and rect.layer in ("li1", "met1"):
            assert rect.y0 >= half and rect.y1 <= template_a.row_height - half, rect


def test_strap_pin_is_met2_in_the_lef(template_a, tmp_path):
    assert build.main(["--template", str(ROOT / "templates" / "a.toml"), "--out", str(tmp_path),
                       str(HEADER)]) == 0
    text = (tmp_path / "lef" / "georelax_a__header_1.lef").read_text()
    block = text[text.index("PIN VIRTPWR"):text.index("END VIRTPWR")]
    assert "USE POWER" in block and "LAYER met2" in block and "LAYER met1" not in block


def test_strap_on_an_even_column_count_fails(tmp_path, template_a):
    text = HEADER.read_text().replace("SLEEP/1.00 VPWR\n", "SLEEP/1.00 VPWR . \n").replace(
        ".          .       .          .\n", ".          .       .          .  .\n")
    with pytest.raises(CellError, match="a cell with a strap needs an odd number of columns"):
        build.layout(written(tmp_path, text), template_a)


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("strap VIRTPWR", "strap VPWR"), "strap VPWR must be a supply of the cell other"),
    (lambda t: t.replace("wire VIRTPWR met1 5", "wire VIRTPWR li1 5"), "strap VIRTPWR needs a met1 wire"),
    (lambda t: t.replace("strap VIRTPWR", "strap"), "strap needs one net"),
])
def test_bad_strap_lines_fail(tmp_path, edit, message):
    with pytest.raises(CellError, match=message):
        symbolic.parse(written(tmp_path, edit(HEADER.read_text())))


def test_lone_met1_pad_takes_the_least_area(template_a):
    cell, rects, *_ = build.layout(ROOT / "cells" / "keeper_nand2.cell", template_a)
    pads = [r for r in rects if r.layer == "met1" and r.net == "SLPB"]
    area = sum(r.area for r in pads if r.role == "wire")
    assert area >= template_a.rules.rule("m1.6").value * 1e6
