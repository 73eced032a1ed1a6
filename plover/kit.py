from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from plover.liberty.reader import NUMBER, LibertyError, read_library

# KIT LAYOUT
SUPPORTED_KITS = ("ihp-sg13g2",)
DEFAULT_KIT = "ihp-sg13g2"
DEFAULT_PDK_ROOT = "/opt/pdk"

NETLIST_PATH = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODELS_PATH = "libs.tech/ngspice/models"
CORNER_LIB_NAME = "cornerMOSlv.lib"
SPICEINIT_PATH = "libs.tech/ngspice/.spiceinit"
LIBERTY_PATH = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
LEF_PATH = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

MODEL_PREFIXES = ("cornerMOSlv", "sg13g2_moslv")  # low-voltage MOS corner and its includes

# LIBERTY HEADER ATTRIBUTES
UNIT_ATTRIBUTES = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
)
THRESHOLD_ATTRIBUTES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
NOMINAL_ATTRIBUTES = ("nom_process", "nom_temperature", "nom_voltage")
CONDITION_ATTRIBUTES = ("process", "temperature", "voltage")
DEFAULT_ATTRIBUTES = (
    "default_max_transition",
    "default_max_capacitance",
    "default_fanout_load",
    "default_input_pin_cap",
    "default_output_pin_cap",
    "default_inout_pin_cap",
    "default_leakage_power_density",
    "default_cell_leakage_power",
    "in_place_swap_mode",
)
TEMPLATE_KINDS = ("lu_table_template", "power_lut_template", "output_current_template")

# TEXT PATTERNS
OSDI_LINE = re.compile(r"\s*osdi\s+(\S.*?)\s*$", re.IGNORECASE)
KIT_VARIABLE = re.compile(r"\$(?:\{(PDK_ROOT|PDK)\}|(PDK_ROOT|PDK)\b)")


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Template:
    kind: str                               # lu_table_template, power_lut_template, ...
    variables: tuple[str, ...]
    indices: tuple[tuple[float, ...], ...]


@dataclass(frozen=True)
class Header:
    library_name: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple[float, str]
    thresholds: dict[str, float]
    slew_derate_from_library: float
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    operating_conditions: dict[str, dict[str, float]]
    default_operating_conditions: str
    defaults: dict[str, object]
    templates: dict[str, Template]


# KIT ACCESS

