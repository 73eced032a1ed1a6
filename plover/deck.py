import hashlib
import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from plover.cards import CardError
from plover.criteria import PULSE_HIGH

TEMPLATE_DIR = Path(__file__).resolve().parent / "decks"

TIME_STEP = 10e-12
SETTLE = 1.0e-9                    # after the measured ramp, unloaded
PER_FARAD = 1.5e4                  # extra window per farad of load (15 ns per pF)
SETTLED_SHARE = 0.01               # output within 1 % of its rail at the window's end
STARTED_SHARE = 0.005              # and within 0.5 % of its rail when the measured edge starts
QUIET_SHARE = 0.1                  # constraint probes: an output within 10 % of a rail is at it
CAP_SLEW = 0.0966e-9               # 20-80 % transition of the capacitance ramps
WAVE_FILE = "wave_{}.txt"          # written by arc.sp for each point


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    signoff: str                   # the corner's name in signoff/*.toml


NOMINAL = Corner("typ_1p20V_25C", "mos_tt", 1.2, 25.0, "typ")


@dataclass
class Deck:
    name: str
    text: str
    points: list                   # one dict per point, for the caller
    fields: tuple                  # names every point must print
    expected_errors: tuple = ()    # regexes of error lines that are outcomes, not failures
    meta: dict = field(default_factory=dict)
    point_files: str | None = None # name of the file each point writes, formatted with its index


def render(template, values):
    text = (TEMPLATE_DIR / template).read_text()

    def substitute(match):
        key = match.group(1)
        if key not in values:
            raise KeyError(f"{template}: no value for @{key}@")
        return str(values[key])

    text = re.sub(r"@([A-Z0-9_]+)@", substitute, text)
    return text


def spice_name(pin):
    return pin.lower()


def number(value):
    return f"{value:.6g}"


def port_nodes(card, ports):
    nodes = []
    for port in ports:
        if port in ("VDD", "VSS"):
            nodes.append(port.lower())
        elif port in card.pins:
            nodes.append(spice_name(port))
        else:
            raise CardError(f"{card.cell}: netlist port {port} is not in the card")
    return " ".join(nodes)


def common_values(card, kit, corner, title):
    """Template values that every deck of a cell at a corner shares."""
    return {"TITLE": title, "SECTION": corner.section, "NETLIST": kit.netlist,
            "VDD": number(corner.vdd), "TEMP": number(corner.temp),
            "PORTS": port_nodes(card, kit.subckt_ports(card.cell)), "CELL": card.cell}


# A vector of one value is a scalar in ngspice and cannot be indexed, so every vector
# carries its last value twice. compose reads "a -b" as a difference, so a negative value is
# put in parentheses.
def vector(values):
    values = [f"({value})" if value.startswith("-") else value for value in values]
    return " ".join(values + values[-1:])


def side_blocks(side_pins, sides_per_point, indent="  "):
    params = " ".join(f"side_{spice_name(pin)}=0" for pin in side_pins)
    vectors = []
    alters = []
    for pin in side_pins:
        name = spice_name(pin)
        levels = vector(str(side[pin]) for side in sides_per_point)
        vectors.append(f"compose side_{name} values {levels}")
        alters.append(f"{indent}let level_{name} = side_{name}[n]")
        alters.append(f"{indent}alterparam side_{name} = $&level_{name}")
    return params, "\n".join(vectors), "\n".join(alters)


@dataclass(frozen=True)
class Levels:
    delay: float                   # share of the swing where delay is taken
    lower: float                   # slew thresholds
    upper: float
    derate: float                  # slew_derate_from_library

    @property
    def swing(self):
        """Share of a full-swing ramp's time that a table slew index stands for."""
        return self.derate * (self.upper - self.lower)


# Read from the kit's header, where rise and fall thresholds must agree.
def kit_levels(header):
    values = header.thresholds
    pairs = {}
    for name in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                 "slew_upper_threshold_pct"):
        rise, fall = values[f"{name}_rise"], values[f"{name}_fall"]
        if rise != fall:
            raise CardError(f"kit header: {name} differs for rise and fall")
        pairs[name] = rise / 100
    if pairs["input_threshold_pct"] != pairs["output_threshold_pct"]:
        raise CardError("kit header: input and output delay thresholds differ")
    return Levels(pairs["input_threshold_pct"], pairs["slew_lower_threshold_pct"],
                  pairs["slew_upper_threshold_pct"], header.slew_derate_from_library)


