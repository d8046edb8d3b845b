"""Writes the results tables of README.md, doc/datasheet.md and doc/internal-checks.md from a signoff run.

    signoff run signoff/juramp.toml && python3 doc/results.py

It reads build/signoff/juramp/spec/values.csv (each row's figure at each corner, with the netlist it
came from), the figures that the benches print into their logs at the three corners, and the lock's
rows. It rewrites the text between the markers <!-- NAME:begin --> and <!-- NAME:end --> in each
file. The tables it writes are generated: edit this script, not them.
"""
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN_DIR = ROOT / "build/signoff/juramp/spec"
CORNERS = ["tt", "ss_cold", "ff_hot"]
RUN = "`signoff run signoff/juramp.toml`"

# the channel's configuration simulates A1's extraction and the other blocks' schematics, which the
# run reports as "schematic"; the logic and model benches have their own sources
SOURCE = {"schematic": "A1 extracted, rest schematic"}
BENCH_SOURCE = {
    "model": "model and A1 extracted, rest schematic",
    "seq": "logic and model (Icarus)",
    "flow": "routed logic (OpenROAD)",
}

# datasheet: parameter, condition, rows or bench.figure giving min and max, figure giving typ where
# no row has a plain tt value
CHARACTERISTICS = [
    ("mid-band gain", "1 kHz, tissue to out", ["gain"], None),
    ("input-referred noise", "300 Hz to 10 kHz, electrode's 5 kohm included", ["noise"], None),
    ("lower -3 dB frequency", "against the 1 kHz gain", ["f_low"], None),
    ("upper -3 dB frequency", "against the 1 kHz gain", ["f_high"], None),
    ("output offset, untrimmed", "out - vref, mean -/+ 3 sigma of mismatch samples", ["offset", "offset_corners"],
     "offset.offset_mv"),
    ("wake-up time", "pd release to out within 5 mV of its DC level, fs_count 80", ["wakeup", "wakeup_mismatch"], None),
    ("wake-up error", "residual plus 3 sigma of the frozen-noise estimate", ["wakeup_noise", "wakeup_noise_mismatch"],
     None),
    ("frozen-noise estimate", "noise held on the electrode node when S3 opens, from .noise", ["wakeup.wakeup_noise_est_mvrms"],
     None),
    ("soft-phase time constant", "R_m C_f", ["wakeup.wakeup_tau_m_us"], None),
    ("spike gain after wake-up", "spike train's peak-to-peak, tissue to out", ["function"], None),
    ("supply current, recording", "reference current included", ["idd", "power.idd_ua"], None),
    ("supply current, power-down", "", ["ipd", "power.ipd_na"], None),
    ("vref current, power-down", "", ["pd_vref"], None),
    ("wake-up time, long power-down", "as the wake-up time, after 10 s of power-down", ["wakeup_long"], None),
    ("supply current, long power-down", "averaged over 5 to 10 s of power-down", ["ipd_long", "wakeup_long.wakeup_long_ipd_na"],
     None),
    ("vref current, long power-down", "averaged over 5 to 10 s of power-down", ["pd_vref_long"], None),
    ("supply rejection, input-referred", "1 kHz", ["psrr"], None),
    ("harmonic distortion", "1 kHz, 0.3 V output amplitude", ["thd"], None),
    ("output mean walk", "20 ms of a 0.3 V-amplitude 1 kHz output tone", ["dc_walk"], None),
    ("out shift per fA into S", "current injected into the servo's summing node", ["offset.shift_s_mv_per_fa"], None),
    ("out shift per fA into X", "current injected into the electrode node", ["offset.shift_x_mv_per_fa"], None),
    ("model gain error", "model against transistors, 1 kHz", ["model_gain"], None),
]

