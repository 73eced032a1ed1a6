import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from plover.checks.mapping import BANK_BITS, MappingError, run_yosys
from plover.checks.sdf import Check, SdfError, check_sdf, compare_values, entry_values
from plover.checks.sdf import Path as SpecifyPath
from plover.liberty.reader import read_library

STA = "sta"
ROOT = Path(__file__).resolve().parent.parent.parent
SCRIPT = ROOT / "plover" / "sta" / "beside.tcl"
KIT_VERILOG = "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"
GCD = ROOT / "tests" / "fixtures" / "gcd"
PERIOD_SHARE = 0.05                # minimum period beside the kit against the kit alone
CLOCK_PERIOD_NS = 10.0             # for designs without constraints of their own


class BesideError(Exception):
    pass


# DESIGNS
@dataclass(frozen=True)
class Design:
    name: str                      # also the top module
    sources: tuple                 # Verilog files read by Yosys, or the one netlist itself
    sdc: Path | None = None
    mapping: str | None = None     # "kit" onto the kit's cells, "ours" onto ours, None as written
    against_kit: bool = False      # minimum period compared with a run on the kit alone


GCD_DESIGN = Design("gcd", (GCD / "gcd.v",), GCD / "constraint.sdc", "kit", True)
MAP_CHECK = Design("map_check", (ROOT / "designs" / "map_check.v",), None, "ours")
SDF_CELLS = Design("sdf_cells", (ROOT / "designs" / "sdf_cells.v",))
DESIGNS = (GCD_DESIGN, MAP_CHECK, SDF_CELLS)

# Yosys's dfflibmap does not use sg13g2_sdfbbp_1, whose next_state is not a single pin, so the
# set-and-reset register of map_check.v is mapped onto it here, scan input off.
SET_RESET_MAP = """module \\$_DFFSR_PNN_ (input C, input S, input R, input D, output Q);
    sg13g2_sdfbbp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .SCD(1'b0), .SCE(1'b0), .RESET_B(R),
                                       .SET_B(S), .Q(Q), .Q_N());
endmodule
"""


def synthesis_script(design, library, kit_library):
    sources = [f"read_verilog {Path(source).name}" for source in design.sources]
    if design.mapping == "kit":
        lines = [f"read_liberty -lib {kit_library}", *sources,
                 f"synth -flatten -top {design.name}", f"dfflibmap -liberty {kit_library}"]
    else:
        lines = [f"read_liberty -lib {library}", f"read_liberty -lib {kit_library}", *sources,
                 f"synth -flatten -top {design.name} -noabc",
                 f"clockgate -liberty {library} -min_net_size {BANK_BITS}",
                 "dfflegalize -cell $_DFFSR_PNN_ 01 t:$_DFFSR_*", "techmap -map set_reset.v",
                 f"dfflibmap -liberty {library}"]
    lines += [f"abc -liberty {kit_library}", "opt_clean -purge",
              f"hierarchy -check -top {design.name}",
              f"write_verilog -noattr -noexpr {design.name}.mapped.v"]
    return "\n".join(lines) + "\n"


def netlist(design, library, kit_library, folder):
    """The gate netlist of a design: the Verilog itself, or Yosys's mapping of it."""
    if design.mapping is None:
        return Path(design.sources[0])
    folder.mkdir(parents=True, exist_ok=True)
    for source in design.sources:
        shutil.copyfile(source, folder / Path(source).name)
    (folder / "set_reset.v").write_text(SET_RESET_MAP)
    script = synthesis_script(design, Path(library).absolute(), kit_library)
    try:
        run = run_yosys(folder, script, "synth")
    except MappingError as error:
        raise BesideError(f"{design.name}: {error}") from None
    if run.returncode != 0:
        raise BesideError(f"{design.name}: Yosys stopped: {'; '.join(run.errors)}")
    return folder / f"{design.name}.mapped.v"


# OPENSTA
@dataclass
class StaRun:
    output: str
    warnings: dict                 # section -> warning lines; "read" before the first marker
    period: float | None
    registers: list                # (instance, library, cell)

    @property
    def all_warnings(self):
        return [line for lines in self.warnings.values() for line in lines]