# STIMULUS
def step_time(index, step, extra=0.0):
    """Start of init step index: a number where step is in seconds, or an expression of the
    deck parameter that step names."""
    if isinstance(step, str):
        return f"{{{index}*{step}+{number(extra)}}}" if extra else f"{{{index}*{step}}}"
    return number(index * step + extra)


def init_points(card, steps, pin, vdd, step):
    """PWL points of one input through the init steps, and its level after them."""
    edge = card.edge_ps * 1e-12
    level = steps[0].get(pin, 0) if steps else 0
    points = [("0", number(level * vdd))]
    for index, levels in enumerate(steps[1:], start=1):
        if pin in levels and levels[pin] != level:
            points += [(step_time(index, step), number(level * vdd)),
                       (step_time(index, step, edge), number(levels[pin] * vdd))]
            level = levels[pin]
    return points, level


def edge_step(case):
    """Init steps before the measured edge, a side state counting as one."""
    return len(case.init) + (1 if case.sides else 0)


def case_sources(card, case, vdd, swing, step=None):
    """Sources of a case and the time of its measured edge. With step naming a deck parameter,
    the times are expressions of it and the edge time is None."""
    if step is None:
        step = card.step_ns * 1e-9
    edge = card.edge_ps * 1e-12
    side_pins = sorted({pin for side in case.sides for pin in side})
    steps = list(case.init)
    count = edge_step(case)
    tedge = None if isinstance(step, str) else count * step

    lines = []
    for pin in card.inputs:
        points, level = init_points(card, steps, pin, vdd, step)
        if pin in side_pins:
            name = spice_name(pin)
            points += [(step_time(len(steps), step), number(level * vdd)),
                       (step_time(len(steps), step, edge), f"{{side_{name}*vdd}}")]
        if pin == case.edge_pin:
            target = 1 if case.edge == "rise" else 0
            if level == target:
                raise CardError(f"{card.cell}: case {case.name} leaves {pin} at its target level")
            start = step_time(count, step)
            ramp = (f"{{{count}*{step}+slew/{number(swing)}}}" if isinstance(step, str)
                    else f"{{{start}+slew/{number(swing)}}}")
            points += [(start, number(level * vdd)), (ramp, number(target * vdd))]
        pwl = " ".join(f"{time} {value}" for time, value in points)
        lines.append(f"V{spice_name(pin)} {spice_name(pin)} 0 PWL({pwl})")
    return "\n".join(lines), tedge, side_pins


def load_lines(card):
    lines = []
    for pin in card.outputs:
        name = spice_name(pin)
        lines.append(f"VM{name} {name} {name}_load 0")
        lines.append(f"CL{name} {name}_load 0 {{cload}}")
    return "\n".join(lines)