class Kit:
    def __init__(self, name: str = DEFAULT_KIT, pdk_root: str | None = None):
        if name not in SUPPORTED_KITS:
            raise KitError(f"unknown kit '{name}' (supported: {', '.join(SUPPORTED_KITS)})")

        self.name = name
        self.pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT).absolute()
        self.root = self.pdk_root / name
        if not self.root.is_dir():
            raise KitError(f"kit folder {self.root} not found")

        self.netlist = self._require(NETLIST_PATH)
        self.models = self._require(MODELS_PATH, folder=True)
        self.corner_lib = self._require(f"{MODELS_PATH}/{CORNER_LIB_NAME}")
        self.spiceinit = self._require(SPICEINIT_PATH)
        self.liberty = self._require(LIBERTY_PATH)
        self.lef = self._require(LEF_PATH)

        self._header: Header | None = None
        self._macro_sizes: dict[str, tuple[float, float] | None] | None = None
        self._subckt_ports: dict[str, list[str]] | None = None

    def __repr__(self) -> str:
        return f"Kit({self.name!r}, pdk_root={str(self.pdk_root)!r})"

    def _require(self, relative: str, folder: bool = False) -> Path:
        path = self.root / relative
        present = path.is_dir() if folder else path.is_file()
        if not present:
            kind = "folder" if folder else "file"
            raise KitError(f"kit {kind} {path} not found")
        return path

    # SIMULATOR SETUP

    def osdi_files(self) -> list[Path]:
        values = {"PDK_ROOT": str(self.pdk_root), "PDK": self.name}
        files = []
        for number, line in enumerate(_read_text(self.spiceinit).splitlines(), start=1):
            match = OSDI_LINE.match(line)
            if not match:
                continue

            written = match.group(1).strip("'\"")
            expanded = KIT_VARIABLE.sub(lambda m: values[m.group(1) or m.group(2)], written)
            if "$" in expanded:
                raise KitError(f"{self.spiceinit}:{number}: unknown variable in osdi path {written}")

            # Refuse relative paths: the deck may run from another folder than the one ngspice
            # would resolve them against, and the cache key needs the real file.
            path = Path(expanded)
            if not path.is_absolute():
                raise KitError(f"{self.spiceinit}:{number}: osdi path {written} is not absolute")
            if not path.is_file():
                raise KitError(f"{self.spiceinit}:{number}: osdi file {path} not found")
            files.append(path)

        if not files:
            raise KitError(f"{self.spiceinit}: no osdi lines, the PSP models cannot load")
        return files

    def input_files(self) -> list[Path]:
        models = [
            path for path in self.models.iterdir()
            if path.is_file() and path.name.startswith(MODEL_PREFIXES)
        ]
        return sorted({self.netlist, self.spiceinit, *models, *self.osdi_files()})

    # LIBERTY HEADER

    def header(self) -> Header:
        if self._header is None:
            self._header = read_header(self.liberty)
        return self._header

    # CELL VIEWS

    def cell_area(self, cell: str) -> float:
        if self._macro_sizes is None:
            self._macro_sizes = _read_macro_sizes(self.lef)
        if cell not in self._macro_sizes:
            raise KitError(f"cell {cell} has no MACRO in {self.lef}")

        size = self._macro_sizes[cell]
        if size is None:
            raise KitError(f"{self.lef}: MACRO {cell} has no SIZE")
        width, height = size
        return width * height

    def constraint_table(self, cell: str, pin: str, related_pin: str, timing_type: str,
                         edge: str) -> tuple[tuple, tuple, list]:
        """index_1, index_2 and values (ns) of one of the kit's constraint tables."""
        where = f"{self.liberty}: {cell} {related_pin}-{pin} {timing_type} {edge}_constraint"
        try:
            cell_group = read_library(self.liberty).cell(cell)
            for pin_group in cell_group.groups_of("pin"):
                if pin_group.name != pin:
                    continue
                for timing in pin_group.groups_of("timing"):
                    if (timing.text("related_pin") != related_pin
                            or timing.text("timing_type") != timing_type):
                        continue
                    tables = timing.groups_of(f"{edge}_constraint")
                    if len(tables) != 1:
                        break
                    group = tables[0]
                    values = [list(row) for row in group.rows("values")]
                    return group.numbers("index_1"), group.numbers("index_2"), values
        except LibertyError as error:
            raise KitError(str(error)) from None
        raise KitError(f"{where}: not found")

    def constraint_range(self, cell: str, pin: str, related_pin: str, timing_type: str,
                         edge: str) -> tuple[float, float]:
        """Least and greatest value of one of the kit's constraint tables, in ns."""
        _, _, values = self.constraint_table(cell, pin, related_pin, timing_type, edge)
        flat = [value for row in values for value in row]
        return min(flat), max(flat)

    def subckt_ports(self, cell: str) -> list[str]:
        if self._subckt_ports is None:
            self._subckt_ports = _read_subckt_ports(self.netlist)
        if cell not in self._subckt_ports:
            raise KitError(f"cell {cell} has no .subckt in {self.netlist}")
        return list(self._subckt_ports[cell])


# FILE READERS

def _read_text(path: Path) -> str:
    try:
        return path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise KitError(f"{path}: cannot read ({error.strerror or error})") from None


def _read_macro_sizes(lef: Path) -> dict[str, tuple[float, float] | None]:
    sizes: dict[str, tuple[float, float] | None] = {}
    macro = None
    for number, line in enumerate(_read_text(lef).splitlines(), start=1):
        words = line.replace(";", " ").split()
        if not words:
            continue

        keyword = words[0]
        if keyword == "MACRO" and len(words) > 1:
            macro = words[1]
            sizes.setdefault(macro, None)
        elif keyword == "END" and macro is not None and words[1:2] == [macro]:
            macro = None
        elif keyword == "SIZE" and macro is not None and sizes[macro] is None:
            try:
                if len(words) != 4 or words[2] != "BY":
                    raise ValueError
                sizes[macro] = (float(words[1]), float(words[3]))
            except ValueError:
                raise KitError(f"{lef}:{number}: bad SIZE line for MACRO {macro}") from None
    return sizes


