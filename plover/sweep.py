"""Supply steps of the sweep and their time scale r(V).

r(V) is the clock-to-Q of sg13g2_dfrbp_1, CLK rise to Q rise at the kit's second slew and
second load, at V over the same at 1.20 V (Supply sweep, in the architecture). It is measured
once, rounded to three significant digits and committed in cells/sweep/steps.toml, so that a
change of code that moves a clock-to-Q by a fraction of a picosecond moves neither a deck nor a
bound (Design review, row V5). The measurement decks keep the nominal time step of 10 ps and
the window that doubles while the output has not settled, and lengthen the card's init steps
ten times: at 0.60 V the flop's clock-to-Q is about 2.5 ns, longer than the 1 ns init step of
the card at this load, so the nominal init would leave the state unset.
"""
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from plover.cards import find_card
from plover.deck import NOMINAL, arc_deck
from plover.measure import DELAY_TEMPLATE, point_figures

STEPS_FILE = Path(__file__).resolve().parent.parent / "cells" / "sweep" / "steps.toml"
VDDS = tuple(round(0.60 + 0.05 * index, 2) for index in range(13))   # 0.60 ... 1.20 V
REFERENCE_CELL = "sg13g2_dfrbp_1"
REFERENCE_CASE = "capture_one"          # CLK rise, Q rise
REFERENCE_PIN = "Q"
INIT_STRETCH = 10                       # measurement decks' init steps over the card's
DIGITS = 3                              # significant digits of the committed r(V)
TOLERANCE = 0.01                        # a new measurement agrees within 1 %


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Step:
    vdd: float
    scale: float                        # r(V), committed
    clock_to_q_ns: float                # the measured reference delay at V


def step_name(vdd):
    """0.6 -> '0p60V', as the library and corner names write a supply."""
    return f"{vdd:.2f}V".replace(".", "p")


def step_corner(vdd, scale=1.0):
    """The corner of one supply step; 1.20 V is the nominal corner itself, so that step is made
    from the nominal library's decks."""
    if round(vdd, 2) == NOMINAL.vdd:
        return NOMINAL
    return replace(NOMINAL, name=f"typ_{step_name(vdd)}_25C", vdd=round(vdd, 2))


def rounded(value, digits=DIGITS):
    return float(f"{value:.{digits}g}")


def reference_point(kit):
    """The kit's second slew and second load of its delay template."""
    template = kit.header().templates[DELAY_TEMPLATE]
    return template.indices[0][1], template.indices[1][1]


def measurement_card(kit):
    card = find_card(REFERENCE_CELL, kit=kit)
    if card.least_step_ns is None or card.step_ns_per_pf is None:
        return replace(card, step_ns=card.step_ns * INIT_STRETCH)
    return replace(card, step_ns=card.step_ns * INIT_STRETCH,
                   least_step_ns=card.least_step_ns * INIT_STRETCH,
                   step_ns_per_pf=card.step_ns_per_pf * INIT_STRETCH)


def reference_decks(kit, vdds):
    card = measurement_card(kit)
    point = reference_point(kit)
    return card, [arc_deck(card, REFERENCE_CASE, [point], kit, step_corner(vdd)) for vdd in vdds]


def measure_delays(kit, runner, vdds):
    """vdd -> measured reference clock-to-Q in ns; every supply must give one."""
    vdds = sorted(set(round(v, 2) for v in vdds) | {NOMINAL.vdd})
    card, decks = reference_decks(kit, vdds)
    results = runner.run(decks)
    delays = {}
    failures = []
    for vdd, result in zip(vdds, results):
        failures += [f"{vdd:.2f} V: {failure.message}" for failure in result.failures]
        figures, problems = point_figures(result, REFERENCE_PIN, "rise", vdd)
        failures += [f"{vdd:.2f} V: {problem}" for problem in problems]
        values = list(figures.values())
        if len(values) == 1 and len(values[0]) == 1:
            delays[vdd] = values[0][0][0]
        elif not problems and not result.failures:
            failures.append(f"{vdd:.2f} V: the reference deck gave no clock-to-Q")
    if failures:
        raise SweepError("r(V) measurement failed: " + "; ".join(failures))
    return delays


