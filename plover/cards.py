import math
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

CARD_DIR = Path(__file__).resolve().parent.parent / "cells"
DIRECTIONS = ("input", "output")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
SUPPLY_PORTS = ("VDD", "VSS")
NEXTSTATE_TYPES = ("data", "preset", "clear", "load", "scan_in", "scan_enable")
# A clock gate's pins each have one role, which Liberty writes as clock_gate_ROLE_pin.
CLOCK_GATE_ROLES = {"input": ("clock", "enable", "test"), "output": ("out",)}
CLOCK_GATE_TYPES = ("latch_posedge", "latch_posedge_precontrol", "latch_negedge",
                    "latch_negedge_precontrol")
SIGNAL_TYPES = ("test_scan_in", "test_scan_in_inverted", "test_scan_out",
                "test_scan_out_inverted", "test_scan_enable", "test_scan_enable_inverted",
                "test_scan_clock", "test_scan_clock_a", "test_scan_clock_b", "test_clock")


class CardError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    cases: dict                    # output edge ("rise", "fall") -> case name, or names
    when: str | None = None
    sdf_cond: str | None = None
    left_out: str | None = None    # reason and measured error of an arc kept out of the library
    currents_left_out: str | None = None   # the same for the arc's CCS vectors alone
    repeated: bool = False         # another arc of the card has the same related pin and pin
    default: bool = False          # the group with no when beside repeated arcs

    @property
    def name(self):
        return arc_name(self.related_pin, self.pin, self.when)

    def case_names(self, edge):
        """Every case of one output edge; the slowest of their side states is written."""
        names = self.cases[edge]
        return (names,) if isinstance(names, str) else tuple(names)


# An arc with a when is named by it, in the form that signoff's reference CSV uses.
def arc_name(related_pin, pin, when=None):
    return f"{related_pin}-{pin}" + (f"@{when}" if when else "")


@dataclass(frozen=True)
class Case:
    name: str
    init: tuple                    # steps, each a dict pin -> 0 or 1
    sides: tuple                   # side states, each a dict pin -> 0 or 1; () for one state
    edge_pin: str
    edge: str                      # "rise" or "fall"


# Constrained edges before the related edge, and after it.
BEFORE_TYPES = ("setup", "recovery", "non_seq_setup")
AFTER_TYPES = ("hold", "removal", "non_seq_hold")


@dataclass(frozen=True, eq=False)
class Constraint:
    pin: str                       # constrained pin
    related_pin: str
    timing_type: str               # setup_rising, ..., non_seq_hold_rising
    criterion: str | dict          # a criterion of CRITERIA, or constrained edge -> one
    probes: dict                   # constrained edge -> probe name, or a tuple of several
    left_out: str | None = None

    def criterion_of(self, edge):
        """The pass criterion of one constrained edge."""
        if isinstance(self.criterion, dict):
            return self.criterion[edge]
        return self.criterion

    @property
    def kind(self):
        return self.timing_type.rsplit("_", 1)[0]

    @property
    def related_edge(self):
        return "rise" if self.timing_type.endswith("_rising") else "fall"

    @property
    def lead_sign(self):
        """+1 when the constrained edge leads the related edge by the offset, -1 when it lags."""
        return 1 if self.kind in BEFORE_TYPES else -1

    @property
    def name(self):
        return f"{self.related_pin}-{self.pin} {self.timing_type}"

    def grid_name(self, edge):
        return f"{self.timing_type}_{self.pin}_{edge}"

    def probe_names(self, edge):
        """Every probe of one constrained edge; the table holds the greatest of their limits."""
        names = self.probes[edge]
        return (names,) if isinstance(names, str) else tuple(names)


@dataclass(frozen=True)
class Probe:
    name: str
    init: tuple                    # steps, each a dict pin -> 0 or 1
    output: str
    expect: str                    # "rise" or "fall" for edge, "0" or "1" for quiet
    storage: tuple | None = None   # (internal node, level it must end at)


