import itertools
import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from plover.liberty import function, reader
from plover.liberty.function import evaluate, names_in

ROOT = Path(__file__).resolve().parent.parent.parent
DESIGN = ROOT / "designs" / "map_check.v"
TOP = "map_check"
YOSYS = "yosys"
PENDING_KEY = "plover:timing:yosys_mapping"
AREA_SHARE = 1e-4
BANK_BITS = 8           # clockgate gates only enable sets this wide, so enable_q keeps its mux
ROUTES = ("liberty", "pos")

# Yosys fine flop types by register kind
KIND_PATTERNS = (
    ("plain", r"\$_DFF_[NP]_"),
    ("enable", r"\$_DFFE_[NP][NP]_"),
    ("async reset", r"\$_DFFE?_[NP][NP][01][NP]?_"),
    ("set and reset", r"\$_DFFSRE?_[NP]{3,4}_"),
    ("sync reset", r"\$_SDFF(C?E)?_[NP][NP][01][NP]?_"),
    ("latch", r"\$_DLATCH_[NP]_"),
)
FLOP_TYPE = re.compile(r"\$_(DFF|DFFE|DFFSR|DFFSRE|SDFF|SDFFE|SDFFCE|ALDFF|ALDFFE|DLATCH|DLATCHSR"
                       r"|SR)_\w*")
PASSING_GATES = {"$_NOT_": ("A", "Y"), "$_BUF_": ("A", "Y")}


class MappingError(Exception):
    pass


# LIBERTY FUNCTIONS
def parse_function(text):
    try:
        return function.parse(text)
    except function.FunctionError as error:
        raise MappingError(str(error)) from None


def single_pin(tree, pins, state=()):
    """(pin, inverted, ties) where the function equals one pin, or its inverse, for every value
    of that pin and of the state variables, once the other pins are tied to the constants in
    ties; None when no such pin and ties exist."""
    names = names_in(tree)
    unknown = names - set(pins) - set(state)
    if unknown:
        raise MappingError(f"function names {', '.join(sorted(unknown))}, which is neither a pin "
                           f"nor a state variable")
    inputs = sorted(names - set(state))
    free = sorted(names & set(state))
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        for tied in itertools.product((0, 1), repeat=len(others)):
            ties = dict(zip(others, tied))
            for inverted in (False, True):
                if all(evaluate(tree, {**ties, **dict(zip(free, held)), pin: value})
                       == (1 - value if inverted else value)
                       for value in (0, 1) for held in itertools.product((0, 1), repeat=len(free))):
                    return pin, inverted, tuple(sorted(ties.items()))
    return None


# LIBRARY FLOPS
@dataclass(frozen=True)
class Flop:
    cell: str
    area: float
    clock: str
    data: str
    ties: tuple
    clear: bool
    preset: bool


@dataclass(frozen=True)
class Latch:
    cell: str
    area: float
    enable: str
    data: str
    ties: tuple


@dataclass(frozen=True)
class ClockGate:
    cell: str
    area: float
    kind: str
    clock: str
    enable: str
    out: str
    tests: tuple


@dataclass
class LibraryView:
    path: Path
    areas: dict
    outputs: dict
    flops: list
    problems: list
    latches: list = field(default_factory=list)
    clock_gates: list = field(default_factory=list)


