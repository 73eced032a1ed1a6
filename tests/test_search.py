import pytest

from plover.cards import Constraint, Probe
from plover.constraints import RESOLUTION_NS, STEP_CAP, Search
from plover.criteria import Outcome

SETUP = Constraint("D", "CLK", "setup_rising", "edge", {"rise": "one"})
PROBE = Probe("one", (), "Q", "rise")


def search(low=-0.5, high=0.5, far=1.5, step_cap=STEP_CAP):
    return Search(None, SETUP, PROBE, "rise", (0.0186, 0.0186), low, high, far,
                  step_cap=step_cap)


def threshold(limit, reference_switches=True):
    """A judge under which every offset at or above the limit passes."""
    def judged(found, values, reference):
        offset = values["offset"]
        if reference is None:
            return Outcome(reference_switches, 1e-10 if reference_switches else None, "far")
        return Outcome(offset >= limit, 1e-10, "")
    return judged


def drive(found, judged, rounds=40):
    for _ in range(rounds):
        for offset in found.pending():
            found.record(offset, {"offset": offset})
        found.advance(judged)
        if found.done:
            break
    return found


@pytest.mark.parametrize("limit", [0.1234, -0.3, 0.4999])
def test_bisection_ends_on_the_passing_side_within_the_resolution(limit):
    found = drive(search(), threshold(limit))
    assert found.failure is None
    assert limit <= found.value < limit + RESOLUTION_NS
    assert found.steps <= 12


def test_bracket_is_widened_towards_the_limit():
    found = drive(search(), threshold(1.2))
    assert found.failure is None and found.widened == 1
    assert 1.2 <= found.value < 1.2 + RESOLUTION_NS
    found = drive(search(), threshold(-1.1))
    assert found.failure is None and found.widened == 1 and found.low < -1.1


def test_probe_that_never_captures_is_a_failed_point():
    found = drive(search(), threshold(100.0))
    assert found.value is None and "every end fails after 4 widenings" in found.failure


def test_probe_that_always_captures_is_a_failed_point():
    found = drive(search(), threshold(-100.0))
    assert found.value is None and "every end passes after 4 widenings" in found.failure


def test_bracket_on_the_wrong_side_is_a_failed_point():
    def inverted(found, values, reference):
        if reference is None:
            return Outcome(True, 1e-10, "far")
        return Outcome(values["offset"] < 0.1, 1e-10, "")
    found = drive(search(), inverted)
    assert found.value is None and "wrong side" in found.failure


def test_step_cap_fires():
    found = drive(search(step_cap=5), threshold(0.1234))
    assert found.value is None and "did not reach 0.5 ps in 5 steps" in found.failure


def test_reference_that_does_not_switch_is_a_failed_point():
    found = drive(search(), threshold(0.1, reference_switches=False))
    assert found.value is None and "reference probe" in found.failure


def test_a_probe_is_only_asked_for_once():
    found = search()
    asked = []
    judged = threshold(0.2)
    for _ in range(30):
        pending = found.pending()
        asked += pending
        for offset in pending:
            found.record(offset, {"offset": offset})
        found.advance(judged)
        if found.done:
            break
    assert len(asked) == len(set(asked))
    assert len(asked) == 3 + found.steps
