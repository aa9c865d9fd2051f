# -----------------------------------------------------------------------------
# test_platform.py  platform copy of the routed block
# -----------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
TOOL = ROOT / "tools" / "block_platform.py"
sys.path.insert(0, str(ROOT / "tools"))

import block_platform as platform_copy  # noqa: E402

CELL_LEF = """VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO {cell}
  CLASS CORE ;
  SIZE 0.96 BY 6.72 ;
END {cell}

END LIBRARY
"""

SITE_LEF = """VERSION 5.8 ;

SITE ocring_site
  CLASS CORE ;
  SIZE 0.48 BY 6.72 ;
END ocring_site

END LIBRARY
"""


def make_tree(root, cells=("cell_a", "cell_b")):
    kit = root / "kit"
    for name in platform_copy.KIT_FILES:
        (kit / name).parent.mkdir(parents=True, exist_ok=True)
        (kit / name).write_text(f"kit {name}\n")
    own = root / "own"
    own.mkdir()
    for name in platform_copy.OWN_FILES:
        (own / name).write_text(f"own {name}\n")
    build = root / "build"
    for folder in ("lef", "gds", "lib", "netlist"):
        (build / folder).mkdir(parents=True)
    (build / "lef" / "ocring_site.lef").write_text(SITE_LEF)
    for cell in cells:
        (build / "lef" / f"{cell}.lef").write_text(CELL_LEF.format(cell=cell))
        (build / "gds" / f"{cell}.gds").write_bytes(b"gds")
    for name in platform_copy.LIBERTY:
        (build / "lib" / name).write_text("library (ocring) { }\n")
    (build / "netlist" / "ocring.cdl").write_text("* cdl\n")
    return kit, own, build


def run(root, kit, own, build, cells=("cell_a", "cell_b")):
    return subprocess.run([sys.executable, str(TOOL), "--kit", str(kit), "--own", str(own), "--build", str(build),
                           "--out", str(root / "platform"), *cells], capture_output=True, text=True)


def test_copy_holds_kit_and_own_files_and_one_merged_lef(tmp_path):
    kit, own, build = make_tree(tmp_path)
    result = run(tmp_path, kit, own, build)
    assert result.returncode == 0, result.stderr
    out = tmp_path / "platform"
    assert (out / "lef" / "sg13g2_tech.lef").read_text() == "kit lef/sg13g2_tech.lef\n"
    assert (out / "config.mk").read_text() == "own config.mk\n"
    merged = (out / "lef" / "ocring.lef").read_text()
    assert merged.count("END LIBRARY") == 1
    assert merged.index("SITE ocring_site") < merged.index("MACRO cell_a") < merged.index("MACRO cell_b")
    assert (out / "gds" / "cell_b.gds").read_bytes() == b"gds"
    assert not (tmp_path / "platform.tmp").exists()


@pytest.mark.parametrize("missing", ["kit/lef/sg13g2_tech.lef", "kit/sg13g2.lyt", "own/tapcell.tcl",
                                     "build/gds/cell_b.gds", "build/lib/ocring_ss_1p08V_125C.lib"])
def test_missing_file_stops_with_its_path(tmp_path, missing):
    kit, own, build = make_tree(tmp_path)
    (tmp_path / missing).unlink()
    result = run(tmp_path, kit, own, build)
    assert result.returncode == 1
    assert str(tmp_path / missing) in result.stderr
    assert not (tmp_path / "platform").exists()


def test_missing_file_leaves_an_earlier_copy_alone(tmp_path):
    kit, own, build = make_tree(tmp_path)
    assert run(tmp_path, kit, own, build).returncode == 0
    (kit / "pdn.tcl").unlink()
    assert run(tmp_path, kit, own, build).returncode == 1
    assert (tmp_path / "platform" / "pdn.tcl").read_text() == "kit pdn.tcl\n"


def test_cell_lef_without_macro_fails(tmp_path):
    kit, own, build = make_tree(tmp_path)
    (build / "lef" / "cell_a.lef").write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    result = run(tmp_path, kit, own, build)
    assert result.returncode == 1
    assert "cell_a.lef" in result.stderr
