import json

import pytest

from runquil.flow import FINISH, PLACE, ROUTE_DRC_METRIC, FlowError, figures, route_violations

FINISHED = {"finish__timing__setup__ws": 3.125, "finish__timing__hold__ws": 0.2375,
            "finish__design__instance__count__stdcell": 1730, "finish__design__instance__area__stdcell": 16982.5,
            "finish__design__die__area": 24870.9, "finish__timing__drv__max_slew": 0,
            "finish__timing__drv__max_cap": 2}
TWO_VIOLATIONS = """violation type: Short
  srcs: net12 net40
  bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: Metal Spacing
  srcs: net7 PIN/VPWR
  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met2
"""


def flow_folder(tmp_path, finish=FINISHED, drc="", counted=0):
    logs = tmp_path / "logs" / PLACE
    reports = tmp_path / "reports" / PLACE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if finish is not None:
        (logs / "6_report.json").write_text(finish if isinstance(finish, str) else json.dumps(finish))
    (logs / "5_2_route.json").write_text(json.dumps({ROUTE_DRC_METRIC: counted}))
    if drc is not None:
        (reports / "5_route_drc.rpt").write_text(drc)
    return tmp_path


def test_figures_of_a_clean_run(tmp_path):
    found = figures(flow_folder(tmp_path))
    assert found["setup_slack_ns"] == 3.125
    assert found["hold_slack_ns"] == 0.2375
    assert found["cells"] == 1730
    assert found["cap_violations"] == 2
    assert found["violations"] == 0
    assert set(found) == set(FINISH) | {"violations"}


def test_negative_slack_keeps_its_sign(tmp_path):
    found = figures(flow_folder(tmp_path, {**FINISHED, "finish__timing__hold__ws": -0.04}))
    assert found["hold_slack_ns"] == -0.04


def test_violations_are_counted_from_the_report(tmp_path):
    assert figures(flow_folder(tmp_path, drc=TWO_VIOLATIONS, counted=2))["violations"] == 2


def test_report_and_router_count_must_agree(tmp_path):
    with pytest.raises(FlowError):
        figures(flow_folder(tmp_path, drc=TWO_VIOLATIONS, counted=0))


@pytest.mark.parametrize("finish", [
    None,
    "{\"finish__timing__setup__ws\": 3.1",
    [1, 2],
    {key: value for key, value in FINISHED.items() if key != "finish__timing__hold__ws"},
    {**FINISHED, "finish__timing__setup__ws": "3.1"},
    {**FINISHED, "finish__timing__setup__ws": float("nan")},
    {**FINISHED, "finish__timing__hold__ws": None},
])
def test_missing_or_garbled_metrics_fail(tmp_path, finish):
    with pytest.raises(FlowError):
        figures(flow_folder(tmp_path, finish=finish))


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(FlowError):
        figures(flow_folder(tmp_path, drc=None))


def test_unreadable_drc_report_fails(tmp_path):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text("type Short at met1\n")
    with pytest.raises(FlowError):
        route_violations(path)
