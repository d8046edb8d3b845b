"""The model's long-record benches, shortened: each passes on the model and fails when its bound is
out of reach."""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run(folder, top, sources, **params):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    compiled = folder / f"{top}.vvp"
    overrides = [f"-P{top}.{name}={value!r}" for name, value in params.items()]
    subprocess.run(["iverilog", "-g2012", *overrides, "-o", str(compiled), *[str(ROOT / s) for s in sources]],
                   check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True)
    return dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)


def wake(folder, **params):
    return run(folder, "juramp_wake_tb", ["model/juramp_wake_tb.sv", "model/juramp_channel.sv",
                                          "rtl/juramp_seq.sv"], cycles=5, **params)


def record(folder, **params):
    return run(folder, "juramp_record_tb", ["model/juramp_record_tb.sv", "model/juramp_channel.sv"],
               duration=0.3, **params)


def test_wake_train_passes_and_reports_each_wake(tmp_path):
    figures = wake(tmp_path)
    assert figures["model_wake"] == "pass" and figures["wakes"] == "5"
    assert 150.0 < float(figures["wake_time_max_us"]) < 151.5
    assert 0 < float(figures["wake_error_max_mv"]) < 5


def test_wake_train_fails_on_a_band_below_the_frozen_noise(tmp_path):
    figures = wake(tmp_path, band=1e-5)
    assert figures["model_wake"] == "fail" and int(figures["wake_fails"]) > 0


def test_record_passes_with_the_spike_gain_of_the_model(tmp_path):
    figures = record(tmp_path)
    assert figures["model_record"] == "pass" and int(figures["spikes"]) >= 2
    assert float(figures["spike_gain_min_db"]) == pytest.approx(40.2, abs=0.2)
    assert float(figures["spike_gain_min_db"]) < float(figures["midband_gain_db"])


def test_record_fails_when_the_field_potential_clips_out(tmp_path):
    figures = record(tmp_path, lfp_fast=10e-3)
    assert figures["model_record"] == "fail" and int(figures["clipped_samples"]) > 0


def test_record_fails_below_its_gain_floor(tmp_path):
    figures = record(tmp_path, gain_floor=45.0)
    assert figures["model_record"] == "fail"


def test_spike_mode_record_passes_over_the_tones(tmp_path):
    figures = record(tmp_path, spike_mode=1)
    assert figures["model_record"] == "pass" and figures["hp"] == "1" and int(figures["spikes"]) >= 2
    assert float(figures["tone_gain_shift_max_db"]) < 0.01
    # the tones still reach out, a few hundred millivolts from peak to peak
    assert 0.2 < float(figures["out_high_v"]) - float(figures["out_low_v"]) < 0.6


def test_spike_mode_record_fails_when_out_leaves_its_band(tmp_path):
    figures = record(tmp_path, spike_mode=1, out_band=0.05)
    assert figures["model_record"] == "fail"


def test_spike_mode_record_fails_when_a_tone_clips_the_spikes(tmp_path):
    figures = record(tmp_path, spike_mode=1, tone_100=20e-3, out_band=2.0)
    assert figures["model_record"] == "fail" and int(figures["clipped_samples"]) > 0
