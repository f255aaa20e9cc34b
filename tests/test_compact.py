import pytest

from conftest import CASES, cycle_graph, edited_tree
from georelax import build, compact, constraints


def minimum_width(template, name="inverter.cell"):
    return build.layout(CASES / name, template)[3]


def test_inverter_width_equals_hand_calculation(template_a):
    # column 0: diffusion edge 135 nm from the boundary, contact 40 nm inside it
    column0 = 135 + 40 + 85
    # column 1: licon.11 from the contact to the gate
    column1 = column0 + 85 + 55 + 75
    # column 2: li.3 between the gate pad's li1 and the Y run through the middle
    column2 = column1 + 85 + 170 + 85
    # right boundary: contact, licon.5a, then the diffusion's edge clearance
    assert minimum_width(template_a) == column2 + 85 + 40 + 135 == 1075


def test_access_exit_on_the_same_track_equals_hand_calculation(tmp_path, template_a):
    # Y's pad on the middle track with its exit to the left, then m1.2 to A's pad:
    # c2 - c1 grows from 340 to 145 + 140 + 140 + 145
    path = tmp_path / "inverter_middle.cell"
    path.write_text((CASES / "inverter.cell").read_text().replace("access Y bottom", "access Y middle"))
    assert build.layout(path, template_a)[3] == 1075 + (145 + 140 + 140 + 145) - 340 == 1305


def test_left_pad_moves_the_run_by_the_pad_shift(template_a):
    assert minimum_width(template_a, "inverter_left_pad.cell") == 1075 - 60


def test_spacing_just_past_the_limit_moves_by_the_difference(tmp_path, template_a):
    wider = edited_tree(tmp_path, rules_edit=lambda text: text.replace(
        'name = "li.3"\nkind = "space"\nlayers = ["li1", "li1"]\nvalue = 0.17',
        'name = "li.3"\nkind = "space"\nlayers = ["li1", "li1"]\nvalue = 0.175'))
    assert wider.rules.nm("li.3") == 175
    assert minimum_width(wider) == minimum_width(template_a) + 5


def test_width_rounds_up_to_the_site(template_a):
    cell, rects, width, minimum, _ = build.layout(CASES / "inverter.cell", template_a)
    assert width == 3 * 460 and minimum == 1075


def test_positive_cycle_fails_and_names_its_rules():
    graph = cycle_graph()
    with pytest.raises(compact.CompactError, match=r"positive cycle .* needs rules (li.3, m1.5|m1.5, li.3)"):
        compact.solve(graph, 460)


def test_longest_path_takes_the_larger_of_two_bounds_in_both_orders():
    for first, second in ((300, 200), (200, 300)):
        graph = constraints.Graph()
        graph.add("L", "a", first, "one")
        graph.add("L", "a", second, "two")
        graph.add("a", "R", 0, "end")
        x, width, minimum = compact.solve(graph, 460, centre=False)
        assert x["a"] == 300 and minimum == 300 and width == 460
