import pytest

from conftest import CASES, ROOT
from georelax import build, columns, compact, symbolic
from georelax.symbolic import CellError


def written(tmp_path, text):
    path = tmp_path / "edited.cell"
    path.write_text(text)
    return path


def test_wire_over_the_only_pad_fails_naming_the_pin(template_a):
    with pytest.raises(CellError, match=r"access_covered.cell:\d+: in column 3 the met1 of net Y "
                                        r".* runs into the access pad of pin B"):
        columns.load(CASES / "access_covered.cell", template_a)


def test_pad_without_an_exit_fails(template_a):
    with pytest.raises(CellError, match=r"access_no_exit.cell:10: .* runs into the access exit of pin B"):
        columns.load(CASES / "access_no_exit.cell", template_a)


def test_same_pad_with_an_exit_along_the_track_builds(tmp_path, template_a):
    text = (CASES / "access_no_exit.cell").read_text().replace("access B middle v", "access B middle <")
    columns.load(written(tmp_path, text), template_a)


def test_pads_of_two_pins_collide(template_a):
    with pytest.raises(CellError, match=r"access_pads_collide.cell:\d+: in column 2 the met1 of the "
                                        r"access pad of pin Y .* runs into the access pad of pin Z"):
        columns.load(CASES / "access_pads_collide.cell", template_a)


def test_pad_moves_a_neighbouring_pad_by_the_met1_spacing(template_a):
    # A's pad (0.29 um, centred 60 nm left of the stripe) and VG's pad on the same track
    cell, rects, width, minimum, graph = build.layout(ROOT / "cells" / "lpsr_nand2.cell", template_a)
    x, _, _ = compact.solve(graph, template_a.site_width)
    assert x["access.pad.A.l"] - x["m1pad.VG.4.r"] >= 140
    assert x["access.pad.A.l"] == x["c5"] - 60 - 145


def test_pads_are_reserved_and_not_drawn(template_a):
    cell, rects, *_ = build.layout(ROOT / "cells" / "lpsr_nand2.cell", template_a)
    assert not [r for r in rects if r.role == "access"]
    pin_li1 = [r for r in rects if r.layer == "li1" and r.net == "A"]
    assert any(r.y0 <= 1105 and r.y1 >= 1275 for r in pin_li1), "A's li1 must cover its mcon"


@pytest.mark.parametrize("line, message", [
    ("access A middle x", "access needs a pin, a track and an optional exit"),
    ("access Q middle", "access for Q, which is not a pin"),
    ("access Y middle", "pin Y is reached on its met1 wire and takes no access line"),
])
def test_bad_access_lines_fail(tmp_path, line, message):
    text = (CASES / "access_covered.cell").read_text() + line + "\n"
    with pytest.raises(CellError, match=message):
        symbolic.parse(written(tmp_path, text))


def test_access_off_the_router_tracks_fails(tmp_path):
    from conftest import edited_tree
    shifted = edited_tree(tmp_path, template_edit=lambda text: text.replace(
        'bottom = 0.51', 'bottom = 0.515'))
    with pytest.raises(CellError, match="access track bottom of pin Y is not a met1 track of the router"):
        columns.load(CASES / "inverter.cell", shifted)