@dataclass
class Card:
    cell: str
    pins: dict
    ff: dict
    arcs: list
    cases: dict
    step_ns: float
    edge_ps: float
    capacitance: dict              # input pin -> states, each a tuple of init steps
    constraints: list = field(default_factory=list)
    probes: dict = field(default_factory=dict)
    probing: dict = field(default_factory=dict)
    grid: dict = field(default_factory=dict)
    path: Path | None = None
    receiver: dict = field(default_factory=dict)   # input pin -> edge -> states
    test_ff: dict | None = None    # ff group of the test_cell, for a scan cell
    least_step_ns: float | None = None     # arc init steps: at least this long,
    step_ns_per_pf: float | None = None    # and this long per pF of load, up to step_ns
    latch: dict | None = None      # latch group: state, enable, data_in
    statetable: dict | None = None # inputs, state (the internal pin) and rows
    clock_gate: str | None = None  # clock_gating_integrated_cell

    def init_step(self, load_pf):
        """Length of each init step of an arc point in ns."""
        if self.least_step_ns is None or self.step_ns_per_pf is None:
            return self.step_ns
        return min(self.step_ns, max(self.least_step_ns, self.step_ns_per_pf * load_pf))

    @property
    def inputs(self):
        return [name for name, pin in self.pins.items() if pin["direction"] == "input"]

    @property
    def outputs(self):
        return [name for name, pin in self.pins.items() if pin["direction"] == "output"]

    def side_count(self, case_names):
        """Side states of the named cases together, a case without side states counting one."""
        return sum(max(1, len(self.cases[name].sides)) for name in case_names)

    def outputs_of(self, case_name):
        found = {}
        for arc in self.arcs:
            for edge in arc.cases:
                if case_name not in arc.case_names(edge):
                    continue
                if found.get(arc.pin, edge) != edge:
                    raise CardError(f"{self.cell}: case {case_name} gives {arc.pin} two edges")
                found[arc.pin] = edge
        return found


def parse_levels(text, pins, where):
    levels = {}
    for word in text.split():
        name, _, value = word.partition("=")
        if name not in pins or value not in ("0", "1"):
            raise CardError(f"{where}: cannot read '{word}'")
        levels[name] = int(value)
    return levels


def positive_number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise CardError(f"{where} is {value!r}, not a positive number")
    return float(value)


def check_pins(pins, path):
    if not isinstance(pins, dict) or not pins:
        raise CardError(f"{path}: [pins] names no pin")
    for name, pin in pins.items():
        if not isinstance(pin, dict) or pin.get("direction") not in DIRECTIONS:
            raise CardError(f"{path}: pin {name} needs a direction of input or output")
        if pin["direction"] == "output" and not (isinstance(pin.get("function"), str)
                                                 or isinstance(pin.get("state_function"), str)):
            raise CardError(f"{path}: output pin {name} has no function or state_function")
        role = pin.get("clock_gate")
        if role is not None and role not in CLOCK_GATE_ROLES.get(pin["direction"], ()):
            raise CardError(f"{path}: pin {name} clock_gate {role!r} is not a role of an "
                            f"{pin['direction']} ({', '.join(CLOCK_GATE_ROLES[pin['direction']])})")
        if "nextstate_type" in pin and (pin["direction"] != "input"
                                        or pin["nextstate_type"] not in NEXTSTATE_TYPES):
            raise CardError(f"{path}: pin {name} nextstate_type {pin['nextstate_type']!r} is not "
                            f"one of {', '.join(NEXTSTATE_TYPES)} on an input")
        if "signal_type" in pin and pin["signal_type"] not in SIGNAL_TYPES:
            raise CardError(f"{path}: pin {name} signal_type {pin['signal_type']!r} is not one "
                            f"of {', '.join(SIGNAL_TYPES)}")


def check_axis(values, where):
    if not isinstance(values, list) or len(values) < 2:
        raise CardError(f"{where} needs a list of at least two numbers")
    numbers = [positive_number(value, f"{where} entry {index}")
               for index, value in enumerate(values)]
    if any(b <= a for a, b in zip(numbers, numbers[1:])):
        raise CardError(f"{where} does not rise strictly")


