import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/measure"))
import noise_share  # noqa: E402

CASE = ROOT / "tests/cases/noise_share_totals.txt"


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "benches/measure/noise_share.py"), str(path)],
                          capture_output=True, text=True)


def test_known_shares():
    # a1 3 V of 5 V: 36 %; a2 2.4 V and 3.2 V: (5.76 + 10.24) / 25 = 64 %; sources below a device don't count
    parts, total = noise_share.read_totals(CASE)
    result = noise_share.shares(parts, total)
    assert result["a1"] == pytest.approx(36)
    assert result["a2"] == pytest.approx(64)
    assert result["rspread"] == 0


def test_line_order_does_not_matter(tmp_path):
    lines = CASE.read_text().splitlines()
    shuffled = tmp_path / "totals.txt"
    shuffled.write_text("\n".join(reversed(lines)) + "\n")
    parts, total = noise_share.read_totals(shuffled)
    assert noise_share.shares(parts, total)["a2"] == pytest.approx(64)


def test_prints_largest_first():
    p = run(CASE)
    assert p.returncode == 0
    assert p.stdout.splitlines()[:2] == ["a2_share_pct = 64", "a1_share_pct = 36"]


def test_parts_that_do_not_add_up_fail(tmp_path):
    short = tmp_path / "totals.txt"
    short.write_text(CASE.read_text().replace("onoise_total = 5.000000e+00", "onoise_total = 1.000000e+01"))
    assert run(short).returncode == 2


def test_missing_or_garbled_input_fails(tmp_path):
    assert run(tmp_path / "none.txt").returncode == 2
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("onoise_total = 5\nonoise_total.m.xdut.xa1.m0 = five\n")
    assert run(garbled).returncode == 2
    no_parts = tmp_path / "no_parts.txt"
    no_parts.write_text("onoise_total = 5\n")
    assert run(no_parts).returncode == 2
