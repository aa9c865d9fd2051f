# -----------------------------------------------------------------------------
# test_upset_table.py  datasheet tables of the upset study
# -----------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
TOOL = ROOT / "tools" / "upset_table.py"

QCRIT = """# critical charge at {corner}, fC
ocring_dlhq_1_X_holds1_GATE0 = {x}
# ocring_dlhq_1_F_holds0_GATE0 holds at 200 fC, above the range
sg13g2_dlhq_1_qint_holds1_GATE0 = 8.8
latch_ratio = 2.8
flip_flop_ratio = 2.4
"""


def write_run(folder, tt_x="24.6", ss_extra=""):
    for corner, x in (("tt", tt_x), ("ss", "22.0")):
        path = folder / "spec" / "qcrit" / corner
        path.mkdir(parents=True)
        (path / "command.log").write_text(QCRIT.format(corner=corner, x=x) + (ss_extra if corner == "ss" else ""))
    spacing = folder / "spec" / "spacing" / "tt"
    spacing.mkdir(parents=True)
    (spacing / "command.log").write_text("least_um = 4.21\nocring_dlhq_1_GATE0_pair1_um = 4.21\n")


def run(folder, out):
    return subprocess.run([sys.executable, str(TOOL), "--run", str(folder), "--out", str(out)],
                          capture_output=True, text=True)


def test_tables_hold_every_node_and_the_ratios(tmp_path):
    write_run(tmp_path)
    out = tmp_path / "upset.rst"
    assert run(tmp_path, out).returncode == 0
    text = out.read_text()
    assert "ocring_dlhq_1  X" in text and "24.60" in text and "22.00" in text
    assert "above 200" in text
    assert "latch_ratio      2.80" in text
    assert "4.210" in text


def test_garbled_line_fails(tmp_path):
    write_run(tmp_path, ss_extra="latch_ratio is high\n")
    result = run(tmp_path, tmp_path / "upset.rst")
    assert result.returncode == 1
    assert "unparsed line" in result.stderr


def test_missing_log_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "spec" / "qcrit" / "ss" / "command.log").unlink()
    assert run(tmp_path, tmp_path / "upset.rst").returncode == 1


def test_node_missing_at_one_corner_fails(tmp_path):
    write_run(tmp_path, ss_extra="ocring_dlhq_1_Q_holds1_GATE0 = 30.0\n")
    result = run(tmp_path, tmp_path / "upset.rst")
    assert result.returncode == 1
    assert "missing at one corner" in result.stderr