# A corner holds the delay axes (slew, load), the slew axis of the receiver tables where it has
# gained points, and one table per constraint grid, named TIMING_TYPE_PIN_EDGE, with the axes
# constrained and related.
def check_grid(grid, path):
    if not isinstance(grid, dict):
        raise CardError(f"{path}: grid is not a table")
    for corner, axes in grid.items():
        if not isinstance(axes, dict):
            raise CardError(f"{path}: grid.{corner} is not a table")
        for axis in ("slew", "load"):
            check_axis(axes.get(axis), f"{path}: grid.{corner}.{axis}")
        if "receiver" in axes:
            check_axis(axes["receiver"], f"{path}: grid.{corner}.receiver")
        for name, table in axes.items():
            if name in ("slew", "load", "receiver"):
                continue
            if not isinstance(table, dict) or set(table) != {"constrained", "related"}:
                raise CardError(f"{path}: grid.{corner}.{name} needs constrained and related "
                                f"axes and nothing else")
            for axis in ("constrained", "related"):
                check_axis(table[axis], f"{path}: grid.{corner}.{name}.{axis}")


def check_arc(entry, pins, path):
    where = f"{path}: arc {entry['related_pin']}-{entry['pin']}"
    if pins.get(entry["pin"], {}).get("direction") != "output":
        raise CardError(f"{where}: pin {entry['pin']} is not an output of the card")
    if pins.get(entry["related_pin"], {}).get("direction") != "input":
        raise CardError(f"{where}: related_pin {entry['related_pin']} is not an input of the card")
    if entry["timing_sense"] not in TIMING_SENSES:
        raise CardError(f"{where}: timing_sense {entry['timing_sense']} is not one of "
                        f"{', '.join(TIMING_SENSES)}")


# An arc edge names one case, or a list of cases whose slowest side state is written: the same
# levels reached by other input histories, where the cell has nodes that float.
def arc_cases(entry, edge, path):
    names = entry[edge]
    if isinstance(names, str):
        return names
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names) \
            or len(set(names)) != len(names):
        raise CardError(f"{path}: arc {entry['related_pin']}-{entry['pin']} {edge} needs a case "
                        f"name or a list of distinct case names")
    return names[0] if len(names) == 1 else tuple(names)


def check_ports(card, kit):
    """The card's pins must be exactly the signal ports of the kit's subcircuit."""
    ports = [port for port in kit.subckt_ports(card.cell) if port not in SUPPLY_PORTS]
    extra = [name for name in card.pins if name not in ports]
    missing = [port for port in ports if port not in card.pins]
    if extra:
        raise CardError(f"{card.path}: pin {', '.join(extra)} is not a port of subcircuit "
                        f"{card.cell} ({' '.join(ports)})")
    if missing:
        raise CardError(f"{card.path}: port {', '.join(missing)} of subcircuit {card.cell} "
                        f"is not in the card")


def load_card(path, kit=None):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CardError(f"{path}: {error}") from None
    try:
        card = build_card(data, path)
    except KeyError as error:
        raise CardError(f"{path}: missing key {error}") from None
    except (TypeError, AttributeError, ValueError) as error:
        raise CardError(f"{path}: malformed entry ({error})") from None
    if kit is not None:
        check_ports(card, kit)
    return card


