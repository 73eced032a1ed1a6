import re
from dataclasses import dataclass
from pathlib import Path

TOKEN = re.compile(r"""
    (?P<blank>[ \t\r\f]+|\\[ \t]*\r?\n)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<mark>[(){};:,])
  | (?P<bad>/\*|")
  | (?P<word>[^\s(){};:,"]+)
""", re.VERBOSE | re.DOTALL)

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
def tokens(text, path, first_line=1):
    line = first_line
    found = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        value = match.group()
        if kind == "bad":
            what = "comment" if value == "/*" else "string"
            raise LibertyError(path, line, f"{what} is not closed")
        if kind in ("word", "string", "mark"):
            found.append((kind, value, line))
        elif kind == "newline":
            found.append(("newline", value, line))
        line += value.count("\n")
    return found


class Parser:
    def __init__(self, text, path, first_line=1):
        self.path = path
        self.items = tokens(text, path, first_line)
        self.position = 0

    def peek(self, skip_lines=True):
        while skip_lines and self.position < len(self.items) \
                and self.items[self.position][0] == "newline":
            self.position += 1
        return self.items[self.position] if self.position < len(self.items) else None

    def take(self, skip_lines=True):
        item = self.peek(skip_lines)
        self.position += 1
        return item

    def fail(self, message, line=None):
        if line is None:
            item = self.peek()
            line = item[2] if item else (self.items[-1][2] if self.items else 1)
        return LibertyError(self.path, line, message)

    def top(self):
        groups = self.statements(Group("file", [], 1, self.path))
        if len(groups.groups) != 1 or groups.attributes:
            raise self.fail("a Liberty file holds one group", 1)
        library = groups.groups[0]
        library.parent = None
        return library

    def statements(self, group, opened=None):
        while True:
            item = self.peek()
            if item is None:
                if opened is not None:
                    raise self.fail(f"{group.kind} ({group.name}) opened on line {opened} is not "
                                    f"closed", opened)
                return group
            kind, text, line = item
            if text == "}" and kind == "mark":
                self.take()
                if opened is None:
                    raise self.fail("} closes no group", line)
                return group
            if text == ";" and kind == "mark":
                self.take()
                continue
            if kind != "word":
                raise self.fail(f"'{text}' where a name belongs", line)
            self.take()
            self.statement(group, text, line)

    def statement(self, group, name, line):
        item = self.peek()
        if item is None:
            raise self.fail(f"{name} ends the file", line)
        if item[1] == ":" and item[0] == "mark":
            self.take()
            values = []
            while True:
                following = self.peek(skip_lines=False)
                if following is None or following[0] == "newline" \
                        or (following[0] == "mark" and following[1] in ";}"):
                    break
                if following[0] == "mark":
                    raise self.fail(f"'{following[1]}' inside the value of {name}", following[2])
                values.append(value_of(following))
                self.take(skip_lines=False)
            if not values:
                raise self.fail(f"{name} has no value", line)
            group.attributes.append(Attribute(name, tuple(values), line, False))
            return
        if item[1] == "(" and item[0] == "mark":
            self.take()
            values = []
            while True:
                following = self.take()
                if following is None:
                    raise self.fail(f"{name} ( opened on line {line} is not closed", line)
                if following[0] == "mark":
                    if following[1] == ")":
                        break
                    if following[1] == ",":
                        continue
                    raise self.fail(f"'{following[1]}' inside the brackets of {name}",
                                    following[2])
                values.append(value_of(following))
            following = self.peek()
            if following is not None and following[:2] == ("mark", "{"):
                self.take()
                inner = Group(name, [value.text for value in values], line, self.path, group)
                group.groups.append(inner)
                self.statements(inner, opened=line)
            else:
                group.attributes.append(Attribute(name, tuple(values), line, True))
            return
        raise self.fail(f"'{item[1]}' after {name}, where ':' or '(' belongs", item[2])


def value_of(item):
    kind, text, _ = item
    if kind == "string":
        return Value(re.sub(r"\\\r?\n", "", text[1:-1]), True)
    return Value(text, False)


def parse_text(text, path="<text>", first_line=1):
    """The library group of Liberty text."""
    return Parser(text, path, first_line).top()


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
            raise LibertyError(path, library.line, f"the file's group is {library.kind}, not "
                                                   f"library")
        while len(_READ) >= KEPT_LIBRARIES:
            _READ.pop(next(iter(_READ)))
        _READ[key] = library
    return _READ[key]
