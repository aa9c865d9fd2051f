#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# block_table.py  datasheet table of the two routed blocks
# -----------------------------------------------------------------------------
import argparse
import pathlib
import re
import sys

LINE = re.compile(r"^(instances|cell_area_um2|core_area_um2|wirelength_um|setup_slack_ns|hold_slack_ns|power_uw)"
                  r"(?: ([A-Z_]+|tt|ss))? (-?[0-9]+(?:\.[0-9]+)?)$")
BY_CLASS  = ("instances", "cell_area_um2")
BY_CORNER = ("setup_slack_ns", "hold_slack_ns", "power_uw")
SPACER    = "CORE_SPACER"


class ReportError(Exception):
    pass


def read_report(path, corner):
    """Figures of one report of block/report.tcl; an unparsed line, a figure
    twice, another corner's figure or a missing figure fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing report")
    figures = {"instances": {}, "cell_area_um2": {}}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = LINE.match(line.strip())
        if not match:
            raise ReportError(f"{path}:{number}: unparsed line: {line}")
        key, qualifier, value = match.groups()
        if key in BY_CLASS:
            if qualifier is None or qualifier in ("tt", "ss"):
                raise ReportError(f"{path}:{number}: {key} without a class")
            if qualifier in figures[key]:
                raise ReportError(f"{path}:{number}: {key} {qualifier} given twice")
            figures[key][qualifier] = float(value)
            continue
        if key in BY_CORNER and qualifier != corner:
            raise ReportError(f"{path}:{number}: {key} is not at {corner}")
        if key not in BY_CORNER and qualifier is not None:
            raise ReportError(f"{path}:{number}: {key} takes no qualifier")
        if key in figures:
            raise ReportError(f"{path}:{number}: {key} given twice")
        figures[key] = float(value)

    needed = ["core_area_um2", "wirelength_um", *BY_CORNER]
    for key in needed:
        if key not in figures:
            raise ReportError(f"{path}: no {key}")
    if not figures["instances"]:
        raise ReportError(f"{path}: no instances")
    if set(figures["instances"]) != set(figures["cell_area_um2"]):
        raise ReportError(f"{path}: instances and cell_area_um2 name different classes")
    return figures


def block_rows(tt, ss):
    """Rows of one block: counts and areas from tt, timing at both corners."""
    for key in ("instances", "cell_area_um2", "core_area_um2", "wirelength_um"):
        if tt[key] != ss[key]:
            raise ReportError(f"{key} differs between the tt and ss reports of one block")
    logic = sum(area for name, area in tt["cell_area_um2"].items() if name != SPACER)
    rows = {f"instances, {name}": f"{int(count)}" for name, count in tt["instances"].items()}
    rows.update({
        "cell area without fill (um2)": f"{logic:.1f}",
        "core area (um2)":              f"{tt['core_area_um2']:.1f}",
        "utilisation without fill":     f"{100 * logic / tt['core_area_um2']:.1f} %",
        "wire length (um)":             f"{tt['wirelength_um']:.0f}",
        "worst setup slack, tt (ns)":   f"{tt['setup_slack_ns']:.3f}",
        "worst setup slack, ss (ns)":   f"{ss['setup_slack_ns']:.3f}",
        "worst hold slack, tt (ns)":    f"{tt['hold_slack_ns']:.3f}",
        "worst hold slack, ss (ns)":    f"{ss['hold_slack_ns']:.3f}",
        "power, tt (uW)":               f"{tt['power_uw']:.1f}",
    })
    return rows


def table(ocring, kit):
    names = list(dict.fromkeys([*ocring, *kit]))
    names.sort(key=lambda name: (not name.startswith("instances"), name if name.startswith("instances") else ""))
    header = ["Figure", "ocring cells", "kit cells"]
    body = [[name, ocring.get(name, "0"), kit.get(name, "0")] for name in names]
    widths = [max(len(row[column]) for row in [header] + body) for column in range(3)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in body]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet table of the routed blocks")
    parser.add_argument("--ocring", nargs=2, metavar=("TT", "SS"), required=True)
    parser.add_argument("--kit", nargs=2, metavar=("TT", "SS"), required=True)
    parser.add_argument("--run", required=True, help="what made the reports, named in the table's heading")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)
    try:
        ocring = block_rows(read_report(args.ocring[0], "tt"), read_report(args.ocring[1], "ss"))
        kit = block_rows(read_report(args.kit[0], "tt"), read_report(args.kit[1], "ss"))
    except ReportError as error:
        print(f"block_table: {error}", file=sys.stderr)
        return 1
    text = (".. written by tools/block_table.py from the reports of block/report.tcl,\n"
            f"   {args.run}\n\n" + table(ocring, kit))
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