def read_library(path):
    try:
        library = reader.read_library(path)
    except reader.LibertyError as error:
        raise MappingError(str(error)) from None

    view = LibraryView(Path(path), {}, {}, [], [])
    for cell in library.groups_of("cell"):
        name = cell.name
        try:
            view.areas[name] = cell.number("area")
        except reader.LibertyError:
            view.problems.append(f"{name} has no area")
        pins = {pin.name: pin for pin in cell.groups_of("pin")}
        inputs = [pin for pin, group in pins.items() if group.text("direction") == "input"]
        view.outputs[name] = [pin for pin, group in pins.items()
                              if group.text("direction") == "output"]
        state = [argument for kind in ("ff", "latch", "ff_bank")
                 for group in cell.groups_of(kind) for argument in group.args[:2]]
        state += [name for group in cell.groups_of("statetable")
                  for name in group.args[-1].split()]

        # A clock pin or output function that names no state of its own means that the
        # functional group is missing or broken.
        clocks = [pin for pin, group in pins.items() if group.text("clock") == "true"]
        functional = any(cell.groups_of(kind)
                         for kind in ("ff", "latch", "ff_bank", "statetable"))
        if clocks and not functional:
            view.problems.append(f"{name} has clock pin {clocks[0]} but no ff, latch or "
                                 f"statetable group")
        for pin, group in pins.items():
            if "function" not in group:
                continue
            try:
                tree = parse_function(group.text("function"))
                missing = names_in(tree) - set(pins) - set(state)
            except MappingError as error:
                view.problems.append(f"{name} pin {pin}: {error}")
                continue
            if missing:
                view.problems.append(f"{name} pin {pin} function names "
                                     f"{', '.join(sorted(missing))}, which no pin or state group "
                                     f"of the cell defines")
        if cell.text("dont_use") == "true":
            continue
        area = view.areas.get(name, 0.0)
        for ff in cell.groups_of("ff"):
            try:
                view.flops.append(read_flop(name, area, ff, inputs, state))
            except MappingError as error:
                view.problems.append(f"{name} ff group: {error}")
        for latch in cell.groups_of("latch"):
            try:
                view.latches.append(read_latch(name, area, latch, inputs, state))
            except MappingError as error:
                view.problems.append(f"{name} latch group: {error}")
        if "clock_gating_integrated_cell" in cell:
            try:
                view.clock_gates.append(read_clock_gate(name, area, cell, pins))
            except MappingError as error:
                view.problems.append(f"{name} clock gate: {error}")
    return view


def control_and_data(group, control, data, inputs, state):
    """single_pin of the clock or enable attribute and of the data attribute of an ff or latch
    group; the control pin must stand alone and differ from the data pin."""
    found = {}
    for attribute in (control, data):
        if attribute not in group:
            raise MappingError(f"no {attribute}")
        found[attribute] = single_pin(parse_function(group.text(attribute)), inputs, state)
        if found[attribute] is None:
            raise MappingError(f"{attribute} {group.text(attribute)!r} is not one pin for any "
                               f"tie-off of the others")
    if found[control][2]:
        raise MappingError(f"{control} needs other pins tied")
    if found[data][0] == found[control][0]:
        raise MappingError(f"{data} is the {'clock' if control == 'clocked_on' else control} pin")
    return found[control], found[data]


def read_flop(cell, area, group, inputs, state):
    if "clocked_on_also" in group:
        raise MappingError("clocked_on_also, which no register kind here uses")
    clock, data = control_and_data(group, "clocked_on", "next_state", inputs, state)
    levels = {}
    for attribute in ("clear", "preset"):
        if attribute in group:
            tree = parse_function(group.text(attribute))
            unknown = names_in(tree) - set(inputs)
            if unknown:
                raise MappingError(f"{attribute} names {', '.join(sorted(unknown))}, no input pin")
            levels[attribute] = bool(names_in(tree))
    return Flop(cell, area, clock[0], data[0], data[2], levels.get("clear", False),
                levels.get("preset", False))


def read_latch(cell, area, group, inputs, state):
    enable, data = control_and_data(group, "enable", "data_in", inputs, state)
    return Latch(cell, area, enable[0], data[0], data[2])


