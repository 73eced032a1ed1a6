from dataclasses import dataclass

PUSHOUT = 0.10                     # edge: delay at most 10 % above the reference
QUIET = 0.10                       # quiet: within 10 % of the swing of its rail


class CriterionError(Exception):
    pass


@dataclass(frozen=True)
class Outcome:
    passed: bool
    delay: float | None            # output delay from the related edge, s, where there is one
    detail: str


def rail_of(expect):
    return {"rise": 1, "fall": 0, "0": 0, "1": 1}[expect]


def switched(values, expect, vdd):
    """The output ends within the quiet share of the rail it must reach."""
    return abs(values["out_end"] - rail_of(expect) * vdd) <= QUIET * vdd


def edge(values, probe, vdd, reference):
    """The output reaches its new rail, no later than the reference delay plus the pushout."""
    if not switched(values, probe.expect, vdd):
        return Outcome(False, None, f"{probe.output} ends at {values['out_end']:.3f} V")
    if "tout" not in values:
        raise CriterionError(f"{probe.output} ends on its new rail with no crossing printed")
    delay = values["tout"] - values["tc"]
    if reference is None:
        return Outcome(True, delay, "reference")
    limit = reference * (1 + PUSHOUT)
    if delay > limit:
        return Outcome(False, delay, f"delay {delay * 1e12:.2f} ps above {limit * 1e12:.2f} ps")
    return Outcome(True, delay, f"delay {delay * 1e12:.2f} ps")


def quiet(values, probe, vdd, reference=None):
    """The output stays near its rail for the whole window, and the storage node ends at its own."""
    rail = rail_of(probe.expect) * vdd
    away = max(abs(values["out_max"] - rail), abs(values["out_min"] - rail))
    if away > QUIET * vdd:
        return Outcome(False, None, f"{probe.output} moves {away:.3f} V from its rail")
    node, level = probe.storage
    if abs(values["node_end"] - level * vdd) > QUIET * vdd:
        return Outcome(False, None, f"{node} ends at {values['node_end']:.3f} V")
    return Outcome(True, None, "quiet")


# Clear and preset released close together: the input released last decides the state. The probe
# names the output level that this order must leave. Where the output has to move (fall or rise,
# the input released first lets it go), only its final level and the storage node are judged,
# because its edge belongs to the constrained input and has no delay from the related one. Where
# it already stands there (0 or 1), it must also stay within 10 % of the swing of that rail.
def release(values, probe, vdd, reference=None):
    missing = [key for key in ("out_end", "out_max", "out_min", "node_end") if key not in values]
    if missing or probe.storage is None:
        raise CriterionError(f"release probe {probe.name} lacks {', '.join(missing) or 'storage'}")
    if probe.expect in ("0", "1"):
        return quiet(values, probe, vdd)
    if not switched(values, probe.expect, vdd):
        return Outcome(False, None, f"{probe.output} ends at {values['out_end']:.3f} V")
    node, level = probe.storage
    if abs(values["node_end"] - level * vdd) > QUIET * vdd:
        return Outcome(False, None, f"{node} ends at {values['node_end']:.3f} V")
    return Outcome(True, None, "released")


# A latch closing: the constrained data edge must still pass through the transparent latch, so Q
# reaches its new rail and holds it a window after the enable closes, and its delay from the data
# edge (tdmid, the middle of the data ramp) is at most PUSHOUT above the transparent delay of a
# reference probe whose data edge comes long before the enable closes.
def latch(values, probe, vdd, reference):
    if "tdmid" not in values:
        raise CriterionError(f"latch probe {probe.name} printed no data edge time")
    if not switched(values, probe.expect, vdd):
        return Outcome(False, None, f"{probe.output} ends at {values['out_end']:.3f} V")
    if "tout" not in values:
        raise CriterionError(f"{probe.output} ends on its new rail with no crossing printed")
    delay = values["tout"] - values["tdmid"]
    if reference is None:
        return Outcome(True, delay, "reference")
    limit = reference * (1 + PUSHOUT)
    if delay > limit:
        return Outcome(False, delay, f"delay from data {delay * 1e12:.2f} ps above "
                                     f"{limit * 1e12:.2f} ps")
    return Outcome(True, delay, f"delay from data {delay * 1e12:.2f} ps")


# A clock gate whose enable falls after the clock rises: the gated clock must rise as an edge
# probe does, on time, and then not fall back through PULSE_HIGH of the swing before the window
# ends (the clock stays high through it), so a pulse cut short or dented by the closing latch
# fails. pulse_low is the lowest simulated sample after the first rise through PULSE_HIGH, which
# lies at or above it unless the output falls back (Design review, row C11).
PULSE_HIGH = 0.9


def pulse(values, probe, vdd, reference):
    found = edge(values, probe, vdd, reference)
    if not found.passed:
        return found
    if "pulse_low" not in values:
        raise CriterionError(f"pulse probe {probe.name} printed no lowest level after its rise")
    if values["pulse_low"] < PULSE_HIGH * vdd:
        return Outcome(False, found.delay, f"{probe.output} falls back to "
                                           f"{values['pulse_low']:.3f} V after rising")
    return Outcome(True, found.delay, found.detail + ", held high")


CRITERIA = {"edge": edge, "quiet": quiet, "release": release, "latch": latch, "pulse": pulse}
NEEDS_REFERENCE = {"edge": True, "quiet": False, "release": False, "latch": True, "pulse": True}
# A latch's transparent delay follows the data slew, so each point takes a reference probe of its
# own instead of one shared along the constrained slews of a table.
OWN_REFERENCE = ("latch",)


def judge(criterion, values, probe, vdd, reference=None):
    if criterion not in CRITERIA:
        raise CriterionError(f"unknown criterion {criterion}")
    return CRITERIA[criterion](values, probe, vdd, reference)
