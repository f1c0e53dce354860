# Stock flow report tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from flow import report  # noqa: E402

CASES = ROOT / "tests/cases"


def read_case(name):
    return report.read((CASES / name).read_text())


def test_clean_run():
    figures = read_case("flow_clean.rpt")
    assert figures[("setup_slack_ns", "slow")] == pytest.approx(15.2596)
    assert figures[("hold_slack_ns", "fast")] == pytest.approx(0.1235)
    assert report.summary(figures) == {
        "violations": 0, "sync_cells": 0, "setup_slack_ns": pytest.approx(15.2596),
        "hold_slack_ns": pytest.approx(0.1235), "ready_delay_ns": pytest.approx(0.8123),
        "ready_slack_ns": pytest.approx(0.1877), "die_width_um": pytest.approx(49.92),
        "die_height_um": pytest.approx(45.36), "core_width_um": pytest.approx(40.32),
        "core_height_um": pytest.approx(37.8), "cell_area_um2": pytest.approx(1003.5),
        "utilisation_pct": pytest.approx(100 * 1003.5 / (40.32 * 37.8))}


def test_slow_corner_worse():
    summary = report.summary(read_case("flow_slow_worse.rpt"))
    assert summary["violations"] == 5
    assert summary["setup_slack_ns"] == pytest.approx(-0.421)
    assert summary["hold_slack_ns"] == pytest.approx(0.08)
    assert summary["ready_delay_ns"] == pytest.approx(1.1)
    assert summary["ready_slack_ns"] == pytest.approx(-0.1)


def test_fast_corner_worse():
    summary = report.summary(read_case("flow_fast_worse.rpt"))
    assert summary["violations"] == 1
    assert summary["sync_cells"] == 1
    assert summary["setup_slack_ns"] == pytest.approx(0.75)
    assert summary["hold_slack_ns"] == pytest.approx(-0.042)
    assert summary["ready_delay_ns"] == pytest.approx(0.9)
    assert summary["ready_slack_ns"] == pytest.approx(0.1)


@pytest.mark.parametrize("name, message", [
    ("flow_missing_hold.rpt", "no hold_slack_ns fast"),
    ("flow_garbled.rpt", "not a figure"),
    ("flow_untimed.rpt", "timed no path"),
])
def test_bad_report_fails(name, message):
    with pytest.raises(report.ReportError, match=message):
        read_case(name)


def test_empty_report_fails():
    with pytest.raises(report.ReportError, match="no routing_drc"):
        report.read("")


def test_repeated_figure_fails():
    text = (CASES / "flow_clean.rpt").read_text() + "antenna_nets 0\n"
    with pytest.raises(report.ReportError, match="repeats antenna_nets"):
        report.read(text)


def test_negative_count_fails():
    text = (CASES / "flow_clean.rpt").read_text().replace("antenna_nets 0", "antenna_nets -1")
    with pytest.raises(report.ReportError, match="no count"):
        report.read(text)


@pytest.mark.parametrize("line", ["sync_cells 0", "ready_delay_ns slow 0.8123", "ready_slack_ns fast 0.6689",
                                  "cell_area_um2 1003.5"])
def test_missing_new_figure_fails(line):
    text = (CASES / "flow_clean.rpt").read_text().replace(line + "\n", "")
    with pytest.raises(report.ReportError, match="the report has no"):
        report.read(text)


@pytest.mark.parametrize("old, new, message", [
    ("sync_cells 0", "sync_cells one", "no count"),
    ("core_width_um 40.32", "core_width_um 0", "no size"),
    ("die_height_um 45.36", "die_height_um 45.36um", "no number"),
    ("ready_delay_ns fast 0.3311", "ready_delay_ns fast nan", "nan"),
])
def test_garbled_new_figure_fails(old, new, message):
    text = (CASES / "flow_clean.rpt").read_text().replace(old, new)
    with pytest.raises(report.ReportError, match=message):
        report.read(text)
