# -----------------------------------------------------------------------------
# test_block_table.py  datasheet table of the routed blocks
# -----------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
TOOL = ROOT / "tools" / "block_table.py"

REPORT = """instances CORE {core}
cell_area_um2 CORE {area}
instances CORE_SPACER 196
cell_area_um2 CORE_SPACER 2293.40
core_area_um2 4515.84
wirelength_um 931.9
setup_slack_ns {corner} {setup}
hold_slack_ns {corner} 0.283
power_uw {corner} 153.135
"""


def write(folder, name, corner, core=41, area="2093.41", setup="0.845", text=None):
    path = folder / name
    path.write_text(text if text is not None else REPORT.format(corner=corner, core=core, area=area, setup=setup))
    return path


def reports(folder):
    return {"ocring_tt": write(folder, "ocring_tt.txt", "tt"),
            "ocring_ss": write(folder, "ocring_ss.txt", "ss", setup="0.462"),
            "kit_tt": write(folder, "kit_tt.txt", "tt", core=30, area="600.00", setup="2.100"),
            "kit_ss": write(folder, "kit_ss.txt", "ss", core=30, area="600.00", setup="1.700")}


def run(paths, out):
    return subprocess.run([sys.executable, str(TOOL), "--run", "test run",
                           "--ocring", str(paths["ocring_tt"]), str(paths["ocring_ss"]),
                           "--kit", str(paths["kit_tt"]), str(paths["kit_ss"]), "--out", str(out)],
                          capture_output=True, text=True)


def row(text, name):
    for line in text.splitlines():
        if line.startswith(name):
            return line[len(name):].split()
    raise AssertionError(f"no row {name}")


def test_table_sets_both_blocks_side_by_side(tmp_path):
    paths = reports(tmp_path)
    out = tmp_path / "block.rst"
    result = run(paths, out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "test run" in text
    assert row(text, "instances, CORE ") == ["41", "30"]
    assert row(text, "worst setup slack, tt (ns)") == ["0.845", "2.100"]
    assert row(text, "worst setup slack, ss (ns)") == ["0.462", "1.700"]
    # fill is left out of the cell area and the utilisation: 2093.41 / 4515.84
    assert row(text, "cell area without fill (um2)") == ["2093.4", "600.0"]
    assert row(text, "utilisation without fill") == ["46.4", "%", "13.3", "%"]


def test_missing_report_fails(tmp_path):
    paths = reports(tmp_path)
    paths["kit_ss"].unlink()
    result = run(paths, tmp_path / "block.rst")
    assert result.returncode == 1
    assert "kit_ss.txt: missing report" in result.stderr
    assert not (tmp_path / "block.rst").exists()


@pytest.mark.parametrize("damage, says", [
    (lambda text: text.replace("setup_slack_ns tt 0.845", "setup_slack_ns tt nan"), "unparsed line"),
    (lambda text: text.replace("wirelength_um 931.9\n", ""), "no wirelength_um"),
    (lambda text: text.replace("power_uw tt", "power_uw ss"), "power_uw is not at tt"),
    (lambda text: text + "core_area_um2 4515.84\n", "core_area_um2 given twice"),
    (lambda text: text.replace("cell_area_um2 CORE_SPACER 2293.40\n", ""), "different classes"),
    (lambda text: text[:text.index("hold_slack_ns")] + "hold_sl", "unparsed line"),
    (lambda text: "", "no core_area_um2"),
])
def test_garbled_report_fails(tmp_path, damage, says):
    paths = reports(tmp_path)
    text = paths["ocring_tt"].read_text()
    paths["ocring_tt"].write_text(damage(text))
    result = run(paths, tmp_path / "block.rst")
    assert result.returncode == 1
    assert says in result.stderr


def test_counts_that_differ_between_corners_fail(tmp_path):
    paths = reports(tmp_path)
    write(tmp_path, "ocring_ss.txt", "ss", core=42)
    result = run(paths, tmp_path / "block.rst")
    assert result.returncode == 1
    assert "instances differs" in result.stderr
