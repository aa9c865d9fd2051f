#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# block_platform.py  OpenROAD platform copy for the ocring cells
# -----------------------------------------------------------------------------

import argparse
import os
import shutil
import sys
from pathlib import Path

# kit platform files taken as they are
KIT_FILES = [
    "lef/sg13g2_tech.lef",
    "sg13g2.lyt",
    "sg13g2.lyp",
    "sg13g2.map",
    "pdn.tcl",
    "fastroute.tcl",
    "setRC.tcl",
    "rcx_patterns.rules",
    "fill.json",
    "drc/sg13g2_minimal.lydrc",
]

# project files in place of the kit's
OWN_FILES = ["config.mk", "make_tracks.tcl", "tapcell.tcl", "cells_latch.v"]

LIBERTY = ["ocring_tt_1p20V_25C.lib", "ocring_ss_1p08V_125C.lib"]


class PlatformError(Exception):
    pass


def require(path):
    if not path.is_file():
        raise PlatformError(f"platform: missing {path}")
    return path


def lef_body(path):
    """Text of a LEF between its header and END LIBRARY."""
    lines = path.read_text().splitlines()
    body = []
    started = False
    for line in lines:
        word = line.split()[:1]
        if word and word[0] in ("SITE", "MACRO"):
            started = True
        if line.strip() == "END LIBRARY":
            break
        if started:
            body.append(line)
    if not body:
        raise PlatformError(f"platform: no SITE or MACRO in {path}")
    return "\n".join(body).rstrip() + "\n"


def merged_lef(site, cells):
    parts = ["# written by tools/block_platform.py from the ocring cell LEFs",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    for path in [site] + cells:
        parts.append(lef_body(path))
    parts.append("END LIBRARY")
    return "\n".join(parts) + "\n"


def build(kit, own, build_dir, cells, out):
    kit_paths = {name: require(kit / name) for name in KIT_FILES}
    own_paths = {name: require(own / name) for name in OWN_FILES}
    site = require(build_dir / "lef" / "ocring_site.lef")
    lefs = [require(build_dir / "lef" / f"{cell}.lef") for cell in cells]
    gds = [require(build_dir / "gds" / f"{cell}.gds") for cell in cells]
    libs = [require(build_dir / "lib" / name) for name in LIBERTY]
    cdl = require(build_dir / "netlist" / "ocring.cdl")

    staging = out.with_name(out.name + ".tmp")
    shutil.rmtree(staging, ignore_errors=True)
    for folder in ("lef", "lib", "gds", "cdl", "drc"):
        (staging / folder).mkdir(parents=True)

    for name, path in kit_paths.items():
        shutil.copyfile(path, staging / name)
    for name, path in own_paths.items():
        shutil.copyfile(path, staging / name)
    (staging / "lef" / "ocring.lef").write_text(merged_lef(site, lefs))
    for path in gds + libs:
        folder = "gds" if path.suffix == ".gds" else "lib"
        shutil.copyfile(path, staging / folder / path.name)
    shutil.copyfile(cdl, staging / "cdl" / "ocring.cdl")

    shutil.rmtree(out, ignore_errors=True)
    os.replace(staging, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="platform copy for the ocring cells")
    parser.add_argument("--kit", type=Path, required=True, help="installed ihp-sg13g2 platform folder")
    parser.add_argument("--own", type=Path, default=Path("block/platform"))
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--out", type=Path, default=Path("build/platform"))
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        build(args.kit, args.own, args.build, args.cells, args.out)
    except PlatformError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
