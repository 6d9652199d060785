"""Figures of the nt_search flow run from its logs: violations, slack_slow_ns and slack_fast_ns.

violations counts the routing DRC markers of the final layout, the nets that break the antenna rule, and the
max slew, max capacitance and max fanout violations at the slow and the fast corner. Each slack is the worse of
the worst setup and the worst hold slack at its corner.
"""

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")


class BadReport(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise BadReport(f"{path} is missing")
    return path.read_text(errors="replace")


def number(text, pattern, source, kind=float):
    """The number captured by pattern, which must match exactly once."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise BadReport(f"{source}: expected one line matching {pattern!r}, found {len(found)}")
    try:
        value = kind(found[0])
    except ValueError:
        raise BadReport(f"{source}: {found[0]!r} is not a number") from None
    if kind is float and (not math.isfinite(value) or abs(value) > 1e6):
        raise BadReport(f"{source}: {found[0]!r} is no slack that a constrained path gives")
    if kind is int and value < 0:
        raise BadReport(f"{source}: negative count {value}")
    return value


def route_counts(path):
    text = read(path)
    drc = number(text, r"^drc violations (\S+)\s*$", path, int)
    antenna = number(text, r"^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$", path, int)
    return drc, antenna


def corner_figures(path, corner):
    """Worst slack and electrical violation count of one corner's timing log."""
    text = read(path)
    named = re.findall(r"^corner (\S+)\s*$", text, re.MULTILINE)
    if named != [corner]:
        raise BadReport(f"{path}: expected the {corner} corner, found {named}")
    setup = number(text, r"^worst slack max (\S+)\s*$", path)
    hold = number(text, r"^worst slack min (\S+)\s*$", path)
    electrical = sum(
        number(text, rf"^max {kind} violations (\S+)\s*$", path, int)
        for kind in ("slew", "capacitance", "fanout")
    )
    return min(setup, hold), electrical


def figures(work):
    work = Path(work)
    drc, antenna = route_counts(work / "route_checks.log")
    result = {"violations": drc + antenna}
    for corner in CORNERS:
        slack, electrical = corner_figures(work / f"sta_{corner}.log", corner)
        result["violations"] += electrical
        result[f"slack_{corner}_ns"] = slack
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py WORK", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except BadReport as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {values['violations']}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {values[f'slack_{corner}_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
