"""measure/flow.py on short synthetic snippets of the stock flow's reports (tests/cases/flow_*)."""
import json
import shutil
from pathlib import Path

import pytest

from measure import flow
from measure.flow import FlowError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def flow_dir(tmp, **override):
    """A flow folder laid out as the stock flow's, from the committed snippets."""
    rep = tmp / "reports" / flow.SUB
    log = tmp / "logs" / flow.SUB
    rep.mkdir(parents=True)
    log.mkdir(parents=True)
    files = {
        rep / "6_corners.rpt": "flow_corners.rpt", rep / "5_route_drc.rpt": "flow_route_drc.rpt",
        rep / "6_drc.lyrdb": "flow_drc.lyrdb", rep / "drt_antennas.log": "flow_route.log",
        rep / "6_finish.rpt": "flow_finish.rpt", log / "5_2_route.log": "flow_route.log",
        log / "6_report.log": "flow_report.log", log / "6_report.json": "flow_report.json",
    }
    for dst, src in files.items():
        if dst.name in override:
            if override[dst.name] is not None:
                dst.write_text(override[dst.name])
        else:
            shutil.copy(CASES / src, dst)
    return tmp


def test_corner_slacks_known_answer_and_worst():
    per = flow.corner_slacks(case("flow_corners.rpt"), ("slow", "fast"))
    assert per["slow"] == {"setup": 0.231, "hold": 0.162, "dac_arrival": 1.421}
    assert flow.worst(per, "setup") == (0.231, "slow")
    assert flow.worst(per, "hold") == (0.109, "fast")


def test_worst_both_orders():
    a = {"slow": {"setup": -0.02}, "fast": {"setup": 0.5}}
    b = {"slow": {"setup": 0.5}, "fast": {"setup": -0.02}}
    assert flow.worst(a, "setup") == (-0.02, "slow")
    assert flow.worst(b, "setup") == (-0.02, "fast")


def test_corner_missing_or_garbled_fails():
    text = case("flow_corners.rpt")
    with pytest.raises(FlowError):
        flow.corner_slacks(text.replace("corner fast hold 0.1090\n", ""), ("slow", "fast"))
    with pytest.raises(FlowError):
        flow.corner_slacks(text.replace("0.1090", "n/a"), ("slow", "fast"))
    with pytest.raises(FlowError):
        flow.corner_slacks(text, ("slow", "fast", "typ"))
    with pytest.raises(FlowError):
        flow.corner_slacks(text + "corner slow setup 1.0\n", ("slow", "fast"))


def test_route_drc():
    assert flow.route_drc_count(case("flow_route_drc.rpt")) == 2
    assert flow.route_drc_count("") == 0
    assert flow.route_log_violations(case("flow_route.log")) == 2
    with pytest.raises(FlowError):
        flow.route_drc_count("garbage\n")
    with pytest.raises(FlowError):
        flow.route_log_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")


def test_klayout_drc():
    text = case("flow_drc.lyrdb")
    assert flow.klayout_drc_count(text) == (2, 1)
    i, j = text.index("<item>"), text.index("</items>")
    assert flow.klayout_drc_count(text[:i] + text[j:]) == (0, 0)
    with pytest.raises(FlowError):
        flow.klayout_drc_count(text[:200])
    with pytest.raises(FlowError):
        flow.klayout_drc_count("<other/>")
    with pytest.raises(FlowError):      # an item of a rule the report does not list
        flow.klayout_drc_count(text.replace("'M1.b'", "'M9.z'"))


def test_antenna_last_check():
    assert flow.antenna(case("flow_route.log")) == (1, 2)
    with pytest.raises(FlowError):
        flow.antenna("[INFO DRT-0199]   Number of violations = 0.\n")


def test_cells_and_power():
    cells, area = flow.cell_usage(case("flow_report.log"))
    assert cells == 12120 and area == pytest.approx(151204.37)
    with pytest.raises(FlowError):
        flow.cell_usage("Design area 1 um^2\n")
    pw = flow.power(case("flow_finish.rpt"), ("slow", "fast"))
    assert pw["slow"] == pytest.approx(8.53)
    assert pw["fast"] == pytest.approx(13.4)
    with pytest.raises(FlowError):
        flow.power(case("flow_finish.rpt").replace("Corner: fast", "Corner: typ"), ("slow", "fast"))


def test_figures_known_answer(tmp_path):
    out = dict(flow.figures(flow_dir(tmp_path)))
    assert out["setup_slack_ns"] == "0.231"
    assert out["hold_slack_ns"] == "0.109"
    assert out["setup_slack_fast_ns"] == "3.902"
    assert out["drc_violations"] == "3"          # 2 from the router, 1 from KLayout
    assert out["density_rule_violations"] == "1"  # the global Activ density, apart
    assert out["antenna_violations"] == "1"
    assert out["cells"] == "12120"
    assert out["area_um2"] == "151204"         # 163704.87 less the fillers' 12500.50
    assert out["power_fast_mw"] == "13.400"


@pytest.mark.parametrize("name", ["6_corners.rpt", "5_route_drc.rpt", "6_drc.lyrdb",
                                  "drt_antennas.log", "6_finish.rpt", "5_2_route.log",
                                  "6_report.log", "6_report.json"])
def test_figures_missing_report_fails(tmp_path, name):
    with pytest.raises(FlowError):
        flow.figures(flow_dir(tmp_path, **{name: None}))


def test_figures_disagreements_fail(tmp_path):
    m = json.loads(case("flow_report.json"))
    m["finish__timing__hold__ws"] = 0.2
    with pytest.raises(FlowError):
        flow.figures(flow_dir(tmp_path / "a", **{"6_report.json": json.dumps(m)}))
    with pytest.raises(FlowError):
        flow.figures(flow_dir(tmp_path / "b", **{"6_report.json": "{not json"}))
    m = json.loads(case("flow_report.json"))
    m["finish__design__instance__count__stdcell"] = 16220    # fillers counted
    with pytest.raises(FlowError):
        flow.figures(flow_dir(tmp_path / "d", **{"6_report.json": json.dumps(m)}))
    # the router's report lists one violation, its log says two
    one = case("flow_route_drc.rpt").split("violation type: Metal2")[0]
    with pytest.raises(FlowError):
        flow.figures(flow_dir(tmp_path / "c", **{"5_route_drc.rpt": one}))


def test_main_prints_nothing_on_failure(tmp_path, capsys):
    assert flow.main([str(flow_dir(tmp_path, **{"6_finish.rpt": "garbled\n"}))]) == 1
    assert capsys.readouterr().out == ""
    assert flow.main([str(flow_dir(tmp_path / "ok"))]) == 0
    assert "setup_slack_ns = 0.231" in capsys.readouterr().out
