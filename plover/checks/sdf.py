import re
from dataclasses import dataclass, field

# SDF entries of each Verilog timing check, the one entry that may stand for all of them, and
# whether its two events swap: $setuphold and $hold take the reference event first, and SDF puts
# the data event first in SETUP and HOLD.
CHECKS = {
    "setuphold": (("SETUP", "HOLD"), "SETUPHOLD", True),
    "setup": (("SETUP",), None, False),
    "hold": (("HOLD",), None, True),
    "recrem": (("RECOVERY", "REMOVAL"), "RECREM", False),
    "recovery": (("RECOVERY",), None, False),
    "removal": (("REMOVAL",), None, False),
    "width": (("WIDTH",), None, False),
}
WIRE_DELAYS = {"INTERCONNECT", "PORT", "NETDELAY", "DEVICE"}
SDF_CHECKS = {"SETUP", "HOLD", "SETUPHOLD", "RECOVERY", "REMOVAL", "RECREM", "WIDTH", "PERIOD",
              "SKEW", "NOCHANGE"}


class SdfError(Exception):
    pass


@dataclass(frozen=True)
class Event:
    port: str
    edge: str | None = None        # "posedge", "negedge" or None for either

    def __str__(self):
        return f"({self.edge} {self.port})" if self.edge else self.port

    def takes(self, model):
        """An SDF event annotates a model event on the same port, of its edge or of any edge."""
        return self.port == model.port and self.edge in (None, model.edge)


@dataclass(frozen=True)
class Path:
    source: Event
    output: str
    condition: str | None          # None for a plain path, "ifnone", or the if condition

    def __str__(self):
        prefix = {None: "", "ifnone": "ifnone "}.get(self.condition, f"if ({self.condition}) ")
        return f"{prefix}({self.source} => {self.output})"


@dataclass(frozen=True)
class Check:
    kind: str                      # SDF keyword: SETUP, HOLD, RECOVERY, REMOVAL, WIDTH ...
    events: tuple                  # Event per port, in SDF order
    condition: str | None = None

    def __str__(self):
        condition = f"COND {self.condition} " if self.condition else ""
        return f"{condition}{self.kind} {' '.join(str(event) for event in self.events)}"


def condition_text(text):
    return " ".join(text.replace("(", " ( ").replace(")", " ) ").split())


# VERILOG MODELS
PATH = re.compile(r"^(?:(ifnone)|if\s*\((.*)\))?\s*\(\s*(?:(posedge|negedge)\s+)?(\w+)\s*=>\s*"
                  r"\(\s*(\w+)\s*:?[^)]*\)\s*\)\s*=", re.DOTALL)
TIMING_CHECK = re.compile(r"^\$(\w+)\s*\((.*)\)$", re.DOTALL)
EVENT = re.compile(r"^(?:(posedge|negedge)\s+)?(\w+)$")


def module_text(verilog, cell):
    found = re.search(rf"^\s*module\s+{re.escape(cell)}\s*\((.*?)^\s*endmodule", verilog,
                      re.MULTILINE | re.DOTALL)
    if not found:
        raise SdfError(f"no module {cell} in the Verilog models")
    return found.group(1)


def specify_entries(verilog, cell):
    """Paths and timing checks of one module's specify block, each timing check as the SDF
    entries that annotate it."""
    text = module_text(verilog, cell)
    blocks = re.findall(r"\bspecify\b(.*?)\bendspecify\b", text, re.DOTALL)
    if len(blocks) != 1:
        raise SdfError(f"module {cell} has {len(blocks)} specify blocks, not one")
    paths = []
    checks = []
    for statement in blocks[0].split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        found = TIMING_CHECK.match(statement)
        if found:
            checks.append(timing_check(found.group(1), found.group(2), cell))
            continue
        found = PATH.match(statement)
        if not found:
            raise SdfError(f"module {cell}: cannot read specify statement '{statement}'")
        condition = "ifnone" if found.group(1) else found.group(2)
        if condition and condition != "ifnone":
            condition = condition_text(condition)
        paths.append(Path(Event(found.group(4), found.group(3)), found.group(5), condition))
    if not paths and not checks:
        raise SdfError(f"module {cell} has an empty specify block")
    return paths, checks


def model_event(text, cell):
    found = EVENT.match(text.strip())
    if not found:
        raise SdfError(f"module {cell}: cannot read timing check event '{text.strip()}'")
    return Event(found.group(2), found.group(1))


