import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("flow_script", ROOT / "flow/flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

VIOLATION = """violation type: Short
\tsrcs: net1 net2
\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1
"""


def write_route(folder, listed, counts):
    reports, logs = folder / "reports", folder / "logs"
    reports.mkdir()
    logs.mkdir()
    (reports / "5_route_drc.rpt").write_text(VIOLATION * listed)
    (logs / "5_2_route.log").write_text("".join(f"[INFO DRT-0199]   Number of violations = {n}.\n" for n in counts))
    return reports, logs


def test_violations_from_the_report_and_the_last_count(tmp_path):
    assert flow.route_violations(*write_route(tmp_path, 0, [5767, 10, 0])) == 0


def test_violations_left(tmp_path):
    assert flow.route_violations(*write_route(tmp_path, 2, [40, 2])) == 2


@pytest.mark.parametrize("listed, counts", [(0, [3]), (3, [0]), (0, [])])
def test_report_and_log_that_disagree_or_lack_a_count_fail(tmp_path, listed, counts):
    with pytest.raises(flow.FlowError):
        flow.route_violations(*write_route(tmp_path, listed, counts))


def test_missing_report_fails(tmp_path):
    reports, logs = write_route(tmp_path, 0, [0])
    (reports / "5_route_drc.rpt").unlink()
    with pytest.raises(flow.FlowError):
        flow.route_violations(reports, logs)


def test_figures_read_setup_hold_and_cells():
    found = flow.figures("figure setup 29.5\nfigure hold 0.19\nfigure cells 13682\n", "log")
    assert found == {"setup": 29.5, "hold": 0.19, "cells": 13682}


@pytest.mark.parametrize("text", [
    "figure setup 29.5\nfigure cells 10\n",
    "figure setup 29.5\nfigure hold abc\nfigure cells 10\n",
    "figure setup 1e+30\nfigure hold 0.2\nfigure cells 10\n",
    "figure setup nan\nfigure hold 0.2\nfigure cells 10\n",
    "figure setup 1\nfigure setup 2\nfigure hold 0.2\nfigure cells 10\n",
])
def test_missing_garbled_or_unconstrained_figures_fail(text):
    with pytest.raises(flow.FlowError):
        flow.figures(text, "log")