# the spike mode (hp high), and the wide mode's tone figures beside it
SPIKE_CHARACTERISTICS = [
    ("lower -3 dB frequency", "against the 1 kHz gain, with 30 mismatch samples at tt", ["spike_f_low", "spike_f_low_mismatch"],
     None),
    ("mid-band gain", "1 kHz, tissue to out", ["spike_gain"], None),
    ("upper -3 dB frequency", "against the 1 kHz gain", ["spike_f_high"], None),
    ("input-referred noise", "300 Hz to 10 kHz, electrode's 5 kohm included", ["spike_noise"], None),
    ("R_hp", "the element alone, at rest", ["hp.hp_r_gohm"], None),
    ("R_hp linearity", "current against V / R_hp to -/+ 0.3 V, the element alone", ["hp_linearity"], None),
    ("output offset, untrimmed", "out - vref", ["offset_spike.spike_offset_mv"], None),
    ("out shift per fA into S", "magnitude", ["spike_leak"], None),
    ("servo phase margin", "recording", ["pm_servo_spike"], None),
    ("wake-up time", "pd release to out within 5 mV of its DC level, fs_count 80", ["spike_wakeup"], None),
    ("wake-up error", "residual plus 3 sigma of the frozen-noise estimate", ["spike_wakeup_noise"], None),
    ("step decay after ready", "time constant of a 100 uV tissue step", ["spike_ready_tau"], None),
    ("wake-up time, long power-down", "as the wake-up time, after 10 s of power-down; also each corner's transistors at 70 C, "
     "1.7 and 1.9 V", ["spike_wakeup_long", "spike_wakeup_long_hot"], None),
    ("out after ready, long power-down", "largest distance from its DC level from ready to the test step 1.29 ms later, "
     "after 10 s of power-down, the same points", ["wakeup_spike_long.wakeup_long_peak_mv"], None),
    ("supply current, long power-down", "averaged over 5 to 10 s of power-down",
     ["ipd_long_spike", "wakeup_spike_long.wakeup_long_ipd_na"], None),
    ("out at ready after a mode change", "hp toggled while recording, both ways, against V_DC", ["hp_change"], None),
    ("out's excursion over a tone", "5 mV 10 Hz, 1 mV 50 Hz or 2.5 mV 100 Hz, with spikes", ["spike_tone_range"], None),
    ("out's mean shift over a tone", "the same tones, against spikes alone", ["spike_tone_shift"], None),
    ("spike gain change over a tone", "the same tones, against spikes alone", ["spike_tone_gain"], None),
    ("output mean shift, fast large swing", "1 kHz, 0.3 V at out, against rest, with 30 mismatch samples at tt",
     ["spike_dc_walk", "spike_dc_walk_mismatch"], None),
    ("wide mode: out's mean shift", "1 mV at 50 Hz at the tissue", ["wide_tone_50hz"], None),
    ("wide mode: out's mean shift", "2.5 mV at 100 Hz at the tissue", ["wide_tone_100hz"], None),
]

INTERNAL_CHECKS = [
    ("pm_main", "main amplifier's capacitive-feedback loop, recording"),
    ("pm_follow", "main amplifier as a unity follower, SETTLE"),
    ("pm_soft", "main amplifier with R_m across C_f, SOFT"),
    ("pm_opamp", "integrator op-amp's own loop, recording"),
    ("pm_servo", "servo loop through the pseudo-resistor, recording"),
    ("pm_settle", "servo loop with the pseudo-resistor shorted, SETTLE"),
    ("aol", "A1's open-loop gain over the output range"),
    ("gmin_offset", "out's DC level when gmin drops tenfold (offset bench)"),
    ("gmin_wakeup", "out's DC level when gmin drops tenfold (wakeup bench)"),
    ("leak_drop", "out - S with the kit's well and junction diodes drawn in"),
    ("pr_symmetry", "pseudo-resistor's current ratio at -/+ 10 mV"),
    ("pr_coupling", "pseudo-resistor's coupling capacitance"),
    ("ibias_pd", "ibias level in power-down"),
    ("wakeup_budget", "wake-up against the plan's budget"),
    ("seq_bench", "sequencer bench's failed checks"),
    ("seq_reset", "sequencer outputs unknown after reset"),
    ("flow_violations", "routing and DRC violations of the routed sequencer"),
    ("flow_setup", "worst setup slack, slow and fast corners, 5 % derate"),
    ("flow_hold", "worst hold slack, slow and fast corners, 5 % derate"),
]

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
# a row's own supply and temperature points (its "at"), run in folders such as tt_temp_70_vdd_1.7
AT_PLACE = re.compile(r"^(" + "|".join(CORNERS) + r")(_(temp|vdd)_[-+0-9.eE]+)+$")


class ResultsError(Exception):
    """A run's file is missing or a figure that a table needs is not in it."""