# ARC DECKS
def arc_deck(card, case_name, grid_points, kit, corner=NOMINAL, side=None):
    case = card.cases[case_name]
    outputs = card.outputs_of(case_name)
    sides = list(case.sides) or [{}]
    levels = kit_levels(kit.header())
    sources, _, side_pins = case_sources(card, case, corner.vdd, levels.swing, "tinit")

    chosen = range(len(sides)) if side is None else [side]
    points = []
    for side_index, (slew, load) in itertools.product(chosen, grid_points):
        points.append({"side": side_index, "slew": slew, "load": load,
                       "tedge": edge_step(case) * card.init_step(load) * 1e-9})
    params, vectors, alters = side_blocks(side_pins, [sides[p["side"]] for p in points])

    vdd = corner.vdd
    high = number(vdd * (1 - SETTLED_SHARE))
    low = number(vdd * SETTLED_SHARE)
    meas_end = []
    settled = []
    meas = []
    fields = ["tin", "tedge"]
    waves = []
    for pin, edge in sorted(outputs.items()):
        name = spice_name(pin)
        waves.append(f"v({name}) i(vm{name})")
        meas_end.append(f"    let vend_{name} = v({name})[length(v({name})) - 1]")
        settled.append(f"(vend_{name} gt {high})" if edge == "rise" else f"(vend_{name} lt {low})")
        meas.append(f"  meas tran vstart_{name} find v({name}) at=$&tedge")
        fields.append(f"vstart_{name}")
        for label, share in (("tmid", levels.delay), ("tlow", levels.lower),
                             ("thigh", levels.upper)):
            meas.append(f"  meas tran {label}_{name} when v({name})={number(share * vdd)} "
                        f"{edge}=1 td=$&tedge")
            fields.append(f"{label}_{name}")
        fields.append(f"vend_{name}")
    for field_name in fields[1:]:
        meas.append(f'  echo "{field_name}[$&n] = $&{field_name}"')

    values = common_values(card, kit, corner, f"{card.cell} {case_name} at {corner.name}")
    values.update({
        "SLEW0": number(grid_points[0][0] * 1e-9),
        "LOAD0": number(grid_points[0][1] * 1e-12),
        "INIT0": number(points[0]["tedge"] / edge_step(case)),
        "SIDE_PARAMS": params,
        "SOURCES": sources,
        "LOADS": load_lines(card),
        "SLEWS": vector(number(p["slew"] * 1e-9) for p in points),
        "LOADS_F": vector(number(p["load"] * 1e-12) for p in points),
        "INITS": vector(number(p["tedge"] / edge_step(case)) for p in points),
        "SIDE_VECTORS": vectors,
        "SIDE_ALTER": alters,
        "NPOINTS": len(points),
        "EDGE_STEP": edge_step(case),
        "SETTLE": number(SETTLE),
        "PER_FARAD": number(PER_FARAD),
        "TSTEP": number(TIME_STEP),
        "TMAX": number(TIME_STEP),
        "MEAS_END": "\n".join(meas_end),
        "SETTLED": " and ".join(settled),
        "INPUT": spice_name(case.edge_pin),
        "VHALF": number(vdd * levels.delay),
        "SWING": number(levels.swing),
        "IN_DIR": case.edge,
        "MEAS": "\n".join(meas),
        "WAVES": " ".join(waves),
    })
    digest = hashlib.sha256(repr(points).encode()).hexdigest()[:8]
    name = f"{card.cell}.{case_name}.{corner.name}.{digest}"
    cost = sum(p["tedge"] + p["slew"] * 1e-9 / levels.swing + SETTLE
               + p["load"] * 1e-12 * PER_FARAD for p in points)
    meta = {"card": card.cell, "case": case_name, "outputs": outputs, "sides": sides,
            "vdd": vdd, "derate": levels.derate, "cost": cost}
    return Deck(name, render("arc.sp", values), points, tuple(fields), meta=meta,
                point_files=WAVE_FILE)


# CAPACITANCE DECKS
CAP_WINDOW = 2e-9                  # first window after each edge, doubled while the charge moves
CAP_TRIES = 4                      # windows tried, so at most 16 ns after each edge
CAP_SETTLED = 0.005                # charge share that the second half of a window may add
CAP_BEFORE = 0.2e-9                # static current is averaged over this time before the edge


