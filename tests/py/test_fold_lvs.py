# -----------------------------------------------------------------------------
# test_fold_lvs.py  folded inverter against its CDL by the kit's LVS
# -----------------------------------------------------------------------------
import os
import pathlib
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

ROOT     = pathlib.Path(__file__).resolve().parents[2]
OCRING   = ROOT / "build" / "cmake" / "ocring"
CASES    = ROOT / "tests" / "cases"
CELL     = "trial_fold"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
RUN_LVS  = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
TIMEOUT  = 300

MATCH    = "INFO : Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"

WIDE     = "w=2000.00n"
NARROW   = "w=1000.00n"

Status = db.NetlistCrossReference


# -----------------------------------------------------------------------------
# Generator and deck
# -----------------------------------------------------------------------------
def tail(text, lines=30):
    return "\n".join(text.splitlines()[-lines:])


def generate(work):
    assert OCRING.exists(), f"{OCRING} is missing: run make first"
    out = work / "out"
    result = subprocess.run([str(OCRING), "generate", CELL, "--cells", str(CASES), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, f"ocring generate {CELL} failed\n{result.stdout}{result.stderr}"
    gds = out / "gds" / f"{CELL}.gds"
    cdl = out / "netlist" / f"{CELL}.cdl"
    assert gds.exists() and cdl.exists(), f"ocring generate {CELL} wrote no GDS or no CDL"
    return gds, cdl


# run_lvs.py imports nothing beyond klayout.db, which Debian's klayout package
# gives /usr/bin/python3, so it runs under the interpreter of the tests. The
# comparison itself is done by the klayout binary found on PATH, which the
# deck refuses below 0.30.2 (Debian trixie ships 0.30.0).
def lvs(work, gds, cdl):
    assert RUN_LVS.exists(), f"{RUN_LVS} is missing: the IHP SG13G2 kit is not under {PDK_ROOT}"
    assert shutil.which("klayout"), "klayout is not on PATH, and run_lvs.py starts it by that name"
    run_dir = work / "lvs"
    command = [sys.executable, str(RUN_LVS), f"--layout={gds}", f"--netlist={cdl}", f"--run_dir={run_dir}"]
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"run_lvs.py took longer than {TIMEOUT} s")
    transcript = result.stdout + result.stderr

    # run_lvs.py exits 0 on a mismatch too, so its status only tells of a crash
    assert result.returncode == 0, f"run_lvs.py exited with {result.returncode}\n{tail(transcript)}"

    # verdict line of the deck's log
    log = run_dir / f"{gds.stem}.log"
    assert log.exists(), f"run_lvs.py wrote no {log.name}\n{tail(transcript)}"
    text = log.read_text()
    said_match = MATCH in text
    said_mismatch = MISMATCH in text
    assert said_match != said_mismatch, f"{log.name} holds no single verdict\n{tail(text)}"

    # cross-reference of the LVS database
    database = run_dir / f"{gds.stem}.lvsdb"
    assert database.exists(), f"run_lvs.py wrote no {database.name}\n{tail(transcript)}"
    report = db.LayoutVsSchematic()
    report.read(str(database))
    pairs = [p for p in report.xref().each_circuit_pair() if p.first() and p.first().name == CELL]
    assert len(pairs) == 1, f"{database.name} pairs no schematic circuit with {CELL}"
    status = pairs[0].status()
    assert status in (Status.Match, Status.Mismatch, Status.NoMatch), f"{database.name}: {CELL} is {status}"
    assert (status == Status.Match) == said_match, f"{log.name} and {database.name} disagree ({status})"
    return said_match, report, pairs[0]


def devices(report, pair):
    found = {}
    for device_pair in report.xref().each_device_pair(pair):
        layout, schematic = device_pair.first(), device_pair.second()
        assert layout and schematic, f"unpaired device in {CELL}"
        found[layout.device_class().name] = (layout, device_pair.status())
    return found


# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------
def test_folded_nmos_matches_its_single_cdl_device(tmp_path):
    gds, cdl = generate(tmp_path)
    assert cdl.read_text().count(WIDE) == 1, f"{cdl.name} does not hold one NMOS of {WIDE}"

    matched, report, pair = lvs(tmp_path, gds, cdl)
    assert matched, f"{CELL}: the kit's LVS finds GDS and CDL differ"

    # two fingers of one device on the layout side
    found = devices(report, pair)
    assert sorted(found) == ["sg13_lv_nmos", "sg13_lv_pmos"]
    nmos, status = found["sg13_lv_nmos"]
    assert status == Status.Match
    assert nmos.parameter("W") == pytest.approx(2.0)
    assert len(list(nmos.each_combined_abstract())) == 1, "the NMOS was not drawn as two fingers"


def test_one_finger_width_in_the_cdl_is_refused(tmp_path):
    gds, cdl = generate(tmp_path)
    text = cdl.read_text()
    assert text.count(WIDE) == 1, f"{cdl.name} does not hold one NMOS of {WIDE}"
    narrow = tmp_path / f"{CELL}.cdl"
    narrow.write_text(text.replace(WIDE, NARROW))

    matched, report, pair = lvs(tmp_path, gds, narrow)
    assert not matched, f"{CELL}: the kit's LVS accepts an NMOS of {NARROW}"

    # the refusal falls on the NMOS alone
    found = devices(report, pair)
    assert found["sg13_lv_nmos"][1] != Status.Match
    assert found["sg13_lv_pmos"][1] == Status.Match