def build_card(data, path):
    cell = data["cell"]
    if cell != path.stem:
        raise CardError(f"{path}: cell {cell} differs from the file name")
    pins = data["pins"]
    check_pins(pins, path)
    inputs = [name for name, pin in pins.items() if pin["direction"] == "input"]
    stimulus = data["stimulus"]

    cases = {}
    for name, entry in data["case"].items():
        where = f"{path}: case {name}"
        edge_pin, _, edge = entry["edge"].partition("=")
        if edge_pin not in inputs or edge not in ("rise", "fall"):
            raise CardError(f"{where}: bad edge '{entry['edge']}'")
        init = tuple(parse_levels(step, inputs, where) for step in entry["init"])
        sides = tuple(parse_levels(step, inputs, where) for step in entry.get("sides", []))
        if any(edge_pin in side for side in sides):
            raise CardError(f"{where}: a side state names the measured pin")
        cases[name] = Case(name, init, sides, edge_pin, edge)

    arcs = []
    for entry in data["arc"]:
        check_arc(entry, pins, path)
        edges = {edge: arc_cases(entry, edge, path) for edge in ("rise", "fall") if edge in entry}
        if not edges:
            raise CardError(f"{path}: arc {entry['related_pin']}-{entry['pin']} has no case")
        for names in edges.values():
            for case_name in (names,) if isinstance(names, str) else names:
                if case_name not in cases:
                    raise CardError(f"{path}: unknown case {case_name}")
        if ("when" in entry) != ("sdf_cond" in entry):
            raise CardError(f"{path}: arc {entry['related_pin']}-{entry['pin']} needs both "
                            f"when and sdf_cond")
        arcs.append(Arc(entry["pin"], entry["related_pin"], entry["timing_type"],
                        entry["timing_sense"], edges, entry.get("when"), entry.get("sdf_cond"),
                        entry.get("left_out"), entry.get("currents_left_out")))
    arcs = distinct_arcs(arcs, path, data.get("default", {}))

    capacitance = {}
    for pin, states in data["capacitance"].items():
        where = f"{path}: capacitance of {pin}"
        if pin not in inputs:
            raise CardError(f"{where}: not an input")
        if (not isinstance(states, list) or not states
                or not all(isinstance(state, list) and state for state in states)
                or not all(isinstance(step, str) for state in states for step in state)):
            raise CardError(f"{where}: needs a list of states, each a list of steps")
        capacitance[pin] = tuple(tuple(parse_levels(step, inputs, where) for step in state)
                                 for state in states)
    missing = sorted(set(inputs) - set(capacitance))
    if missing:
        raise CardError(f"{path}: no capacitance states for {', '.join(missing)}")
    step_ns = positive_number(stimulus["step_ns"], f"{path}: step_ns")
    edge_ps = positive_number(stimulus["edge_ps"], f"{path}: edge_ps")
    scaled = [key for key in ("least_step_ns", "step_ns_per_pf") if key in stimulus]
    if len(scaled) == 1:
        raise CardError(f"{path}: stimulus has {scaled[0]} without the other")
    least_step = per_pf = None
    if scaled:
        least_step = positive_number(stimulus["least_step_ns"], f"{path}: least_step_ns")
        per_pf = positive_number(stimulus["step_ns_per_pf"], f"{path}: step_ns_per_pf")
        if least_step > step_ns:
            raise CardError(f"{path}: least_step_ns is longer than step_ns")
    grid = data.get("grid", {})
    check_grid(grid, path)
    constraints, probes, probing = build_constraints(data, path, inputs, pins)
    receiver = build_receiver(data["receiver"], path, inputs)
    card = Card(cell, pins, data.get("ff", {}), arcs, cases, step_ns, edge_ps, capacitance,
                constraints, probes, probing, grid, path, receiver=receiver,
                test_ff=test_cell(data, pins, path), least_step_ns=least_step,
                step_ns_per_pf=per_pf)
    storage_groups(card, data, path)
    for case_name in cases:
        card.outputs_of(case_name)
    return card


# STORAGE
# A cell stores its state in an ff, a latch or, where neither describes it, a statetable with an
# internal pin, as the clock gate does. A clock gate names its kind and a role for each pin.
LATCH_KEYS = ("state", "enable", "data_in")
STATETABLE_ENTRY = {"L", "H", "-", "N", "X", "R", "F"}


