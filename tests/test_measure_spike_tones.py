"""Tests of benches/measure/spike_tones.py on synthetic records."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure" / "spike_tones.py"
sys.path.insert(0, str(SCRIPT.parent))
import spike_tones  # noqa: E402
from wrtable import MeasureError, NoFigure  # noqa: E402

VREF = 0.9


def spikes(t):
    """The bench's biphasic spike every 5 ms from 1 ms: -100 uV at 0.15 ms, +50 uV at 0.4 ms."""
    phase = np.mod(t - 1e-3, 5e-3)
    return np.interp(phase, [0, 0.15e-3, 0.4e-3, 0.8e-3, 5e-3], [0, -100e-6, 50e-6, 0, 0]) * (t >= 1e-3)


def record(t_end, gain=100.0, freq=0.0, amp=0.0, shift=0.0):
    t = np.arange(0, t_end + 1e-9, 10e-6)
    s = spikes(t)
    out = VREF + shift + gain * s + (amp * np.sin(2 * np.pi * freq * t) if freq else 0)
    return t, s, np.full_like(t, VREF), out


def test_spike_gain_is_found_under_a_large_tone():
    none = record(30e-3)
    tones = {10.0: record(110e-3, freq=10, amp=0.25), 100.0: record(30e-3, freq=100, amp=0.15)}
    span, shift, gain, gain_none, per_tone = spike_tones.measure(none, tones, 10e-3)
    assert gain_none == pytest.approx(40.0, abs=0.01)
    assert abs(gain) < 0.05
    assert abs(shift) < 0.05
    assert span == pytest.approx(0.25 + 100 * 100e-6, rel=0.02)


def test_a_factor_of_two_in_the_spike_gain_reads_6_dB():
    none = record(30e-3)
    tones = {50.0: record(50e-3, gain=200.0, freq=50, amp=0.05)}
    assert spike_tones.measure(none, tones, 10e-3)[2] == pytest.approx(6.02, abs=0.05)


@pytest.mark.parametrize("order", [(2e-3, -3e-3), (-3e-3, 2e-3)])
def test_the_worst_shift_is_picked_with_its_sign_in_either_order(order):
    none = record(30e-3)
    tones = {50.0: record(50e-3, freq=50, amp=0.05, shift=order[0]),
             100.0: record(30e-3, freq=100, amp=0.05, shift=order[1])}
    assert spike_tones.measure(none, tones, 10e-3)[1] == pytest.approx(-3.0, abs=0.01)


@pytest.mark.parametrize("order", [(300.0, 80.0), (80.0, 300.0)])
def test_the_worst_gain_change_is_picked_in_either_order(order):
    none = record(30e-3)
    tones = {50.0: record(50e-3, gain=order[0], freq=50, amp=0.01),
             100.0: record(30e-3, gain=order[1], freq=100, amp=0.01)}
    assert spike_tones.measure(none, tones, 10e-3)[2] == pytest.approx(20 * np.log10(3), abs=0.02)


def test_no_spikes_or_no_tones_fail():
    t = np.arange(0, 30e-3, 10e-6)
    flat = (t, np.zeros_like(t), np.full_like(t, VREF), np.full_like(t, VREF))
    with pytest.raises(NoFigure):
        spike_tones.measure(flat, {10.0: flat}, 10e-3)
    with pytest.raises(MeasureError):
        spike_tones.measure(record(30e-3), {}, 10e-3)


def write(path, rec):
    t, s, v, o = rec
    lines = ["time v(spike) v(vref) v(out)"] + [f"{a:.9e} {b:.9e} {c:.9e} {d:.9e}" for a, b, c, d in zip(t, s, v, o)]
    path.write_text("\n".join(lines) + "\n")


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_command_line_prints_the_figures(tmp_path):
    write(tmp_path / "none.dat", record(30e-3))
    write(tmp_path / "t10.dat", record(110e-3, freq=10, amp=0.2, shift=1e-3))
    done = run(tmp_path / "none.dat", f"10:{tmp_path / 't10.dat'}", "--t0", "10e-3")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["spike_tone_shift_mv"]) == pytest.approx(1.0, abs=0.03)
    assert float(figures["spike_tone_10hz_range_v"]) == pytest.approx(0.211, abs=0.005)


def test_command_line_fails_on_missing_or_garbled_input(tmp_path):
    write(tmp_path / "none.dat", record(30e-3))
    assert run(tmp_path / "none.dat", f"10:{tmp_path / 'absent.dat'}", "--t0", "10e-3").returncode == 2
    (tmp_path / "bad.dat").write_text("time v(spike) v(vref) v(out)\n0 0 0.9\n1 x 0.9 0.9\n")
    assert run(tmp_path / "none.dat", f"10:{tmp_path / 'bad.dat'}", "--t0", "10e-3").returncode == 2
    assert run(tmp_path / "none.dat", str(tmp_path / "none.dat"), "--t0", "10e-3").returncode == 2
