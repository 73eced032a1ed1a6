import csv
import hashlib
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

from plover.deck import (NOMINAL, PER_FARAD, SETTLE, SETTLED_SHARE, TIME_STEP, Deck,
                         case_sources, common_values, kit_levels, number, render, spice_name,
                         vector)
from plover.liberty.reader import LibertyError
from plover.liberty.tables import library_tables
from plover.table import TableError

STA = "sta"
STA_DIR = Path(__file__).resolve().parent.parent / "sta"
SCRIPT = STA_DIR / "pi_net.tcl"
DESIGN = "plover_pi"
INSTANCE = "flop"
OUTPUT = "Q"
CLOCK = "CLK"
CLOCK_SLEW_NS = 0.0966             # second slew index of the delay tables
PERIOD_NS = 10.0
CALCULATORS = ("ccs_ceff", "prima")
GATED = CALCULATORS
# NLDM with effective capacitance, which is what OpenSTA falls back to on a library without
# output_current vectors. Its rows are reported beside the CCS ones, so that an error shared by
# every calculator can be told from one that the vectors cause.
REFERENCE = "dmp_ceff_elmore"
GATE_SHARE = 0.10                  # far-node delay against ngspice, a whole-path figure
REPORT_DIGITS = 6


@dataclass(frozen=True)
class PiModel:
    name: str
    near_ff: float                 # C1 at the driver pin
    wire_ohm: float                # R to the far node
    far_ff: float                  # C2 at the far node, the output port

    @property
    def total_pf(self):
        return (self.near_ff + self.far_ff) * 1e-3


PI_MODELS = (
    PiModel("short", 5.0, 500.0, 20.0),
    PiModel("long", 5.0, 2000.0, 50.0),
    PiModel("heavy", 20.0, 1000.0, 150.0),
)


class StaError(Exception):
    pass


# ROUTES
# A flop is timed from its clock pin, which OpenSTA clocks. A latch is timed on its transparent
# arc from the data pin, and a clock gate on its clock-to-gated-clock arc; both are
# combinational arcs from an input port that OpenSTA times as data with an input delay of zero
# on a virtual clock, and whose output edge follows the input edge (positive_unate).
@dataclass(frozen=True)
class Route:
    kind: str                      # "clock", "transparent" or "gated"
    input: str                     # pin whose 50 % crossing starts the path
    output: str
    timing_type: str               # of the arc that the path takes
    enable: str | None = None      # held high by case analysis, so a latch stays open

    @property
    def clocked(self):
        return self.kind == "clock"

    def input_edge(self, output_edge):
        return "rise" if self.clocked else output_edge


FLOP_ROUTE = Route("clock", CLOCK, OUTPUT, "rising_edge")


def route_of(card):
    if card.latch:
        data = card.latch["data_in"]
        outputs = [pin for pin in card.outputs
                   if card.pins[pin].get("function") == card.latch["state"][0]]
        if len(outputs) != 1:
            raise StaError(f"{card.cell}: no single output with function "
                           f"{card.latch['state'][0]}")
        return Route("transparent", data, outputs[0], "combinational", card.latch["enable"])
    if card.clock_gate:
        roles = {spec.get("clock_gate"): pin for pin, spec in card.pins.items()}
        return Route("gated", roles["clock"], roles["out"], "combinational")
    return FLOP_ROUTE


