import pytest

from rufsdm import window


def marked():
    """Decisions that are +1 in the window's cycles only, by the cycle that uses them."""
    return [1 if window.FIRST_CYCLE <= cycle <= window.LAST_CYCLE else -1 for cycle in range(1, 231)]


def test_transistor_window_holds_its_cycles():
    assert window.mean(window.transistor(marked())) == 1.0


def test_transistor_window_one_cycle_off_fails():
    early = marked()[1:]
    late = [-1] + marked()
    assert window.mean(window.transistor(early)) < 1.0
    assert window.mean(window.transistor(late)) < 1.0


def test_model_entry_k_is_the_decision_of_cycle_k_plus_2():
    decisions = marked()
    entries = decisions[1:]
    assert window.model(entries) == window.transistor(decisions)
    assert window.mean(window.model(entries)) == 1.0
    assert window.mean(window.model(decisions)) < 1.0


def test_short_records_fail():
    with pytest.raises(window.WindowError):
        window.transistor([1] * (window.LAST_CYCLE - 1))
    with pytest.raises(window.WindowError):
        window.model([1] * (window.LAST_CYCLE - 2))
    with pytest.raises(window.WindowError):
        window.mean([])