def rows():
    specs = []
    for name in ("signoff/juramp.limits.toml", "signoff/juramp.toml"):
        specs += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return {spec["name"]: spec for spec in specs}


def read_values(path):
    """Each row's figures by place, from a run's values.csv: {row: {place: [(value, netlist)]}}.

    The place is the corner, or the corner followed by its sample or statistic."""
    if not path.exists():
        raise ResultsError(f"{path} is missing: run {RUN} first")
    values = defaultdict(lambda: defaultdict(list))
    with path.open() as f:
        for row in csv.DictReader(f):
            values[row["row"]][row["where"]].append((row["value"], row["netlist"]))
    return values


def corner_of(place):
    return place.split(",")[0].split()[0]


def log_figures(path):
    """The "name = number" lines of a bench's log, the last one of each name winning."""
    if not path.exists():
        raise ResultsError(f"{path} is missing: run {RUN} first")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        m = FIGURE.match(line)
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


def bench_figure(run_dir, bench, figure, corner):
    for log in ("run.log", "command.log"):
        path = run_dir / bench / corner / log
        if path.exists():
            figures = log_figures(path)
            if figure not in figures:
                raise ResultsError(f"{path} prints no {figure}")
            return figures[figure]
    raise ResultsError(f"{run_dir / bench / corner} has no log: run {RUN} first")


def spread(values, run_dir, sources, typ_figure=None):
    """(min, typ, max, netlists) of a characteristic over the corners and their samples.

    typ is the tt figure without samples, or typ_figure's tt value; None where there is none."""
    found, typ, netlists = [], None, set()
    for source in sources:
        if "." in source:
            bench, figure = source.split(".")
            for corner in CORNERS:
                value = bench_figure(run_dir, bench, figure, corner)
                found.append(value)
                if corner == "tt":
                    typ = value
            bench_dir = run_dir / bench
            for place in sorted(bench_dir.iterdir() if bench_dir.is_dir() else []):
                if AT_PLACE.match(place.name):
                    found.append(bench_figure(run_dir, bench, figure, place.name))
            netlists.add("schematic")
            continue
        for place, pairs in values.get(source, {}).items():
            for value, netlist in pairs:
                if value in ("", None):
                    continue
                found.append(float(value))
                netlists.add(netlist)
                if place == "tt" and typ is None:
                    typ = float(value)
                elif corner_of(place) not in CORNERS and typ is None:
                    typ = float(value)
    if typ is None and typ_figure:
        bench, figure = typ_figure.split(".")
        typ = bench_figure(run_dir, bench, figure, "tt")
    if not found:
        return None, typ, None, netlists
    return min(found), typ, max(found), netlists


def number(value):
    if value is None:
        return "—"
    return f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.4g}"


def limit_text(spec):
    if spec is None:
        return ""
    text = " … ".join(f"{word} {spec[key]:g}" for key, word in (("min", "≥"), ("max", "≤")) if key in spec)
    return text + (" (stretch)" if spec.get("stretch") else "")


def bench_of(source, specs):
    return source.split(".")[0] if "." in source else specs[source]["figure"].split(".")[0]


def source_text(sources, netlists, specs):
    bench = bench_of(sources[0], specs)
    if bench in BENCH_SOURCE:
        return BENCH_SOURCE[bench]
    return ", ".join(sorted({SOURCE.get(n, n) for n in netlists if n})) or "not measured"


def run_text(sources, specs):
    benches = []
    for source in sources:
        bench = bench_of(source, specs)
        if bench not in benches:
            benches.append(bench)
    return ", ".join(benches)


def summary_table(values, specs, corners=CORNERS, only_measured=False):
    """Each row's figure at each corner; specs maps row names to the rows of the configuration."""
    out = ["| row | limit | " + " | ".join(corners) + " | unit | from |", "|---" * (len(corners) + 4) + "|"]
    for spec in specs.values():
        if only_measured and spec["name"] not in values:
            continue
        got = values.get(spec["name"], {})
        by_corner = defaultdict(list)
        netlists = set()
        for place, pairs in got.items():
            for value, netlist in pairs:
                if value not in ("", None):
                    by_corner[corner_of(place)].append(float(value))
                    netlists.add(netlist)
        cells = []
        for corner in corners:
            found = by_corner.get(corner, [])
            if len(found) > 1:
                cells.append(f"{number(min(found))} … {number(max(found))}")
            else:
                cells.append(number(found[0]) if found else "—")
        if not any(corner in corners for corner in by_corner) and by_corner:
            cells[0] = ", ".join(number(v) for corner in by_corner for v in by_corner[corner])
        source = source_text([spec["name"]], netlists, specs) if netlists else "not measured"
        out.append(f"| {spec['name']} | {limit_text(spec)} | " + " | ".join(cells) + f" | {spec.get('unit', '')} | {source} |")
    return "\n".join(out)