# NETLIST AND PARASITICS
def verilog_text(card, output=OUTPUT):
    inputs = card.inputs
    ports = ", ".join(inputs + [output])
    lines = [f"module {DESIGN} ({ports});"]
    lines += [f"  input {name};" for name in inputs]
    lines.append(f"  output {output};")
    connections = [f".{name}({name})" for name in inputs]
    connections += [f".{name}({name})" if name == output else f".{name}()" for name in card.outputs]
    lines.append(f"  {card.cell} {INSTANCE} ({', '.join(connections)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# Capacitance in fF and resistance in ohm, so a value read back in the library's pF is the
# written one over 1000.
def spef_text(card, model, output=OUTPUT):
    driver = f"{INSTANCE}:{output}"
    total = model.near_ff + model.far_ff
    return "\n".join([
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{DESIGN}"',
        '*DATE "none"',
        '*VENDOR "plover"',
        '*PROGRAM "plover sta"',
        '*VERSION "1"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        "*PORTS",
        f"{output} O",
        "",
        f"*D_NET {output} {number(total)}",
        "*CONN",
        f"*P {output} O",
        f"*I {driver} O *D {card.cell}",
        "*CAP",
        f"1 {driver} {number(model.near_ff)}",
        f"2 {output} {number(model.far_ff)}",
        "*RES",
        f"1 {driver} {output} {number(model.wire_ohm)}",
        "*END",
        "",
    ])


def run_script(liberty, netlist, parasitics, calculator, output=OUTPUT, route=FLOP_ROUTE):
    values = {"liberty": Path(liberty).absolute(), "netlist": Path(netlist).absolute(),
              "parasitics": Path(parasitics).absolute(), "design": DESIGN, "clock": route.input,
              "clock_slew": number(CLOCK_SLEW_NS), "period": number(PERIOD_NS),
              "port": output, "calculator": calculator, "digits": REPORT_DIGITS,
              "mode": "clock" if route.clocked else "data", "enable": route.enable or ""}
    lines = [f"set {name} {{{value}}}" for name, value in values.items()]
    lines.append(f"source {{{SCRIPT}}}")
    return "\n".join(lines) + "\n"


# OPENSTA OUTPUT
MARKER = re.compile(r"^== plover (\w+)$")
NUMBER = r"-?\d+\.\d+"
HEADING = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type): \S.*$")
COLUMNS = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description$")
RULE = re.compile(r"^-+$")
PIN_LINE = re.compile(rf"^\s*(?:({NUMBER})\s+)?({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+([v^])\s+"
                      rf"(\S+) \(([^)]+)\)$")
TIME_LINE = re.compile(rf"^\s*(?:{NUMBER}\s+){{0,2}}{NUMBER}\s+(?:[v^]\s+)?(clock \S+ \((rise|fall) edge\)|"
                       rf"clock source latency|clock network delay \(\w+\)|input external delay|"
                       rf"clock reconvergence pessimism|output external delay|"
                       rf"data arrival time|data required time|slack \((MET|VIOLATED)\))$")
NET_LINES = (
    re.compile(r"^Net (\S+)$"),
    re.compile(rf"^ (Pin|Wire|Total) capacitance: ({NUMBER})$"),
    re.compile(r"^ Number of (drivers|loads|pins): (\d+)$"),
    re.compile(r"^(Driver|Load) pins$"),
    re.compile(r"^ (\S+) (input|output) (\(\S+\)|port)$"),
)
WARNING = re.compile(r"\b(warning|error)\b", re.IGNORECASE)


@dataclass(frozen=True)
class StaFigures:
    clock_slew: float              # ns, at the flop's clock pin
    driver_delay: float            # clock pin to driver pin, ns
    driver_slew: float
    far_delay: float               # clock pin to the output port, ns
    far_slew: float


def sections(text):
    """Output of one run split at its markers; lines before the first marker go under ''."""
    found = {"": []}
    current = ""
    for line in text.splitlines():
        match = MARKER.match(line.strip())
        if match:
            current = match.group(1)
            if current in found:
                raise StaError(f"section {current} printed twice")
            found[current] = []
            continue
        found[current].append(line.rstrip())
    return found


def parse_net(lines, port):
    capacitance = {}
    for line in lines:
        if not line:
            continue
        for pattern in NET_LINES:
            match = pattern.match(line)
            if match:
                break
        else:
            raise StaError(f"report_net line not understood: '{line}'")
        if pattern is NET_LINES[0] and match.group(1) != port:
            raise StaError(f"report_net names net {match.group(1)}, not {port}")
        if pattern is NET_LINES[1]:
            capacitance[match.group(1).lower()] = float(match.group(2))
    missing = {"pin", "wire", "total"} - set(capacitance)
    if missing:
        raise StaError(f"report_net gave no {', '.join(sorted(missing))} capacitance")
    return capacitance


