"""Each block's share of the output noise power, from ngspice's per-device noise summary.

Input: the summary plot of a .noise run with a points-per-summary argument, printed to a file:

    noise v(out) vsig dec 50 300 10k 1
    setplot noise2
    print all > noise_totals.txt

Each line is "name = value", where value is an integrated rms voltage (V). onoise_total is the
whole output noise; onoise_total followed by a device's path is that device's part, and the same
name followed by a source (.id, _thermal, ...) is a part of that part. Only the devices' own lines
are summed, so each source counts once. A device under xdut is booked to the instance below xdut
(xa1 gives a1); a device of the bench (the electrode's rspread, the rig's resistors) to its own name.
The devices' powers must add up to onoise_total's within 2 %.

Usage: python3 benches/measure/noise_share.py FILE prints block_share_pct for every block,
largest first, e.g. a2_share_pct = 41.9; exit 2 if the file is missing or garbled.
"""
import re
import sys
from collections import defaultdict

LINE = re.compile(r"^(onoise_total\S*)\s*=\s*(\S+)$")


class MeasureError(Exception):
    """The input is missing, garbled or inconsistent (exit 2)."""


def read_totals(path):
    """{name after onoise_total: rms volts} and the whole output noise in volts."""
    try:
        text = open(path).read()
    except OSError as e:
        raise MeasureError(f"{path}: {e.strerror}")
    parts, total = {}, None
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if not m:
            continue
        try:
            value = float(m.group(2))
        except ValueError:
            raise MeasureError(f"{path}: not a number: {line.strip()[:80]}")
        name = m.group(1)[len("onoise_total"):]
        if name == "":
            total = value
        else:
            parts[name] = value
    if total is None or total <= 0:
        raise MeasureError(f"{path}: no positive onoise_total line")
    if not parts:
        raise MeasureError(f"{path}: no per-device lines (is the summary argument of .noise set?)")
    return parts, total


def devices(parts):
    """The names that are not a source of another name (no other name is their prefix)."""
    names = sorted(parts)
    own = []
    for name in names:
        if not any(name != other and name.startswith(other) and name[len(other)] in "._" for other in own):
            own.append(name)
    return own


def block_of(name):
    path = re.split(r"[._]", name.lstrip("._"))
    kind, rest = path[0], path[1:]
    if "xdut" in rest:
        below = rest[rest.index("xdut") + 1:]
        if not below:
            raise MeasureError(f"device {name} has no instance below xdut")
        return below[0][1:] if below[0].startswith("x") else below[0]
    return kind if not rest else rest[0]


def shares(parts, total):
    power = defaultdict(float)
    for name in devices(parts):
        power[block_of(name)] += parts[name] ** 2
    whole = sum(power.values())
    if abs(whole / total ** 2 - 1) > 0.02:
        raise MeasureError(f"devices add up to {100 * whole / total ** 2:.1f} % of onoise_total's power, not 100 %")
    return {block: 100 * p / total ** 2 for block, p in power.items()}


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: noise_share.py FILE")
    try:
        parts, total = read_totals(sys.argv[1])
        result = shares(parts, total)
    except MeasureError as e:
        print(f"noise_share.py: {e}", file=sys.stderr)
        sys.exit(2)
    for block, pct in sorted(result.items(), key=lambda item: -item[1]):
        print(f"{block}_share_pct = {pct:.4g}")


if __name__ == "__main__":
    main()
