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
def test_groups_and_attributes():
    library = parse_text(TEXT, "demo.lib")
    assert (library.kind, library.name) == ("library", "demo")
    assert library.text("time_unit") == "1ns"
    assert library.number("nom_voltage") == 1.2
    assert load_farads(library) == 1e-12
    cell = library.cell("inv")
    assert cell.number("area") == 5.4432
    (timing,) = cell.groups_of("pin")[0].groups_of("timing")
    table = timing.groups_of("cell_rise")[0]
    assert table.numbers("index_2") == (0.01, 0.02, 0.04)
    assert table.rows("values") == [(1.0, 2.0, 3.0), (4.0, 5.0, 6.0)]
    assert timing.text("when") is None and timing.text("when", "") == ""


def test_a_string_continued_on_the_next_line_loses_its_backslash():
    text = 'library (x) {\n  cell (c) {\n    comment : "L L : - : L ,\\\n  L H";\n  }\n}\n'
    assert parse_text(text).cell("c").text("comment") == "L L : - : L ,  L H"


def test_kit_statetable_reads_as_one_line():
    from plover.kit import Kit

    cell = read_library(Kit().liberty).cell("sg13g2_slgcp_1")
    (table,) = cell.groups_of("statetable")
    assert "\\" not in table.text("table") and "\n" not in table.text("table")
    assert table.text("table").count(":") == 10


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


def test_every_group_and_attribute_of_the_ci_library_is_converted():
    from liberty.parser import parse_liberty

    assert compare_groups(parse_liberty(CI_LIBRARY.read_text()), read_library(CI_LIBRARY)) > 1000


# The kit names its wire loads 0_1k and 0_5k without quotes. No part of the flow reads them,
# and none of our libraries writes such a name.
@pytest.mark.xfail(strict=True, reason="liberty-parser 0.0.29 reads an unquoted name that starts "
                   "with a digit and ends with a letter as a number with a unit, and Python "
                   "reads 0_1 as 1")
def test_an_unquoted_name_with_an_underscore_keeps_its_text():
    library = read_library(ROOT / "tests" / "cases" / "wire_load_names.lib")
    (selection,) = library.groups_of("wire_load_selection")
    names = [attribute.values[2].text for attribute in selection.attributes]
    assert names == ["0_1k", "0_5k"]


def test_a_library_is_read_once_until_it_changes(tmp_path):
    path = write(tmp_path, TEXT)
    first = read_library(path)
    assert read_library(path) is first
    path.write_text(TEXT.replace("5.4432", "6.0") + "\n")
    assert read_library(path).cell("inv").number("area") == 6.0


# GARBLED TEXT
# A syntax error carries the line on which liberty-parser stopped, which may lie after the fault
# (an unclosed string or group runs on to the end of the file).
@pytest.mark.parametrize("old, new, message", [
    ("    }\n  }\n}\n", "    }\n  }\n", r"demo\.lib:23: the file ends where"),
    ('"!A"', '"!A', r"demo\.lib:13: ';' where '\(' \| ':' belongs"),
    ("over two lines */", "over two lines", r"demo\.lib:24: the file ends where"),
    ("area : 5.4432;", "area : ;", r"demo\.lib: cell \(inv\): area has no value"),
    ("area : 5.4432;", "area : {;", r"demo\.lib: cell \(inv\): area has no value"),
    ("area : 5.4432;", "area 5.4432;", r"demo\.lib:8: '5\.4432' where '\(' \| ':' belongs"),
    ("related_pin : \"A\";", "related_pin : \"A\"; }", r"demo\.lib:24: the file ends where"),
])
def test_garbled_text_fails(tmp_path, old, new, message):
    assert old in TEXT
    with pytest.raises(LibertyError, match=message):
        read_library(write(tmp_path, TEXT.replace(old, new, 1)))


# A semantic error names the cell, pin and group, since liberty-parser keeps no line for them.
WHERE = r"demo\.lib: cell \(inv\) pin \(Y\) timing cell_rise \(delay\): "


@pytest.mark.parametrize("old, new, call, message", [
    ('values ("1, 2, 3"', 'values ("1, 2, x"', lambda t: t.rows("values"),
     WHERE + r"values holds '1, 2, x'"),
    ('index_2 ("0.01, 0.02, 0.04")', 'index_2 ("0.01, 0.0.2, 0.04")',
     lambda t: t.numbers("index_2"), WHERE + r"index_2 holds '0\.0\.2'"),
    ('index_1 ("0.1, 0.2");', 'index_1 ("0.1, 0.2");\n          index_1 ("0.3");',
     lambda t: t.numbers("index_1"), WHERE + r"index_1 is written 2 times"),
    ('index_1 ("0.1, 0.2");', '', lambda t: t.numbers("index_1"), WHERE + r"no index_1"),
])
def test_a_missing_or_garbled_attribute_names_its_group(tmp_path, old, new, call, message):
    library = read_library(write(tmp_path, TEXT.replace(old, new, 1)))
    table = library.cell("inv").groups_of("pin")[0].groups_of("timing")[0].groups_of(
        "cell_rise")[0]
    with pytest.raises(LibertyError, match=message):
        call(table)


def test_missing_file_and_wrong_top_group_fail(tmp_path):
    with pytest.raises(LibertyError, match="nokit.lib: cannot read"):
        read_library(tmp_path / "nokit.lib")
    with pytest.raises(LibertyError, match=r"top\.lib: the file's group is cell"):
        read_library(write(tmp_path, "cell (x) {\n}\n", "top.lib"))
    with pytest.raises(LibertyError, match=r"empty\.lib: a Liberty file holds one group"):
        read_library(write(tmp_path, "\n", "empty.lib"))
    with pytest.raises(LibertyError, match=r"two\.lib: a Liberty file holds one group"):
        read_library(write(tmp_path, "library (a) {\n}\nlibrary (b) {\n}\n", "two.lib"))


@pytest.mark.parametrize("unit, farads", [("(1, ff)", 1e-15), ("(1,pf)", 1e-12),
                                          ("(0.5,PF)", 0.5e-12)])
def test_load_unit(unit, farads):
    library = parse_text(f"library (x) {{\n  capacitive_load_unit {unit};\n}}\n")
    assert load_farads(library) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("unit", ["(1, xf)", "(0, pf)", "(pf, 1)", "(1)"])
def test_garbled_load_unit_fails(unit):
    library = parse_text(f"library (x) {{\n  capacitive_load_unit {unit};\n}}\n", "u.lib")
    with pytest.raises(LibertyError, match=r"u\.lib: capacitive_load_unit"):
        load_farads(library)