def parse_path(lines, edge, port, route=FLOP_ROUTE):
    """Input pin, driver pin and output port of one report_checks path."""
    mark = "^" if edge == "rise" else "v"
    driver = f"{INSTANCE}/{port}"
    # OpenSTA lists the clock pin of a flop on its propagated clock path; a data path starts at
    # the input port, which has no wire to the cell's pin.
    clock_pin = f"{INSTANCE}/{route.input}" if route.clocked else route.input
    pins = {}
    arrival = None
    for line in lines:
        if not line or HEADING.match(line) or COLUMNS.match(line) or RULE.match(line):
            continue
        match = TIME_LINE.match(line)
        if match:
            if match.group(1) == "data arrival time" and arrival is None:
                arrival = float(line.split()[0])
            continue
        match = PIN_LINE.match(line)
        if not match:
            raise StaError(f"report_checks line not understood: '{line}'")
        _, slew, _, reached, sense, pin, _ = match.groups()
        if pin in pins:
            raise StaError(f"report_checks lists {pin} twice")
        pins[pin] = (float(slew), float(reached), sense)
    for name in (clock_pin, driver, port):
        if name not in pins:
            raise StaError(f"report_checks for {edge} at {port} has no line for {name}")
    start_mark = "^" if route.input_edge(edge) == "rise" else "v"
    if pins[clock_pin][2] != start_mark:
        raise StaError(f"path starts from {clock_pin} {pins[clock_pin][2]}, not {start_mark}")
    for name in (driver, port):
        if pins[name][2] != mark:
            raise StaError(f"{name} is {pins[name][2]} on the {edge} path")
    if arrival is None or abs(arrival - pins[port][1]) > 10 ** -REPORT_DIGITS:
        raise StaError(f"data arrival time {arrival} is not the time at {port}")
    start = pins[clock_pin][1]
    return StaFigures(pins[clock_pin][0], pins[driver][1] - start, pins[driver][0],
                      pins[port][1] - start, pins[port][0])


def parse_run(text, port=OUTPUT, route=FLOP_ROUTE):
    """(net capacitances in pF, {edge: StaFigures}) from one OpenSTA run's output. Any warning
    or error, any output while the files are read and any line not understood fails."""
    for line in text.splitlines():
        if WARNING.search(line):
            raise StaError(f"OpenSTA: {line.strip()}")
    found = sections(text)
    expected = ["", "read", "net", "rise", "fall", "done"]
    if list(found) != expected:
        raise StaError(f"OpenSTA output has sections {list(found)[1:]}, expected "
                       f"{expected[1:]}")
    for name in ("", "read", "done"):
        printed = [line for line in found[name] if line]
        if printed:
            raise StaError(f"OpenSTA printed '{printed[0]}' in section '{name or 'start'}'")
    net = parse_net(found["net"], port)
    paths = {edge: parse_path(found[edge], edge, port, route) for edge in ("rise", "fall")}
    return net, paths