def storage_groups(card, data, path):
    groups = [name for name in ("ff", "latch", "statetable") if name in data]
    if len(groups) != 1:
        raise CardError(f"{path}: needs one of [ff], [latch] and [statetable], has "
                        f"{', '.join(groups) or 'none'}")
    if "latch" in data:
        card.latch = check_latch(data["latch"], card, path)
    if "statetable" in data:
        card.statetable = check_statetable(data["statetable"], card, path)
    roles = {pin: spec["clock_gate"] for pin, spec in card.pins.items() if "clock_gate" in spec}
    if "clock_gate" in data:
        if data["clock_gate"] not in CLOCK_GATE_TYPES:
            raise CardError(f"{path}: clock_gate {data['clock_gate']!r} is not one of "
                            f"{', '.join(CLOCK_GATE_TYPES)}")
        needed = ("clock", "enable", "out")
        found = sorted(roles.values())
        if any(found.count(role) != 1 for role in needed) or len(set(found)) != len(found):
            raise CardError(f"{path}: a clock gate needs one pin for each of "
                            f"{', '.join(needed)}, at most one test pin, and no role twice")
        card.clock_gate = data["clock_gate"]
    elif roles:
        raise CardError(f"{path}: pins have clock_gate roles but the cell has no clock_gate")


def check_latch(section, card, path):
    if not isinstance(section, dict) or set(section) != set(LATCH_KEYS):
        raise CardError(f"{path}: [latch] needs {', '.join(LATCH_KEYS)} and nothing else")
    state = section["state"]
    if not (isinstance(state, list) and len(state) == 2 and all(isinstance(n, str) for n in state)):
        raise CardError(f"{path}: latch state needs two names")
    for key in ("enable", "data_in"):
        if section[key] not in card.inputs:
            raise CardError(f"{path}: latch {key} {section[key]!r} is not an input")
    return dict(section)


def check_statetable(section, card, path):
    inputs = section["inputs"].split()
    if not inputs or any(pin not in card.inputs for pin in inputs):
        raise CardError(f"{path}: statetable inputs {section['inputs']!r} are not inputs")
    state = section["state"]
    if not isinstance(state, str) or not state or state in card.pins:
        raise CardError(f"{path}: statetable state {state!r} must name an internal node that "
                        f"is not a port")
    if set(section) != {"inputs", "state", "rows"}:
        raise CardError(f"{path}: [statetable] needs inputs, state and rows and nothing else")
    rows = section["rows"]
    if not isinstance(rows, list) or not rows:
        raise CardError(f"{path}: statetable needs rows")
    for number, row in enumerate(rows):
        parts = [part.split() for part in row.split(":")]
        if (len(parts) != 3 or len(parts[0]) != len(inputs) or len(parts[1]) != 1
                or len(parts[2]) != 1
                or not set(parts[0]) | set(parts[1]) | set(parts[2]) <= STATETABLE_ENTRY):
            raise CardError(f"{path}: statetable row {number} {row!r} is not "
                            f"'{len(inputs)} inputs : state : next state'")
    return {"inputs": inputs, "state": state, "rows": list(rows)}


def distinct_arcs(arcs, path, defaults=None):
    """Marks arcs that share a related pin and pin, which must then differ in their when, and
    adds their default groups; defaults: [default."RELATED-PIN"] sections of the card."""
    groups = {}
    for arc in arcs:
        groups.setdefault((arc.related_pin, arc.pin), []).append(arc)
    marked = []
    for arc in arcs:
        siblings = groups[(arc.related_pin, arc.pin)]
        if len(siblings) == 1:
            marked.append(arc)
            continue
        whens = [sibling.when for sibling in siblings]
        if arc.when is None or whens.count(arc.when) > 1:
            raise CardError(f"{path}: arc {arc.related_pin}-{arc.pin} is written {len(siblings)} "
                            f"times, so each needs a when of its own")
        marked.append(replace(arc, repeated=True))
    return with_defaults(marked, path, defaults or {})


