import pytest

from conftest import ROOT, cycle_graph
from georelax import compact, constraints, optimum, template as template_module
from georelax.optimum import OptimumError


def boxes_graph(left_bound=400):
    """Boxes a (100 nm) and b (300 nm) in one band, in either order, 50 nm apart; b must start
    at 200 nm or later and a at left_bound or later."""
    graph = constraints.Graph()
    graph.exact("a.l", "a.r", 100, "width")
    graph.exact("b.l", "b.r", 300, "width")
    graph.add("L", "a.l", left_bound, "obstacle")
    graph.add("L", "b.l", 200, "obstacle")
    graph.add("a.r", "R", 0, "edge")
    graph.add("b.r", "R", 0, "edge")
    graph.either(("a.r", "b.l", 50, "space"), ("b.r", "a.l", 50, "space"))
    return graph


def test_left_choice_that_loses_is_a_miss_by_the_hand_calculation():
    # a first: a at 400 to 500, b at 550 to 850; b first: b at 200 to 500, a at 550 to 650
    graph = boxes_graph()
    _, _, compacted = compact.solve(graph, 10, centre=False)
    best = optimum.solve(graph, "boxes")
    assert (compacted, best) == (850, 650)
    result = optimum.Result("boxes", "hand", compacted, best, 460)
    assert not result.at_optimum and result.compactor - result.ilp == 200
    assert (result.compactor_sites, result.ilp_sites) == (2, 2)


def test_left_choice_that_wins_is_at_the_optimum():
    graph = boxes_graph(left_bound=0)
    _, _, compacted = compact.solve(graph, 10, centre=False)
    assert compacted == optimum.solve(graph, "boxes") == 500


def test_loss_inside_one_site_is_still_a_miss():
    # 2770 and 3200 nm both round to 7 sites of 460 nm, and 430 nm is lost
    result = optimum.Result("cell", "a", 3200, 2770, 460)
    assert result.compactor_sites == result.ilp_sites == 7 and not result.at_optimum


def test_positive_cycle_fails_in_both_solvers():
    graph = cycle_graph()
    with pytest.raises(compact.CompactError, match="positive cycle"):
        compact.solve(graph, 460)
    with pytest.raises(OptimumError, match="cycle: no layout exists"):
        optimum.solve(graph, "cycle")


def packing(count):
    """count boxes of different widths in one band, each pair in either order."""
    graph = constraints.Graph()
    for index in range(count):
        graph.exact(f"{index}.l", f"{index}.r", 100 + 37 * index, "width")
        graph.add("L", f"{index}.l", (index * 53) % 170, "edge")
        graph.add(f"{index}.r", "R", 0, "edge")
    for first in range(count):
        for second in range(first + 1, count):
            graph.either((f"{first}.r", f"{second}.l", 40 + first, "space"),
                         (f"{second}.r", f"{first}.l", 40 + second, "space"))
    return graph


def test_conflict_limit_too_small_to_prove_fails():
    with pytest.raises(OptimumError, match="packing: the solver stopped without a proof of optimality"):
        optimum.solve(packing(9), "packing", conflicts=1)


def test_ilp_above_the_compactor_fails(monkeypatch):
    template = template_module.load(ROOT / "templates" / "a.toml", ROOT)
    source = optimum.sources(template)[0]
    compactor = optimum.compare(source, template).compactor
    monkeypatch.setattr(optimum, "solve", lambda *args, **kwargs: compactor + 5)
    with pytest.raises(OptimumError, match=f"the ILP width {compactor + 5} nm is above the compactor's"):
        optimum.compare(source, template)