def _read_subckt_ports(netlist: Path) -> dict[str, list[str]]:
    statements: list[str] = []
    for line in _read_text(netlist).splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    ports: dict[str, list[str]] = {}
    for statement in statements:
        words = statement.split()
        if len(words) < 2 or words[0].lower() != ".subckt":
            continue

        names = []
        for word in words[2:]:
            if "=" in word or word.lower() == "params:":
                break
            names.append(word)
        ports[words[1]] = names
    return ports


# LIBERTY HEADER READER

def read_header(path: Path) -> Header:
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: Liberty file not found")
    try:
        library = read_library(path)
        return _HeaderReader(path, library).header()
    except LibertyError as error:
        if error.message.startswith("the file's group is"):
            raise KitError(f"{path}: no library group ({error.message})") from None
        raise KitError(str(error)) from None


def _plain(value) -> object:
    """A number as a float, anything else as written."""
    return float(value.text) if NUMBER.fullmatch(value.text) and not value.quoted else value.text


class _HeaderReader:
    def __init__(self, path: Path, library):
        self.path = path
        self.library = library

    def header(self) -> Header:
        library = self.library
        if not library.args:
            raise library.error("library group has no name")

        units = {name: self.text(library, name) for name in UNIT_ATTRIBUTES}
        nominal = {name: library.number(name) for name in NOMINAL_ATTRIBUTES}
        conditions = self.operating_conditions()
        default_conditions = self.text(library, "default_operating_conditions")
        if default_conditions not in conditions:
            attribute = library.attribute("default_operating_conditions")
            raise library.error(f"default_operating_conditions {default_conditions} names no "
                                f"operating_conditions group", attribute.line)

        return Header(
            library_name=library.name,
            capacitive_load_unit=self.capacitive_load_unit(),
            thresholds={name: library.number(name) for name in THRESHOLD_ATTRIBUTES},
            slew_derate_from_library=library.number("slew_derate_from_library"),
            operating_conditions=conditions,
            default_operating_conditions=default_conditions,
            defaults={name: self.single(library, name) for name in DEFAULT_ATTRIBUTES},
            templates=self.templates(),
            **units,
            **nominal,
        )

    # SCALAR ATTRIBUTES

    def single(self, group, name: str) -> object:
        attribute = group.attribute(name)
        if len(attribute.values) != 1:
            raise group.error(f"{name} is not one value", attribute.line)
        return _plain(attribute.values[0])

    def text(self, group, name: str) -> str:
        value = group.text(name)
        if value is None:
            raise group.error(f"no {name}")
        if not value:
            raise group.error(f"{name} is not a name or string: {value}",
                              group.attribute(name).line)
        return value

    # GROUPS

    def capacitive_load_unit(self) -> tuple[float, str]:
        attribute = self.library.attribute("capacitive_load_unit")
        parts = [value.text for value in attribute.values]
        if len(parts) != 2 or not NUMBER.fullmatch(parts[0]) or NUMBER.fullmatch(parts[1]):
            raise self.library.error(f"capacitive_load_unit is not (number, unit): "
                                     f"({', '.join(parts)})", attribute.line)
        return float(parts[0]), parts[1]

    def operating_conditions(self) -> dict[str, dict[str, float]]:
        conditions = {}
        for group in self.library.groups_of("operating_conditions"):
            if not group.args:
                raise group.error("operating_conditions group has no name")
            conditions[group.name] = {key: group.number(key) for key in CONDITION_ATTRIBUTES}

        if not conditions:
            raise self.library.error("library has no operating_conditions group")
        return conditions

    def templates(self) -> dict[str, Template]:
        templates = {}
        for kind in TEMPLATE_KINDS:
            for group in self.library.groups_of(kind):
                if not group.args:
                    raise group.error(f"{kind} group has no name")
                if group.name in templates:
                    raise group.error(f"template {group.name} is defined twice")
                templates[group.name] = self.template(kind, group.name, group)

        if not templates:
            raise self.library.error("library has no lu_table_template or power_lut_template "
                                     "group")
        return templates

    def template(self, kind: str, name: str, group) -> Template:
        variables = []
        while f"variable_{len(variables) + 1}" in group:
            variables.append(self.text(group, f"variable_{len(variables) + 1}"))

        indices = []
        while f"index_{len(indices) + 1}" in group:
            indices.append(group.numbers(f"index_{len(indices) + 1}"))

        if not variables:
            raise group.error("has no variable_1")
        return Template(kind=kind, variables=tuple(variables), indices=tuple(indices))
