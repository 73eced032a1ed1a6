import pytest

from plover.checks.sdf import (Check, Event, Path, SdfError, check_sdf, compare, parse_sdf,
                               sdf_instances, specify_entries)
from plover.kit import Kit

MODEL = """
module cell_a (Q, CLK, D, SCE);
	output Q;
	input CLK, D, SCE;
	specify
		if (SCE == 1'b1)
			(posedge CLK => (Q : D)) = (0.0,0.0);
		ifnone
			(posedge CLK => (Q : D)) = (0.0,0.0);
		(negedge D => (Q : D)) = (0.0,0.0);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
		$recrem (posedge SCE, posedge CLK, 0.0, 0.0, notifier,,, delayed_SCE, delayed_CLK);
		$width (posedge CLK, 0.0, 0, notifier);
	endspecify
endmodule
"""

# Every entry of the model above, with its own condition.
COMPLETE = """(DELAYFILE
 (SDFVERSION "3.0")
 (CELL
  (CELLTYPE "top")
  (INSTANCE)
  (DELAY (ABSOLUTE (INTERCONNECT d u1/D (0.001::0.001))))
 )
 (CELL
  (CELLTYPE "cell_a")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (COND SCE == 1'b1
     (IOPATH CLK Q (0.1::0.1) (0.1::0.1)))
    (IOPATH CLK Q (0.2::0.2) (0.2::0.2))
    (IOPATH D Q (0.1::0.1) (0.1::0.1))
   )
  )
  (TIMINGCHECK
    (SETUP (negedge D) (posedge CLK) (0.1::0.1))
    (HOLD (negedge D) (posedge CLK) (0.1::0.1))
    (RECOVERY (posedge SCE) (posedge CLK) (0.1::0.1))
    (REMOVAL (posedge SCE) (posedge CLK) (0.1::0.1))
    (WIDTH (posedge CLK) (0.1::0.1))
  )
 )
)
"""


def findings(text):
    found, count = check_sdf(text, MODEL, {"cell_a"})
    assert count == 1
    return sorted((finding.kind, str(finding.entry)) for finding in found)


def test_model_entries_are_read_in_sdf_order():
    paths, checks = specify_entries(MODEL, "cell_a")
    assert [str(path) for path in paths] == ["if (SCE == 1'b1) ((posedge CLK) => Q)",
                                             "ifnone ((posedge CLK) => Q)",
                                             "((negedge D) => Q)"]
    # $setuphold takes the clock first, SDF the data pin first; $recrem keeps its order
    (setup, hold), whole = checks[0]
    assert str(setup) == "SETUP (negedge D) (posedge CLK)" and str(hold).startswith("HOLD")
    assert str(whole) == "SETUPHOLD (negedge D) (posedge CLK)"
    assert [str(entry) for entry in checks[1][0]] == ["RECOVERY (posedge SCE) (posedge CLK)",
                                                      "REMOVAL (posedge SCE) (posedge CLK)"]
    assert [str(entry) for entry in checks[2][0]] == ["WIDTH (posedge CLK)"]


def test_complete_sdf_leaves_nothing_unmatched():
    assert findings(COMPLETE) == []


def test_plain_path_needs_an_entry_without_condition():
    text = COMPLETE.replace("(IOPATH D Q (0.1::0.1) (0.1::0.1))",
                            "(COND SCE == 1'b0 (IOPATH D Q (0.1::0.1) (0.1::0.1)))")
    assert findings(text) == [("missing", "((negedge D) => Q)"),
                              ("unclaimed", "if (SCE == 1'b0) (D => Q)")]


def test_conditional_path_needs_its_own_condition():
    text = COMPLETE.replace("(COND SCE == 1'b1", "(COND SCE == 1'b0")
    assert findings(text) == [("missing", "if (SCE == 1'b1) ((posedge CLK) => Q)"),
                              ("unclaimed", "if (SCE == 1'b0) (CLK => Q)")]
    found, _ = check_sdf(text, MODEL, {"cell_a"})
    assert sorted((finding.kind, finding.conditional) for finding in found) == [
        ("missing", True), ("unclaimed", True)]


def test_ifnone_path_takes_a_plain_entry_or_condelse():
    condelse = COMPLETE.replace("(IOPATH CLK Q (0.2::0.2) (0.2::0.2))",
                                "(CONDELSE (IOPATH CLK Q (0.2::0.2) (0.2::0.2)))")
    assert findings(condelse) == []
    dropped = COMPLETE.replace("(IOPATH CLK Q (0.2::0.2) (0.2::0.2))", "")
    assert findings(dropped) == [("missing", "ifnone ((posedge CLK) => Q)")]