# A tool or SDF reader that ignores when conditions still needs the arc, so arcs written under
# several conditions gain one group without a when, placed before them, which takes the slowest
# of every state of every one of them.
def with_defaults(arcs, path, defaults):
    groups = {}
    for arc in arcs:
        if arc.repeated:
            groups.setdefault((arc.related_pin, arc.pin), []).append(arc)
    names = {arc_name(*key): siblings for key, siblings in groups.items()}
    for name, section in defaults.items():
        where = f"{path}: [default.\"{name}\"]"
        if name not in names:
            raise CardError(f"{where} names no arc written under several when conditions")
        if not isinstance(section, dict) or not section \
                or set(section) - {"currents_left_out", "whens", "reason"} \
                or ("whens" in section) != ("reason" in section) \
                or not all(isinstance(section[key], str) for key in ("currents_left_out", "reason")
                           if key in section):
            raise CardError(f"{where} takes currents_left_out, or whens with a reason")
        if "whens" in section:
            whens = section["whens"]
            known = [arc.when for arc in names[name]]
            if not isinstance(whens, list) or not whens or len(set(whens)) != len(whens) \
                    or any(when not in known for when in whens):
                raise CardError(f"{where} whens must name distinct whens of its arcs "
                                f"({', '.join(known)})")
    result = []
    for arc in arcs:
        siblings = groups.pop((arc.related_pin, arc.pin), None)
        if siblings:
            section = defaults.get(arc_name(arc.related_pin, arc.pin), {})
            taken = [sibling for sibling in siblings
                     if sibling.when in section.get("whens", [sibling.when])]
            default = default_arc(taken, path)
            if section.get("currents_left_out") and not default.currents_left_out:
                default = replace(default, currents_left_out=section["currents_left_out"])
            result.append(default)
        result.append(arc)
    return result


def default_arc(siblings, path):
    first = siblings[0]
    kinds = {(arc.timing_type, arc.timing_sense) for arc in siblings}
    if len(kinds) != 1:
        raise CardError(f"{path}: arc {first.related_pin}-{first.pin} is written with "
                        f"{len(kinds)} timing types or senses, so it has no default group")
    cases = {}
    for edge in ("rise", "fall"):
        names = tuple(dict.fromkeys(name for arc in siblings if edge in arc.cases
                                    for name in arc.case_names(edge)))
        if names:
            cases[edge] = names
    left_out = [arc.left_out for arc in siblings if arc.left_out]
    currents_left_out = [arc.currents_left_out for arc in siblings if arc.currents_left_out]
    return Arc(first.pin, first.related_pin, first.timing_type, first.timing_sense, cases,
               left_out=left_out[0] if left_out else None,
               currents_left_out=currents_left_out[0] if currents_left_out else None,
               default=True)


def test_cell(data, pins, path):
    """The ff of the card's test_cell, or None where no pin has a signal_type."""
    if not any("signal_type" in pin for pin in pins.values()):
        if "test_cell" in data:
            raise CardError(f"{path}: [test_cell] without a pin that has a signal_type")
        return None
    section = data["test_cell"]
    if not isinstance(section, dict) or not isinstance(section.get("next_state"), str):
        raise CardError(f"{path}: [test_cell] needs the next_state of the cell outside scan")
    return dict(data.get("ff", {}), next_state=section["next_state"])


def init_states(states, inputs, where):
    if (not isinstance(states, list) or not states
            or not all(isinstance(state, list) and state for state in states)
            or not all(isinstance(step, str) for state in states for step in state)):
        raise CardError(f"{where}: needs a list of states, each a list of steps")
    return tuple(tuple(parse_levels(step, inputs, where) for step in state) for state in states)


# Each input needs states for both edges, and each state must leave the pin at the level the
# edge starts from.
def build_receiver(section, path, inputs):
    if not isinstance(section, dict):
        raise CardError(f"{path}: [receiver] is not a table")
    receiver = {}
    for pin, edges in section.items():
        if pin not in inputs:
            raise CardError(f"{path}: receiver states for {pin}, which is not an input")
        if not isinstance(edges, dict) or set(edges) - {"rise", "fall"}:
            raise CardError(f"{path}: receiver states of {pin} need rise and fall and nothing else")
        receiver[pin] = {}
        for edge in ("rise", "fall"):
            where = f"{path}: receiver {pin} {edge}"
            if edge not in edges:
                raise CardError(f"{where}: no states")
            states = init_states(edges[edge], inputs, where)
            start = 0 if edge == "rise" else 1
            for number, state in enumerate(states):
                level = next((step[pin] for step in reversed(state) if pin in step), 0)
                if level != start:
                    raise CardError(f"{where}: state {number} leaves {pin} at {level}, so it "
                                    f"cannot {edge}")
            receiver[pin][edge] = states
    missing = [pin for pin in inputs if pin not in receiver]
    if missing:
        raise CardError(f"{path}: no receiver states for {', '.join(missing)}")
    return receiver


