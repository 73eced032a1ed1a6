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


# SECANT STEPS ON THE PUSHOUT
def pushout(d0=180e-12, a=360e-24, capture=0.040, flips=None, runt=None):
    """Clock-to-Q of d0 + a / (s - capture) at offset s in ns, no edge at or below the capture
    offset. flips: offsets where the output switches and flips back (no edge); runt: offsets
    that fail with a delay below the limit, as a runt pulse would."""
    def judged(found, values, reference):
        offset = values["offset"]
        if reference is None:
            return Outcome(True, d0, "far")
        if offset <= capture or (flips and flips[0] <= offset <= flips[1]):
            return Outcome(False, None, "no edge")
        delay = d0 + a / ((offset - capture) * 1e-9)
        if runt and runt[0] <= offset <= runt[1]:
            return Outcome(False, 0.5 * d0, "runt")
        return Outcome(delay <= reference * 1.1, delay, "")
    return judged


def asked_offsets(found, judged, rounds=40):
    asked = []
    for _ in range(rounds):
        bracket = (found.low, found.high)
        for offset in found.pending():
            if found.started and offset == found.middle:
                assert bracket[0] < offset < bracket[1]
            asked.append(offset)
            found.record(offset, {"offset": offset})
        found.advance(judged)
        if found.done:
            break
    return asked


# The limit of 180 + 360 / (s - 40) ps at 10 % pushout is s = 60 ps, where plain regula falsi
# holds the failing end at 50 ps and creeps down from 80 ps (Design review, row W1).
def test_convex_pushout_ends_within_the_resolution_inside_the_cap():
    found = search(low=0.050, high=0.080, far=1.0)
    asked_offsets(found, pushout())
    assert found.failure is None
    assert 0.060 <= found.value < 0.060 + RESOLUTION_NS
    assert found.secants >= 1 and found.steps <= 8


def test_secant_beats_bisection_on_a_narrow_bracket():
    secant = search(low=0.056, high=0.064, far=1.0)
    asked_offsets(secant, pushout())
    assert 0.060 <= secant.value < 0.060 + RESOLUTION_NS
    assert secant.steps <= 3


# A failing end whose margin has the wrong sign, as a runt pulse gives, and an output that
# switches and flips back, which gives no delay, are bisected and never stepped outside the
# bracket (Design review, row W2).
@pytest.mark.parametrize("kind", ["runt", "flips"])
def test_wrong_margin_or_no_edge_is_bisected_inside_the_bracket(kind):
    judged = pushout(runt=(0.0, 0.0599)) if kind == "runt" else pushout(flips=(0.0, 0.0599))
    found = search(low=0.050, high=0.080, far=1.0)
    asked = asked_offsets(found, judged)
    assert found.failure is None
    assert 0.060 <= found.value < 0.060 + RESOLUTION_NS
    assert all(0.050 <= offset <= 0.080 for offset in asked if offset != 1.0)


# NEIGHBOURS' BRACKETS
def test_neighbours_bracket_that_misses_is_widened():
    found = search(low=0.070, high=0.074, far=1.0)
    found.fallback = (-0.5, 0.5)
    asked_offsets(found, pushout())
    assert found.failure is None and found.widened >= 1 and found.fallback is not None
    assert 0.060 <= found.value < 0.060 + RESOLUTION_NS


def test_neighbours_bracket_far_off_falls_back_to_the_first_wave_bracket():
    found = search(low=0.400, high=0.404, far=1.0)
    found.fallback = (-0.5, 0.5)
    asked_offsets(found, pushout())
    assert found.failure is None and found.fallback is None
    assert 0.060 <= found.value < 0.060 + RESOLUTION_NS
    # the first wave's bracket fails like any other
    found = search(low=0.400, high=0.404, far=1.0)
    found.fallback = (0.300, 0.301)
    asked_offsets(found, pushout())
    assert found.value is None and "every end passes" in found.failure


def test_failed_probe_does_not_fall_back():
    found = search(low=0.056, high=0.064, far=1.0)
    found.fallback = (-0.5, 0.5)
    found.fail("probe at 0.0560 ns failed: no value for out_end")
    assert found.done and found.value is None and "no value" in found.failure


# PLACING FROM EARLIER WAVES
AXIS_1 = (0.0186, 0.3, 0.9, 2.5074)
AXIS_2 = (0.0186, 0.2, 1.263, 2.5074)


def grid_of(function):
    return {(x, y): function(x, y) for x in AXIS_1 for y in AXIS_2}


@pytest.mark.parametrize("point", [(0.5, 0.7), (2.0, 1.9), (0.3, 2.2), (1.7, 0.2)],
                         ids=["inside", "last interval", "on a line of axis 1",
                              "on a line of axis 2"])
def test_interpolation_off_the_grid_in_both_axes(point):
    from plover.constraints import interpolate

    bilinear = lambda x, y: 0.1 + 0.2 * x - 0.05 * y + 0.03 * x * y
    assert len({bilinear(x, y) for x in AXIS_1[::3] for y in AXIS_2[::3]}) == 4
    assert interpolate(point, grid_of(bilinear)) == pytest.approx(bilinear(*point), abs=1e-12)
    # through three values a side the curve of a quadratic in each axis is exact
    curve = lambda x, y: (0.1 + 0.2 * x - 0.03 * x * x) * (1.0 - 0.1 * y + 0.02 * y * y)
    assert interpolate(point, grid_of(curve), curved=True) == \
        pytest.approx(curve(*point), abs=1e-12)


def test_interpolation_needs_every_value_around_the_point():
    from plover.constraints import interpolate

    known = grid_of(lambda x, y: x + y)
    assert interpolate((3.0, 0.5), known) is None
    assert interpolate((0.5, 0.01), known) is None
    del known[(0.3, 0.2)]
    assert interpolate((1.5, 0.7), known) == pytest.approx(2.2)
    assert interpolate((0.5, 0.7), known) is None
    known[(0.9, 1.263)] = None
    assert interpolate((1.0, 1.0), known) is None


# A pulse search bisects where an edge search on the same margin takes secant steps (Design
# review, row C9).
def test_pulse_search_bisects_where_an_edge_search_takes_secants():
    hold = Constraint("GATE", "CLK", "hold_rising", {"rise": "quiet", "fall": "pulse"},
                      {"rise": "low", "fall": "high"})
    gated = Probe("high", (), "GCLK", "rise")
    pulse = Search(None, hold, gated, "fall", (0.0186, 0.0186), 0.050, 0.080, 1.0)
    asked_offsets(pulse, pushout())
    assert pulse.failure is None and pulse.secants == 0
    assert 0.060 <= pulse.value < 0.060 + RESOLUTION_NS
    edge = search(low=0.050, high=0.080, far=1.0)
    asked_offsets(edge, pushout())
    assert edge.secants >= 1 and pulse.steps <= 6
