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