def timing_check(name, arguments, cell):
    """(entries, whole): the SDF entries that annotate one timing check, each needed, and the
    single entry that may stand for all of them."""
    if name not in CHECKS:
        raise SdfError(f"module {cell}: unknown timing check ${name}")
    if "&&&" in arguments:
        raise SdfError(f"module {cell}: conditioned timing check ${name} is not read")
    kinds, whole, swapped = CHECKS[name]
    parts = arguments.split(",")
    count = 1 if name == "width" else 2
    events = tuple(model_event(part, cell) for part in parts[:count])
    if swapped:
        events = events[::-1]
    entries = tuple(Check(kind, events) for kind in kinds)
    return entries, Check(whole, events) if whole else None


# SDF
TOKEN = re.compile(r'\(|\)|"[^"]*"|[^\s()]+')


def parse_sdf(text):
    """The SDF file as nested lists of atoms."""
    stack = [[]]
    for token in TOKEN.findall(text):
        if token == "(":
            stack.append([])
        elif token == ")":
            if len(stack) == 1:
                raise SdfError("SDF has a ')' with no '('")
            group = stack.pop()
            stack[-1].append(group)
        else:
            stack[-1].append(token)
    if len(stack) != 1:
        raise SdfError(f"SDF ends with {len(stack) - 1} groups open")
    if len(stack[0]) != 1 or not isinstance(stack[0][0], list) or stack[0][0][:1] != ["DELAYFILE"]:
        raise SdfError("SDF is not one DELAYFILE group")
    return stack[0][0]


def flat(items):
    return " ".join(f"( {flat(item)} )" if isinstance(item, list) else item for item in items)


def sdf_event(item):
    if isinstance(item, str):
        return Event(item)
    if len(item) == 2 and item[0] in ("posedge", "negedge") and isinstance(item[1], str):
        return Event(item[1], item[0])
    raise SdfError(f"cannot read SDF port {item}")


def split_condition(group):
    """(condition or None, entry) of a group that may be a COND or CONDELSE around its entry.
    The condition is every item between COND, or its name, and the entry, which comes last."""
    if group and group[0] == "COND":
        items = group[1:]
        if items and isinstance(items[0], str) and items[0].startswith('"'):
            items = items[1:]
        if len(items) < 2 or not isinstance(items[-1], list):
            raise SdfError(f"cannot read COND entry {group}")
        return condition_text(flat(items[:-1])), items[-1]
    if group and group[0] == "CONDELSE":
        if len(group) != 2 or not isinstance(group[1], list):
            raise SdfError(f"cannot read CONDELSE entry {group}")
        return "ifnone", group[1]
    return None, group


@dataclass
class Instance:
    cell: str
    name: str
    paths: list                    # Path, with its COND as condition
    checks: list                   # Check
    values: dict = field(default_factory=dict)    # Path or Check -> list of its value texts


def delay_entries(group, instance):
    for item in group[1:]:
        if not isinstance(item, list) or item[0] not in ("ABSOLUTE", "INCREMENT"):
            raise SdfError(f"{instance.name}: cannot read DELAY entry {item}")
        for entry in item[1:]:
            if isinstance(entry, list) and entry and entry[0] in WIRE_DELAYS:
                continue
            if not isinstance(entry, list):
                raise SdfError(f"{instance.name}: cannot read delay entry {entry}")
            condition, iopath = split_condition(entry)
            if iopath[:1] != ["IOPATH"] or len(iopath) < 3:
                raise SdfError(f"{instance.name}: cannot read delay entry {entry}")
            path = Path(sdf_event(iopath[1]), sdf_event(iopath[2]).port, condition)
            instance.paths.append(path)
            instance.values.setdefault(path, []).append(flat(iopath[3:]))


# A condition on a timing check stands on one of its ports, (SETUP (COND expr (posedge D)) ...).
def check_entries(group, instance):
    for entry in group[1:]:
        if not isinstance(entry, list) or not entry or entry[0] not in SDF_CHECKS:
            raise SdfError(f"{instance.name}: cannot read timing check {entry}")
        count = 1 if entry[0] in ("WIDTH", "PERIOD") else 2
        if len(entry) < count + 2:
            raise SdfError(f"{instance.name}: cannot read timing check {entry}")
        events = []
        conditions = []
        for item in entry[1:1 + count]:
            condition, port = split_condition(item) if isinstance(item, list) else (None, item)
            events.append(sdf_event(port))
            if condition:
                conditions.append(condition)
        check = Check(entry[0], tuple(events), " && ".join(conditions) or None)
        instance.checks.append(check)
        instance.values.setdefault(check, []).append(flat(entry[1 + count:]))


