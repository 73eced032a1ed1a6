from pathlib import Path

import numpy as np
import pytest

from plover.liberty.reader import LibertyError, load_farads, parse_text, read_library

ROOT = Path(__file__).resolve().parent.parent
CI_LIBRARY = ROOT / "lib" / "ci" / "plover_ci_typ_1p20V_25C.lib"

TEXT = """/* a comment
   over two lines */
library (demo) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2
  cell (inv) {
    area : 5.4432;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02, 0.04");
          values ("1, 2, 3", \\
                  "4, 5, 6");
        }
      }
    }
  }
}
"""


def write(tmp_path, text, name="demo.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


# READING
def test_groups_attributes_and_lines():
    library = parse_text(TEXT, "demo.lib")
    assert (library.kind, library.name, library.line) == ("library", "demo", 3)
    assert library.text("time_unit") == "1ns"
    assert library.number("nom_voltage") == 1.2
    assert load_farads(library) == 1e-12
    cell = library.cell("inv")
    assert cell.number("area") == 5.4432 and cell.line == 7
    (timing,) = cell.groups_of("pin")[0].groups_of("timing")
    table = timing.groups_of("cell_rise")[0]
    assert table.numbers("index_2") == (0.01, 0.02, 0.04)
    assert table.rows("values") == [(1.0, 2.0, 3.0), (4.0, 5.0, 6.0)]
    assert table.attribute("values").line == 17
    assert timing.text("when") is None and timing.text("when", "") == ""


def same_value(theirs, ours):
    text = str(theirs).strip('"')
    try:
        return float(text) == float(ours)
    except ValueError:
        return text == ours


def compare_groups(theirs, ours):
    """Number of attributes compared; fails on the first difference."""
    assert theirs.group_name == ours.kind
    assert [str(arg).strip('"') for arg in theirs.args] == ours.args
    count = 0
    for attribute, mine in zip(theirs.attributes, ours.attributes):
        name = attribute.name
        assert name == mine.name
        if name.startswith(("index_", "values")):
            assert np.array_equal(np.atleast_1d(theirs.get_array(name)).ravel(),
                                  np.array([n for row in ours.rows(name) for n in row])), name
        elif isinstance(attribute.value, list):
            assert [str(value).strip('"') for value in attribute.value] == [
                value.text for value in mine.values], name
        else:
            assert same_value(attribute.value, " ".join(value.text for value in mine.values)), name
        count += 1
    assert len(theirs.attributes) == len(ours.attributes)
    assert [group.group_name for group in theirs.groups] == [group.kind for group in ours.groups]
    for their_group, group in zip(theirs.groups, ours.groups):
        count += compare_groups(their_group, group)
    return count


def test_the_ci_library_reads_as_liberty_parser_reads_it():
    from liberty.parser import parse_liberty

    assert compare_groups(parse_liberty(CI_LIBRARY.read_text()), read_library(CI_LIBRARY)) > 1000


def test_a_library_is_read_once_until_it_changes(tmp_path):
    path = write(tmp_path, TEXT)
    first = read_library(path)
    assert read_library(path) is first
    path.write_text(TEXT.replace("5.4432", "6.0") + "\n")
    assert read_library(path).cell("inv").number("area") == 6.0


# GARBLED TEXT, WITH ITS LINE
@pytest.mark.parametrize("old, new, message", [
    ("    }\n  }\n}\n", "    }\n  }\n", r"demo\.lib:3: library \(demo\) opened on line 3 is not closed"),
    ('"!A"', '"!A', r"demo\.lib:11: string is not closed"),
    ("over two lines */", "over two lines", r"demo\.lib:1: comment is not closed"),
    ("area : 5.4432;", "area : ;", r"demo\.lib:8: area has no value"),
    ("area : 5.4432;", "area 5.4432;", r"demo\.lib:8: '5\.4432' after area"),
    ("related_pin : \"A\";", "related_pin : \"A\"; }", r"demo\.lib:23: \} closes no group"),
])
def test_garbled_text_fails_on_its_line(tmp_path, old, new, message):
    assert old in TEXT
    with pytest.raises(LibertyError, match=message):
        read_library(write(tmp_path, TEXT.replace(old, new, 1)))


@pytest.mark.parametrize("old, new, call, message", [
    ('values ("1, 2, 3"', 'values ("1, 2, x"', lambda t: t.rows("values"),
     r"demo\.lib:17: .*cell_rise \(delay\): values holds '1, 2, x'"),
    ('index_2 ("0.01, 0.02, 0.04")', 'index_2 ("0.01, 0.0.2, 0.04")',
     lambda t: t.numbers("index_2"), r"demo\.lib:16: .*index_2 holds '0\.0\.2'"),
    ('index_1 ("0.1, 0.2");', 'index_1 ("0.1, 0.2");\n          index_1 ("0.3");',
     lambda t: t.numbers("index_1"), r"demo\.lib:16: .*index_1 is written 2 times"),
    ('index_1 ("0.1, 0.2");', '', lambda t: t.numbers("index_1"),
     r"demo\.lib:14: cell \(inv\) pin \(Y\) timing cell_rise \(delay\): no index_1"),
])
def test_a_missing_or_garbled_attribute_names_its_line(tmp_path, old, new, call, message):
    library = read_library(write(tmp_path, TEXT.replace(old, new, 1)))
    table = library.cell("inv").groups_of("pin")[0].groups_of("timing")[0].groups_of(
        "cell_rise")[0]
    with pytest.raises(LibertyError, match=message):
        call(table)


def test_missing_file_and_wrong_top_group_fail(tmp_path):
    with pytest.raises(LibertyError, match="nokit.lib: cannot read"):
        read_library(tmp_path / "nokit.lib")
    with pytest.raises(LibertyError, match=r"top\.lib:1: the file's group is cell"):
        read_library(write(tmp_path, "cell (x) {\n}\n", "top.lib"))
    with pytest.raises(LibertyError, match=r"empty\.lib:1: a Liberty file holds one group"):
        read_library(write(tmp_path, "\n", "empty.lib"))


@pytest.mark.parametrize("unit, farads", [("(1, ff)", 1e-15), ("(1,pf)", 1e-12),
                                          ("(0.5,PF)", 0.5e-12)])
def test_load_unit(unit, farads):
    library = parse_text(f"library (x) {{\n  capacitive_load_unit {unit};\n}}\n")
    assert load_farads(library) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("unit", ["(1, xf)", "(0, pf)", "(pf, 1)", "(1)"])
def test_garbled_load_unit_fails(unit):
    library = parse_text(f"library (x) {{\n  capacitive_load_unit {unit};\n}}\n", "u.lib")
    with pytest.raises(LibertyError, match=r"u\.lib:2: capacitive_load_unit"):
        load_farads(library)
