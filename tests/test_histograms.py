import pytest

from plover.report.histograms import ReportError, load, table

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def write(tmp_path, body):
    path = tmp_path / "reference.typ.csv"
    path.write_text(HEADER + body)
    return path


def test_error_sign_and_classes(tmp_path):
    frame = load(write(tmp_path, "c,CLK-Q,rising_edge,cell_rise,0 0,110,100\n"
                                 "c,RESET_B-Q,clear,fall_transition,0 0,45,50\n"))
    assert list(frame["error_pct"]) == pytest.approx([10.0, -10.0])
    assert list(frame["class"]) == ["clock to output delay", "asynchronous transition"]
    assert "+10.00 %" in table(frame)


def test_unknown_timing_type_fails(tmp_path):
    with pytest.raises(ReportError):
        load(write(tmp_path, "c,D-Q,combinational,cell_rise,0 0,110,100\n"))


@pytest.mark.parametrize("body", ["", "c,CLK-Q,rising_edge,cell_rise,0 0,110,0\n",
                                  "c,CLK-Q,rising_edge,cell_rise,0 0,110,\n"])
def test_empty_or_bad_rows_fail(tmp_path, body):
    with pytest.raises(ReportError):
        load(write(tmp_path, body))


def test_missing_file_and_columns_fail(tmp_path):
    with pytest.raises(ReportError):
        load(tmp_path / "absent.csv")
    path = tmp_path / "short.csv"
    path.write_text("cell,arc\nc,CLK-Q\n")
    with pytest.raises(ReportError):
        load(path)


def test_largest_error_in_either_order(tmp_path):
    rows = ["c,CLK-Q,rising_edge,cell_rise,0 0,101,100\n", "c,CLK-Q,rising_edge,cell_rise,0 1,70,100\n"]
    for body in (rows[0] + rows[1], rows[1] + rows[0]):
        text = table(load(write(tmp_path, body)))
        assert "| clock to output delay | 2 | -14.50 % | 15.50 % | 30.00 % |" in text