def sdf_instances(text):
    """Every CELL of an SDF file with its IOPATH and timing check entries."""
    instances = []
    for cell in parse_sdf(text)[1:]:
        if not isinstance(cell, list) or cell[0] != "CELL":
            continue
        fields = {item[0]: item for item in cell[1:] if isinstance(item, list)}
        if "CELLTYPE" not in fields or "INSTANCE" not in fields:
            raise SdfError(f"CELL without CELLTYPE or INSTANCE: {cell[:3]}")
        name = fields["INSTANCE"][1] if len(fields["INSTANCE"]) > 1 else ""
        instance = Instance(fields["CELLTYPE"][1].strip('"'), name, [], [])
        for item in cell[1:]:
            if item[0] == "DELAY":
                delay_entries(item, instance)
            elif item[0] == "TIMINGCHECK":
                check_entries(item, instance)
        instances.append(instance)
    return instances


# MATCHING
def path_taken(model, entries):
    """An SDF entry with the model path's own condition: COND of the same expression for an if
    path, none for a plain path, none or CONDELSE for an ifnone path."""
    wanted = {model.condition} if model.condition != "ifnone" else {None, "ifnone"}
    return any(entry.output == model.output and entry.source.takes(model.source)
               and entry.condition in wanted for entry in entries)


def check_taken(model, entries):
    return any(entry.kind == model.kind and entry.condition is None
               and len(entry.events) == len(model.events)
               and all(got.takes(want) for got, want in zip(entry.events, model.events))
               for entry in entries)


def compare(instance, paths, checks):
    """(missing, unclaimed) for one instance: model paths and checks that no SDF entry annotates,
    and SDF entries that annotate no model path or check."""
    missing = [path for path in paths if not path_taken(path, instance.paths)]
    for entries, whole in checks:
        if whole is not None and check_taken(whole, instance.checks):
            continue
        missing += [entry for entry in entries if not check_taken(entry, instance.checks)]
    unclaimed = [entry for entry in instance.paths if not any(
        path_taken(path, [entry]) for path in paths)]
    claimable = [entry for entries, whole in checks for entry in entries + ((whole,) if whole else ())]
    unclaimed += [entry for entry in instance.checks
                  if not any(check_taken(model, [entry]) for model in claimable)]
    return missing, unclaimed


@dataclass
class Finding:
    cell: str
    instance: str
    entry: object
    kind: str                      # "missing" or "unclaimed"

    @property
    def conditional(self):
        return isinstance(self.entry, Path) and self.entry.condition not in (None, "ifnone")


def check_sdf(text, verilog, cells):
    """Findings over every instance of the named cells, and the number of such instances."""
    models = {}
    findings = []
    count = 0
    for instance in sdf_instances(text):
        if instance.cell not in cells:
            continue
        count += 1
        if instance.cell not in models:
            models[instance.cell] = specify_entries(verilog, instance.cell)
        missing, unclaimed = compare(instance, *models[instance.cell])
        findings += [Finding(instance.cell, instance.name, entry, "missing") for entry in missing]
        findings += [Finding(instance.cell, instance.name, entry, "unclaimed")
                     for entry in unclaimed]
    return findings, count


# VALUES
def entry_values(text, cells):
    """(instance, entry) -> its value texts, for every entry of the instances of the named cells."""
    found = {}
    for instance in sdf_instances(text):
        if instance.cell in cells:
            for entry, values in instance.values.items():
                found[(instance.name, instance.cell, entry)] = values
    return found


def compare_values(timed, reference):
    """(equal, differ, only_timed, only_reference) between the entries of two SDF files of one
    design, as entry_values gives them."""
    shared = set(timed) & set(reference)
    equal = sorted((key for key in shared if timed[key] == reference[key]), key=str)
    differ = sorted((key for key in shared if timed[key] != reference[key]), key=str)
    return (equal, differ, sorted(set(timed) - shared, key=str),
            sorted(set(reference) - shared, key=str))
