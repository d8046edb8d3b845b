import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("results", ROOT / "doc/results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

CASES = ROOT / "tests/cases"
SPECS = {"gain": {"figure": "ac.gain_db"}, "offset": {"figure": "offset.offset_mv"},
         "offset_corners": {"figure": "offset.offset_mv"}, "ipd": {"figure": "power.ipd_na"}}


def write_logs(tmp_path, bench, figures):
    for corner, text in figures.items():
        folder = tmp_path / bench / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)


def test_log_figures_reads_name_number_lines_last_wins(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("gain_1k             =  1.07e+02 at= 1e3\noffset_mv = 1.5\nnoise\noffset_mv = -2.25\n")
    assert results.log_figures(log) == {"offset_mv": -2.25}


def test_spread_of_rows_takes_extremes_and_tt_as_typ():
    values = results.read_values(CASES / "results_values.csv")
    low, typ, high, netlists = results.spread(values, CASES, ["gain"])
    assert (low, typ, high) == (39.5, 40.5, 41.5)
    assert netlists == {"schematic"}


@pytest.mark.parametrize("order", [("tt", "ss_cold", "ff_hot"), ("ff_hot", "ss_cold", "tt")])
def test_spread_of_log_figures_in_both_orders(tmp_path, order):
    figures = dict(zip(order, ("offset_mv = 3\n", "offset_mv = -7\n", "offset_mv = 11\n")))
    write_logs(tmp_path, "offset", figures)
    low, typ, high, _ = results.spread({}, tmp_path, ["offset.offset_mv"])
    assert (low, high) == (-7, 11)
    assert typ == float(figures["tt"].split("=")[1])


def test_offset_typ_comes_from_the_nominal_log(tmp_path):
    write_logs(tmp_path, "offset", {"tt": "offset_mv = 0.3\n"})
    values = results.read_values(CASES / "results_values.csv")
    low, typ, high, _ = results.spread(values, tmp_path, ["offset", "offset_corners"], "offset.offset_mv")
    assert (low, typ, high) == (-0.8, 0.3, 1.7)


def test_row_at_one_corner_has_no_tt_typ():
    values = results.read_values(CASES / "results_values.csv")
    assert results.spread(values, CASES, ["ipd"])[:3] == (4.9, None, 4.9)


def test_missing_values_fail(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "values.csv")


def test_figure_missing_from_a_log_fails(tmp_path):
    write_logs(tmp_path, "offset", {"tt": "offset_mv = 0.3\n", "ss_cold": "garbled\n", "ff_hot": "offset_mv = 1\n"})
    with pytest.raises(results.ResultsError, match="prints no offset_mv"):
        results.spread({}, tmp_path, ["offset.offset_mv"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.bench_figure(tmp_path, "offset", "offset_mv", "tt")


def test_missing_markers_fail(tmp_path):
    page = tmp_path / "page.md"
    page.write_text("# page\n")
    with pytest.raises(results.ResultsError):
        results.replace(page, "checks", "table")


def test_replace_keeps_text_around_markers(tmp_path):
    page = tmp_path / "page.md"
    page.write_text("head\n<!-- checks:begin -->\nold\n<!-- checks:end -->\ntail\n")
    results.replace(page, "checks", "new")
    assert page.read_text() == "head\n<!-- checks:begin -->\nnew\n<!-- checks:end -->\ntail\n"


def test_log_figures_take_in_a_rows_own_points(tmp_path):
    write_logs(tmp_path, "wakeup_long", {"tt": "peak_mv = 1\n", "ss_cold": "peak_mv = -2\n", "ff_hot": "peak_mv = 3\n",
                                         "tt_temp_70_vdd_1.7": "peak_mv = -6.5\n", "ss_cold_temp_70_vdd_1.9": "peak_mv = 4\n",
                                         "tt_other": "peak_mv = 99\n"})
    low, typ, high, _ = results.spread({}, tmp_path, ["wakeup_long.peak_mv"])
    assert (low, typ, high) == (-6.5, 1, 4)


def test_a_rows_own_point_without_the_figure_fails(tmp_path):
    write_logs(tmp_path, "wakeup_long", {"tt": "peak_mv = 1\n", "ss_cold": "peak_mv = -2\n", "ff_hot": "peak_mv = 3\n",
                                         "tt_temp_70_vdd_1.7": "garbled\n"})
    with pytest.raises(results.ResultsError, match="prints no peak_mv"):
        results.spread({}, tmp_path, ["wakeup_long.peak_mv"])
