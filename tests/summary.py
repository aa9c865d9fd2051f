#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# summary.py  test results of ctest and pytest, with the listed misses
# -----------------------------------------------------------------------------
"""Reads JUnit files and prints one closing line. A failing test passes the
run only when tests/misses.txt lists it; a listed test that passes, a missing
or unreadable result file, or an empty one fails the run."""
import argparse
import sys
import xml.etree.ElementTree as ElementTree


def read_misses(path):
    misses = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            name, _, reason = text.partition(" ")
            if not reason.strip():
                raise ValueError(f"{path}:{number}: a listed miss needs its reason")
            misses[name] = reason.strip()
    return misses


def read_results(path):
    """Test name to 'passed', 'failed' or 'skipped'."""
    tree = ElementTree.parse(path)
    results = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        classname = case.get("classname") or ""
        if not name:
            raise ValueError(f"{path}: a testcase has no name")
        key = f"{classname}.{name}" if classname else name
        if case.find("failure") is not None or case.find("error") is not None:
            results[key] = "failed"
        elif case.find("skipped") is not None or case.get("status") == "notrun":
            results[key] = "skipped"
        else:
            results[key] = "passed"
    if not results:
        raise ValueError(f"{path}: no test case")
    return results


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--misses", required=True)
    parser.add_argument("results", nargs="+")
    args = parser.parse_args(argv)

    try:
        misses = read_misses(args.misses)
        results = {}
        for path in args.results:
            results.update(read_results(path))
    except (OSError, ValueError, ElementTree.ParseError) as error:
        print(f"tests: cannot be judged: {error}")
        return 1

    def names(test, miss):
        return test == miss or test.endswith("." + miss)

    failed, listed, fixed, skipped = [], [], [], []
    for name, state in sorted(results.items()):
        miss = next((m for m in misses if names(name, m)), None)
        if state == "failed":
            (listed if miss else failed).append(name)
        elif state == "skipped":
            skipped.append(name)
        elif miss:
            fixed.append(name)
    unknown = [m for m in misses if not any(names(n, m) for n in results)]

    for name in listed:
        print(f"listed miss: {name}")
    for name in failed:
        print(f"FAILED: {name}")
    for name in skipped:
        print(f"SKIPPED: {name}")
    for name in fixed:
        print(f"listed miss now passes, remove it from the list: {name}")
    for name in unknown:
        print(f"listed miss names no test that ran: {name}")
    passed = sum(1 for state in results.values() if state == "passed")
    bad = failed or skipped or fixed or unknown
    print(f"tests: {passed} passed, {len(listed)} listed misses, {len(failed)} failed, {len(skipped)} skipped"
          f" -> {'FAIL' if bad else 'PASS'}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
