import gdstk
import pytest

from conftest import ROOT
from georelax import draw, yieldcheck
from georelax.yieldcheck import YieldCheckError

YIELD = ROOT / "rules" / "sky130_yield.toml"


def gds(tmp_path, shapes, width=4.0, height=4.08, name="case"):
    """A one-cell GDS of (layer, x0, y0, x1, y1) boxes in um inside a boundary."""
    layers = draw.layer_map()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    shapes = list(shapes) + [("boundary", 0, 0, width, height)]
    for layer, x0, y0, x1, y1 in shapes:
        number, datatype = layers[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


def rules_found(tmp_path, shapes, table=YIELD):
    return sorted(v.rule for v in yieldcheck.check(table, gds(tmp_path, shapes)))


@pytest.mark.parametrize("gap, found", [(0.2, []), (0.195, ["li.3"])])
def test_li1_space_just_past_the_limit(tmp_path, gap, found):
    assert rules_found(tmp_path, [("li1", 1.0, 1.0, 1.5, 2.0), ("li1", 1.5 + gap, 1.0, 2.0, 2.0)]) == found


@pytest.mark.parametrize("width, found", [(0.2, []), (0.195, ["li.1"])])
def test_li1_width_just_past_the_limit(tmp_path, width, found):
    assert rules_found(tmp_path, [("li1", 1.0, 1.0, 1.0 + width, 2.0)]) == found


@pytest.mark.parametrize("margin, found", [(0.04, []), (0.035, ["m1.4"])])
def test_met1_enclosure_of_mcon_all_round(tmp_path, margin, found):
    # met1 0.07 beyond the cut on the left and right, margin below and above
    shapes = [("mcon", 1.0, 1.0, 1.17, 1.17), ("li1", 0.9, 0.9, 1.27, 1.27),
              ("met1", 0.93, 1.0 - margin, 1.24, 1.17 + margin)]
    assert ("m1.4" in rules_found(tmp_path, shapes)) == bool(found)


@pytest.mark.parametrize("across, along, found", [(0.07, 0.04, False), (0.04, 0.07, False),
                                                  (0.065, 0.04, True)])
def test_met1_enclosure_on_one_pair_of_sides(tmp_path, across, along, found):
    shapes = [("mcon", 1.0, 1.0, 1.17, 1.17), ("li1", 0.9, 0.9, 1.27, 1.27),
              ("met1", 1.0 - across, 1.0 - along, 1.17 + across, 1.17 + along)]
    assert ("m1.5" in rules_found(tmp_path, shapes)) == found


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


@pytest.mark.parametrize("name", ["lpsr_nand2_1", "tap_1", "fill_1"])
def test_built_b_cells_are_clean(tmp_path, name):
    path = ROOT / "build" / "gds" / f"georelax_b__{name}.gds"
    assert path.exists(), "run make first"
    assert yieldcheck.check(YIELD, path) == []
