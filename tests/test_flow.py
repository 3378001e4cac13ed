import shutil
from pathlib import Path

import pytest

from felhr import flow
from felhr.flow import ReportError

CASES = Path(__file__).parent / "cases"
BASE = Path("ihp-sg13g2") / "felhr_ctrl" / "base"
FIGURES = Path("reports") / BASE / "6_felhr_figures.rpt"
METRICS = Path("logs") / BASE / "5_2_route.json"
DRC = Path("reports") / BASE / "5_route_drc.rpt"
SDC = Path("results") / BASE / "6_final.sdc"


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASES / "flow_known", tmp_path / "flow")
    return tmp_path / "flow"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# known reports

def test_known_reports(work):
    figures = flow.read_reports(work)
    assert figures == {"setup_slack_slow_ns": 12.5, "hold_slack_slow_ns": 0.25,
                       "setup_slack_fast_ns": 18.0, "hold_slack_fast_ns": -0.04,
                       "unrouted_nets": 0, "cells": 96, "drc_violations": 2}


def test_corners_in_either_order(work):
    report = work / FIGURES
    lines = report.read_text().splitlines()
    report.write_text("\n".join(lines[2:4] + lines[:2] + lines[4:]) + "\n")
    figures = flow.read_reports(work)
    assert figures["setup_slack_slow_ns"] == 12.5
    assert figures["hold_slack_fast_ns"] == -0.04


def test_clean_route_leaves_no_drc_report(work):
    (work / DRC).unlink()
    edit(work / METRICS, '"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 0')
    assert flow.read_reports(work)["drc_violations"] == 0


def test_main_prints_figures(work, capsys):
    assert flow.main(["--reports-only", "--out", str(work)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "hold_slack_fast_ns = -0.04" in printed
    assert "drc_violations = 2" in printed
    assert len(printed) == 7


# missing or garbled

@pytest.mark.parametrize("name", [FIGURES, METRICS, SDC])
def test_missing_file_fails(work, name):
    (work / name).unlink()
    with pytest.raises(ReportError):
        flow.read_reports(work)


def test_missing_file_prints_nothing(work, capsys):
    (work / FIGURES).unlink()
    assert flow.main(["--reports-only", "--out", str(work)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("old, new", [
    ("fast hold_slack_ns -0.0400\n", ""),
    ("slow setup_slack_ns 12.5000", "slow setup_slack_ns twelve"),
    ("unrouted_nets 0", "unrouted_nets"),
    ("cells 96", "cells 96\ncells 97"),
    ("slow setup_slack_ns 12.5000", "slow setup_slack_ns 1e+30"),
])
def test_garbled_figures_fail(work, old, new):
    edit(work / FIGURES, old, new)
    with pytest.raises(ReportError):
        flow.read_reports(work)


@pytest.mark.parametrize("old, new", [
    ('"detailedroute__route__drc_errors": 2,', ""),
    ('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 1'),
    ('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": "2"'),
    ("}", ""),
])
def test_garbled_drc_fails(work, old, new):
    edit(work / METRICS, old, new)
    with pytest.raises(ReportError):
        flow.read_reports(work)


@pytest.mark.parametrize("old, new", [
    ("set_timing_derate -late 1.0500\n", ""),
    ("-early 0.9500", "-early 0.9000"),
    ("-late 1.0500", "-late 1.0500\nset_timing_derate -late 1.1000"),
    ("-late 1.0500", "-late -corner slow 1.0500"),
])
def test_derate_must_hold(work, old, new):
    edit(work / SDC, old, new)
    with pytest.raises(ReportError):
        flow.read_reports(work)