def pincap_deck(card, pin, state_index, kit, corner=NOMINAL):
    vdd = corner.vdd
    step = card.step_ns * 1e-9
    ramp = CAP_SLEW / kit_levels(kit.header()).swing
    steps = card.capacitance[pin][state_index]
    first = len(steps) * step

    lines = []
    start_level = None
    for name in card.inputs:
        node = spice_name(name)
        points, level = init_points(card, steps, name, vdd, step)
        if name == pin:
            start_level = level
            away = 1 - level
            points += [(number(first), number(level * vdd)),
                       (number(first + ramp), number(away * vdd)),
                       (f"{{{number(first)}+win}}", number(away * vdd)),
                       (f"{{{number(first + ramp)}+win}}", number(level * vdd))]
        pwl = " ".join(f"{time} {value}" for time, value in points)
        lines.append(f"V{node} {node} 0 PWL({pwl})")
    values = common_values(card, kit, corner, f"{card.cell} {pin} capacitance in state "
                                              f"{state_index} at {corner.name}")
    values.update({
        "SOURCES": "\n".join(lines),
        "LOADS": load_lines(card).replace("{cload}", "1f"),
        "TSTEP": number(TIME_STEP),
        "TMAX": number(TIME_STEP),
        "PIN": spice_name(pin),
        "FIRST_EDGE": number(first),
        "WINDOW": number(CAP_WINDOW),
        "TRIES": CAP_TRIES,
        "SHARE": number(CAP_SETTLED),
        "RAMP": number(ramp),
        "BEFORE": number(CAP_BEFORE),
    })
    name = f"{card.cell}.cap_{pin}_{state_index}.{corner.name}"
    edges = ("rise", "fall") if start_level == 0 else ("fall", "rise")
    meta = {"card": card.cell, "pin": pin, "state": state_index, "vdd": vdd, "edges": edges,
            "ramp": ramp, "cost": first + 2 * CAP_WINDOW}
    return Deck(name, render("pincap.sp", values), [{"state": state_index}],
                ("window", "i0_before", "q1_half", "q1_full", "i1_end", "q2_half", "q2_full",
                 "i2_end"),
                meta=meta)


# CONSTRAINT DECKS
PROBE_STEP = 10e-12                # largest time step of a probe with fast input ramps
STEP_KNEE_NS = 0.5                 # slower input slew above which the step shrinks


# Slow ramps let the step grow to its cap while the latch decides. At 2.5 ns data slew, hold
# limits of sg13g2_dfrbpq_1 lay up to 0.63 ps from a run with a 0.5 ps step when probed with a
# 4 ps step, and 0.20 ps with a 2 ps step. Above 0.5 ns the step is therefore cut in proportion
# to the slower of the two ramps, to 2 ps at 2.5 ns.
def probe_step(constrained_ns, related_ns, share=1.0):
    """Largest time step of a constraint probe, in seconds. share below 1 gives the finer step
    of a reference run."""
    slower = max(constrained_ns, related_ns)
    return PROBE_STEP * min(1.0, STEP_KNEE_NS / slower) * share


# The pulse criterion's figure: the lowest simulated sample of the output after its first rise
# through PULSE_HIGH of the supply, up to the end of the run. A minimum measured from the
# crossing itself starts on the interpolated crossing, which is PULSE_HIGH of the supply give or
# take the interpolation, so a pulse with no dent failed by chance (Design review, row C11).
# Every sample after the crossing lies above it unless the output falls back through it. Each
# line is indented to sit inside the deck's loop.
def pulse_lines(output, vdd):
    high = number(vdd * PULSE_HIGH)
    return (f"\n    meas tran tup when v({output})={high} rise=1"
            f"\n    let after = v({output})*(time gt tup) + {number(vdd)}*(time le tup)"
            f"\n    let pulse_low = vecmin(after)"
            f'\n    echo "pulse_low[$&n] = $&pulse_low"')