CRITERIA = ("edge", "quiet", "release", "latch", "pulse")
PROBING_KEYS = {"step_ns": float, "window_ns": float, "load_pf": float}


# An edge, latch or pulse probe must see its output switch, a quiet probe must see it stay, with a
# storage node, and a release probe may do either but needs a storage node.
def suits(criterion, probe):
    stays = probe.expect in ("0", "1")
    if criterion in ("edge", "latch", "pulse"):
        return not stays
    return probe.storage is not None and (stays or criterion == "release")


def build_constraints(data, path, inputs, pins):
    outputs = [name for name in pins if name not in inputs]
    probing = {}
    if "constraint" in data:
        settings = data["probing"]
        for key, kind in PROBING_KEYS.items():
            if not isinstance(settings.get(key), (int, float)) or settings[key] <= 0:
                raise CardError(f"{path}: probing {key} must be a positive number")
            probing[key] = kind(settings[key])

    probes = {}
    for name, entry in data.get("probe", {}).items():
        where = f"{path}: probe {name}"
        output, _, expect = entry["output"].partition("=")
        if output not in outputs or expect not in ("rise", "fall", "0", "1"):
            raise CardError(f"{where}: bad output '{entry['output']}'")
        storage = None
        if "storage" in entry:
            node, _, level = entry["storage"].partition("=")
            if not node or level not in ("0", "1"):
                raise CardError(f"{where}: bad storage '{entry['storage']}'")
            storage = (node, int(level))
        init = tuple(parse_levels(step, inputs, where) for step in entry["init"])
        probes[name] = Probe(name, init, output, expect, storage)

    constraints = []
    for entry in data.get("constraint", []):
        where = f"{path}: constraint {entry['related_pin']}-{entry['pin']} {entry['timing_type']}"
        if entry["pin"] not in inputs or entry["related_pin"] not in inputs:
            raise CardError(f"{where}: both pins must be inputs")
        edges = {}
        for edge in ("rise", "fall"):
            if edge not in entry:
                continue
            names = entry[edge]
            if isinstance(names, list):
                if not names or not all(isinstance(name, str) for name in names) \
                        or len(set(names)) != len(names):
                    raise CardError(f"{where}: {edge} needs distinct probe names")
                names = names[0] if len(names) == 1 else tuple(names)
            edges[edge] = names
        criterion = entry["criterion"]
        if isinstance(criterion, dict):
            if set(criterion) != set(edges):
                raise CardError(f"{where}: a criterion per edge needs one for each of "
                                f"{', '.join(sorted(edges))}")
            criterion = dict(criterion)
        constraint = Constraint(entry["pin"], entry["related_pin"], entry["timing_type"],
                                criterion, edges, entry.get("left_out"))
        if constraint.kind not in BEFORE_TYPES + AFTER_TYPES or not (
                entry["timing_type"].endswith(("_rising", "_falling"))):
            raise CardError(f"{where}: unknown timing_type")
        if not constraint.probes:
            raise CardError(f"{where}: no probe")
        for edge in constraint.probes:
            criterion = constraint.criterion_of(edge)
            if criterion not in CRITERIA:
                raise CardError(f"{where}: unknown criterion '{criterion}'")
            for probe_name in constraint.probe_names(edge):
                if probe_name not in probes:
                    raise CardError(f"{where}: unknown probe {probe_name}")
                if not suits(criterion, probes[probe_name]):
                    raise CardError(f"{where}: probe {probe_name} does not suit the "
                                    f"{criterion} criterion")
        constraints.append(constraint)
    return constraints, probes, probing


def find_card(cell, directory=CARD_DIR, kit=None):
    path = Path(directory) / f"{cell}.toml"
    if not path.exists():
        raise CardError(f"no cell card for {cell} in {directory}")
    return load_card(path, kit)


def all_cards(directory=CARD_DIR, kit=None):
    return [load_card(path, kit) for path in sorted(Path(directory).glob("*.toml"))]