def table(values, corners=CORNERS, only_measured=False, specs=None):
    """summary_table over other corners (the crossings), with the channel's rows unless specs is
    given as a list of rows."""
    rows_by_name = rows() if specs is None else {spec["name"]: spec for spec in specs}
    return summary_table(values, rows_by_name, corners, only_measured)


def characteristics_table(values, specs, run_dir, items=None):
    out = ["| parameter | condition | min | typ | max | unit | limit | source | bench |", "|---" * 9 + "|"]
    for parameter, condition, sources, typ_figure in (CHARACTERISTICS if items is None else items):
        low, typ, high, netlists = spread(values, run_dir, sources, typ_figure)
        row = specs.get(sources[0])
        unit = row.get("unit", "") if row else UNITS.get(sources[0], "")
        source = source_text(sources, netlists, specs) if low is not None else "not measured"
        out.append(f"| {parameter} | {condition} | {number(low)} | {number(typ)} | {number(high)} | {unit} | "
                   f"{limit_text(row)} | {source} | {run_text(sources, specs)} |")
    return "\n".join(out)


UNITS = {
    "wakeup.wakeup_noise_est_mvrms": "mVrms",
    "wakeup.wakeup_tau_m_us": "us",
    "offset.shift_s_mv_per_fa": "mV/fA",
    "offset.shift_x_mv_per_fa": "mV/fA",
    "hp.hp_r_gohm": "GOhm",
    "offset_spike.spike_offset_mv": "mV",
}


def checks_table(values, specs):
    out = ["| check | what | min | tt | max | unit | limit | source | bench |", "|---" * 9 + "|"]
    for name, what in INTERNAL_CHECKS:
        low, typ, high, netlists = spread(values, RUN_DIR, [name])
        spec = specs[name]
        source = source_text([name], netlists, specs) if low is not None else "not measured"
        out.append(f"| {name} | {what} | {number(low)} | {number(typ)} | {number(high)} | {spec.get('unit', '')} | "
                   f"{limit_text(spec)} | {source} | {run_text([name], specs)} |")
    return "\n".join(out)


def replace(path, marker, text):
    body = path.read_text()
    begin, end = f"<!-- {marker}:begin -->\n", f"<!-- {marker}:end -->"
    if begin not in body or end not in body:
        raise ResultsError(f"{path} has no {marker} markers")
    head, rest = body.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(f"{head}{begin}{text}\n{end}{tail}")


def main():
    try:
        values = read_values(RUN_DIR / "values.csv")
        specs = rows()
        note = f"Generated by doc/results.py from {RUN}."
        replace(ROOT / "README.md", "results",
                f"{note} Figures at each corner; rows with samples give their range, or mean -/+ 3 sigma "
                f"where the row says so; — means no figure.\n\n" + summary_table(values, specs))
        replace(ROOT / "doc/datasheet.md", "characteristics",
                f"{note} Min and max are taken over the three corners and their mismatch samples, typ is "
                f"the tt figure without mismatch.\n\n" + characteristics_table(values, specs, RUN_DIR))
        replace(ROOT / "doc/datasheet.md", "spike",
                f"{note} Min and max are taken over the three corners and their mismatch samples, typ is "
                f"the tt figure without mismatch.\n\n"
                + characteristics_table(values, specs, RUN_DIR, SPIKE_CHARACTERISTICS))
        replace(ROOT / "doc/internal-checks.md", "checks",
                f"{note} Min and max are taken over the three corners and their mismatch samples.\n\n"
                + checks_table(values, specs))
    except ResultsError as e:
        sys.exit(f"results.py: {e}")


if __name__ == "__main__":
    main()
