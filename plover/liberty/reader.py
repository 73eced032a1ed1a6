import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, LibertyParser, LibertyParserError
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken
from liberty.types import ArithExpression, EscapedString

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FARADS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}


class LibertyError(Exception):
    """A file that cannot be read or does not hold what was asked for, with its line."""

    def __init__(self, path, line, message):
        self.path = path
        self.line = line
        self.message = message
        where = f"{path}:{line}" if line is not None else f"{path}"
        super().__init__(f"{where}: {message}")


@dataclass(frozen=True)
class Value:
    """One word or quoted string of an attribute, as written."""
    text: str
    quoted: bool

    def __str__(self):
        return self.text


@dataclass
class Attribute:
    name: str
    values: tuple
    line: int
    complex: bool                  # name (values) ; rather than name : value ;


class Group:
    def __init__(self, kind, args, line, path, parent=None):
        self.kind = kind
        self.args = args
        self.line = line
        self.path = path
        self.parent = parent
        self.attributes = []
        self.groups = []

    def __repr__(self):
        return f"<{self.kind} ({', '.join(self.args)}) at {self.path}:{self.line}>"

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def where(self):
        """Kind and name of this group and the groups around it, outermost first, without the
        library."""
        names = []
        group = self
        while group is not None and group.kind != "library":
            names.append(f"{group.kind} ({group.name})" if group.args else group.kind)
            group = group.parent
        return " ".join(reversed(names))

    def error(self, message, line=None):
        where = self.where()
        return LibertyError(self.path, self.line if line is None else line,
                            f"{where}: {message}" if where else message)

    # GROUPS
    def groups_of(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def cell(self, name):
        found = [group for group in self.groups_of("cell") if group.name == name]
        if len(found) != 1:
            raise self.error(f"{'no' if not found else len(found)} cell groups named {name}")
        return found[0]

    # ATTRIBUTES
    def __contains__(self, name):
        return any(attribute.name == name for attribute in self.attributes)

    def attributes_of(self, name):
        return [attribute for attribute in self.attributes if attribute.name == name]

    def attribute(self, name, required=True):
        """The one attribute of that name; None when it is absent and not required."""
        found = self.attributes_of(name)
        if len(found) > 1:
            raise self.error(f"{name} is written {len(found)} times", found[1].line)
        if not found:
            if required:
                raise self.error(f"no {name}")
            return None
        return found[0]

    def text(self, name, default=None):
        """A simple attribute's value as written, without quotes; default when it is absent."""
        attribute = self.attribute(name, required=False)
        if attribute is None:
            return default
        return " ".join(value.text for value in attribute.values)

    def number(self, name):
        attribute = self.attribute(name)
        if len(attribute.values) != 1 or not NUMBER.fullmatch(attribute.values[0].text):
            raise self.error(f"{name} is not a number: {self.text(name)}", attribute.line)
        return float(attribute.values[0].text)

    def numbers(self, name):
        """Every number of an attribute, across its values and the commas and blanks inside
        quoted lists, as index_1 ("0.1, 0.2") is written."""
        attribute = self.attribute(name)
        return split_numbers(attribute, self)

    def rows(self, name):
        """One tuple of numbers for each value of a complex attribute, as values ("1, 2",
        "3, 4") is written."""
        attribute = self.attribute(name)
        rows = []
        for value in attribute.values:
            try:
                rows.append(tuple(float(word) for word in words_of(value.text)))
            except ValueError:
                raise self.error(f"{name} holds '{value.text}', which is not a list of numbers",
                                 attribute.line) from None
        if not rows or not all(rows):
            raise self.error(f"{name} is empty", attribute.line)
        return rows


def words_of(text):
    return text.replace(",", " ").split()


def split_numbers(attribute, group):
    numbers = []
    for value in attribute.values:
        for word in words_of(value.text):
            if not NUMBER.fullmatch(word):
                raise group.error(f"{attribute.name} holds '{word}', which is not a number",
                                  attribute.line)
            numbers.append(float(word))
    if not numbers:
        raise group.error(f"{attribute.name} is empty", attribute.line)
    return tuple(numbers)


# UNITS
def load_farads(library):
    """Farads per capacitive_load_unit of a library group."""
    attribute = library.attribute("capacitive_load_unit")
    values = [value.text for value in attribute.values]
    if (len(values) != 2 or not NUMBER.fullmatch(values[0])
            or values[1].lower() not in FARADS or float(values[0]) <= 0):
        raise library.error(f"capacitive_load_unit ({','.join(values)}) is not a scale and ff, "
                            f"pf or nf", attribute.line)
    return float(values[0]) * FARADS[values[1].lower()]


# PARSING
# liberty-parser keeps no line of a group or attribute, so a semantic error names the cell, pin
# and group instead, and only a syntax error carries a line.
MARKS = {";", ":", ",", "{", "}", "(", ")"}


# liberty-parser keeps the backslash and line end of a string continued on the next line,
# as the kit writes its statetables, so both are taken out here.
def value_of(item, name):
    if isinstance(item, EscapedString):
        return Value(re.sub(r"\\\r?\n", "", item.value), True)
    if isinstance(item, ArithExpression):
        return Value(item.value, False)
    if isinstance(item, (int, float)):
        return Value(repr(item), False)
    text = str(item)
    if text in MARKS:
        raise ValueError(f"{name} has no value")
    return Value(text, False)


def converted(theirs, path, parent=None):
    """Our group tree from liberty-parser's."""
    args = [value_of(arg, theirs.group_name).text for arg in theirs.args]
    group = Group(theirs.group_name, args, None, path, parent)
    for attribute in theirs.attributes:
        items = attribute.value if isinstance(attribute.value, list) else [attribute.value]
        try:
            values = tuple(value_of(item, attribute.name) for item in items)
        except ValueError as error:
            raise group.error(str(error)) from None
        group.attributes.append(Attribute(attribute.name, values, None,
                                          isinstance(attribute.value, list)))
    for define in theirs.defines:
        values = (define.attribute_name, define.group_name, define.attribute_type)
        group.attributes.append(Attribute("define", tuple(Value(value, True) for value in values),
                                          None, True))
    group.groups = [converted(inner, path, group) for inner in theirs.groups]
    return group


def syntax_message(error):
    if isinstance(error, UnexpectedToken):
        expected = error.expected
        if isinstance(expected, list):
            expected = " | ".join(f"'{item}'" for item in expected)
        if error.actual is None:
            return f"the file ends where {expected} belongs"
        actual = error.actual
        if isinstance(actual, list):
            actual = "".join(actual)
        return f"'{actual}' where {expected} belongs"
    if isinstance(error, UnexpectedEndOfFile):
        return "the file ends inside a statement"
    return str(error) or type(error).__name__


def parse_text(text, path="<text>"):
    """The one group of Liberty text."""
    try:
        found = LibertyParser().parse_multi_liberty(text)
    except ExceptionWithLineNum as error:
        if not text.strip():
            raise LibertyError(path, None, "a Liberty file holds one group") from None
        raise LibertyError(path, error.line_num + 1, syntax_message(error.e)) from None
    except LibertyParserError as error:
        raise LibertyError(path, None, str(error)) from None
    if len(found) != 1:
        raise LibertyError(path, None, "a Liberty file holds one group")
    return converted(found[0], path)


_READ = {}
KEPT_LIBRARIES = 4                 # the kit's library, the one judged and a few more


def read_library(path):
    """The library group of a Liberty file, read once for each file, size and change time."""
    path = Path(path)
    try:
        status = path.stat()
        key = (str(path.resolve()), status.st_size, status.st_mtime_ns)
        if key not in _READ:
            text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise LibertyError(path, None, f"cannot read ({error.strerror or error})") from None
    if key not in _READ:
        library = parse_text(text, path)
        if library.kind != "library":
            raise LibertyError(path, None, f"the file's group is {library.kind}, not library")
        while len(_READ) >= KEPT_LIBRARIES:
            _READ.pop(next(iter(_READ)))
        _READ[key] = library
    return _READ[key]
