from plover.cli import add_pending, recorded_command


def test_jobs_stay_out_of_the_recorded_command():
    assert recorded_command(["characterise", "--jobs", "8", "--cells", "a"]) == \
        "plover characterise --cells a"
    assert recorded_command(["characterise", "--jobs=2", "--out", "x y"]) == \
        "plover characterise --out 'x y'"


def test_pending_rows_are_added_once(tmp_path):
    path = tmp_path / "pending"
    path.write_text("plover:cell:x  not built")
    rows = ["nominal:liberty:a/typ/present  left out: deck 1234 point 3: Error: timestep too small"]
    assert add_pending(path, rows) == 1
    assert add_pending(path, rows) == 0
    lines = path.read_text().splitlines()
    assert lines == ["plover:cell:x  not built", rows[0]]
