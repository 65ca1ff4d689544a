# ------------------------------------------------------------------------------
# test_flow.py -- ORFS report parsing for the flow bench
# ------------------------------------------------------------------------------

import shutil

import pytest

from conftest import CASES
from kaza_quad.flow import (RESULT_PATH, FlowError, main, measure_flow, parse_antennas, parse_corner_slack,
                            parse_drv, parse_klayout_drc, parse_route_drc)


def read(name):
    return (CASES / name).read_text()


def make_work(root, skip=None):
    """A flow work folder made of the case reports."""
    layout = {
        "reports": {"6_corner_slack.rpt": "flow_corner_slack.rpt", "5_route_drc.rpt": "flow_route_drc.rpt",
                    "6_finish.rpt": "flow_finish.rpt", "6_drc.lyrdb": "flow_drc.lyrdb"},
        "logs": {"5_2_route.log": "flow_route.log"},
    }
    for folder, files in layout.items():
        (root / folder / RESULT_PATH).mkdir(parents=True)
        for name, case in files.items():
            if name != skip:
                shutil.copy(CASES / case, root / folder / RESULT_PATH / name)
    (root / "results" / RESULT_PATH).mkdir(parents=True)
    (root / "results" / RESULT_PATH / "6_final.odb").write_bytes(b"")
    return root


# ------------------------------------------------------------------------------
# Single reports
# ------------------------------------------------------------------------------

def test_corner_slack():
    slack = parse_corner_slack(read("flow_corner_slack.rpt"))
    assert slack == {("slow", "setup"): 12.5, ("slow", "hold"): 0.31,
                     ("fast", "setup"): 14.2, ("fast", "hold"): -0.02}


@pytest.mark.parametrize("name, says", [
    ("flow_corner_slack_no_fast_hold.rpt", "no hold slack at the fast corner"),
    ("flow_corner_slack_garbled.rpt",      "garbled slack line"),
])
def test_bad_corner_slack_fails(name, says):
    with pytest.raises(FlowError, match=says):
        parse_corner_slack(read(name))


def test_empty_corner_slack_fails():
    with pytest.raises(FlowError):
        parse_corner_slack("")


def test_route_drc_and_antennas():
    assert parse_route_drc(read("flow_route_drc.rpt")) == 2
    assert parse_route_drc("") == 0
    assert parse_antennas(read("flow_route.log")) == 1
    with pytest.raises(FlowError, match="no antenna check"):
        parse_antennas("[INFO DRT-0199]   Number of violations = 0.\n")


def test_drv_counts():
    assert parse_drv(read("flow_finish.rpt")) == 3
    with pytest.raises(FlowError, match="max cap"):
        parse_drv(read("flow_finish.rpt").replace("max cap violation count 2", "max cap violation count two"))


def test_klayout_drc():
    assert parse_klayout_drc(read("flow_drc.lyrdb")) == (2, 2)
    with pytest.raises(FlowError, match="unreadable"):
        parse_klayout_drc(read("flow_drc_truncated.lyrdb"))


# ------------------------------------------------------------------------------
# Whole work folder
# ------------------------------------------------------------------------------

def test_known_work_folder(tmp_path):
    figures = measure_flow(make_work(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(12.5)
    assert figures["hold_slack_ns"] == pytest.approx(-0.02)
    assert figures["violations"] == 2 + 1 + 3 + 2
    assert figures["density_rules"] == 2


@pytest.mark.parametrize("skip", ["6_corner_slack.rpt", "5_route_drc.rpt", "6_finish.rpt", "6_drc.lyrdb", "5_2_route.log"])
def test_missing_report_fails(tmp_path, capsys, skip):
    make_work(tmp_path, skip=skip)
    assert main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert skip in captured.err


def test_no_run_fails(tmp_path, capsys):
    assert main([str(tmp_path)]) == 1
    assert "6_final.odb" in capsys.readouterr().err
