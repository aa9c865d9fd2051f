# -----------------------------------------------------------------------------
# test_summary.py  the closing line of the tests
# -----------------------------------------------------------------------------
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import summary  # noqa: E402

CASES = """<testsuite>
<testcase classname="Spice" name="Reads"/>
<testcase classname="Spice" name="Numbers"><failure message="x"/></testcase>
</testsuite>"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_listed_failure_passes_the_run(tmp_path, capsys):
    results = write(tmp_path, "r.xml", CASES)
    misses = write(tmp_path, "m.txt", "Spice.Numbers a known gap\n")
    assert summary.main(["--misses", misses, results]) == 0
    assert "1 passed, 1 listed misses, 0 failed" in capsys.readouterr().out


def test_unlisted_failure_fails_the_run(tmp_path):
    results = write(tmp_path, "r.xml", CASES)
    misses = write(tmp_path, "m.txt", "# none\n")
    assert summary.main(["--misses", misses, results]) == 1


def test_listed_test_that_passes_fails_the_run(tmp_path):
    results = write(tmp_path, "r.xml", CASES)
    misses = write(tmp_path, "m.txt", "Spice.Numbers a known gap\nSpice.Reads fixed since\n")
    assert summary.main(["--misses", misses, results]) == 1


def test_missing_garbled_or_empty_results_fail(tmp_path):
    misses = write(tmp_path, "m.txt", "")
    assert summary.main(["--misses", misses, str(tmp_path / "none.xml")]) == 1
    assert summary.main(["--misses", misses, write(tmp_path, "g.xml", "<testsuite><testcase")]) == 1
    assert summary.main(["--misses", misses, write(tmp_path, "e.xml", "<testsuite/>")]) == 1


def test_miss_without_reason_fails(tmp_path):
    results = write(tmp_path, "r.xml", CASES)
    misses = write(tmp_path, "m.txt", "Spice.Numbers\n")
    assert summary.main(["--misses", misses, results]) == 1
