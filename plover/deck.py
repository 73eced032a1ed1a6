import hashlib
import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from plover.cards import CardError

TEMPLATE_DIR = Path(__file__).resolve().parent / "decks"

TIME_STEP = 10e-12
SETTLE = 1.0e-9                    # after the measured ramp, unloaded
PER_FARAD = 1.5e4                  # extra window per farad of load (15 ns per pF)
SETTLED_SHARE = 0.01               # output within 1 % of its rail at the window's end
CAP_SLEW = 0.0966e-9               # 20-80 % transition of the capacitance ramps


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


# A vector of one value is a scalar in ngspice and cannot be indexed, so every vector
# carries its last value twice.
def vector(values):
    values = list(values)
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
def case_sources(card, case, vdd, swing):
    step = card.step_ns * 1e-9
    edge = card.edge_ps * 1e-12
    side_pins = sorted({pin for side in case.sides for pin in side})
    steps = list(case.init)
    side_time = len(steps) * step if case.sides else None
    tedge = (len(steps) + (1 if case.sides else 0)) * step

    lines = []
    for pin in card.inputs:
        level = steps[0].get(pin, 0) if steps else 0
        points = [("0", number(level * vdd))]
        for index, levels in enumerate(steps[1:], start=1):
            if pin in levels and levels[pin] != level:
                start = index * step
                points += [(number(start), number(level * vdd)),
                           (number(start + edge), number(levels[pin] * vdd))]
                level = levels[pin]
        if pin in side_pins:
            name = spice_name(pin)
            points += [(number(side_time), number(level * vdd)),
                       (number(side_time + edge), f"{{side_{name}*vdd}}")]
        if pin == case.edge_pin:
            target = 1 if case.edge == "rise" else 0
            if level == target:
                raise CardError(f"{card.cell}: case {case.name} leaves {pin} at its target level")
            points += [(number(tedge), number(level * vdd)),
                       (f"{{{number(tedge)}+slew/{number(swing)}}}", number(target * vdd))]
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
    sources, tedge, side_pins = case_sources(card, case, corner.vdd, levels.swing)

    chosen = range(len(sides)) if side is None else [side]
    points = []
    for side_index, (slew, load) in itertools.product(chosen, grid_points):
        points.append({"side": side_index, "slew": slew, "load": load})
    params, vectors, alters = side_blocks(side_pins, [sides[p["side"]] for p in points])

    vdd = corner.vdd
    high = number(vdd * (1 - SETTLED_SHARE))
    low = number(vdd * SETTLED_SHARE)
    meas_end = []
    settled = []
    meas = []
    fields = ["tin"]
    for pin, edge in sorted(outputs.items()):
        name = spice_name(pin)
        meas_end.append(f"    let vend_{name} = v({name})[length(v({name})) - 1]")
        settled.append(f"(vend_{name} gt {high})" if edge == "rise" else f"(vend_{name} lt {low})")
        for label, share in (("tmid", levels.delay), ("tlow", levels.lower),
                             ("thigh", levels.upper)):
            meas.append(f"  meas tran {label}_{name} when v({name})={number(share * vdd)} "
                        f"{edge}=1 td={number(tedge)}")
            fields.append(f"{label}_{name}")
        fields.append(f"vend_{name}")
    for field_name in fields[1:]:
        meas.append(f'  echo "{field_name}[$&n] = $&{field_name}"')

    values = {
        "TITLE": f"{card.cell} {case_name} at {corner.name}",
        "SECTION": corner.section,
        "NETLIST": kit.netlist,
        "VDD": number(vdd),
        "SLEW0": number(grid_points[0][0] * 1e-9),
        "LOAD0": number(grid_points[0][1] * 1e-12),
        "SIDE_PARAMS": params,
        "TEMP": number(corner.temp),
        "SOURCES": sources,
        "PORTS": port_nodes(card, kit.subckt_ports(card.cell)),
        "CELL": card.cell,
        "LOADS": load_lines(card),
        "SLEWS": vector(number(p["slew"] * 1e-9) for p in points),
        "LOADS_F": vector(number(p["load"] * 1e-12) for p in points),
        "SIDE_VECTORS": vectors,
        "SIDE_ALTER": alters,
        "NPOINTS": len(points),
        "TEDGE": number(tedge),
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
    }
    digest = hashlib.sha256(repr(points).encode()).hexdigest()[:8]
    name = f"{card.cell}.{case_name}.{corner.name}.{digest}"
    cost = sum(tedge + p["slew"] * 1e-9 / levels.swing + SETTLE + p["load"] * 1e-12 * PER_FARAD
               for p in points)
    meta = {"card": card.cell, "case": case_name, "outputs": outputs, "sides": sides,
            "vdd": vdd, "tedge": tedge, "derate": levels.derate, "cost": cost}
    return Deck(name, render("arc.sp", values), points, tuple(fields), meta=meta)


# CAPACITANCE DECKS
CAP_WINDOW = 2e-9                  # first window after each edge, doubled while the charge moves
CAP_TRIES = 4                      # windows tried, so at most 16 ns after each edge
CAP_SETTLED = 0.005                # charge share that the second half of a window may add
CAP_BEFORE = 0.2e-9                # static current is averaged over this time before the edge


def pincap_deck(card, pin, state_index, kit, corner=NOMINAL):
    vdd = corner.vdd
    step = card.step_ns * 1e-9
    edge = card.edge_ps * 1e-12
    ramp = CAP_SLEW / kit_levels(kit.header()).swing
    steps = card.capacitance[pin][state_index]
    first = len(steps) * step

    lines = []
    start_level = None
    for name in card.inputs:
        node = spice_name(name)
        level = steps[0].get(name, 0)
        points = [("0", number(level * vdd))]
        for index, levels in enumerate(steps[1:], start=1):
            if name in levels and levels[name] != level:
                points += [(number(index * step), number(level * vdd)),
                           (number(index * step + edge), number(levels[name] * vdd))]
                level = levels[name]
        if name == pin:
            start_level = level
            away = 1 - level
            points += [(number(first), number(level * vdd)),
                       (number(first + ramp), number(away * vdd)),
                       (f"{{{number(first)}+win}}", number(away * vdd)),
                       (f"{{{number(first + ramp)}+win}}", number(level * vdd))]
        pwl = " ".join(f"{time} {value}" for time, value in points)
        lines.append(f"V{node} {node} 0 PWL({pwl})")
    values = {
        "TITLE": f"{card.cell} {pin} capacitance in state {state_index} at {corner.name}",
        "SECTION": corner.section,
        "NETLIST": kit.netlist,
        "VDD": number(vdd),
        "TEMP": number(corner.temp),
        "SOURCES": "\n".join(lines),
        "PORTS": port_nodes(card, kit.subckt_ports(card.cell)),
        "CELL": card.cell,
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
    }
    name = f"{card.cell}.cap_{pin}_{state_index}.{corner.name}"
    edges = ("rise", "fall") if start_level == 0 else ("fall", "rise")
    meta = {"card": card.cell, "pin": pin, "state": state_index, "vdd": vdd, "edges": edges,
            "ramp": ramp, "cost": first + 2 * CAP_WINDOW}
    return Deck(name, render("pincap.sp", values), [{"state": state_index}],
                ("window", "i0_before", "q1_half", "q1_full", "i1_end", "q2_half", "q2_full",
                 "i2_end"),
                meta=meta)