def read_clock_gate(cell, area, group, pins):
    """The clock gate's kind and the pins that its clock_gate_*_pin attributes name."""
    kind = group.text("clock_gating_integrated_cell")
    roles = {role: [pin for pin, pin_group in pins.items()
                    if pin_group.text(f"clock_gate_{role}_pin") == "true"]
             for role in ("clock", "enable", "out", "test")}
    for role in ("clock", "enable", "out"):
        if len(roles[role]) != 1:
            raise MappingError(f"{len(roles[role])} pins carry clock_gate_{role}_pin")
    return ClockGate(cell, area, kind, roles["clock"][0], roles["enable"][0], roles["out"][0],
                     tuple(roles["test"]))


def kind_of(cell_type):
    for kind, pattern in KIND_PATTERNS:
        if re.fullmatch(pattern, cell_type):
            return kind
    return None


def holders(kind, flops, latches=()):
    """The flops or latches that can hold a register of this kind, tying unused pins and adding
    inverters and a feedback multiplexer as Yosys dfflegalize does."""
    if kind == "latch":
        return list(latches)
    if kind in ("plain", "enable", "sync reset"):
        return list(flops)
    if kind == "async reset":
        return [flop for flop in flops if flop.clear or flop.preset]
    if kind == "set and reset":
        return [flop for flop in flops if flop.clear and flop.preset]
    raise MappingError(f"no rule for register kind {kind}")


# YOSYS RUNS
@dataclass
class YosysRun:
    returncode: int
    log: str
    warnings: list
    errors: list


def clockgate_command(route, library, gate):
    if route == "liberty":
        return f"clockgate -liberty {library} -min_net_size {BANK_BITS}"
    if route == "pos":
        ties = "".join(f" -tie_lo {pin}" for pin in gate.tests)
        return (f"clockgate -pos {gate.cell} {gate.enable}:{gate.clock}:{gate.out}{ties} "
                f"-min_net_size {BANK_BITS}")
    raise MappingError(f"no clockgate route {route}")


# Library cells are read as blackboxes, so hierarchy -check stops on a cell that the library
# lacks: clockgate -pos names its cell without looking for it (Design review, row W3).
def script_text(design, top, library, keep_out=(), info=False, clockgate=None):
    lines = [f"read_liberty -lib {library}", f"read_verilog {design}",
             f"synth -top {top} -noabc"]
    if info:
        lines += ["write_json premap.json", f"dfflibmap -info -liberty {library}",
                  f"hierarchy -check -top {top}"]
        return "\n".join(lines) + "\n"
    if clockgate:
        lines.append(clockgate)

    # dfflegalize inside dfflibmap stops on any flop it cannot legalize, whatever the selection,
    # so a kind that no cell holds is given a placeholder type and named back after mapping.
    for cell_type in keep_out:
        lines.append(f"chtype -set $__keep{cell_type} t:{cell_type}")
    lines.append(f"dfflibmap -liberty {library}")
    for cell_type in keep_out:
        lines.append(f"chtype -set {cell_type} t:$__keep{cell_type}")
    lines += ["opt_clean", f"tee -q -o stat.json stat -json -liberty {library}",
              "write_json mapped.json", f"hierarchy -check -top {top}"]
    return "\n".join(lines) + "\n"


# A run that stops on an error prints no warning summary, so only a finished run is counted.
def scan_log(text, finished=True):
    """Warning and error lines of a Yosys log, checked against its closing summary."""
    warnings = re.findall(r"^Warning: (.*)$", text, flags=re.MULTILINE)
    errors = re.findall(r"^ERROR: (.*)$", text, flags=re.MULTILINE)
    if not finished:
        return warnings, errors
    if errors or not re.search(r"^End of script\.", text, flags=re.MULTILINE):
        raise MappingError("Yosys exited 0, but its log does not end its script cleanly")
    summary = re.findall(r"^Warnings: (\d+) unique messages?, (\d+) total$", text,
                         flags=re.MULTILINE)
    if summary and int(summary[-1][1]) != len(warnings):
        raise MappingError(f"Yosys log counts {summary[-1][1]} warnings, {len(warnings)} lines "
                           f"start with 'Warning:'")
    if warnings and not summary:
        raise MappingError("Yosys log has warnings but no warning summary")
    return warnings, errors