WARNING = re.compile(r"^Warning( \d+)?: (.*)$")
# The period is printed to 10 ps and fmax (MHz) to five digits, so the period is taken from fmax.
PERIOD = re.compile(r"^\S+ period_min = (\d+\.\d+) fmax = (\d+\.\d+|inf)$")


def parse_output(text):
    sections = {"read": []}
    name = "read"
    for line in text.splitlines():
        found = re.match(r"^== plover (\w+)$", line)
        if found:
            name = found.group(1)
            sections[name] = []
        else:
            sections[name].append(line)
    if "done" not in sections:
        raise BesideError("OpenSTA stopped before the end of its script")
    warnings = {name: [line for line in lines if WARNING.match(line)]
                for name, lines in sections.items()}
    if any(line.startswith("Error") for line in text.splitlines()):
        raise BesideError("OpenSTA printed an error: " + next(
            line for line in text.splitlines() if line.startswith("Error")))
    periods = [PERIOD.match(line) for line in sections.get("period", []) if line.strip()]
    if len(periods) > 1 or not all(periods):
        raise BesideError(f"cannot read the minimum period: {sections.get('period')}")
    registers = []
    for line in sections.get("registers", []):
        words = line.split()
        if len(words) != 3:
            raise BesideError(f"cannot read register line '{line}'")
        registers.append(tuple(words))
    period = None
    if periods:
        fmax = periods[0].group(2)
        period = 0.0 if fmax == "inf" else 1000 / float(fmax)
        if abs(period - float(periods[0].group(1))) > 0.0051:
            raise BesideError(f"period_min and fmax disagree: {periods[0].group(0)}")
    return StaRun(text, warnings, period, registers)