def constraint_deck(card, constraint, edge, probes, kit, corner=NOMINAL, probe_name=None,
                    step_share=1.0):
    """probes: list of (constrained slew ns, related slew ns, offset ns), one transient each.
    probe_name picks one of several probes of the edge, and step_share scales the time step
    that the tables use."""
    vdd = corner.vdd
    levels = kit_levels(kit.header())
    swing = number(levels.swing)
    names = constraint.probe_names(edge)
    if probe_name is None and len(names) > 1:
        raise CardError(f"{card.cell}: {constraint.name} {edge} has probes {', '.join(names)}, "
                        f"name one")
    if probe_name is not None and probe_name not in names:
        raise CardError(f"{card.cell}: {constraint.name} {edge} has no probe {probe_name}")
    probe = card.probes[probe_name or names[0]]
    # A title and deck name that carry the probe only where the edge has several keep the
    # decks of single-probe constraints, and so their cache entries, as they were.
    which = f" {probe.name}" if len(names) > 1 else ""
    step = card.probing["step_ns"] * 1e-9
    ready = len(probe.init) * step

    lines = []
    for pin in card.inputs:
        points, level = init_points(card, probe.init, pin, vdd, step)
        if pin == constraint.pin:
            target = 1 if edge == "rise" else 0
            sign = "-" if constraint.lead_sign > 0 else "+"
            middle = f"tc{sign}off"
            points += [(f"{{{middle}-0.5*sd/{swing}}}", number(level * vdd)),
                       (f"{{{middle}+0.5*sd/{swing}}}", number(target * vdd))]
        elif pin == constraint.related_pin:
            target = 1 if constraint.related_edge == "rise" else 0
            points += [(f"{{tc-0.5*sc/{swing}}}", number(level * vdd)),
                       (f"{{tc+0.5*sc/{swing}}}", number(target * vdd))]
        else:
            target = level
        if pin in (constraint.pin, constraint.related_pin) and level == target:
            raise CardError(f"{card.cell}: probe {probe.name} leaves {pin} at its target level")
        pwl = " ".join(f"{time} {value}" for time, value in points)
        lines.append(f"V{spice_name(pin)} {spice_name(pin)} 0 PWL({pwl})")

    output = spice_name(probe.output)
    if probe.expect in ("rise", "fall"):
        direction = probe.expect
    else:
        direction = "rise" if probe.expect == "0" else "fall"
    arrived = (f"gt {number(vdd * (1 - QUIET_SHARE))}" if direction == "rise"
               else f"lt {number(vdd * QUIET_SHARE)}")
    storage = f"x1.{probe.storage[0].lower()}" if probe.storage else output
    # Lines of the latch and pulse criteria, each appended to a line of the template so that the
    # decks of the other criteria, and so their cache entries, stay as they were.
    criterion = constraint.criterion_of(edge)
    fields = ("tc", "out_end", "out_max", "out_min", "node_end")
    data_edge = after_rise = ""
    if criterion == "latch":
        data_edge = (f"\n  let tdmid = tc - {constraint.lead_sign}*off"
                     f'\n  echo "tdmid[$&n] = $&tdmid"')
        fields += ("tdmid",)
    if criterion == "pulse":
        after_rise = pulse_lines(output, vdd)
    values = common_values(card, kit, corner, f"{card.cell} {constraint.name} {edge}{which} at "
                                              f"{corner.name}")
    values.update({
        "SLEW0": number(probes[0][0] * 1e-9),
        "READY": number(ready),
        "LOAD": number(card.probing["load_pf"] * 1e-12),
        "SOURCES": "\n".join(lines),
        "LOADS": load_lines(card),
        "CONSTRAINED": vector(number(sd * 1e-9) for sd, _, _ in probes),
        "RELATED": vector(number(sc * 1e-9) for _, sc, _ in probes),
        "OFFSETS": vector(number(off * 1e-9) for _, _, off in probes),
        "STEPS": vector(number(probe_step(sd, sc, step_share)) for sd, sc, _ in probes),
        "NPOINTS": len(probes),
        "LEAD_SIGN": constraint.lead_sign,
        "SWING": swing,
        "WINDOW": number(card.probing["window_ns"] * 1e-9),
        "OUTPUT": output,
        "STORAGE": storage,
        "ARRIVED": arrived,
        "VHALF": number(vdd * levels.delay),
        "OUT_DIR": direction,
        "DATA_EDGE": data_edge,
        "AFTER_RISE": after_rise,
    })
    digest = hashlib.sha256(repr((probes, step_share)).encode()).hexdigest()[:8]
    name = (f"{card.cell}.{constraint.timing_type}_{constraint.pin}_{edge}"
            f"{which.replace(' ', '.')}.{corner.name}.{digest}")
    cost = sum(ready + (sd + sc) * 1e-9 / levels.swing + abs(off) * 1e-9
               + card.probing["window_ns"] * 1e-9 for sd, sc, off in probes)
    meta = {"card": card.cell, "constraint": constraint, "edge": edge, "probe": probe,
            "vdd": vdd, "probes": probes, "cost": cost, "step_share": step_share}
    return Deck(name, render("constraint.sp", values), [{"probe": p} for p in probes],
                fields, expected_errors=(r"out of interval",), meta=meta)