# The design is read from a copy beside the script, so that no Yosys message names the folder
# that the project was checked out into.
def local_design(design, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(design, folder / Path(design).name)
    return Path(design).name


def run_yosys(folder, script, name, yosys=YOSYS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.ys").write_text(script)
    log = folder / f"{name}.log"
    log.unlink(missing_ok=True)
    try:
        result = subprocess.run([yosys, "-q", "-l", log.name, "-s", f"{name}.ys"], cwd=folder,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                stdin=subprocess.DEVNULL, timeout=600,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MappingError(f"cannot run {yosys}: {error}") from None
    if not log.is_file():
        raise MappingError(f"{yosys} wrote no log: {result.stdout.strip()[:200]}")
    text = log.read_text(errors="replace")
    try:
        warnings, errors = scan_log(text, result.returncode == 0)
    except MappingError as error:
        raise MappingError(f"{log}: {error}") from None
    if result.returncode != 0 and not errors:
        raise MappingError(f"{yosys} exited {result.returncode} with no ERROR line in {log}")
    return YosysRun(result.returncode, text, warnings, errors)


def read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MappingError(f"{what} {path} missing or garbled: {error}") from None


def direct_matches(text):
    """Yosys fine flop type -> library cell, from the mapping table of dfflibmap -info."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.fullmatch(r"\s*final dff(/dlatch)? cell mappings:", line)]
    if len(starts) != 1:
        raise MappingError(f"dfflibmap -info printed {len(starts)} mapping tables")
    matches = {}
    rows = 0
    for line in lines[starts[0] + 1:]:
        if not line.startswith("    "):
            break
        rows += 1
        if re.fullmatch(r"\s+unmapped dff(/dlatch)? cell: \$_\w+_", line):
            continue
        match = re.fullmatch(r"\s+\\(\S+) _(\w+)_ \(.*\);", line)
        if not match:
            raise MappingError(f"dfflibmap -info row does not parse: {line.strip()!r}")
        matches[f"$_{match.group(2)}_"] = match.group(1)
    if not rows:
        raise MappingError("dfflibmap -info printed an empty mapping table")
    return matches


# NETLISTS
def top_module(netlist, top, what):
    module = netlist.get("modules", {}).get(top)
    if module is None:
        raise MappingError(f"{what} has no module {top}")
    return module


def registers_of(module):
    """Register name -> list of (bit, Yosys flop type) for every public net that flops drive."""
    driven = {}
    for cell in module["cells"].values():
        if FLOP_TYPE.fullmatch(cell["type"]):
            for bit in cell["connections"].get("Q", []):
                driven[bit] = cell["type"]
    registers = {}
    claimed = set()
    for name, net in sorted(module["netnames"].items()):
        bits = [bit for bit in net["bits"] if bit in driven]
        if net.get("hide_name") or not bits or tuple(bits) in claimed:
            continue
        claimed.add(tuple(bits))
        registers[name] = [(bit, driven[bit]) for bit in bits]
    return registers


def drivers_of(module, library_outputs):
    """Bit -> (cell type, cell name) of the cell output that drives it."""
    drivers = {}
    for cell_name, cell in module["cells"].items():
        cell_type = cell["type"]
        if cell_type in library_outputs:
            outputs = library_outputs[cell_type]
        elif "port_directions" in cell:
            outputs = [port for port, way in cell["port_directions"].items() if way == "output"]
        else:
            raise MappingError(f"mapped netlist cell {cell_name} of type {cell_type} has no known "
                               f"outputs")
        for port in outputs:
            for bit in cell["connections"].get(port, []):
                drivers[bit] = (cell_type, cell_name)
    return drivers


def instance_behind(bit, module, drivers):
    """(cell type, cell name) of the flop that drives a bit, through inverters and buffers."""
    for _ in range(8):
        if bit not in drivers:
            return None
        cell_type, cell_name = drivers[bit]
        if cell_type not in PASSING_GATES:
            return cell_type, cell_name
        bit = module["cells"][cell_name]["connections"][PASSING_GATES[cell_type][0]][0]
    return None


def flop_behind(bit, module, drivers):
    """Cell type of the flop that drives a bit, through inverters and buffers."""
    found = instance_behind(bit, module, drivers)
    return None if found is None else found[0]


def gated_bits(bits, module, drivers, clocks, gate, enable):
    """How many bits come from a flop whose clock is the gate's output, with the gate's enable
    on the bank's enable net and its test pins tied low."""
    count = 0
    for bit in bits:
        found = instance_behind(bit, module, drivers)
        if found is None or found[0] not in clocks:
            continue
        clock = module["cells"][found[1]]["connections"].get(clocks[found[0]], [None])[0]
        source = drivers.get(clock)
        if source is None or source[0] != gate.cell:
            continue
        connections = module["cells"][source[1]]["connections"]
        if (connections.get(gate.out) == [clock] and connections.get(gate.enable) == enable
                and all(connections.get(pin) == ["0"] for pin in gate.tests)):
            count += 1
    return count


def owner(message, names):
    """The one register that a Yosys message names as an escaped identifier, or None."""
    named = [name for name in names if re.search(rf"\\{re.escape(name)}(?!\w)", message)]
    return named[0] if len(named) == 1 else None


# CHECK
@dataclass
class Register:
    name: str
    kind: str
    bits: int
    holders: list
    mapped: dict = field(default_factory=dict)
    unmapped: dict = field(default_factory=dict)
    enable: str = None                           # enable net of a bank that clockgate may gate
    gated: dict = field(default_factory=dict)    # clockgate route -> bits behind the gate

    @property
    def result(self):
        parts = [f"{count} bits onto {cell}" for cell, count in sorted(self.mapped.items())]
        parts += [f"{count} bits left as {cell_type}" for cell_type, count
                  in sorted(self.unmapped.items())]
        return ", ".join(parts) if parts else "no result"


@dataclass
class Finding:
    library: str
    register: str
    message: str
    category: str = "netlist"

    @property
    def item(self):
        return None if self.register is None else f"{self.register}/{self.category}"


@dataclass
class Outcome:
    library: Path
    registers: list
    findings: list
    area: float = None
    warnings: list = field(default_factory=list)


def check_library(library, folder, design=DESIGN, top=TOP, yosys=YOSYS):
    library = Path(library).absolute()
    design = Path(design).absolute()
    if not design.is_file():
        raise MappingError(f"{design}: design not found")
    view = read_library(library)
    outcome = Outcome(library, [], [])

    def finding(register, message, category="netlist"):
        outcome.findings.append(Finding(library.name, register, message, category))

    for problem in view.problems:
        finding(None, problem)

    # READ AND LIBRARY TABLE
    folder = Path(folder)
    for name in ("premap.json", "mapped.json", "stat.json"):
        (folder / name).unlink(missing_ok=True)
    source = local_design(design, folder)
    first = run_yosys(folder, script_text(source, top, library, info=True), "read", yosys)
    if first.returncode != 0:
        for error in first.errors:
            finding(None, f"Yosys: {error}")
        return outcome
    module = top_module(read_json(folder / "premap.json", "premap netlist"), top, "premap netlist")
    found = registers_of(module)
    if not found:
        finding(None, f"no register in {design.name}")
    matches = direct_matches(first.log)

    registers = {}
    keep_out = set()
    for name, bits in found.items():
        kinds = sorted({kind_of(cell_type) or cell_type for _, cell_type in bits})
        if len(kinds) != 1 or kinds[0] not in dict(KIND_PATTERNS):
            finding(name, f"register of flop types {', '.join(sorted({t for _, t in bits}))}, "
                          f"for which the check has no rule", "kind")
            continue
        owners = [holder.cell for holder in holders(kinds[0], view.flops, view.latches)]
        registers[name] = Register(name, kinds[0], len(bits), owners)
        if not owners:
            keep_out |= {cell_type for _, cell_type in bits}
        if kinds[0] == "enable" and len(bits) >= BANK_BITS:
            registers[name].enable = enable_net(module, bits)

    # Yosys's own matches must agree with the ff groups as read here.
    for cell_type, cell in sorted(matches.items()):
        kind = kind_of(cell_type)
        if kind and not holders(kind, view.flops, view.latches) and any(
                register.kind == kind for register in registers.values()):
            finding(None, f"dfflibmap matches {cell_type} directly to {cell}, but no ff or latch "
                          f"group read here holds a register of kind {kind}")

    # MAPPING, retried without a kind that dfflegalize stops on
    flop_types = {cell_type for bits in found.values() for _, cell_type in bits}
    attempts = 0
    while True:
        attempts += 1
        second = run_yosys(folder, script_text(source, top, library, sorted(keep_out)), "map",
                           yosys)
        if second.returncode == 0:
            break
        stopped = [re.search(r"type (\$_\w+_)\) cannot be legalized", error)
                   for error in second.errors]
        types = {match.group(1) for match in stopped if match} - keep_out
        owners = [name for name, bits in found.items()
                  if {cell_type for _, cell_type in bits} & types]
        if not types or attempts > len(flop_types):
            for error in second.errors:
                finding(None, f"Yosys: {error}")
            return outcome
        for name in owners:
            finding(name, f"Yosys: {second.errors[0]}", "error")
        keep_out |= types

    for message in first.warnings + [text for text in second.warnings
                                     if text not in first.warnings]:
        outcome.warnings.append(message)
        finding(owner(message, registers), f"Yosys warning: {message}", "warning")

    # RESULT PER REGISTER
    mapped = top_module(read_json(folder / "mapped.json", "mapped netlist"), top, "mapped netlist")
    drivers = drivers_of(mapped, view.outputs)
    for name, bits in found.items():
        if name not in registers:
            continue
        register = registers[name]
        outcome.registers.append(register)
        net = mapped["netnames"].get(name)
        if net is None or len(net["bits"]) < len(bits):
            finding(name, "register is gone from the mapped netlist")
            continue
        for bit in net["bits"]:
            cell_type = flop_behind(bit, mapped, drivers)
            if cell_type in view.areas:
                register.mapped[cell_type] = register.mapped.get(cell_type, 0) + 1
            elif cell_type and FLOP_TYPE.fullmatch(cell_type):
                register.unmapped[cell_type] = register.unmapped.get(cell_type, 0) + 1
            else:
                finding(name, f"bit {bit} is driven by {cell_type or 'nothing'}, not a flop")
        if register.unmapped and register.holders:
            finding(name, f"{', '.join(sorted(register.unmapped))} left unmapped, although "
                          f"{', '.join(register.holders)} can hold a register of kind "
                          f"{register.kind}", "unmapped")
        if register.mapped and not register.holders:
            finding(name, f"mapped onto {', '.join(register.mapped)}, which no ff or latch group "
                          f"read here holds")

    # STATISTICS
    stat = read_json(folder / "stat.json", "Yosys stat")
    # stat leaves the area out when no cell of the library was placed.
    try:
        counted = stat["modules"][f"\\{top}"]["num_cells_by_type"]
        placed = any(cell in view.areas for cell in counted)
        outcome.area = float(stat["modules"][f"\\{top}"]["area"]) if placed else 0.0
    except (KeyError, TypeError, ValueError):
        raise MappingError(f"Yosys stat {folder / 'stat.json'} has no cell count or area of "
                           f"{top}") from None
    cells = {}
    for cell in mapped["cells"].values():
        cells[cell["type"]] = cells.get(cell["type"], 0) + 1
    if counted != cells:
        finding(None, f"stat counts {counted}, the mapped netlist holds {cells}")
    expected = sum(count * view.areas[cell] for cell, count in cells.items() if cell in view.areas)
    if abs(outcome.area - expected) > AREA_SHARE * max(expected, 1.0):
        finding(None, f"stat area {outcome.area:g}, the library's cell areas add up to "
                      f"{expected:g}")
    if not any(register.mapped for register in outcome.registers):
        finding(None, "no register was mapped onto a library cell")

    # CLOCK GATING, by both routes of clockgate
    banks = [register for register in outcome.registers if register.enable]
    if view.clock_gates and banks:
        gate_routes(view, banks, outcome, folder, design, top, sorted(keep_out), yosys, finding,
                    first.warnings + second.warnings)
    return outcome


def enable_net(module, bits):
    """Name of the one net that enables every flop of a register, from the premap netlist."""
    owned = {bit for bit, _ in bits}
    enables = {tuple(cell["connections"].get("E", [])) for cell in module["cells"].values()
               if FLOP_TYPE.fullmatch(cell["type"]) and set(cell["connections"].get("Q", []))
               & owned}
    if len(enables) != 1:
        raise MappingError(f"register of {len(bits)} bits has {len(enables)} enable nets")
    (enable,) = enables
    names = [name for name, net in sorted(module["netnames"].items())
             if tuple(net["bits"]) == enable and not net.get("hide_name")]
    if not names:
        raise MappingError(f"the enable of a register of {len(bits)} bits has no public net")
    return names[0]


def rising_gate(view):
    """The rising-edge clock gate with the fewest test pins and then the least area, as clockgate
    -liberty ranks them."""
    rising = [gate for gate in view.clock_gates if gate.kind == "latch_posedge"
              or gate.kind.startswith("latch_posedge_")]
    return min(rising, key=lambda gate: (len(gate.tests), gate.area), default=None)


def gate_routes(view, banks, outcome, folder, design, top, keep_out, yosys, finding, seen):
    gate = rising_gate(view)
    if gate is None:
        finding(None, "no clock gate of the library is of a latch_posedge kind")
        return
    clocks = {flop.cell: flop.clock for flop in view.flops}
    for route in ROUTES:
        where = Path(folder) / f"clockgate_{route}"
        (where / "mapped.json").unlink(missing_ok=True)
        script = script_text(local_design(design, where), top, view.path, keep_out,
                             clockgate=clockgate_command(route, view.path, gate))
        run = run_yosys(where, script, "map", yosys)
        converted = re.findall(r"^Converted (\d+) FFs\.$", run.log, flags=re.MULTILINE)
        for message in run.warnings:
            if message not in seen:
                seen.append(message)
                outcome.warnings.append(message)
                finding(owner(message, [bank.name for bank in banks]),
                        f"Yosys warning: {message}", "warning")
        mapped = None
        if run.returncode == 0:
            mapped = top_module(read_json(where / "mapped.json", "mapped netlist"), top,
                                "mapped netlist")
            drivers = drivers_of(mapped, view.outputs)
        for bank in banks:
            if mapped is None:
                bank.gated[route] = 0
                problem = f"Yosys: {run.errors[0]}"
            else:
                net = mapped["netnames"].get(bank.name, {}).get("bits", [])
                enable = mapped["netnames"].get(bank.enable, {}).get("bits")
                bank.gated[route] = gated_bits(net, mapped, drivers, clocks, gate, enable)
                problem = (f"{bank.gated[route]} of {bank.bits} bits behind {gate.cell} "
                           f"(Yosys: Converted {converted[-1] if converted else 'no'} FFs)")
            if bank.gated[route] < bank.bits:
                finding(bank.name, f"clockgate -{route}: {problem}", f"clockgate_{route}")
    for bank in banks:
        if not any(count == bank.bits for count in bank.gated.values()):
            finding(None, f"{bank.name}: no clockgate route puts {gate.cell} in front of all "
                          f"{bank.bits} bits")


# PENDING ROWS AND REPORT
def listed_items(path):
    """REGISTER/CATEGORY -> reason of every mapping row in the pending list."""
    path = Path(path)
    if not path.exists():
        return {}
    pattern = re.compile(rf"^{re.escape(PENDING_KEY)}:(\w+/\w+)\s+(\S.*)$")
    return {match.group(1): match.group(2) for line in path.read_text().splitlines()
            if (match := pattern.match(line))}


def verdict(outcomes, listed):
    """(PASS, OPEN or FAIL, lines) over every library of a run. A finding whose register and
    category the pending list names is open, every other finding fails, and so does a row with no
    finding."""
    lines = []
    failed = opened = False
    for outcome in outcomes:
        for found in outcome.findings:
            if found.item in listed:
                opened = True
                lines.append(f"  OPEN {found.library} {found.item}: {found.message}")
            else:
                failed = True
                where = f" {found.item}" if found.item else ""
                lines.append(f"  FAIL {found.library}{where}: {found.message}")
    named = {found.item for outcome in outcomes for found in outcome.findings}
    for item in sorted(set(listed) - named):
        failed = True
        lines.append(f"  FAIL {PENDING_KEY}:{item} is listed as pending, but no library of this "
                     f"run has such a finding, so the row must be removed")
    return ("FAIL" if failed else "OPEN" if opened else "PASS"), lines


def register_line(register):
    if register.unmapped and not register.holders:
        note = f" (no cell of the library holds a register of kind {register.kind})"
    else:
        note = ""
    if register.enable and not register.gated:
        note += "; clock gate: no cell of the library gates a clock"
    elif register.enable:
        note += "; clock gate: " + ", ".join(f"{count} bits by clockgate -{route}"
                                             for route, count in register.gated.items())
    return register.result + note


def summary(outcomes, state, lines, run):
    text = [f"# Yosys mapping of {TOP}", "", run, ""]
    for outcome in outcomes:
        area = "no area" if outcome.area is None else f"{outcome.area:.4f}"
        text += [f"## {outcome.library.name}", "",
                 f"Cell area after mapping (Yosys stat): {area}.", "",
                 "| Register | Kind | Bits | Cells that can hold it | Result |",
                 "|---|---|---|---|---|"]
        text += [f"| {register.name} | {register.kind} | {register.bits} | "
                 f"{', '.join(register.holders) or 'none'} | {register_line(register)} |"
                 for register in outcome.registers]
        text.append("")
    text += ["## Findings", ""]
    text += [f"- {line.strip()}" for line in lines] or ["None."]
    text += ["", f"Verdict: {state}.", ""]
    return "\n".join(text)


def command(args, recorded):
    from plover.provenance import run_line

    outcomes = []
    try:
        listed = listed_items(args.pending)
        for number, library in enumerate(args.libraries, 1):
            folder = Path(args.build) / "map" / f"{number}_{Path(library).stem}"
            outcome = check_library(library, folder, args.design, args.top)
            outcomes.append(outcome)
            area = "no area" if outcome.area is None else f"area {outcome.area:.4f}"
            print(f"{args.top} onto {library}: {area}")
            for register in outcome.registers:
                print(f"  {register.name:12} {register.kind:14} {register.bits:3} bits  "
                      f"{register_line(register)}")
    except MappingError as error:
        print(f"plover map: {error}", file=sys.stderr)
        return 1

    state, lines = verdict(outcomes, listed)
    for line in lines:
        print(line)
    if args.summary:
        run = (f"Made by {run_line(recorded)}. Yosys read the design, ran `synth -noabc`, "
               f"`dfflibmap` and `stat` against each library. Generated file.")
        Path(args.summary).parent.mkdir(parents=True, exist_ok=True)
        Path(args.summary).write_text(summary(outcomes, state, lines, run))
    print(f"mapping {state}")
    return 1 if state == "FAIL" else 0