def run_sta(folder, card, library, model, calculator, output=OUTPUT, route=FLOP_ROUTE):
    folder = Path(folder).absolute()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "netlist.v"
    parasitics = folder / "net.spef"
    script = folder / "run.tcl"
    netlist.write_text(verilog_text(card, output))
    parasitics.write_text(spef_text(card, model, output))
    script.write_text(run_script(library, netlist, parasitics, calculator, output, route))
    try:
        result = subprocess.run([STA, "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                stdin=subprocess.DEVNULL, timeout=600,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    except (OSError, subprocess.TimeoutExpired) as error:
        raise StaError(f"cannot run {STA}: {error}") from None
    text = result.stdout
    (folder / "output.txt").write_text(text)
    if result.returncode != 0:
        tail = " | ".join(line for line in text.splitlines()[-3:] if line.strip())
        raise StaError(f"{STA} exited {result.returncode}: {tail}")
    net, paths = parse_run(text, output, route)
    if abs(net["total"] - model.total_pf) > 1e-9 + 1e-4 * model.total_pf:
        raise StaError(f"OpenSTA reads {net['total']:g} pF on {output}, the SPEF holds "
                       f"{model.total_pf:g} pF")
    if abs(paths["rise"].clock_slew - CLOCK_SLEW_NS) > 10 ** -REPORT_DIGITS:
        raise StaError(f"input slew at the cell is {paths['rise'].clock_slew} ns, set "
                       f"{CLOCK_SLEW_NS} ns")
    return net, paths


# NGSPICE ON THE SAME NETWORK
def route_arcs(card, route):
    arcs = [arc for arc in card.arcs if arc.pin == route.output
            and arc.related_pin == route.input and arc.timing_type == route.timing_type]
    if not arcs:
        raise StaError(f"{card.cell}: no {route.timing_type} arc from {route.input} to "
                       f"{route.output}")
    return arcs


def clock_cases(card, output=OUTPUT, route=FLOP_ROUTE):
    """Output edge -> case names of every arc of the route, one arc for each when."""
    found = {}
    for arc in route_arcs(card, replace(route, output=output)):
        for edge in arc.cases:
            names = found.setdefault(edge, [])
            names += [name for name in arc.case_names(edge) if name not in names]
    return found


def clock_table_name(card, output=OUTPUT, route=FLOP_ROUTE):
    """Library name of the first arc of the route, whose slew axis the check needs."""
    return route_arcs(card, replace(route, output=output))[0].name


# A zero-ohm resistor is raised to 1e-12 ohm by ngspice with a bare warning, and the transient
# that follows is slow and wrong, so a wire of zero ohm is a zero-volt source instead.
def wire_line(models, driver):
    shorted = [model.wire_ohm == 0 for model in models]
    if all(shorted):
        return f"VWIRE {driver} far 0"
    if any(shorted) or any(model.wire_ohm < 1 for model in models):
        raise StaError("a deck's wires must be all zero or all 1 ohm or more")
    return f"RWIRE {driver} far {{rwire}}"


def rc_deck(card, case_name, models, kit, slew_ns=CLOCK_SLEW_NS, corner=NOMINAL, output=OUTPUT,
            side_load_ff=0.0, side=None, route=FLOP_ROUTE):
    """Deck of one clock case with Q into each pi model in turn. The cell's other outputs stay
    open, as in the netlist that OpenSTA times, unless side_load_ff loads them. A case with
    side states needs one of them, which is applied as a last init step, where the arc deck
    applies it too."""
    case = card.cases[case_name]
    wrong_edge = route.clocked and case.edge != "rise"
    if case.edge_pin != route.input or wrong_edge or (case.sides and side is None):
        raise StaError(f"{card.cell}: case {case_name} is not one "
                       f"{'rising ' if route.clocked else ''}{route.input} edge")
    if side is not None:
        if not 0 <= side < len(case.sides):
            raise StaError(f"{card.cell}: case {case_name} has no side state {side}")
        case = replace(case, init=case.init + (case.sides[side],), sides=())
    edge = card.outputs_of(case_name)[output]
    levels = kit_levels(kit.header())
    vdd = corner.vdd
    sources, tedge, _ = case_sources(card, case, vdd, levels.swing)
    rail = vdd * (1 - SETTLED_SHARE) if edge == "rise" else vdd * SETTLED_SHARE
    compare = "gt" if edge == "rise" else "lt"
    driver = spice_name(output)

    values = common_values(card, kit, corner, f"{card.cell} {case_name} into a pi network at "
                                              f"{corner.name}")
    values.update({
        "SLEW0": number(slew_ns * 1e-9),
        "CNEAR0": number(models[0].near_ff * 1e-15),
        "RWIRE0": number(models[0].wire_ohm),
        "CFAR0": number(models[0].far_ff * 1e-15),
        "SOURCES": sources,
        "DRIVER": driver,
        "WIRE": wire_line(models, driver),
        "SIDE_LOADS": "\n".join(f"CSIDE{spice_name(pin)} {spice_name(pin)} 0 "
                                 f"{number(side_load_ff * 1e-15)}"
                                 for pin in card.outputs if pin != output and side_load_ff),
        "SLEWS": vector([number(slew_ns * 1e-9) for _ in models]),
        "NEARS": vector([number(model.near_ff * 1e-15) for model in models]),
        "WIRES": vector([number(model.wire_ohm) for model in models]),
        "FARS": vector([number(model.far_ff * 1e-15) for model in models]),
        "NPOINTS": len(models),
        "TEDGE": number(tedge),
        "SWING": number(levels.swing),
        "SETTLE": number(SETTLE),
        "PER_FARAD": number(PER_FARAD),
        "TSTEP": number(TIME_STEP),
        "TMAX": number(TIME_STEP),
        "SETTLED": f"(vend_far {compare} {number(rail)}) and (vend_drv {compare} {number(rail)})",
        "INPUT": spice_name(route.input),
        "VHALF": number(vdd * levels.delay),
        "VLOW": number(vdd * levels.lower),
        "VHIGH": number(vdd * levels.upper),
        "IN_DIR": case.edge,
        "OUT_DIR": edge,
    })
    points = [{"model": model, "slew": slew_ns} for model in models]
    digest = hashlib.sha256(repr(points).encode()).hexdigest()[:8]
    which = "" if side is None else f"_side{side}"
    name = f"{card.cell}.rcnet_{case_name}{which}.{corner.name}.{digest}"
    cost = sum(tedge + slew_ns * 1e-9 / levels.swing + SETTLE
               + model.total_pf * 1e-12 * PER_FARAD for model in models)
    meta = {"card": card.cell, "case": case_name, "side": side, "edge": edge, "vdd": vdd,
            "derate": levels.derate, "cost": cost}
    fields = ("tin", "tmid_drv", "tlow_drv", "thigh_drv", "tmid_far", "tlow_far", "thigh_far",
              "vend_drv", "vend_far")
    # The template lies outside plover/decks/ because that folder is part of the library
    # fingerprint; render() takes the absolute path as it is.
    return Deck(name, render(STA_DIR / "rcnet.sp", values), points, fields, meta=meta)


@dataclass(frozen=True)
class SpiceFigures:
    driver_delay: float            # ns
    driver_slew: float
    far_delay: float
    far_slew: float


def spice_figures(values, edge, vdd, derate):
    for node in ("drv", "far"):
        final = values[f"vend_{node}"]
        target = vdd if edge == "rise" else 0.0
        if abs(final - target) > SETTLED_SHARE * vdd:
            raise StaError(f"{node} node ends at {final:.4g} V, not at its {edge} rail")
    figures = []
    for node in ("drv", "far"):
        delay = values[f"tmid_{node}"] - values["tin"]
        slew = values[f"thigh_{node}"] - values[f"tlow_{node}"]
        if edge == "fall":
            slew = -slew
        if slew <= 0 or delay <= 0:
            raise StaError(f"{node} node {edge}: delay {delay:.4g} s, slew {slew:.4g} s")
        figures += [delay * 1e9, slew * derate * 1e9]
    return SpiceFigures(*figures)


def spice_runs(card, kit, runner, models, slew_ns=CLOCK_SLEW_NS, corner=NOMINAL,
               output=OUTPUT, side_load_ff=0.0, route=FLOP_ROUTE):
    """(edge, model name) -> SpiceFigures, and a list of problems. Where the clock arc is
    written for several when conditions or has side states, every one is run and the figures
    with the slowest driver delay are kept, as OpenSTA takes the slowest arc and the tables hold
    the slowest state."""
    cases = clock_cases(card, output, route)
    decks = []
    for edge in ("rise", "fall"):
        for case_name in cases.get(edge, []):
            sides = range(len(card.cases[case_name].sides)) or [None]
            decks += [rc_deck(card, case_name, models, kit, slew_ns, corner, output,
                              side_load_ff, side, route) for side in sides]
    found = {}
    problems = []
    for result in runner.run(decks):
        meta = result.deck.meta
        for failure in result.failures:
            problems.append(f"{card.cell} deck {failure.deck}: {failure.message}")
        for point, values in zip(result.deck.points, result.values):
            key = (meta["edge"], point["model"].name)
            if values is None:
                found[key] = None
                continue
            try:
                figures = spice_figures(values, meta["edge"], meta["vdd"], meta["derate"])
            except StaError as error:
                problems.append(f"{card.cell} {point['model'].name} {meta['edge']}: {error}")
                found[key] = None
                continue
            if found.get(key, ()) is not None:
                found.setdefault(key, []).append(figures)
    return {key: slowest_run(runs) for key, runs in found.items() if runs}, problems


def slowest_run(runs):
    return max(runs, key=lambda figures: figures.driver_delay)


# COMPARISON
@dataclass(frozen=True)
class Row:
    cell: str
    model: str
    edge: str
    calculator: str
    sta: StaFigures
    spice: SpiceFigures
    as_nldm: bool = False          # the same figures as the NLDM reference calculator

    @property
    def errors(self):
        """Per cent of ngspice, for driver delay, driver slew, far delay and far slew."""
        pairs = ((self.sta.driver_delay, self.spice.driver_delay),
                 (self.sta.driver_slew, self.spice.driver_slew),
                 (self.sta.far_delay, self.spice.far_delay),
                 (self.sta.far_slew, self.spice.far_slew))
        return tuple(error_share(ours, direct) * 100 for ours, direct in pairs)

    @property
    def far_error(self):
        return error_share(self.sta.far_delay, self.spice.far_delay)

    @property
    def gated(self):
        return self.calculator in GATED

    @property
    def within(self):
        return within_gate(self.far_error)

    @property
    def passed(self):
        return self.within or not self.gated

    @property
    def verdict(self):
        if not self.gated:
            return "reported"
        return "pass" if self.within else "miss"


def error_share(sta, spice):
    if not spice > 0:
        raise StaError(f"ngspice figure {spice} is not positive")
    return (sta - spice) / spice


def within_gate(share, gate=GATE_SHARE):
    return abs(share) <= gate


def worst(rows):
    """The row with the largest far-node delay error in size; None for no rows."""
    found = None
    for row in rows:
        if found is None or abs(row.far_error) > abs(found.far_error):
            found = row
    return found


COLUMNS_CSV = ("cell", "pi_model", "c_near_ff", "r_wire_ohm", "c_far_ff", "edge", "calculator",
               "sta_driver_delay_ns", "spice_driver_delay_ns", "driver_delay_error_pct",
               "sta_driver_slew_ns", "spice_driver_slew_ns", "driver_slew_error_pct",
               "sta_far_delay_ns", "spice_far_delay_ns", "far_delay_error_pct",
               "sta_far_slew_ns", "spice_far_slew_ns", "far_slew_error_pct", "gate_pct",
               "same_as_nldm", "result")


def write_report(path, rows, models=PI_MODELS):
    by_name = {model.name: model for model in models}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS_CSV)
        for row in rows:
            model = by_name[row.model]
            errors = row.errors
            writer.writerow([
                row.cell, row.model, f"{model.near_ff:g}", f"{model.wire_ohm:g}",
                f"{model.far_ff:g}", row.edge, row.calculator,
                f"{row.sta.driver_delay:.6g}", f"{row.spice.driver_delay:.6g}", f"{errors[0]:.3f}",
                f"{row.sta.driver_slew:.6g}", f"{row.spice.driver_slew:.6g}", f"{errors[1]:.3f}",
                f"{row.sta.far_delay:.6g}", f"{row.spice.far_delay:.6g}", f"{errors[2]:.3f}",
                f"{row.sta.far_slew:.6g}", f"{row.spice.far_slew:.6g}", f"{errors[3]:.3f}",
                f"{GATE_SHARE * 100:g}", "yes" if row.as_nldm else "no",
                row.verdict])


def has_ccs(library):
    return bool(re.search(r"\boutput_current_(rise|fall)\b", Path(library).read_text()))


# report_checks does not say which model timed a net, so CCS figures equal to the NLDM
# reference on a library with output_current vectors mean that the vectors were not used.
def ccs_problems(rows, library):
    if not has_ccs(library):
        return []
    return [f"{row.cell} {row.model} {row.edge} {row.calculator}: the same figures as {REFERENCE}, "
            f"so the output_current vectors were not used" for row in rows
            if row.as_nldm and row.calculator != REFERENCE]


def summary(rows, library, run, models=PI_MODELS):
    calculators = ", ".join(dict.fromkeys(row.calculator for row in rows)) or "none"
    if has_ccs(library):
        basis = (f"{Path(library).name} carries output_current vectors, which OpenSTA uses on "
                 f"this net because it has parasitics.")
    else:
        basis = (f"{Path(library).name} has no output_current groups, so OpenSTA falls back to "
                 f"its NLDM tables with an effective capacitance, and these figures are an "
                 f"NLDM baseline rather than a CCS result.")
    lines = [
        f"Made by {run}, with the OpenSTA delay calculators {calculators}. {basis} "
        f"Generated file.",
        "",
        f"# OpenSTA against ngspice on pi-model nets of {Path(library).name}",
        "",
        f"Each net is driven from Q of one flop clocked with a {CLOCK_SLEW_NS * 1e3:g} ps "
        f"transition. Delays run from the 50 % crossing of CLK at the flop, slews are 20 % to "
        f"80 %, and errors are OpenSTA less ngspice over ngspice. The far-node delay of "
        f"{', '.join(GATED)} is gated at {GATE_SHARE * 100:g} %. {REFERENCE} reads only the NLDM "
        f"tables and is reported, not gated, to show which errors the vectors cause. The cell's "
        f"other outputs are left open in both the netlist and the deck. Figures are "
        f"OpenSTA / ngspice.",
        "",
        "| Pi model | C1 | R | C2 |",
        "|---|---|---|---|",
    ]
    lines += [f"| {m.name} | {m.near_ff:g} fF | {m.wire_ohm:g} ohm | {m.far_ff:g} fF |"
              for m in models]
    lines += [
        "",
        "| Cell | Pi model | Edge | Calculator | Driver delay (ps) | Error | Driver slew (ps) | "
        "Error | Far delay (ps) | Error | Far slew (ps) | Error | Result |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        errors = row.errors
        lines.append(
            f"| {row.cell} | {row.model} | {row.edge} | {row.calculator} | "
            f"{row.sta.driver_delay * 1e3:.1f} / {row.spice.driver_delay * 1e3:.1f} | "
            f"{errors[0]:+.2f} % | "
            f"{row.sta.driver_slew * 1e3:.1f} / {row.spice.driver_slew * 1e3:.1f} | "
            f"{errors[1]:+.2f} % | "
            f"{row.sta.far_delay * 1e3:.1f} / {row.spice.far_delay * 1e3:.1f} | "
            f"{errors[2]:+.2f} % | "
            f"{row.sta.far_slew * 1e3:.1f} / {row.spice.far_slew * 1e3:.1f} | "
            f"{errors[3]:+.2f} % | {row.verdict} |")
    same = sum(row.as_nldm for row in rows)
    lines += ["", f"{same} of {len(rows)} rows give exactly the figures of OpenSTA's "
                  f"{REFERENCE} calculator (NLDM with effective capacitance), run on the same "
                  f"files."]
    found = worst([row for row in rows if row.gated])
    if found is not None:
        lines += ["", f"Worst gated far-node delay error: {found.far_error * 100:+.2f} % "
                      f"({found.cell}, {found.model}, {found.edge}, {found.calculator})."]
    return "\n".join(lines) + "\n"


def check_cell(card, library, kit, runner, folder, models=PI_MODELS, calculators=CALCULATORS):
    """Rows of every pi model, edge and calculator of one cell, and a list of problems."""
    rows = []
    problems = []
    try:
        route = route_of(card)
        table = clock_table_name(card, route.output, route)
        slews = library_tables(library)[card.cell][(table, "cell_rise")].index_1
    except (KeyError, LibertyError, TableError, StaError) as error:
        return [], [f"{card.cell}: no input to output delay table in {library}: {error}"]
    if CLOCK_SLEW_NS not in slews:
        return [], [f"{card.cell}: input slew {CLOCK_SLEW_NS} ns is not a slew index of "
                    f"{library}"]
    spice, failures = spice_runs(card, kit, runner, models, output=route.output, route=route)
    problems += failures
    for model in models:
        for calculator in (REFERENCE, *calculators):
            try:
                _, paths = run_sta(Path(folder) / card.cell / model.name / calculator, card,
                                   library, model, calculator, route.output, route)
            except StaError as error:
                problems.append(f"{card.cell} {model.name} {calculator}: {error}")
                continue
            if calculator == REFERENCE:
                reference = paths
            for edge in ("rise", "fall"):
                if (edge, model.name) in spice:
                    rows.append(Row(card.cell, model.name, edge, calculator, paths[edge],
                                    spice[(edge, model.name)], paths[edge] == reference[edge]))
    return rows, problems


# COMMAND
def command(args, recorded):
    from plover.cards import find_card
    from plover.kit import Kit
    from plover.provenance import run_line
    from plover.runner import Runner

    started = time.time()
    kit = Kit(args.kit)
    library = Path(args.library)
    if not library.is_file():
        print(f"plover sta: no library {library}", file=sys.stderr)
        return 1
    runner = Runner(kit, args.build, args.jobs)
    folder = Path(args.build) / "sta"
    rows = []
    problems = []
    for name in args.cells:
        card = find_card(name, kit=kit)
        found, failures = check_cell(card, library, kit, runner, folder)
        rows += found
        problems += failures
    problems += ccs_problems(rows, library)
    expected = len(args.cells) * len(PI_MODELS) * (len(CALCULATORS) + 1) * 2
    if len(rows) != expected and not problems:
        problems.append(f"{len(rows)} comparisons made, {expected} expected")

    write_report(args.report, rows)
    if args.summary:
        Path(args.summary).parent.mkdir(parents=True, exist_ok=True)
        Path(args.summary).write_text(summary(rows, library, run_line(recorded)))
    misses = [row for row in rows if not row.passed]
    print(f"OpenSTA against ngspice: {len(rows)} compared, {len(misses)} gated far-node delays "
          f"outside {GATE_SHARE * 100:g} %, {time.time() - started:.0f} s; report {args.report}")
    found = worst([row for row in rows if row.gated])
    if found is not None:
        print(f"  worst far-node delay error {found.far_error * 100:+.2f} % ({found.cell}, "
              f"{found.model}, {found.edge}, {found.calculator})")
    for row in rows:
        if not row.within:
            label = "MISS" if row.gated else f"OVER ({row.calculator}, not gated)"
            print(f"  {label} {row.cell} {row.model} {row.edge} {row.calculator}: OpenSTA "
                  f"{row.sta.far_delay * 1e3:.1f} ps, ngspice {row.spice.far_delay * 1e3:.1f} ps "
                  f"({row.far_error * 100:+.2f} %)")
    for problem in problems:
        print(f"  FAIL {problem}")
    return 1 if misses or problems or not rows else 0
