"""Tests of flow/figures.py on reports of known content, and on missing or garbled ones."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "figures.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(SCRIPT.parent))
import figures  # noqa: E402
from figures import ReportError  # noqa: E402

ROUTE = CASES / "flow_route.log"
DRC = CASES / "flow_drc.lyrdb"
STA = CASES / "flow_sta.rpt"


def run(route=ROUTE, drc=DRC, sta=STA, top="juramp_seq"):
    args = [sys.executable, str(SCRIPT), "--route-log", str(route), "--drc", str(drc),
            "--sta", str(sta), "--top", top]
    return subprocess.run(args, capture_output=True, text=True, cwd=ROOT)


def printed(stdout):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in stdout.splitlines())}


def write(path, text):
    path.write_text(text)
    return path


def sta_text(setup_slow, hold_slow, setup_fast, hold_fast):
    return (f"setup_slack slow = {setup_slow}\nhold_slack slow = {hold_slow}\n"
            f"setup_slack fast = {setup_fast}\nhold_slack fast = {hold_fast}\n")


# known answers

def test_known_reports():
    r = run()
    assert r.returncode == 0, r.stderr
    # routing 3 (last iteration), antenna 2 nets (last check), DRC 2 markers
    assert printed(r.stdout) == {"violations": 7, "setup_slack_ns": 19.0908, "hold_slack_ns": 0.1075}


def test_route_log_takes_the_last_counts():
    assert figures.route_violations(ROUTE.read_text()) == (3, 2)


def test_clean_drc_report_counts_zero():
    text = DRC.read_text()
    clean = text[:text.index("<items>")] + "<items>\n </items>\n</report-database>\n"
    assert figures.drc_items(clean, "juramp_seq") == 0
    assert figures.drc_items(text, "juramp_seq") == 2


# worst of unequal slacks, in both orders

def test_worst_slack_slow_first():
    assert figures.slacks(sta_text(5.0, 0.3, 12.0, 0.9)) == (5.0, 0.3)


def test_worst_slack_fast_first():
    assert figures.slacks(sta_text(12.0, 0.9, 5.0, 0.3)) == (5.0, 0.3)


def test_negative_slack_keeps_its_sign():
    assert figures.slacks(sta_text(-0.25, 0.4, 3.0, -0.02)) == (-0.25, -0.02)


# missing or garbled input

def test_missing_report_fails(tmp_path):
    for r in (run(route=tmp_path / "none.log"), run(drc=tmp_path / "none.lyrdb"),
              run(sta=tmp_path / "none.rpt")):
        assert r.returncode != 0
        assert r.stdout == ""


def test_route_log_cut_before_routing_ends(tmp_path):
    text = ROUTE.read_text()
    r = run(route=write(tmp_path / "r.log", text[:text.index("[INFO DRT-0198]")]))
    assert r.returncode != 0 and r.stdout == ""


def test_route_log_without_antenna_check(tmp_path):
    lines = [line for line in ROUTE.read_text().splitlines() if "ANT-" not in line]
    with pytest.raises(ReportError):
        figures.route_violations("\n".join(lines))


def test_route_log_without_count(tmp_path):
    lines = [line for line in ROUTE.read_text().splitlines() if "DRT-0199" not in line]
    with pytest.raises(ReportError):
        figures.route_violations("\n".join(lines))


def test_garbled_drc_report(tmp_path):
    text = DRC.read_text()
    r = run(drc=write(tmp_path / "d.lyrdb", text[: len(text) // 2]))
    assert r.returncode != 0 and r.stdout == ""


def test_drc_report_of_another_cell():
    assert run(top="juramp_other").returncode != 0


def test_drc_report_without_items_or_rules():
    text = DRC.read_text()
    no_items = text[:text.index("<items>")] + "</report-database>\n"
    with pytest.raises(ReportError):
        figures.drc_items(no_items, "juramp_seq")
    no_rules = text.replace(text[text.index("<categories>"):text.index("<cells>")], "")
    with pytest.raises(ReportError):
        figures.drc_items(no_rules, "juramp_seq")


@pytest.mark.parametrize("text", [
    "setup_slack slow = 5.0\nhold_slack slow = 0.3\nsetup_slack fast = 6.0\n",
    sta_text("INF", 0.3, 6.0, 0.4),
    sta_text("nan", 0.3, 6.0, 0.4),
    sta_text(1e30, 0.3, 6.0, 0.4),
    sta_text("5.0x", 0.3, 6.0, 0.4),
    sta_text(5.0, 0.3, 6.0, 0.4) + "setup_slack slow = 9.0\n",
    "Warning: There are 6 unconstrained endpoints.\n  en\n" + sta_text(5.0, 0.3, 6.0, 0.4),
    "[ERROR STA-0562] report_worst_slack -corner is not a known keyword or flag.\n",
    "",
])
def test_bad_timing_report(tmp_path, text):
    r = run(sta=write(tmp_path / "s.rpt", text))
    assert r.returncode != 0 and r.stdout == ""
