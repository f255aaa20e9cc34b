import re

import gdstk
import pytest

from conftest import ROOT
from georelax import draw, names, yieldcheck
from georelax.yieldcheck import YieldCheckError

YIELD = ROOT / "rules" / "sky130_yield.toml"
KIT = ROOT / "rules" / "sky130_min.toml"
A_CELLS = names.names(ROOT / "templates" / "a.toml")
B_CELLS = names.names(ROOT / "templates" / "b.toml")


def add_boxes(cell, shapes):
    layers = draw.layer_map()
    for layer, x0, y0, x1, y1 in shapes:
        number, datatype = layers[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def gds(tmp_path, shapes, width=4.0, height=4.08, name="case", boundary=True):
    """A one-cell GDS of (layer, x0, y0, x1, y1) boxes in um inside a boundary."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    if boundary:
        shapes = list(shapes) + [("boundary", 0, 0, width, height)]
    add_boxes(cell, shapes)
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


def rules_found(tmp_path, shapes, table=YIELD, rows=None):
    """Rows reported for the shapes, or only those of rows where a case cannot avoid others."""
    found = sorted(v.rule for v in yieldcheck.check(table, gds(tmp_path, shapes)))
    return found if rows is None else [rule for rule in found if rule in rows]


def built(name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    assert path.exists(), "run make first"
    return path


def edited_built(tmp_path, name, add=(), remove=()):
    """A built cell with boxes added, and with the shapes whose (layer, x0, y0) remove names
    taken out."""
    layers = draw.layer_map()
    library = gdstk.read_gds(str(built(name)))
    cell = library.top_level()[0]
    for layer, x0, y0 in remove:
        hits = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layers[layer]
                and tuple(polygon.bounding_box()[0]) == pytest.approx((x0, y0))]
        assert len(hits) == 1, f"{name} has no single {layer} at ({x0}, {y0})"
        cell.remove(hits[0])
    add_boxes(cell, add)
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


@pytest.mark.parametrize("gap, found", [(0.2, []), (0.195, ["li.3"])])
def test_li1_space_just_past_the_limit(tmp_path, gap, found):
    assert rules_found(tmp_path, [("li1", 1.0, 1.0, 1.5, 2.0), ("li1", 1.5 + gap, 1.0, 2.0, 2.0)]) == found


@pytest.mark.parametrize("width, found", [(0.2, []), (0.195, ["li.1"])])
def test_li1_width_just_past_the_limit(tmp_path, width, found):
    assert rules_found(tmp_path, [("li1", 1.0, 1.0, 1.0 + width, 2.0)]) == found


@pytest.mark.parametrize("margin, found", [(0.04, []), (0.035, ["m1.4", "m1.4"])])
def test_met1_enclosure_of_mcon_all_round(tmp_path, margin, found):
    # met1 0.07 beyond the cut on the left and right, margin below and above, so a short margin
    # gives a line for each side; the lone cut also has room for a second one, so only the
    # enclosure rows are compared
    shapes = [("mcon", 1.0, 1.0, 1.17, 1.17), ("li1", 0.9, 0.9, 1.27, 1.27),
              ("met1", 0.93, 1.0 - margin, 1.24, 1.17 + margin)]
    assert rules_found(tmp_path, shapes, rows=("m1.4", "m1.5")) == found


@pytest.mark.parametrize("across, along, found", [(0.07, 0.04, []), (0.04, 0.07, []),
                                                  (0.065, 0.04, ["m1.5"])])
def test_met1_enclosure_on_one_pair_of_sides(tmp_path, across, along, found):
    shapes = [("mcon", 1.0, 1.0, 1.17, 1.17), ("li1", 0.9, 0.9, 1.27, 1.27),
              ("met1", 1.0 - across, 1.0 - along, 1.17 + across, 1.17 + along)]
    assert rules_found(tmp_path, shapes, rows=("m1.4", "m1.5")) == found


@pytest.mark.parametrize("size, found", [(0.17, []), (0.175, ["licon.1"])])
def test_contact_size_is_exact(tmp_path, size, found):
    shapes = [("licon", 1.0, 1.0, 1.0 + size, 1.17), ("li1", 0.9, 0.91, 1.3, 1.26)]
    assert [rule for rule in rules_found(tmp_path, shapes) if rule == "licon.1"] == found


@pytest.mark.parametrize("height, found", [(0.32, []), (0.31, ["li.6"])])
def test_li1_area_just_past_the_limit(tmp_path, height, found):
    # 0.2 um wide: 0.064 um2 passes and 0.062 um2 is under li.6 (0.0625 um2)
    assert rules_found(tmp_path, [("li1", 1.0, 1.0, 1.2, 1.0 + height)]) == found


def mcon_pair(room):
    """One mcon on li1 and met1, with li1 and met1 free to grow for room um to the right."""
    wall = 1.0 + 0.17 + room
    return [("mcon", 1.0, 1.0, 1.17, 1.17), ("li1", 0.985, 0.985, 1.185, 1.185),
            ("met1", 0.93, 0.96, 1.24, 1.21),
            # other nets' li1 and met1 hem the cut in on every other side
            ("li1", 0.5, 0.5, 0.785, 2.0), ("li1", 0.5, 0.5, 3.0, 0.785), ("li1", 0.5, 1.385, 3.0, 2.0),
            ("met1", 0.5, 0.5, 0.76, 2.0), ("met1", 0.5, 0.5, 3.0, 0.79), ("met1", 0.5, 1.38, 3.0, 2.0),
            ("li1", wall + 0.2, 0.5, 3.5, 2.0), ("met1", wall + 0.5, 0.5, 3.5, 2.0)]


@pytest.mark.parametrize("room, found", [(0.22 + 0.17 + 0.015, True), (0.22 + 0.17 + 0.01, False)])
def test_count_finds_a_second_mcon_only_where_it_fits(tmp_path, room, found):
    # a second mcon needs ct.2 (0.22 um) and its own 0.17 um, with li1 0.015 um beyond it so the
    # li1 stays 0.20 um wide; 5 nm less leaves no room
    assert ("ct.count" in rules_found(tmp_path, mcon_pair(room))) == found


def test_two_cuts_meet_the_count(tmp_path):
    shapes = mcon_pair(0.5) + [("mcon", 1.39, 1.0, 1.56, 1.17), ("li1", 1.0, 0.985, 1.575, 1.185),
                               ("met1", 1.0, 0.96, 1.63, 1.21)]
    assert "ct.count" not in rules_found(tmp_path, shapes)


def test_table_with_a_row_missing_fails(tmp_path):
    text = YIELD.read_text()
    start = text.index('[[rule]]\nname = "m1.4"')
    table = tmp_path / "short.toml"
    table.write_text(text[:start] + text[text.index("[[rule]]", start + 1):])
    with pytest.raises(YieldCheckError, match="the checker needs row m1.4, which the table lacks"):
        yieldcheck.check(table, gds(tmp_path, [("li1", 1.0, 1.0, 1.5, 2.0)]))


def test_unknown_row_fails(tmp_path):
    table = tmp_path / "extra.toml"
    table.write_text(YIELD.read_text() + '\n[[rule]]\nname = "li.99"\nkind = "space"\n'
                     'layers = ["li1", "li1"]\nvalue = 0.3\n')
    with pytest.raises(YieldCheckError, match=r"rows \['li.99'\] are not known to the checker"):
        yieldcheck.check(table, gds(tmp_path, [("li1", 1.0, 1.0, 1.5, 2.0)]))


def test_unknown_layer_fails(tmp_path):
    table = tmp_path / "layer.toml"
    table.write_text(YIELD.read_text().replace('layers = ["li1", "li1"]', 'layers = ["li1", "nokit_li"]', 1))
    with pytest.raises(YieldCheckError, match="unknown layer 'nokit_li'"):
        yieldcheck.check(table, gds(tmp_path, [("li1", 1.0, 1.0, 1.5, 2.0)]))


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "garbled.toml"
    table.write_text("[[rule]\nname = ")
    with pytest.raises(YieldCheckError, match="does not parse"):
        yieldcheck.check(table, gds(tmp_path, []))


def test_missing_and_unreadable_gds_fail(tmp_path):
    with pytest.raises(YieldCheckError, match="no such GDS"):
        yieldcheck.check(YIELD, tmp_path / "absent.gds")
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(YieldCheckError, match="cannot be read"):
        yieldcheck.check(YIELD, bad)


def test_command_exits_non_zero_on_violations_and_errors(tmp_path, capsys):
    bad = gds(tmp_path, [("li1", 1.0, 1.0, 1.1, 2.0)])
    out = tmp_path / "report.txt"
    assert yieldcheck.main(["--rules", str(YIELD), "--out", str(out), str(bad)]) == 1
    assert "li.1" in out.read_text() and out.read_text().rstrip().endswith("total 1")
    assert yieldcheck.main(["--report-only", "--rules", str(YIELD), "--out", str(out), str(bad)]) == 0
    assert yieldcheck.main(["--rules", str(YIELD), "--out", str(out), str(tmp_path / "absent.gds")]) == 2


@pytest.mark.parametrize("name", B_CELLS)
def test_built_b_cells_are_clean(name):
    assert [v.line() for v in yieldcheck.check(YIELD, built(name))] == []


# two-layer spacing rows

@pytest.mark.parametrize("gap, found", [(0.1, []), (0.09, ["poly.4"])])
def test_poly_stub_on_a_gate_pad_keeps_poly4_from_diffusion(tmp_path, gap, found):
    # the stub hangs from the pad of the p gate at x 3.795 and ends beside the n diffusion,
    # whose right edge is at x 3.635
    path = edited_built(tmp_path, "georelax_b__lpsr_nand2_1", add=[("poly", 3.635 + gap, 0.78, 4.015, 1.695)])
    assert sorted(v.rule for v in yieldcheck.check(YIELD, path)) == found


def transistor(length=0.15, width=0.6, left=0.4, right=0.45, below=0.2, above=0.2):
    """An nfet: a diffusion from x 1.0 with a gate stripe across it, in um."""
    stripe = 1.0 + left
    end = stripe + length + right
    return [("diff", 1.0, 1.0, end, 1.0 + width),
            ("poly", stripe, 1.0 - below, stripe + length, 1.0 + width + above)]


def poly_near(kind, gap):
    if kind == "island":
        return [("diff", 1.0, 1.0, 2.0, 1.6), ("poly", 2.0 + gap, 1.0, 2.3 + gap, 1.6)]
    if kind == "tap":
        return [("tap", 1.0, 1.0, 2.0, 1.6), ("poly", 2.0 + gap, 1.0, 2.3 + gap, 1.6)]
    # gate poly that turns over the diffusion and runs down beside its right edge
    return transistor(above=0.4, right=0.45) + [("poly", 1.4, 1.8, 2.3 + gap, 2.0),
                                                ("poly", 2.0 + gap, 1.0, 2.3 + gap, 2.0)]


@pytest.mark.parametrize("kind", ["island", "gate", "tap"])
@pytest.mark.parametrize("gap, found", [(0.1, []), (0.095, ["poly.4"])])
def test_poly_to_diffusion_spacing(tmp_path, kind, gap, found):
    assert rules_found(tmp_path, poly_near(kind, gap)) == found


@pytest.mark.parametrize("layer", ["diff", "tap"])
@pytest.mark.parametrize("gap, found", [(0.12, []), (0.115, ["licon.4"])])
def test_contact_to_npc(tmp_path, layer, gap, found):
    shapes = [(layer, 0.8, 0.8, 1.5, 1.5), ("licon", 1.0, 1.0, 1.17, 1.17), ("li1", 0.91, 0.985, 1.26, 1.185),
              ("npc", 1.17 + gap, 0.5, 2.0, 2.0)]
    assert rules_found(tmp_path, shapes, rows=("licon.4",)) == found


@pytest.mark.parametrize("gap, found", [(0.07, []), (0.065, ["licon.11"])])
def test_diffusion_contact_to_gate(tmp_path, gap, found):
    # contact 0.1 um into the diffusion, the gate gap past it
    shapes = transistor(left=0.1 + 0.17 + gap) + [("licon", 1.1, 1.2, 1.27, 1.37),
                                                   ("li1", 1.085, 1.11, 1.285, 1.46)]
    assert rules_found(tmp_path, shapes, rows=("licon.11",)) == found


@pytest.mark.parametrize("layer", ["diff", "tap"])
@pytest.mark.parametrize("gap, found", [(0.22, []), (0.215, ["licon.14"])])
def test_gate_contact_to_diffusion(tmp_path, layer, gap, found):
    shapes = [("licon", 1.06, 1.06, 1.23, 1.23), ("poly", 0.97, 1.0, 1.32, 1.29),
              ("npc", 0.8, 0.9, 1.5, 1.4), ("li1", 0.97, 1.045, 1.32, 1.245),
              (layer, 0.6, 0.3, 1.7, 1.06 - gap)]
    assert rules_found(tmp_path, shapes, rows=("licon.14",)) == found


@pytest.mark.parametrize("gap, found", [(0.3, []), (0.295, ["difftap.3"])])
def test_diffusion_to_tap(tmp_path, gap, found):
    assert rules_found(tmp_path, [("diff", 1.0, 1.0, 1.5, 1.5), ("tap", 1.5 + gap, 1.0, 2.0, 1.5)]) == found


# extension rows

@pytest.mark.parametrize("extension, found", [(0.28, []), (0.275, ["poly.7"])])
def test_diffusion_extension_past_the_gate(tmp_path, extension, found):
    assert rules_found(tmp_path, transistor(left=extension)) == found


@pytest.mark.parametrize("extension, found", [(0.15, []), (0.145, ["poly.8"])])
def test_poly_end_cap(tmp_path, extension, found):
    assert rules_found(tmp_path, transistor(below=extension)) == found


# exact rows

@pytest.mark.parametrize("length, found", [(0.15, []), (0.155, ["poly.1a"]), (0.145, ["poly.1a"])])
def test_gate_length_is_exact(tmp_path, length, found):
    assert rules_found(tmp_path, transistor(length=length)) == found


STANDARD = [("areaid.standardc", 0, 0, 4.0, 4.08)]
PFET = [("psdm", 0.5, 0.5, 3.0, 2.5)]


@pytest.mark.parametrize("extra, width, found", [
    ([], 0.42, []), ([], 0.415, ["difftap.2"]),
    (PFET + STANDARD, 0.42, []), (PFET + STANDARD, 0.415, ["difftap.2"]),
    (STANDARD, 0.36, []), (STANDARD, 0.355, ["difftap.2_sc"]),
])
def test_channel_width(tmp_path, extra, width, found):
    assert rules_found(tmp_path, transistor(width=width) + extra) == found


@pytest.mark.parametrize("cut, size, row", [("mcon", 0.17, "ct.1"), ("via", 0.15, "via.1a")])
@pytest.mark.parametrize("grow, found", [(0, False), (0.005, True)])
def test_cut_size_is_exact(tmp_path, cut, size, row, grow, found):
    side = size + grow
    shapes = [(cut, 1.0, 1.0, 1.0 + side, 1.0 + side), ("li1", 0.8, 0.8, 1.4, 1.4),
              ("met1", 0.8, 0.8, 1.4, 1.4), ("met2", 0.8, 0.8, 1.4, 1.4)]
    assert rules_found(tmp_path, shapes, rows=(row,)) == ([row] if found else [])


# count rows: an exact fit for a second cut is reported, 5 nm less is not

@pytest.mark.parametrize("top, found", [(1.6, ["licon.count.diff"]), (1.595, [])])
def test_count_on_diffusion(tmp_path, top, found):
    # a second contact above the first needs licon.2 and the cut, and licon.5a beyond it;
    # diffusion never grows
    shapes = [("diff", 0.92, 0.94, 1.25, top), ("licon", 1.0, 1.0, 1.17, 1.17),
              ("li1", 0.985, 0.91, 1.185, 1.26)]
    assert rules_found(tmp_path, shapes, rows=("licon.count.diff",)) == found


@pytest.mark.parametrize("right, found", [(1.64, ["licon.count.poly"]), (1.635, [])])
def test_count_on_poly(tmp_path, right, found):
    # poly and li1 grow, but the cut stays licon.15 inside npc
    shapes = [("poly", 0.91, 0.94, 1.26, 1.23), ("licon", 1.0, 1.0, 1.17, 1.17),
              ("li1", 0.91, 0.985, 1.26, 1.185), ("npc", 0.9, 0.9, right, 1.27)]
    assert rules_found(tmp_path, shapes, rows=("licon.count.poly",)) == found


@pytest.mark.parametrize("top, found", [(1.68, ["licon.count.tap"]), (1.675, [])])
def test_count_on_tap(tmp_path, top, found):
    # the tap never grows, and holds its contacts licon.7 from its ends
    shapes = [("tap", 0.94, 0.86, 1.23, top), ("licon", 1.0, 1.0, 1.17, 1.17),
              ("li1", 0.985, 0.91, 1.185, 1.26)]
    assert rules_found(tmp_path, shapes, rows=("licon.count.tap",)) == found


def test_tap_with_one_contact_of_a_pair_removed(tmp_path):
    # the n tap of tap_1 holds two contacts, at y 0.56 and 0.93
    path = edited_built(tmp_path, "georelax_b__tap_1", remove=[("licon", 0.375, 0.93)])
    found = yieldcheck.check(YIELD, path)
    assert [v.rule for v in found] == ["licon.count.tap"]
    assert found[0].detail == "1 cut, another fits at (0.460, 1.015)"


# implant enclosure of diffusion and taps

IMPLANT_ROWS = ("nsd.5a", "psd.5a", "nsd.7", "psd.7")


@pytest.mark.parametrize("row, implant", [("nsd.5a", "nsdm"), ("psd.5a", "psdm")])
@pytest.mark.parametrize("layer", ["tap", "diff"])
@pytest.mark.parametrize("below, above, found", [(0.125, 0.125, False), (0.12, 0.125, True),
                                                 (0.125, 0.12, True)])
def test_implant_enclosure_just_past_the_limit(tmp_path, row, implant, layer, below, above, found):
    shapes = [(layer, 1.0, 1.0, 1.5, 2.0), (implant, 0.875, 1.0 - below, 1.625, 2.0 + above)]
    assert rules_found(tmp_path, shapes, table=KIT, rows=(row,)) == ([row] if found else [])


def test_tap_across_the_implant_edge_is_reported(tmp_path):
    # a tap half under nsdm and half under psdm, as a butted tap would be; its halves butt the
    # opposite implant, where the spacing rows do not hold, so only the enclosure rows report it
    shapes = [("tap", 1.0, 1.0, 1.5, 2.0), ("nsdm", 0.5, 0.5, 2.0, 1.5), ("psdm", 0.5, 1.5, 2.0, 2.5)]
    found = [v for v in yieldcheck.check(KIT, gds(tmp_path, shapes)) if v.rule in IMPLANT_ROWS]
    assert sorted((v.rule, v.detail) for v in found) == [("nsd.5a", "not inside nsdm"),
                                                         ("psd.5a", "not inside psdm")]


# spacing of an implant from diffusion and taps under the opposite implant

@pytest.mark.parametrize("row, implant, own", [("nsd.7", "nsdm", "psdm"), ("psd.7", "psdm", "nsdm")])
@pytest.mark.parametrize("layer", ["tap", "diff"])
@pytest.mark.parametrize("side", ["below", "above"])
@pytest.mark.parametrize("spacing, found", [(0.13, False), (0.125, True)])
def test_implant_spacing_just_past_the_limit(tmp_path, row, implant, own, layer, side, spacing, found):
    # the opposite implant butts the own implant at the spacing from the shape, on one side
    if side == "below":
        shapes = [(own, 0.8, 1.0 - spacing, 1.7, 2.2), (implant, 0.8, 0.5, 1.7, 1.0 - spacing)]
    else:
        shapes = [(own, 0.8, 0.8, 1.7, 2.0 + spacing), (implant, 0.8, 2.0 + spacing, 1.7, 2.5)]
    shapes.append((layer, 1.0, 1.0, 1.5, 2.0))
    assert rules_found(tmp_path, shapes, table=KIT, rows=IMPLANT_ROWS) == ([row] if found else [])


@pytest.mark.parametrize("name", A_CELLS)
def test_built_a_cells_are_clean_against_the_kit_table(name):
    assert [v.line() for v in yieldcheck.check(KIT, built(name))] == []


# each tap of the A KAPWR tap stands 0.13 um inside the implant edge at the row edge, where the
# opposite implant begins: the tap whose lower left corner is at (1.025, moved_y0) is drawn again
# 5 nm nearer that edge, as it was drawn before nsd.7 and psd.7, and 10 nm nearer
@pytest.mark.parametrize("y0, y1, moved_y0, rows", [
    (0.315, 0.845, 0.32, ["nsd.7"]),
    (0.31, 0.845, 0.32, ["nsd.7", "psd.5a"]),
    (1.525, 2.405, 1.525, ["psd.7"]),
    (1.525, 2.41, 1.525, ["nsd.5a", "psd.7"]),
])
def test_kapwr_tap_nearer_the_row_edge_is_reported(tmp_path, y0, y1, moved_y0, rows):
    path = edited_built(tmp_path, "georelax_a__tapkapwr_1", remove=[("tap", 1.025, moved_y0)],
                        add=[("tap", 1.025, y0, 1.275, y1)])
    assert sorted(v.rule for v in yieldcheck.check(KIT, path)) == rows


@pytest.mark.parametrize("block", ["A", "B", "dense_b", "design_a"])
def test_routed_blocks_keep_the_implant_rows(block):
    path = ROOT / "build" / "block" / block / "6_final.gds"
    assert path.exists(), "run make first"
    assert [v.line() for v in yieldcheck.implants(KIT, path)] == []


def test_implants_alone_fail_on_a_missing_gds_and_table(tmp_path):
    with pytest.raises(YieldCheckError, match="no such GDS"):
        yieldcheck.implants(KIT, tmp_path / "absent.gds")
    with pytest.raises(YieldCheckError, match="no such rule table"):
        yieldcheck.implants(tmp_path / "absent.toml", built("georelax_a__tapkapwr_1"))


def via_pair(wall):
    """One via on met1 and met2, hemmed in by other nets except to the right, where other met1
    starts at x wall."""
    return [("via", 1.0, 1.0, 1.15, 1.15), ("met1", 0.905, 0.935, 1.245, 1.215),
            ("met2", 0.905, 0.935, 1.245, 1.215),
            ("met1", 0.3, 0.3, 0.735, 2.0), ("met1", 0.3, 0.3, 3.0, 0.765), ("met1", 0.3, 1.385, 3.0, 2.0),
            ("met2", 0.3, 0.3, 0.735, 2.0), ("met2", 0.3, 0.3, 3.0, 0.765), ("met2", 0.3, 1.385, 3.0, 2.0),
            ("met1", wall, 0.3, 3.0, 2.0), ("met2", wall + 0.5, 0.3, 3.0, 2.0)]


@pytest.mark.parametrize("wall, found", [(1.765, ["via.count"]), (1.76, [])])
def test_count_of_vias(tmp_path, wall, found):
    # a second via 0.35 um to the right needs met1 via.5a beyond it and m1.2 to the wall
    assert rules_found(tmp_path, via_pair(wall), rows=("via.count",)) == found


@pytest.mark.parametrize("right, found", [(4.0, []), (3.995, ["ct.count"])])
def test_count_leaves_rail_cuts_to_the_row(tmp_path, right, found):
    shapes = [("li1", 0, -0.115, 4.0, 0.115), ("met1", 0, -0.2, right, 0.2), ("mcon", 1.0, -0.085, 1.17, 0.085)]
    assert rules_found(tmp_path, shapes, rows=("ct.count",)) == found


@pytest.mark.parametrize("gap, found", [(0, False), (0.005, True)])
def test_count_finds_a_cut_that_joins_nothing(tmp_path, gap, found):
    shapes = [("mcon", 1.0, 1.0, 1.17, 1.17), ("li1", 0.985, 0.9, 1.185, 1.27),
              ("met1", 1.17 + gap, 0.9, 1.6, 1.27)]
    lines = [v for v in yieldcheck.check(YIELD, gds(tmp_path, shapes)) if v.rule == "ct.count"]
    assert [v.detail for v in lines if v.detail == "joins nothing"] == (["joins nothing"] if found else [])


# enclosure rows: the cut, its outer layer, the cut size and the other shapes the cut needs
ENCLOSURES = {
    "licon.5a": ("licon", "diff", 0.17, []), "licon.5c": ("licon", "diff", 0.17, []),
    "licon.8": ("licon", "poly", 0.17, [("npc", 0.7, 0.7, 1.5, 1.5)]),
    "licon.8a": ("licon", "poly", 0.17, [("npc", 0.7, 0.7, 1.5, 1.5)]),
    "licon.7": ("licon", "tap", 0.17, []),
    "li.5": ("licon", "li1", 0.17, []), "ct.4": ("mcon", "li1", 0.17, []),
    "licon.15": ("licon", "npc", 0.17, [("poly", 0.85, 0.85, 1.32, 1.32)]),
    "via.4a": ("via", "met1", 0.15, []), "via.5a": ("via", "met1", 0.15, []),
    "m2.4": ("via", "met2", 0.15, []), "m2.5": ("via", "met2", 0.15, []),
}


def enclosed(row, across, along, below=None):
    """The cut with its outer layer across um beyond it left and right and along um below and
    above, or below um below where given."""
    cut, outer, size, extra = ENCLOSURES[row]
    end = 1.0 + size
    below = along if below is None else below
    return [(cut, 1.0, 1.0, end, end), (outer, 1.0 - across, 1.0 - below, end + across, end + along)] + extra


@pytest.mark.parametrize("row, across, limit", [
    ("licon.5a", 0.08, 0.06), ("licon.8", 0.09, 0.06), ("ct.4", 0.01, 0.01), ("licon.15", 0.1, 0.1),
    ("via.4a", 0.095, 0.065), ("m2.4", 0.095, 0.065),
])
@pytest.mark.parametrize("short, found", [(0, False), (0.005, True)])
def test_enclosure_all_round(tmp_path, row, across, limit, short, found):
    # the outer layer is at the limit above the cut and short by short below it
    shapes = enclosed(row, across, limit, below=limit - short)
    assert rules_found(tmp_path, shapes, rows=(row,)) == ([row] if found else [])


@pytest.mark.parametrize("row, across, along, found", [
    ("licon.5c", 0.08, 0.06, []), ("licon.5c", 0.06, 0.08, []), ("licon.5c", 0.075, 0.06, ["licon.5c"]),
    ("licon.8a", 0.09, 0.06, []), ("licon.8a", 0.06, 0.09, []), ("licon.8a", 0.085, 0.06, ["licon.8a"]),
    ("licon.7", 0.14, 0.06, []), ("licon.7", 0.06, 0.14, []), ("licon.7", 0.135, 0.06, ["licon.7"]),
    ("li.5", 0.09, 0.015, []), ("li.5", 0.015, 0.09, []), ("li.5", 0.085, 0.015, ["li.5"]),
    ("via.5a", 0.095, 0.065, []), ("via.5a", 0.065, 0.095, []), ("via.5a", 0.09, 0.065, ["via.5a"]),
    ("m2.5", 0.095, 0.065, []), ("m2.5", 0.065, 0.095, []), ("m2.5", 0.09, 0.065, ["m2.5"]),
])
def test_enclosure_on_one_pair_of_sides(tmp_path, row, across, along, found):
    assert rules_found(tmp_path, enclosed(row, across, along), rows=(row,)) == found


@pytest.mark.parametrize("height, found", [(0.3, []), (0.295, ["m1.6"])])
def test_met1_area_just_past_the_limit(tmp_path, height, found):
    # 0.3 um wide: 0.09 um2 passes and 0.0885 um2 is under m1.6
    assert rules_found(tmp_path, [("met1", 1.0, 1.0, 1.3, 1.0 + height)]) == found


# cuts outside their enclosing layer, and where a second cut goes

@pytest.mark.parametrize("cut, outer, size, rows", [
    ("mcon", "met1", 0.17, ["m1.4", "m1.5"]), ("mcon", "li1", 0.17, ["ct.4"]),
    ("licon", "diff", 0.17, ["licon.5a", "licon.5c"]), ("via", "met2", 0.15, ["m2.4", "m2.5"]),
])
def test_cut_partly_outside_its_enclosing_layer(tmp_path, cut, outer, size, rows):
    # the outer shape ends 0.05 um short of the cut's left side
    end = 1.0 + size
    shapes = [(cut, 1.0, 1.0, end, end), (outer, 1.05, 0.9, end + 0.1, end + 0.1)]
    found = [v for v in yieldcheck.check(YIELD, gds(tmp_path, shapes)) if v.rule in rows]
    assert sorted(v.rule for v in found) == rows
    assert all(v.detail == f"not inside {outer}" for v in found)


def test_count_names_where_the_second_cut_goes(tmp_path):
    # li1 and met1 leave room all round the cut, so the room is a ring whose middle is the cut
    shapes = [("li1", 1.0, 1.0, 2.37, 2.37), ("met1", 1.0, 1.0, 2.37, 2.37)]
    cut = [("mcon", 1.6, 1.6, 1.77, 1.77)]
    found = yieldcheck.check(YIELD, gds(tmp_path, shapes + cut))
    assert [v.rule for v in found] == ["ct.count"]
    x, y = (float(value) for value in re.search(r"another fits at \(([\d.]+), ([\d.]+)\)", found[0].detail).groups())
    assert max(abs(x - 1.685), abs(y - 1.685)) == pytest.approx(0.17 + 0.22)
    second = [("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)]
    assert yieldcheck.check(YIELD, gds(tmp_path, shapes + cut + second, name="second")) == []


# bad inputs

def test_gds_without_a_boundary_fails(tmp_path):
    with pytest.raises(YieldCheckError, match=r"has no cell boundary \(prBoundary\)"):
        yieldcheck.check(YIELD, gds(tmp_path, [("li1", 1.0, 1.0, 1.5, 2.0)], boundary=False))


def test_gds_with_two_top_cells_fails(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in ("first", "second"):
        add_boxes(library.new_cell(name), [("li1", 1.0, 1.0, 1.5, 2.0), ("boundary", 0, 0, 4.0, 4.08)])
    path = tmp_path / "two.gds"
    library.write_gds(str(path))
    with pytest.raises(YieldCheckError, match="holds 2 top cells, not one"):
        yieldcheck.check(YIELD, path)


def test_row_of_the_wrong_kind_fails(tmp_path):
    table = tmp_path / "kind.toml"
    text = YIELD.read_text()
    start = text.index('name = "li.3"')
    table.write_text(text[:start] + text[start:].replace('kind = "space"', 'kind = "width"', 1))
    with pytest.raises(YieldCheckError, match="row li.3 is width, the checker reads it as space"):
        yieldcheck.check(table, gds(tmp_path, [("li1", 1.0, 1.0, 1.5, 2.0)]))


def test_absent_table_fails(tmp_path):
    with pytest.raises(YieldCheckError, match="no such rule table"):
        yieldcheck.check(tmp_path / "absent.toml", gds(tmp_path, [("li1", 1.0, 1.0, 1.5, 2.0)]))


def test_table_without_rows_fails(tmp_path):
    table = tmp_path / "empty.toml"
    table.write_text("# yield rules\n")
    with pytest.raises(YieldCheckError, match=r"holds no \[\[rule\]\] rows"):
        yieldcheck.check(table, gds(tmp_path, [("li1", 1.0, 1.0, 1.5, 2.0)]))
