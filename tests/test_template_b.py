import pytest

from conftest import CASES, ROOT, edited_tree
from georelax import build, columns
from georelax.template import TemplateError

SOURCE = ROOT / "cells" / "lpsr_nand2.cell"


def test_same_source_builds_in_both_templates(template_a, template_b):
    text = SOURCE.read_text()
    a = build.layout(SOURCE, template_a)
    b = build.layout(SOURCE, template_b)
    assert SOURCE.read_text() == text
    assert a[0].name == b[0].name == "lpsr_nand2_1"
    assert a[2] % template_a.site_width == 0 and b[2] % template_b.site_width == 0


def test_inverter_width_in_b_equals_hand_calculation(template_b):
    # column 0: diffusion 150 nm from the edge, licon.5a 60 nm, half a contact
    column0 = 150 + 60 + 85
    # column 1: licon.11 (70 nm) from the contact to the gate
    column1 = column0 + 85 + 70 + 75
    # column 2: li.3 (200 nm) between A's gate li1 and Y's li1, each 200 nm wide
    column2 = column1 + 100 + 200 + 100
    assert build.layout(CASES / "inverter.cell", template_b)[3] == column2 + 85 + 60 + 150 == 1220


def test_yield_spacing_5_nm_wider_moves_b_width_by_5_nm(tmp_path, template_b):
    wider = edited_tree(tmp_path, name="b", rules_edit=lambda text: text.replace(
        'name = "li.3"\nkind = "space"\nlayers = ["li1", "li1"]\nvalue = 0.2\n',
        'name = "li.3"\nkind = "space"\nlayers = ["li1", "li1"]\nvalue = 0.205\n'))
    assert wider.rules.nm("li.3") == 205
    assert build.layout(CASES / "inverter.cell", wider)[3] == \
        build.layout(CASES / "inverter.cell", template_b)[3] + 5


def test_missing_value_is_refused(tmp_path):
    with pytest.raises(TemplateError, match=r"lacks diffusion.p_top"):
        edited_tree(tmp_path, name="b", template_edit=lambda text: text.replace("p_top = 3.75\n", ""))


@pytest.mark.parametrize("height, passes", [("4.08", True), ("4.082", False), ("4.0801", False)])
def test_off_grid_height_is_refused(tmp_path, height, passes):
    def edit(text):
        return text.replace("row_height = 4.08", f"row_height = {height}")
    if passes:
        edited_tree(tmp_path, name="b", template_edit=edit)
    else:
        with pytest.raises(TemplateError, match="row_height = .* is off the 5 nm grid"):
            edited_tree(tmp_path, name="b", template_edit=edit)


def test_height_that_does_not_map_the_tracks_is_refused(tmp_path):
    with pytest.raises(TemplateError, match="flipped row does not map the router's met1 tracks"):
        edited_tree(tmp_path, name="b", template_edit=lambda text: text.replace(
            "row_height = 4.08", "row_height = 4.10"))


@pytest.mark.parametrize("bottom, passes", [("1.685", True), ("0.135", True), ("0.13", False)])
def test_band_gap_against_its_mirror(tmp_path, bottom, passes):
    # npc.2 is 0.27 um: an inner band must stand at least 0.135 um from the edge
    def edit(text):
        return text.replace('layer = "npc"\nbottom = 1.685', f'layer = "npc"\nbottom = {bottom}')
    if passes:
        edited_tree(tmp_path, name="b", template_edit=edit)
    else:
        with pytest.raises(TemplateError, match=r"npc band leaves 0.260 um against its mirror across "
                                                r"the bottom edge, under npc.2"):
            edited_tree(tmp_path, name="b", template_edit=edit)


def test_nwell_short_of_the_top_edge_is_refused(tmp_path):
    with pytest.raises(TemplateError, match=r"nwell band leaves 0.160 um against its mirror across the "
                                            r"top edge, under nwell.2a"):
        edited_tree(tmp_path, name="b", template_edit=lambda text: text.replace(
            'layer = "nwell"\nbottom = 2.21\ntop = 4.27', 'layer = "nwell"\nbottom = 2.21\ntop = 4.00'))


def test_source_that_does_not_fit_b_names_cell_template_and_reason(tmp_path, capsys):
    source = tmp_path / "wide.cell"
    source.write_text((CASES / "inverter.cell").read_text().replace("A/1.00", "A/1.25"))
    assert build.main(["--template", str(ROOT / "templates" / "b.toml"), "--out", str(tmp_path / "out"),
                       str(source)]) == 1
    error = capsys.readouterr().err
    assert "template b" in error and "wide.cell" in error
    assert "pfet width 1.250 um does not fit the 1.200 um row of template b" in error


def test_tap_cell_draws_taps_and_swaps_implants(template_b):
    cell, rects, width, minimum, _ = build.layout(ROOT / "cells" / "tap.cell", template_b)
    taps = [r for r in rects if r.layer == "tap"]
    assert len(taps) == 2 and not [r for r in rects if r.layer == "diff"]
    nsdm = [r for r in rects if r.layer == "nsdm"]
    # the n tap sits in the nwell under nsdm, with a psdm strip kept at the top edge
    n_tap = max(taps, key=lambda r: r.y0)
    assert any(r.y0 <= n_tap.y0 and r.y1 >= n_tap.y1 for r in nsdm)
    assert any(r.layer == "psdm" and r.y1 == 4270 and r.y0 == 2 * 4080 - 4270 for r in rects)


def test_tap_beside_a_transistor_is_refused(tmp_path, template_b):
    source = tmp_path / "mixed.cell"
    source.write_text("cell mixed_1\npins A Y\nsupplies VPWR VGND\np VPWR A/1.00 Y . VPWR!\n"
                      "n VGND A/0.65 Y . VGND!\n")
    with pytest.raises(Exception, match="a cell with taps holds no transistor diffusion"):
        columns.load(source, template_b)


def test_template_doc_takes_the_comment_above_each_key(tmp_path):
    from georelax import templatedoc
    notes = templatedoc.reasons("# the site\nsite = 'x'\n\n# rails\n[rails]\nmet1_width = 0.4\n"
                                "# own reason\nli1_width = 0.2\n")
    assert notes == {"site": "the site", "rails": "rails", "rails.li1_width": "own reason"}
    assert templatedoc.main([str(tmp_path / "absent.toml"), "--out", str(tmp_path / "t.md")]) == 1


def test_li1_over_contacts_takes_the_yield_width(template_b):
    cell, rects, *_ = build.layout(SOURCE, template_b)
    columns_li = [r for r in rects if r.layer == "li1" and r.role in ("contact_li", "gate_li")]
    assert columns_li and min(r.x1 - r.x0 for r in columns_li) == template_b.rules.nm("li.1") == 200


@pytest.mark.parametrize("sites", [1, 2, 4, 8])
def test_fill_takes_its_sites(template_b, sites):
    from georelax import lef
    cell, rects, width, minimum, _ = build.layout(ROOT / "cells" / f"fill_{sites}.cell", template_b)
    assert width == minimum == sites * template_b.site_width
    assert lef.cell_class(cell) == "CORE SPACER"


def test_sites_line_must_be_a_whole_number(tmp_path):
    from georelax import symbolic
    source = tmp_path / "bad.cell"
    source.write_text("cell fill_0\nsupplies VPWR VGND VPB VNB\nsites 0\np .\nn .\n")
    with pytest.raises(Exception, match="sites needs one whole number of at least 1"):
        symbolic.parse(source)
