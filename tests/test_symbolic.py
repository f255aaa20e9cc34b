import pytest

from conftest import CASES, edited_tree
from georelax import columns, symbolic
from georelax.symbolic import CellError


def load(name, template):
    return columns.load(CASES / name, template)


def written(tmp_path, text, name="edited.cell"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_inverter_parses(template_a):
    cell = load("inverter.cell", template_a)
    assert cell.columns == 3
    assert [t.kind for t in cell.rows["p"]] == ["diff", "gate", "diff"]


def test_garbled_file_fails(template_a):
    with pytest.raises(CellError, match=r"garbled.cell:5: cannot read row token 'A/1.0.0'"):
        load("garbled.cell", template_a)


def test_binary_garbage_fails(tmp_path, template_a):
    path = tmp_path / "noise.cell"
    path.write_bytes(b"\x00\x01cell \xff\n")
    with pytest.raises((CellError, UnicodeDecodeError)):
        columns.load(path, template_a)


def test_missing_file_fails(template_a):
    with pytest.raises(CellError, match="no such cell source"):
        load("absent.cell", template_a)


def test_unknown_keyword_fails(template_a):
    with pytest.raises(CellError, match=r"unknown_keyword.cell:6: unknown keyword 'route'"):
        load("unknown_keyword.cell", template_a)


def test_cell_without_n_row_fails(template_a):
    with pytest.raises(CellError, match="has no n row"):
        load("no_n_row.cell", template_a)


def test_stacked_pair_fails_in_template_a(template_a):
    with pytest.raises(CellError, match="stacks gates SLP and SLPB"):
        load("stacked.cell", template_a)


def test_stacked_pair_passes_where_the_template_has_room(tmp_path):
    roomy = edited_tree(tmp_path, template_edit=lambda text: text.replace(
        "stacked_gates = false", "stacked_gates = true"))
    cell = symbolic.parse(CASES / "stacked.cell")
    symbolic.check_columns(cell, roomy)


def test_crossing_run_fails(template_a):
    with pytest.raises(CellError, match=r"crossing.cell:\d+: in column \d the li1 of net"):
        load("crossing.cell", template_a)


def test_runs_of_one_net_may_meet(template_a):
    load("crossing_fixed.cell", template_a)


@pytest.mark.parametrize("row, width, passes", [
    ("n", "0.355", False), ("n", "0.36", True),
    ("p", "0.415", False), ("p", "0.42", True),
])
def test_least_width(tmp_path, template_a, row, width, passes):
    text = (CASES / "inverter.cell").read_text()
    old = "A/0.65" if row == "n" else "A/1.00"
    path = written(tmp_path, text.replace(old, f"A/{width}"))
    if passes:
        columns.load(path, template_a)
    else:
        with pytest.raises(CellError, match="under the least width"):
            columns.load(path, template_a)


def test_unused_pin_fails(tmp_path, template_a):
    path = written(tmp_path, (CASES / "inverter.cell").read_text().replace("pins A Y", "pins A Y Z"))
    with pytest.raises(CellError, match="pin Z is used by no row"):
        columns.load(path, template_a)


def test_net_without_wire_fails(tmp_path, template_a):
    path = written(tmp_path, "cell open_1\npins A B Y\nsupplies VPWR VGND VPB VNB\n"
                    "p VP A/1.00 Y B/1.00 VP\nn Y A/0.65 n1 B/0.65 VGND\n")
    with pytest.raises(CellError, match=r"net VP joins columns \[0, 4\] and has no wire"):
        symbolic.parse(path)


def test_missing_track_names_cell_track_and_template(tmp_path, template_a):
    path = written(tmp_path, (CASES / "crossing_fixed.cell").read_text() + "\nwire SLP met1 nine\n")
    with pytest.raises(CellError, match="cell crossing_1 asks for track 'nine', which template a lacks"):
        columns.load(path, template_a)


def test_gate_beside_diffusion_of_other_row_fails(tmp_path, template_a):
    path = written(tmp_path, "cell mixed_1\npins A\nsupplies VPWR VGND VPB VNB\n"
                    "p VPWR A/1.00 Y\nn VGND Y .\n")
    with pytest.raises(CellError):
        columns.load(path, template_a)


def test_mixed_widths_in_one_diffusion_fail(tmp_path, template_a):
    path = written(tmp_path, "cell nand_1\npins A B Y\nsupplies VPWR VGND VPB VNB\nwire Y met1 middle\n"
                    "p Y A/1.00 VPWR B/0.42 Y\nn Y A/0.65 n1 B/0.65 VGND\n")
    with pytest.raises(CellError, match="differ in width"):
        columns.load(path, template_a)


def test_two_nets_on_one_track_fail(tmp_path, template_a):
    path = written(tmp_path, (CASES.parent.parent / "cells" / "lpsr_nand2.cell").read_text().replace(
        "wire SLP  met1 2", "wire SLP  met1 middle"))
    with pytest.raises(CellError, match="net SLP on track middle overlaps net"):
        columns.load(path, template_a)


def test_short_p_row_names_both_lengths(tmp_path):
    path = written(tmp_path, "cell short_1\npins A Y\nsupplies VPWR VGND VPB VNB\n"
                    "p VPWR A/1.00 Y\nn VGND A/0.65 Y . .\n")
    with pytest.raises(CellError, match=r"edited.cell:4: cell short_1 has 3 places in its p row "
                                        r"and 5 in its n row"):
        symbolic.parse(path)
