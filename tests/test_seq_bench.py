"""benches/seq.py: the counts it reads from the Icarus runs, and its refusals."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
import seq  # noqa: E402


def run_script(tmp_path, *options, cwd=ROOT):
    done = subprocess.run([sys.executable, str(ROOT / "benches/seq.py"), "--dir", str(tmp_path / "run"), *options],
                          cwd=cwd, capture_output=True, text=True, timeout=600)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done, figures


def project_copy(tmp_path):
    copy = tmp_path / "copy"
    for folder in ["rtl", "tb", "model", "tests/faults"]:
        shutil.copytree(ROOT / folder, copy / folder)
    (copy / "benches").mkdir()
    shutil.copy(ROOT / "benches/seq.py", copy / "benches/seq.py")
    return copy


# reading a count

def test_figure_reads_the_count():
    log = "fail at 1.000 us: x\nchecks = 40\nfailures = 3\n"
    assert seq.figure(log, "failures") == 3
    assert seq.figure(log, "checks") == 40
    assert seq.figure("unknowns = 12\n", "unknowns") == 12


@pytest.mark.parametrize("log", ["failures = three\n", "failures = -1\n", "failures = 2.5\n", "failures =\n",
                                 "failures = 0x\n"])
def test_figure_refuses_garbled(log):
    with pytest.raises(seq.BenchError):
        seq.figure(log, "failures")


@pytest.mark.parametrize("log", ["", "checks = 4\n", "failures = 0\nfailures = 2\n", "nfailures = 0\n"])
def test_figure_refuses_missing_or_repeated(log):
    with pytest.raises(seq.BenchError):
        seq.figure(log, "failures")


# the script on small testbenches with known counts

def test_script_prints_the_counts(tmp_path):
    done, figures = run_script(tmp_path, "--bench", f"{CASES}/seq_tb_counts.sv",
                               "--reset", f"{CASES}/seq_tb_reset_counts.sv")
    assert done.returncode == 0, done.stderr
    assert figures == {"failures": "3", "unknowns": "2"}
    assert "a known failure" in done.stderr


@pytest.mark.parametrize("case", ["seq_tb_garbled.sv", "seq_tb_silent.sv", "seq_tb_twice.sv", "seq_tb_no_checks.sv",
                                  "seq_tb_fatal.sv", "seq_tb_syntax.sv", "seq_tb_no_finish.sv", "seq_tb_absent.sv"])
def test_script_fails_without_a_count(tmp_path, case):
    done, figures = run_script(tmp_path, "--bench", f"{CASES}/{case}", "--reset", f"{CASES}/seq_tb_reset_counts.sv")
    assert done.returncode != 0
    assert figures == {}


def test_script_needs_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert seq.main([]) != 0


# the real benches

def test_sequencer_passes(tmp_path):
    done, figures = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures == {"failures": "0", "unknowns": "0"}
    checks = seq.figure((tmp_path / "run/juramp_seq_tb.log").read_text(), "checks")
    assert checks > 500


def test_ready_early_is_caught(tmp_path):
    copy = project_copy(tmp_path)
    subprocess.run(["patch", "-p1", "-i", "tests/faults/ready_early.patch"], cwd=copy, check=True,
                   capture_output=True)
    done, figures = run_script(tmp_path, cwd=copy)
    assert done.returncode == 0, done.stderr
    assert int(figures["failures"]) > 0
    assert figures["unknowns"] == "0"
    assert "ready rose going from SOFT" in (tmp_path / "run/juramp_seq_tb.log").read_text()


def test_reset_test_catches_a_missing_clear(tmp_path):
    copy = project_copy(tmp_path)
    source = copy / "rtl/juramp_seq.sv"
    text = source.read_text()
    assert "      state_q <= OFF;\n" in text
    source.write_text(text.replace("      state_q <= OFF;\n", "", 1))
    done, figures = run_script(tmp_path, cwd=copy)
    assert done.returncode == 0, done.stderr
    assert int(figures["unknowns"]) > 0
