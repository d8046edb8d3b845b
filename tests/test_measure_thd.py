"""Tests of benches/measure/thd.py: synthetic tones of known distortion, and bad input."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure" / "thd.py"
sys.path.insert(0, str(SCRIPT.parent))
import thd  # noqa: E402
from wrtable import MeasureError, NoFigure  # noqa: E402

F0 = 1e3


def tone(h2, h3, amplitude=0.3, drift=0.0, steps=7000, tstop=7e-3, seed=1):
    """Uneven time steps, as ngspice writes them; out = vref + tone + harmonics + drift."""
    rng = np.random.default_rng(seed)
    t = np.cumsum(rng.uniform(0.5, 1.5, steps))
    t = (t - t[0]) / (t[-1] - t[0]) * tstop
    w = 2 * np.pi * F0 * t
    y = 0.9 + amplitude * (np.sin(w) + h2 * np.sin(2 * w + 0.3) + h3 * np.sin(3 * w - 1.1)) + drift * t
    return t, y


def write(path, t, y):
    with open(path, "w") as f:
        f.write("time v(out)\n")
        for a, b in zip(t, y):
            f.write(f"{a:.9e} {b:.9e}\n")
    return path


def run(path, *extra):
    args = [sys.executable, str(SCRIPT), str(path), "--f0", "1e3", "--t0", "2e-3", "--t1", "7e-3", *extra]
    return subprocess.run(args, capture_output=True, text=True, cwd=ROOT)


def figures(stdout):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in stdout.splitlines())}


def test_one_percent_second_and_third(tmp_path):
    r = run(write(tmp_path / "thd.dat", *tone(0.01, 0.01)))
    assert r.returncode == 0, r.stderr
    got = figures(r.stdout)
    assert got["thd_pct"] == pytest.approx(100 * np.sqrt(2) * 0.01, rel=0.02)
    assert got["h2_pct"] == pytest.approx(1.0, rel=0.02)
    assert got["h3_pct"] == pytest.approx(1.0, rel=0.02)
    assert got["fund_v"] == pytest.approx(0.3, rel=0.01)


def test_factor_of_two_is_seen():
    small = thd.thd(*tone(0.01, 0.0), F0, 2e-3, 7e-3)[0]
    large = thd.thd(*tone(0.02, 0.0), F0, 2e-3, 7e-3)[0]
    assert small == pytest.approx(1.0, rel=0.02)
    assert large == pytest.approx(2.0, rel=0.02)


def test_unequal_harmonics_in_both_orders():
    a = thd.harmonics(*tone(0.02, 0.005), F0, 2e-3, 7e-3)
    b = thd.harmonics(*tone(0.005, 0.02), F0, 2e-3, 7e-3)
    assert a[1] / a[0] == pytest.approx(0.02, rel=0.02) and a[2] / a[0] == pytest.approx(0.005, rel=0.05)
    assert b[1] / b[0] == pytest.approx(0.005, rel=0.05) and b[2] / b[0] == pytest.approx(0.02, rel=0.02)


def test_drift_and_offset_are_not_distortion():
    pct = thd.thd(*tone(0.0, 0.0, drift=2.0), F0, 2e-3, 7e-3)[0]
    assert pct < 0.01


def test_window_of_broken_periods_fails():
    with pytest.raises(MeasureError):
        thd.thd(*tone(0.01, 0.01), F0, 2e-3, 6.5e-3)


def test_window_outside_record_fails():
    with pytest.raises(MeasureError):
        thd.thd(*tone(0.01, 0.01), F0, 2e-3, 9e-3)


def test_flat_output_gives_no_figure():
    t, y = tone(0.0, 0.0, amplitude=0.0)
    with pytest.raises(NoFigure):
        thd.thd(t, y, F0, 2e-3, 7e-3)


def test_missing_file_fails(tmp_path):
    r = run(tmp_path / "absent.dat")
    assert r.returncode == 2 and r.stdout == ""


def test_garbled_file_fails():
    r = run(ROOT / "tests" / "cases" / "measure_thd_garbled.dat")
    assert r.returncode == 2 and r.stdout == ""


def test_wrong_column_fails(tmp_path):
    r = run(write(tmp_path / "thd.dat", *tone(0.01, 0.01)), "--out", "v(x)")
    assert r.returncode == 2 and r.stdout == ""