# An SDF port without an edge annotates either edge of the model; an edge annotates its own.
def test_edges_of_ports():
    rising = COMPLETE.replace("(IOPATH D Q", "(IOPATH (posedge D) Q")
    assert findings(rising) == [("missing", "((negedge D) => Q)"),
                                ("unclaimed", "((posedge D) => Q)")]
    falling = COMPLETE.replace("(IOPATH D Q", "(IOPATH (negedge D) Q")
    assert findings(falling) == []


@pytest.mark.parametrize("old, new, missing", [
    ("(SETUP (negedge D) (posedge CLK) (0.1::0.1))", "", ["SETUP (negedge D) (posedge CLK)"]),
    ("(HOLD (negedge D) (posedge CLK) (0.1::0.1))", "", ["HOLD (negedge D) (posedge CLK)"]),
    ("(WIDTH (posedge CLK) (0.1::0.1))", "(WIDTH (negedge CLK) (0.1::0.1))",
     ["WIDTH (posedge CLK)"]),
    ("(RECOVERY (posedge SCE) (posedge CLK)", "(RECOVERY (posedge CLK) (posedge SCE)",
     ["RECOVERY (posedge SCE) (posedge CLK)"]),
])
def test_each_timing_check_needs_its_entry(old, new, missing):
    found = findings(COMPLETE.replace(old, new))
    assert [entry for kind, entry in found if kind == "missing"] == missing


def test_setuphold_entry_stands_for_setup_and_hold():
    text = COMPLETE.replace("(SETUP (negedge D) (posedge CLK) (0.1::0.1))",
                            "(SETUPHOLD (negedge D) (posedge CLK) (0.1::0.1) (0.1::0.1))")
    text = text.replace("(HOLD (negedge D) (posedge CLK) (0.1::0.1))", "")
    assert findings(text) == []


def test_conditioned_check_is_not_the_model_check():
    text = COMPLETE.replace("(WIDTH (posedge CLK) (0.1::0.1))",
                            "(WIDTH (COND SCE == 1'b1 (posedge CLK)) (0.1::0.1))")
    assert findings(text) == [("missing", "WIDTH (posedge CLK)"),
                              ("unclaimed", "COND SCE == 1'b1 WIDTH (posedge CLK)")]


@pytest.mark.parametrize("text, message", [
    ("(DELAYFILE (CELL (CELLTYPE \"cell_a\") (INSTANCE u1)", "open"),
    ("(DELAYFILE))", "no '\\('"),
    ("(CELL (CELLTYPE \"cell_a\"))", "DELAYFILE"),
    (COMPLETE.replace("(IOPATH D Q", "(IOPTH D Q"), "delay entry"),
    (COMPLETE.replace("(WIDTH (posedge CLK)", "(WIDTH (rising CLK)"), "port"),
    (COMPLETE.replace("(INSTANCE u1)", ""), "INSTANCE"),
    ("", "DELAYFILE"),
])
def test_garbled_sdf_fails(text, message):
    with pytest.raises(SdfError, match=message):
        check_sdf(text, MODEL, {"cell_a"})


@pytest.mark.parametrize("old, new, message", [
    ("$width (posedge CLK", "$period (posedge CLK", "unknown timing check"),
    ("(negedge D => (Q : D))", "(negedge D *> (Q : D))", "cannot read"),
    ("\tspecify", "\tspecfy", "specify blocks"),
    ("module cell_a", "module cell_b", "no module"),
    ("$width (posedge CLK, ", "$width (posedge CLK &&& SCE, ", "conditioned"),
])
def test_garbled_model_fails(old, new, message):
    with pytest.raises(SdfError, match=message):
        specify_entries(MODEL.replace(old, new), "cell_a")


# The kit's own model of the scan flop conditions one clock path on SCE and has ifnone paths.
def test_kit_model_of_the_scan_flop():
    verilog = (Kit().root / "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v").read_text()
    paths, checks = specify_entries(verilog, "sg13g2_sdfbbp_1")
    conditions = {path.condition for path in paths if path.source.port == "CLK"}
    assert conditions == {"SCE == 1'b1", "ifnone"}
    assert Path(Event("SET_B", "negedge"), "Q", None) in paths
    kinds = sorted(entry.kind for entries, _ in checks for entry in entries)
    assert kinds.count("SETUP") == 7 and kinds.count("WIDTH") == 4
    assert Check("RECOVERY", (Event("SET_B", "posedge"), Event("CLK", "posedge"))) in [
        entry for entries, _ in checks for entry in entries]


def test_only_our_cells_are_compared():
    other = COMPLETE.replace('(CELLTYPE "cell_a")', '(CELLTYPE "cell_b")')
    assert check_sdf(other, MODEL, {"cell_a"}) == ([], 0)
    (instance,) = [cell for cell in sdf_instances(COMPLETE) if cell.cell == "cell_a"]
    assert compare(instance, *specify_entries(MODEL, "cell_a")) == ([], [])
    assert parse_sdf(COMPLETE)[0] == "DELAYFILE"
