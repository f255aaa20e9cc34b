import pytest

from georelax.characterise import CharacteriseError
from georelax.leakage import State, extreme, tied


def test_state_just_past_five_percent_is_unresolved():
    assert State("a", 1.0e-12, 1.05e-12).resolved
    assert not State("a", 1.0e-12, 1.0501e-12).resolved
    assert not State("a", 1.0e-12, 0.9499e-12).resolved


def test_vectors_closer_than_their_gmin_movement_tie():
    first, second = State("A=0", 2.0e-12, 2.02e-12), State("A=1", 2.01e-12, 2.01e-12)
    assert tied(first, second)
    assert extreme([first, second]) is None and extreme([first, second], worst=False) is None


@pytest.mark.parametrize("order", [0, 1])
def test_unequal_vectors_give_the_same_worst_and_least_in_both_orders(order):
    low, high = State("A=0", 1.0e-12, 1.0e-12), State("A=1", 3.0e-12, 3.0e-12)
    states = [low, high] if order == 0 else [high, low]
    assert extreme(states, worst=True) is high
    assert extreme(states, worst=False) is low


def test_lead_just_over_the_movement_is_reported():
    first, second = State("A=0", 2.0e-12, 2.0e-12), State("A=1", 2.1e-12, 2.099e-12)
    assert extreme([first, second]) is second


def test_no_state_fails():
    with pytest.raises(CharacteriseError, match="no leakage state"):
        extreme([])


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("lead, named", [(0.0099, False), (0.0101, True)])
def test_a_lead_must_pass_one_percent(order, lead, named):
    # lead as a share of the larger state; no gmin movement, so only the 1% floor can tie the two
    low, high = State("A=0", 4.0e-12 * (1 - lead), 4.0e-12 * (1 - lead)), State("A=1", 4.0e-12, 4.0e-12)
    states = [low, high] if order == 0 else [high, low]
    assert (extreme(states, worst=True) is high) == named
    assert (extreme(states, worst=False) is low) == named
    if not named:
        assert extreme(states, worst=True) is None and extreme(states, worst=False) is None


def test_a_lead_of_noise_names_no_worst():
    # the keeper's retention-1 states at tt in the sessions of 6a8c4db
    found = [State("A=0 B=0", 4.09992e-12, 4.09992e-12), State("A=0 B=1", 4.09985e-12, 4.09985e-12),
             State("A=1 B=0", 4.09974e-12, 4.09974e-12), State("A=1 B=1", 0.05517e-12, 0.05517e-12)]
    assert extreme(found, worst=True) is None
    assert extreme(found, worst=False) is found[3]


def test_an_unsettled_state_names_no_extreme():
    low, high = State("A=0", 1.0e-12, 1.0e-12), State("A=1", 3.0e-12, 3.0e-12, settled=False)
    assert extreme([low, high], worst=True) is None
    assert extreme([low, high], worst=False) is None


def test_report_prints_an_unsettled_state_as_no_number(tmp_path):
    import json
    from georelax.leakage import report
    plan = {"leak.g17.0": {"mode": "deep", "levels": {"A": 0}}, "leak.g17.1": {"mode": "deep", "levels": {"A": 1}}}
    values = {"leak.g17.0": 1e-12, "leak.g18.0": 1e-12, "leak.g17.1": 5e-12, "leak.g18.1": 5e-12}
    path = tmp_path / "results.json"
    path.write_text(json.dumps({"cell": "c", "corner": "tt", "plan": plan, "values": values,
                                "misses": [{"state": "leak.g17.1", "label": "deep/A1", "reason": "r"}]}))
    lines = report([path])
    assert lines[-1] == "c,tt,deep,A=1,unsettled,0.00,yes,"
    assert lines[-2] == "c,tt,deep,A=0,1,0.00,yes,"
