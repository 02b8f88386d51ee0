"""measure.flow: the routed block's figures from known flow reports."""

import pytest

from helpers import case_path, run


def argv(corners="flow_corners_slow_worst.rpt", drc="flow_drc_clean.rpt",
         log="flow_route_clean.log", sdc="flow_final.sdc"):
    return ["--corners", case_path(corners), "--drc", case_path(drc),
            "--route-log", case_path(log), "--sdc", case_path(sdc)]


def test_known_reports():
    code, f, err = run("flow", argv())
    assert code == 0, err
    assert list(f) == ["setup_slack_ns", "hold_slack_ns", "violations"]
    assert f["setup_slack_ns"] == pytest.approx(-0.2109, abs=1e-6)     # slow, prf_clk
    assert f["hold_slack_ns"] == pytest.approx(0.1287, abs=1e-6)       # fast, prf_clk
    assert f["violations"] == 0


def test_worst_taken_from_either_corner_and_group():
    # setup worst at fast (asynchronous), hold worst at slow (asynchronous)
    code, f, err = run("flow", argv(corners="flow_corners_fast_worst.rpt"))
    assert code == 0, err
    assert f["setup_slack_ns"] == pytest.approx(0.9, abs=1e-6)
    assert f["hold_slack_ns"] == pytest.approx(0.07, abs=1e-6)
    assert f["violations"] == 3                                        # antenna nets alone


def test_drc_and_antenna_add():
    code, f, err = run("flow", argv(corners="flow_corners_fast_worst.rpt", drc="flow_drc_two.rpt",
                                    log="flow_route_two.log"))
    assert code == 0, err
    assert f["violations"] == 5


@pytest.mark.parametrize("change, says", [
    (dict(corners="flow_corners_no_fast_hold.rpt"), "no min slack at corner fast"),
    (dict(corners="flow_corners_garbled.rpt"), "not understood"),
    (dict(corners="flow_corners_no_antenna.rpt"), "no antenna count"),
    (dict(drc="flow_drc_two.rpt"), "router's last count is 0"),
    (dict(log="flow_drc_clean.rpt"), "no violation count"),
    (dict(sdc="flow_final_no_late_derate.sdc"), "no early and late"),
    (dict(sdc="flow_final_small_derate.sdc"), "under 5 %"),
    (dict(corners="no_such_report.rpt"), "No such file"),
])
def test_bad_reports_fail(change, says):
    code, f, err = run("flow", argv(**change))
    assert code == 1
    assert f == {}
    assert says in err

