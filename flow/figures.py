import argparse
import math
import re
import sys
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            return f.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def route_violations(text):
    """Detailed routing's last violation count and the last antenna check's count of violating nets."""
    end = text.rfind("[INFO DRT-0198]")
    if end < 0:
        raise ReportError("the route log has no end of detailed routing (DRT-0198)")
    drc = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text[:end])
    if not drc:
        raise ReportError("the route log has no violation count (DRT-0199)")

    # the flow reroutes after each antenna repair, so only a check after the last routing counts
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text[end:])
    if not nets:
        raise ReportError("the route log has no antenna check after routing (ANT-0002)")
    return int(drc[-1]), int(nets[-1])


def drc_items(text, top):
    """Marker count of a KLayout report database written for the cell top."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"the DRC report is not XML: {error}")
    if root.tag != "report-database":
        raise ReportError(f"the DRC report's root is {root.tag}, not report-database")
    cell = root.findtext("top-cell")
    if cell != top:
        raise ReportError(f"the DRC report is for cell {cell!r}, not {top!r}")

    # a deck that ran declares its rules even when nothing breaks them
    if root.find("categories/category") is None:
        raise ReportError("the DRC report lists no rules")
    items = root.find("items")
    if items is None:
        raise ReportError("the DRC report has no items section")
    return len(items.findall("item"))


def slacks(text):
    """Worst setup and hold slack over the corners, in ns."""
    if re.search(r"^\s*(Error|\[ERROR)", text, re.MULTILINE):
        raise ReportError("the timing report holds an error")

    # check_setup's findings: unconstrained endpoints, missing delays, loops
    found = re.findall(r"^Warning: There (?:is|are) \d+ .*$", text, re.MULTILINE)
    if found:
        raise ReportError("timing is not fully constrained: " + "; ".join(found))

    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(setup|hold)_slack (\w+) = (\S+)", line.strip())
        if not match:
            continue
        kind, corner, number = match.groups()
        try:
            value = float(number)
        except ValueError:
            raise ReportError(f"unparsed slack: {line.strip()}")
        # OpenSTA gives a huge value, or inf, where no path is constrained
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ReportError(f"no constrained path behind: {line.strip()}")
        if (kind, corner) in values:
            raise ReportError(f"{kind} slack at {corner} given twice")
        values[kind, corner] = value

    missing = [f"{k} {c}" for k in ("setup", "hold") for c in CORNERS if (k, c) not in values]
    if missing:
        raise ReportError("the timing report lacks " + ", ".join(missing))
    return (min(values["setup", c] for c in CORNERS),
            min(values["hold", c] for c in CORNERS))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="figures.py",
                                     description="the flow bench's figures from its reports")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--sta", required=True)
    parser.add_argument("--top", required=True)
    args = parser.parse_args(argv)

    try:
        routing, antenna = route_violations(read(args.route_log))
        drc = drc_items(read(args.drc), args.top)
        setup, hold = slacks(read(args.sta))
    except ReportError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 2

    print(f"routing {routing}, antenna {antenna}, drc {drc}", file=sys.stderr)
    print(f"violations = {routing + antenna + drc}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