def run_sta(folder, name, libraries, netlist_path, design, sdf_out="", sdf_in=""):
    folder.mkdir(parents=True, exist_ok=True)
    values = {"libraries": " ".join(f"{{{Path(library).absolute()}}}" for library in libraries),
              "netlist": Path(netlist_path).absolute(), "design": design.name,
              "sdc": Path(design.sdc).absolute() if design.sdc else "",
              "period": CLOCK_PERIOD_NS, "clock": "clk", "sdf_out": sdf_out, "sdf_in": sdf_in}
    lines = [f"set libraries [list {values.pop('libraries')}]"]
    lines += [f"set {key} {{{value}}}" for key, value in values.items()]
    lines.append(f"source {{{SCRIPT}}}")
    script = folder / f"{name}.tcl"
    script.write_text("\n".join(lines) + "\n")
    try:
        result = subprocess.run([STA, "-no_init", "-no_splash", "-exit", str(script)],
                                cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, stdin=subprocess.DEVNULL, timeout=600,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BesideError(f"cannot run {STA}: {error}") from None
    (folder / f"{name}.txt").write_text(result.stdout)
    if result.returncode != 0:
        raise BesideError(f"{STA} exited {result.returncode} on {script}")
    try:
        return parse_output(result.stdout)
    except BesideError as error:
        raise BesideError(f"{script}: {error}") from None


# WARNING CAUSES
# OpenSTA pairs each cell of a library read later with the cell of the same name read first and
# warns, in both directions, about every port and timing group that one has and the other lacks.
PAIR = re.compile(r"^Warning (\d+): cell ([^/\s]+)/(\S+) (.*) not found in cell ([^/\s]+)/(\S+)\.$")
GROUP = re.compile(r"^(\S+) -> (\S+) timing group (.+)$")
DELAY_ROLES = ("Reg Clk to Q", "Reg Set/Clr", "combinational", "Latch En to Q", "Latch D to Q")
CHECK_ROLES = ("setup", "hold", "recovery", "removal", "non-sequential setup",
               "non-sequential hold")
PG_CAUSE = "VDD and VSS are pg_pin groups in our cells, which the kit's library does not write"
WHEN_CAUSE = ("a state-dependent group of ours (with a when), beside which we write the default "
              "group that the kit's cell pairs with")
WIDTH_CAUSE = "min_pulse_width is not written yet"
CHECK_CAUSE = "the constraint table is left out of our library"


@dataclass(frozen=True)
class Cause:
    number: int
    text: str
    pending: str | None            # row of signoff/pending of the part that is not built yet


# PARTS LEFT OUT
# A card names the pending row of each part it leaves out in the reason, as "row KEY".
ROW = re.compile(r"\brow (plover:[\w:/@&!-]+)")
OPENSTA_KINDS = {"setup": "setup", "hold": "hold", "recovery": "recovery", "removal": "removal",
                 "non-sequential setup": "non_seq_setup", "non-sequential hold": "non_seq_hold"}
SDF_KINDS = {"SETUP": ("setup", "non_seq_setup"), "HOLD": ("hold", "non_seq_hold"),
             "RECOVERY": ("recovery",), "REMOVAL": ("removal",)}
ARC_CAUSE = "the arc is left out of our library"
# OpenSTA 3.1.0 writes no SDF entry for a non-sequential check, from the kit's library as from
# ours (Design review, row E7), so the $setuphold of a written non_seq table stays unmatched.
NON_SEQ_CAUSE = ("OpenSTA 3.1.0 writes no SDF entry for non_seq_setup_rising or "
                 "non_seq_hold_rising, from the kit's library too")
NON_SEQ_ROW = "plover:sdf:non_seq"


@dataclass
class LeftOut:
    checks: dict = field(default_factory=dict)   # (cell, constrained pin, kind) -> row
    arcs: dict = field(default_factory=dict)     # (cell, related pin, pin) -> row
    non_seq: set = field(default_factory=set)    # (cell, constrained pin, related pin) written

    def check_row(self, cell, pin, kinds):
        rows = [self.checks[(cell, pin, kind)] for kind in kinds if (cell, pin, kind) in self.checks]
        return rows[0] if rows else None


def pending_row(reason):
    found = ROW.search(reason or "")
    return found.group(1) if found else None


def left_out_parts(cards):
    """Every constraint and arc that a card leaves out, with the row its reason names. A part
    whose reason names no row is not taken, so what it causes stays a problem."""
    parts = LeftOut()
    for card in cards:
        for constraint in card.constraints:
            row = pending_row(constraint.left_out)
            if row:
                parts.checks[(card.cell, constraint.pin, constraint.kind)] = row
            elif not constraint.left_out and constraint.kind.startswith("non_seq"):
                parts.non_seq.add((card.cell, constraint.pin, constraint.related_pin))
        for arc in card.arcs:
            row = pending_row(arc.left_out)
            if row:
                parts.arcs[(card.cell, arc.related_pin, arc.pin)] = row
    return parts


def state_groups(library):
    """(cell, related pin, pin) of every timing group of a library that has a when."""
    found = set()
    for cell in read_library(library).groups_of("cell"):
        for pin in cell.groups_of("pin"):
            for timing in pin.groups_of("timing"):
                if timing.text("when", ""):
                    found.add((cell.name, timing.text("related_pin", ""), pin.name))
    return found


# OpenSTA names a timing group by the related pin and then the pin: RESET_B -> Q for a clear
# arc, CLK -> D for the setup of D.
def warning_cause(line, ours, states, parts):
    """The Cause of one warning of a run that reads our library and the kit's, in either order,
    or None where the warning has no listed cause. states: state_groups of our library."""
    found = PAIR.match(line)
    if not found:
        return None
    number, first, cell, what, second, other = found.groups()
    if cell != other or ours not in (first, second) or first == second:
        return None
    from_ours = first == ours
    if number == "1110":
        return Cause(1110, PG_CAUSE, None) if from_ours and what in ("port VDD", "port VSS") \
            else None
    group = GROUP.match(what)
    if number != "1111" or not group:
        return None
    source, target, role = group.groups()
    if role == "width" and not from_ours:
        return Cause(1111, WIDTH_CAUSE, "plover:min_pulse_width")
    if role in OPENSTA_KINDS and not from_ours:
        row = parts.check_row(cell, target, (OPENSTA_KINDS[role],))
        return Cause(1111, CHECK_CAUSE, row) if row else None
    if role in DELAY_ROLES and from_ours and (cell, source, target) in states:
        return Cause(1111, WHEN_CAUSE, None)
    if role in DELAY_ROLES and not from_ours and (cell, source, target) in parts.arcs:
        return Cause(1111, ARC_CAUSE, parts.arcs[(cell, source, target)])
    return None


# SDF FINDINGS
def finding_cause(finding, parts):
    """Cause of an SDF finding that is expected, or None."""
    if finding.kind == "unclaimed" and finding.conditional:
        return Cause(0, "an SDF entry of a state-dependent group, whose condition the kit's "
                        "Verilog model does not have", None)
    if finding.kind != "missing":
        return None
    return left_out_cause(finding.cell, finding.entry, parts, unwritten=True)


# TABLES TAKEN
# OpenSTA links an instance to the cell of the library read first and calculates its delays and
# checks from the cell of that name in the library read last, arc by arc where both cells hold
# the arc. With the kit's library first and ours after it, our cells are timed from our tables;
# the other way round they link to our cells but are timed from the kit's.
FALLBACK_PREFIX = "taken from the kit's cell, because ours has no such group: "
UNUSED_CAUSE = ("a state-dependent group of ours, which OpenSTA does not use where the kit's "
                "cell is the linked one")


def left_out_cause(cell, entry, parts, prefix="", unwritten=False):
    """Cause of an SDF entry whose group is a part of ours not built or left out, or None.

    unwritten marks an entry of the kit's Verilog model that OpenSTA's SDF does not hold at
    all; only such an entry can be a non-sequential check that OpenSTA never writes. prefix
    begins the cause's text."""
    if isinstance(entry, Check):
        if entry.kind == "WIDTH":
            return Cause(0, prefix + WIDTH_CAUSE, "plover:min_pulse_width")
        row = parts.check_row(cell, entry.events[0].port, SDF_KINDS.get(entry.kind, ()))
        if row:
            return Cause(0, prefix + CHECK_CAUSE, row)
        pins = tuple(event.port for event in entry.events[:2])
        if unwritten and entry.kind in ("SETUP", "HOLD") and len(pins) == 2 \
                and (cell, *pins) in parts.non_seq:
            return Cause(0, NON_SEQ_CAUSE, NON_SEQ_ROW)
        return None
    row = parts.arcs.get((cell, entry.source.port, entry.output))
    return Cause(0, prefix + ARC_CAUSE, row) if row else None


def value_causes(timed, reference, parts, result):
    """Compares the entries of our instances timed beside the kit's library with those of our
    library alone: equal values, the kit's tables where ours has no group, and our groups that
    are not used; anything else is a problem."""
    equal, differ, only_timed, only_reference = compare_values(timed, reference)
    result.entries_equal = len(equal)
    result.problems += [f"{name} ({cell}): {entry} is {timed[(name, cell, entry)]} beside the "
                        f"kit's library, {reference[(name, cell, entry)]} from ours alone"
                        for name, cell, entry in differ]
    for name, cell, entry in only_timed:
        cause = left_out_cause(cell, entry, parts, FALLBACK_PREFIX)
        if cause is None:
            result.problems.append(f"{name} ({cell}): {entry} comes from the kit's cell")
        else:
            result.values[cause] = result.values.get(cause, 0) + 1
    for name, cell, entry in only_reference:
        if isinstance(entry, SpecifyPath) and entry.condition not in (None, "ifnone"):
            cause = Cause(0, UNUSED_CAUSE, None)
            result.values[cause] = result.values.get(cause, 0) + 1
        else:
            result.problems.append(f"{name} ({cell}): {entry} of ours is not used beside the "
                                   f"kit's library")


# ONE DESIGN
@dataclass
class DesignResult:
    design: Design
    ours: str                      # name of our library
    instances: int = 0             # instances of our cells in the SDF
    registers: list = field(default_factory=list)
    period_kit: float | None = None
    period: float | None = None    # the kit's library first, ours after it
    period_ours_first: float | None = None
    linked_ours_first: int = 0     # registers that link to our library when it is read first
    entries_equal: int | None = None          # SDF entries equal to our library alone
    entries_kit_first: tuple | None = None    # ours first: (equal to the kit's alone, of)
    warnings: dict = field(default_factory=dict)   # Cause -> count
    findings: dict = field(default_factory=dict)   # Cause -> count
    values: dict = field(default_factory=dict)     # Cause -> count
    problems: list = field(default_factory=list)

    @property
    def period_error(self):
        return (self.period - self.period_kit) / self.period_kit


def check_design(design, library, kit, folder, parts):
    """Synthesis, OpenSTA with the kit's library and ours after it, the SDF it writes read back,
    that SDF against the kit's Verilog models, and, on a design of our cells alone, its values
    against our library read alone."""
    ours = read_library(library).name
    cells = {cell.name for cell in read_library(library).groups_of("cell")}
    result = DesignResult(design, ours)
    states = state_groups(library)
    folder = Path(folder).absolute() / design.name
    gates = netlist(design, library, kit.liberty, folder)
    timed = (kit.liberty, library)
    sdf = folder / f"{design.name}.sdf"

    if design.against_kit:
        result.period_kit = run_sta(folder, "kit", (kit.liberty,), gates, design).period
    run = run_sta(folder, "timed", timed, gates, design, sdf_out=sdf)
    result.period = run.period
    result.registers = run.registers
    for line in run.all_warnings:
        cause = warning_cause(line, ours, states, parts)
        if cause is None:
            result.problems.append(f"warning with no listed cause: {line}")
        else:
            result.warnings[cause] = result.warnings.get(cause, 0) + 1
    result.problems += [f"register {name} is {library_name}/{cell}, which is none of our cells"
                        for name, library_name, cell in run.registers if cell not in cells]
    if not run.registers:
        result.problems.append("OpenSTA finds no register in the design")
    if design.against_kit:
        if result.period is None or result.period_kit is None:
            result.problems.append("no minimum period to compare")
        elif abs(result.period_error) > PERIOD_SHARE:
            result.problems.append(f"minimum period {result.period:.4f} ns with our library, "
                                   f"{result.period_kit:.4f} ns with the kit's alone")

    readback = run_sta(folder, "readback", timed, gates, design, sdf_in=sdf)
    result.problems += [f"reading the SDF back: {line}" for line in readback.warnings["read_sdf"]]

    # Our library first, as a user might read it: the registers link to ours.
    first_sdf = folder / f"{design.name}.ours_first.sdf"
    first = run_sta(folder, "ours_first", (library, kit.liberty), gates, design,
                    sdf_out=first_sdf)
    result.period_ours_first = first.period
    result.linked_ours_first = sum(register[1] == ours for register in first.registers)

    verilog = (kit.root / KIT_VERILOG).read_text()
    try:
        findings, result.instances = check_sdf(sdf.read_text(), verilog, cells)
        if design.mapping is None:
            alone = folder / f"{design.name}.ours_alone.sdf"
            kit_alone = folder / f"{design.name}.kit_alone.sdf"
            run_sta(folder, "ours_alone", (library,), gates, design, sdf_out=alone)
            run_sta(folder, "kit_alone", (kit.liberty,), gates, design, sdf_out=kit_alone)
            value_causes(entry_values(sdf.read_text(), cells),
                         entry_values(alone.read_text(), cells), parts, result)
            kit_values = entry_values(kit_alone.read_text(), cells)
            first_values = entry_values(first_sdf.read_text(), cells)
            shared = set(kit_values) & set(first_values)
            result.entries_kit_first = (sum(kit_values[key] == first_values[key]
                                            for key in shared), len(shared))
    except (OSError, SdfError) as error:
        result.problems.append(f"SDF check: {error}")
        return result
    if not result.instances:
        result.problems.append("the SDF holds no instance of our cells")
    for finding in findings:
        cause = finding_cause(finding, parts)
        if cause is None:
            result.problems.append(f"{finding.instance} ({finding.cell}): {finding.kind} "
                                   f"{finding.entry}")
        else:
            result.findings[cause] = result.findings.get(cause, 0) + 1
    return result


def pending_keys(path):
    return {line.split()[0] for line in Path(path).read_text().splitlines() if line.strip()}


def unlisted(results, pending):
    """Rows that a cause names but signoff/pending does not hold."""
    rows = {cause.pending for result in results
            for causes in (result.warnings, result.findings, result.values)
            for cause in causes if cause.pending}
    return sorted(rows - pending)


# REPORT
MAPPED = {"kit": "the kit's cells", "ours": "our cells, the kit's for logic",
          None: "written as instances"}


def ns(value):
    return f"{value:.4f} ns" if value else "no register path"


def cause_table(results, field_name, first):
    causes = sorted({cause for result in results for cause in getattr(result, field_name)},
                    key=lambda cause: (cause.number, cause.text, cause.pending or ""))
    lines = [f"| {first}Cause | Open row | " + " | ".join(r.design.name for r in results) + " |",
             "|---|" + ("---|" if first else "") + "---|" + "---|" * len(results)]
    for cause in causes:
        counts = " | ".join(str(getattr(result, field_name).get(cause, 0)) for result in results)
        number = f"{cause.number} | " if first else ""
        lines.append(f"| {number}{cause.text} | {cause.pending or 'none'} | {counts} |")
    return lines


def summary(results, run):
    lines = ["# Our cells beside the kit's library", "", run, "",
             "| Design | Mapped onto | Instances of our cells | Registers, all of our cells | "
             "Minimum period, kit alone | Minimum period, kit first and ours after | "
             "Minimum period, ours first | Problems |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        kit = ns(result.period_kit) if result.design.against_kit else "not run"
        lines.append(f"| {result.design.name} | {MAPPED[result.design.mapping]} | "
                     f"{result.instances} | {len(result.registers)} | {kit} | "
                     f"{ns(result.period)} | {ns(result.period_ours_first)} | "
                     f"{len(result.problems)} |")
    lines += ["", "## Tables that OpenSTA takes", "",
              "OpenSTA links each instance to the cell of the library read first and times it "
              "from the cell of that name in the library read last. The rows compare, on the "
              "designs of our cells alone, the SDF written with the kit's library first and "
              "ours after it with the SDF of our library read alone.", ""]
    for result in results:
        if result.entries_equal is None:
            continue
        equal_kit, shared = result.entries_kit_first
        lines += [f"- {result.design.name}: {result.entries_equal} entries equal to those of our "
                  f"library alone. With our library read first instead, every register links "
                  f"to it ({result.linked_ours_first} of {len(result.registers)}), and "
                  f"{equal_kit} of {shared} entries equal those of the kit's library alone."]
    lines += [""] + cause_table(results, "values", "")
    lines += ["", "## OpenSTA warnings", "",
              "OpenSTA pairs the cells of the same name in the two libraries and warns, in both "
              "directions, about each port and timing group that one has and the other lacks. "
              "Each warning comes once for each analysis point.", ""]
    lines += cause_table(results, "warnings", "Warning | ")
    lines += ["", "## SDF entries against the kit's Verilog models", "",
              "Each path and timing check of the specify block of every instance of our cells "
              "needs an SDF entry with the model's own condition. The rows count what stays "
              "unmatched.", ""]
    lines += cause_table(results, "findings", "")
    problems = [f"- {result.design.name}: {problem}" for result in results
                for problem in result.problems]
    lines += ["", "## Problems", ""] + (problems or ["None."])
    return "\n".join(lines) + "\n"


def command(args, recorded):
    import sys

    from plover.cards import all_cards
    from plover.kit import Kit
    from plover.provenance import run_line

    kit = Kit(args.kit)
    parts = left_out_parts(all_cards())
    results = []
    try:
        for design in DESIGNS:
            result = check_design(design, args.library, kit, Path(args.build) / "beside",
                                  parts)
            results.append(result)
            print(f"{design.name}: {result.instances} instances of our cells, "
                  f"{len(result.problems)} problems")
            for problem in result.problems:
                print(f"  {problem}")
    except BesideError as error:
        print(f"plover beside: {error}", file=sys.stderr)
        return 1
    missing = unlisted(results, pending_keys(args.pending))
    for row in missing:
        print(f"a cause names row {row}, which {args.pending} does not hold")
    if args.summary:
        run = (f"Made by {run_line(recorded)}. Yosys mapped each design, OpenSTA read the "
               f"kit's typical library first and ours after it, wrote SDF and read it back, and "
               f"every SDF entry of our cells was compared with the specify block of the kit's "
               f"Verilog model. Generated file.")
        Path(args.summary).parent.mkdir(parents=True, exist_ok=True)
        Path(args.summary).write_text(summary(results, run))
    failed = missing or any(result.problems for result in results)
    print(f"beside the kit {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0