def scales(delays):
    """vdd -> Step with r(V) rounded to three significant digits."""
    nominal = delays.get(NOMINAL.vdd)
    if nominal is None or nominal <= 0:
        raise SweepError("no positive clock-to-Q at the nominal supply")
    steps = {}
    for vdd, delay in sorted(delays.items()):
        if delay <= 0:
            raise SweepError(f"{vdd:.2f} V: clock-to-Q {delay:g} ns is not positive")
        steps[vdd] = Step(vdd, rounded(delay / nominal), delay)
    return steps


def steps_text(steps, command, point):
    lines = ["# Generated file, do not edit: made by",
             f"# `{command}`.",
             f"# r(V) is the clock-to-Q of {REFERENCE_CELL}, CLK rise to Q rise at {point[0]:g} ns "
             f"and {point[1]:g} pF,",
             "# at V over the same at 1.20 V, rounded to three significant digits; the delay is "
             "in ns.",
             f'reference = {{ cell = "{REFERENCE_CELL}", case = "{REFERENCE_CASE}", '
             f'slew_ns = {point[0]:g}, load_pf = {point[1]:g} }}', ""]
    for vdd, step in sorted(steps.items()):
        lines += ["[[step]]", f"vdd = {vdd:.2f}", f"scale = {step.scale:g}",
                  f"clock_to_q_ns = {step.clock_to_q_ns:.6g}", ""]
    return "\n".join(lines)


def read_steps(path=STEPS_FILE):
    """vdd -> Step from the committed file; a missing, garbled or incomplete file fails."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SweepError(f"{path}: no such file; run plover scale") from None
    except tomllib.TOMLDecodeError as error:
        raise SweepError(f"{path}: {error}") from None
    steps = {}
    for entry in data.get("step", []):
        try:
            vdd = round(float(entry["vdd"]), 2)
            step = Step(vdd, float(entry["scale"]), float(entry["clock_to_q_ns"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SweepError(f"{path}: step {entry}: {error}") from None
        if vdd in steps:
            raise SweepError(f"{path}: {vdd:.2f} V is listed twice")
        if step.scale <= 0:
            raise SweepError(f"{path}: {vdd:.2f} V: scale {step.scale:g} is not positive")
        steps[vdd] = step
    missing = [vdd for vdd in VDDS if vdd not in steps]
    if missing:
        raise SweepError(f"{path}: no step at {', '.join(f'{v:.2f}' for v in missing)} V")
    extra = [vdd for vdd in steps if vdd not in VDDS]
    if extra:
        raise SweepError(f"{path}: {', '.join(f'{v:.2f}' for v in extra)} V is no sweep step")
    if steps[NOMINAL.vdd].scale != 1:
        raise SweepError(f"{path}: r(1.20 V) is {steps[NOMINAL.vdd].scale:g}, not 1")
    ordered = [steps[vdd].scale for vdd in VDDS]
    if any(lower <= upper for lower, upper in zip(ordered, ordered[1:])):
        raise SweepError(f"{path}: r(V) does not fall as the supply rises")
    return steps


def disagreements(committed, measured, tolerance=TOLERANCE):
    """Steps whose new measurement of r(V) lies more than the tolerance from the committed one."""
    found = []
    nominal = measured[NOMINAL.vdd].clock_to_q_ns
    for vdd, step in sorted(measured.items()):
        if vdd not in committed:
            found.append(f"{vdd:.2f} V: not a committed step")
            continue
        scale = step.clock_to_q_ns / nominal
        share = abs(scale / committed[vdd].scale - 1)
        if share > tolerance:
            found.append(f"{vdd:.2f} V: measured r(V) {scale:.4g} against "
                         f"{committed[vdd].scale:g} committed ({share * 100:.2f} %)")
    return found
