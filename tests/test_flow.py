"""measure/flow.py on short synthetic snippets of the flow's reports (tests/cases/flow_*)."""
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
    """A flow folder laid out as flow/run.tcl's, from the committed snippets. override maps a
    file's name to its text (None: the file is left out)."""
    rep = tmp / "reports" / flow.SUB
    log = tmp / "logs" / flow.SUB
    res = tmp / "results" / flow.SUB
    for d in (rep, log, res, tmp / "drc", tmp / "drc_max", tmp / "equiv", tmp / "lvs"):
        d.mkdir(parents=True)
    files = {
        rep / "6_corners_nom.rpt": "flow_corners_nom.rpt",
        rep / "6_corners_rc.rpt": "flow_corners_rc.rpt",
        rep / "5_route_drc.rpt": "flow_route_drc.rpt",
        tmp / "drc" / "6_final_jetrelock_ctrl_full.lyrdb": "flow_kit_drc.lyrdb",
        tmp / "drc" / "6_final_jetrelock_ctrl_antenna.log": "flow_lvs.log",
        tmp / "drc" / "6_final_jetrelock_ctrl_density.log": "flow_lvs.log",
        tmp / "drc_max" / "max_full.lyrdb": "flow_kit_drc_max.lyrdb",
        tmp / "drc_max" / "6_final_jetrelock_ctrl_sg13g2_maximal.log": "flow_lvs.log",
        rep / "drt_antennas.log": "flow_route.log",
        rep / "6_finish.rpt": "flow_finish.rpt", log / "5_2_route.log": "flow_route.log",
        log / "6_report.log": "flow_report.log", log / "6_report.json": "flow_report.json",
        tmp / "equiv" / "equiv.rpt": "flow_equiv.rpt", tmp / "gates.log": "flow_gates.log",
        tmp / "lvs" / "run.log": "flow_lvs.log",
    }
    for dst, src in files.items():
        text = override[dst.name] if dst.name in override else case(src)
        if text is not None:
            dst.write_text(text.replace("FLOWDIR", str(tmp)))
    (res / "6_final.v").write_text("module jetrelock_ctrl; endmodule\n")
    return tmp


def test_corner_report_known_answer_and_worst():
    per, cnt = flow.corner_report(case("flow_corners_rc.rpt"), ("slow", "fast"), "rc")
    assert per["slow"] == {"setup": 0.198, "hold": 0.162, "dac_arrival": 1.421, "gray_setup": 2.9}
    assert flow.worst(per, "setup") == (0.198, "slow")
    assert flow.worst(per, "hold") == (0.095, "fast")
    assert cnt["gray_paths"] == 20 and cnt["max_slew_violations"] == 2
    assert cnt["unconstrained_endpoints"] == 1
    # a line inside a section is the section's text, not a figure
    assert flow.corner_report(case("flow_corners_nom.rpt"), ("slow", "fast"), "nom")[0]["slow"]["setup"] == 0.231


def test_worst_both_orders():
    a = {"slow": {"setup": -0.02}, "fast": {"setup": 0.5}}
    b = {"slow": {"setup": 0.5}, "fast": {"setup": -0.02}}
    assert flow.worst(a, "setup") == (-0.02, "slow")
    assert flow.worst(b, "setup") == (-0.02, "fast")


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("corner fast rc hold 0.0950\n", ""),             # a figure missing
    lambda t: t.replace("0.0950", "n/a"),                                # not a number
    lambda t: t + "corner slow rc setup 1.0\n",                          # twice
    lambda t: t.replace("gray_paths 20\n", ""),                          # a count missing
    lambda t: t.replace("section min_pulse_width\nend min_pulse_width\n", ""),  # a section missing
    lambda t: t.replace("end unconstrained\n", ""),                      # a section not ended
    lambda t: t.replace("corner slow rc hold", "corner slow nom hold"),  # the other extraction's
    lambda t: t + "garbled\n",
])
def test_corner_report_missing_or_garbled_fails(edit):
    with pytest.raises(FlowError):
        flow.corner_report(edit(case("flow_corners_rc.rpt")), ("slow", "fast"), "rc")


def test_corner_report_other_corners_fail():
    with pytest.raises(FlowError):
        flow.corner_report(case("flow_corners_rc.rpt"), ("slow", "fast", "typ"), "rc")
    with pytest.raises(FlowError):
        flow.corner_report(case("flow_corners_rc.rpt"), ("slow",), "rc")


def test_route_drc():
    assert flow.route_drc_count(case("flow_route_drc.rpt")) == 2
    assert flow.route_drc_count("") == 0
    assert flow.route_log_violations(case("flow_route.log")) == 2
    with pytest.raises(FlowError):
        flow.route_drc_count("garbage\n")
    with pytest.raises(FlowError):
        flow.route_log_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")


def test_kit_drc_density_by_rule_and_measure():
    k = flow.klayout_drc_count(case("flow_kit_drc.lyrdb"))
    # M1.b and the Metal2 maximum counted; Activ, Metal4 and the Metal5 window below their
    # minimum dropped; the antenna item apart
    assert k["drc"] == 2 and k["density_dropped"] == 3 and k["antenna"] == 1
    assert k["rules"] == {"M1.b": 1, "M2.k": 1, "Ant.b_Metal2": 1}
    text = case("flow_kit_drc.lyrdb")
    # a minimum rule's item whose measure is above the minimum (or unreadable) is counted
    assert flow.klayout_drc_count(text.replace("26.100", "36.100"))["drc"] == 3
    assert flow.klayout_drc_count(text.replace("'ratio_percent     : 0.870'", "'x'"))["drc"] == 3
    # a density item under a rule that is not a minimum-density rule is counted
    moved = text.replace("<name>M4.j</name>", "<name>M4.x</name>").replace("'M4.j'", "'M4.x'")
    assert flow.klayout_drc_count(moved)["drc"] == 3
    i, j = text.index("<item>"), text.index("</items>")
    assert flow.klayout_drc_count(text[:i] + text[j:])["drc"] == 0
    with pytest.raises(FlowError):
        flow.klayout_drc_count(text[:200])
    with pytest.raises(FlowError):
        flow.klayout_drc_count("<other/>")
    with pytest.raises(FlowError):      # an item of a rule the report does not list
        flow.klayout_drc_count(text.replace("'M1.b'", "'M9.z'"))


def test_kit_drc_two_runs_count_a_shared_rule_once():
    main, extra = case("flow_kit_drc.lyrdb"), case("flow_kit_drc_max.lyrdb")
    k = flow.klayout_drc_count(main, extra)
    # M1.b in both runs (the same item) counts once; Cnt.h from the extra rules' run
    assert k["rules"] == {"M1.b": 1, "M2.k": 1, "Cnt.h": 1, "Ant.b_Metal2": 1}
    assert k["drc"] == 3 and k["density_dropped"] == 3 and k["categories"] == 8
    assert k["dropped"]["AFil.g"] == [(26.1, 35.0)]
    # a shared rule with other items in the other run fails
    with pytest.raises(FlowError):
        flow.klayout_drc_count(main, extra.replace("(1,2;3,4)/(5,6;7,8)", "(1,2;3,4)/(5,6;7,9)"))
    with pytest.raises(FlowError):
        flow.klayout_drc_count(main, extra.replace("</item>\n  <item>", "</item>\n  <item>", 1)
                               .replace("'Cnt.h'", "'M1.b'"))


def test_density_below_min():
    assert flow.density_below_min(["ratio_percent : 26.1", "limit_percent : 35.0 (min)"])
    assert not flow.density_below_min(["ratio_percent : 36.1", "limit_percent : 35.0 (min)"])
    assert not flow.density_below_min(["ratio_percent : 26.1", "limit_percent : 20.0 (max)"])
    assert not flow.density_below_min(["limit_percent : 35.0 (min)"])


def test_antenna_last_check():
    assert flow.antenna(case("flow_route.log")) == (1, 2)
    with pytest.raises(FlowError):
        flow.antenna("[INFO DRT-0199]   Number of violations = 0.\n")


def test_equiv_report():
    assert flow.equiv_report(case("flow_equiv.rpt")) == (
        0, {"rtl_synth": (764, 0), "synth_routed": (1290, 0)})
    failed = case("flow_equiv.rpt").replace(
        "synth proved matched 764 proven 764 unproven 0",
        "synth failed matched 764 proven 345 unproven 419").replace("equiv_fail 0", "equiv_fail 1")
    assert flow.equiv_report(failed) == (1, {"rtl_synth": (764, 419), "synth_routed": (1290, 0)})
    for bad in [case("flow_equiv.rpt").replace("equiv_fail 0", "equiv_fail 1"),   # disagrees
                case("flow_equiv.rpt").replace("equiv_fail 0\n", ""),             # no count
                case("flow_equiv.rpt").replace("pair rtl synth", "pair rtl routed"),
                # proved with a signal unproven, or with nothing paired
                case("flow_equiv.rpt").replace("proven 764 unproven 0", "proven 763 unproven 1"),
                case("flow_equiv.rpt").replace("matched 764 proven 764", "matched 0 proven 0"),
                # counts that do not add up; a garbled pair line
                case("flow_equiv.rpt").replace("matched 764", "matched 765"),
                case("flow_equiv.rpt").replace("seq 4\npair", "seq\npair"),
                ""]:
        with pytest.raises(FlowError):
            flow.equiv_report(bad)


def test_gates_log_and_lvs(tmp_path):
    nl = tmp_path / "6_final.v"
    text = case("flow_gates.log").replace(
        "FLOWDIR/results/ihp-sg13g2/jetrelock_ctrl/base/6_final.v", str(nl))
    assert flow.gates_log(text, nl) == (13, 0)
    assert flow.gates_log(text.replace("failures = 0", "failures = 3"), nl) == (13, 3)
    for bad in [text.replace(str(nl), "/elsewhere/6_final.v"), text.replace("cases = 13\n", ""),
                text.replace("cases = 13", "cases = 0")]:
        with pytest.raises(FlowError):
            flow.gates_log(bad, nl)
    assert flow.lvs_verdict(case("flow_lvs.log")) == 0
    assert flow.lvs_verdict("ERROR : Netlists don't match\n") == 1
    with pytest.raises(FlowError):
        flow.lvs_verdict("Traceback (most recent call last):\n")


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
    assert out["setup_slack_ns"] == "0.198"       # slow at the maximal interconnect
    assert out["hold_slack_ns"] == "0.095"        # fast at the minimal
    assert out["setup_slack_slow_maxrc_ns"] == "0.198"
    assert out["setup_slack_slow_nomrc_ns"] == "0.231"
    assert out["hold_slack_fast_minrc_ns"] == "0.095"
    assert out["setup_slack_fast_minrc_ns"] == "3.902"
    assert out["gray_paths"] == "20" and out["gray_slack_ns"] == "2.900"
    assert out["max_slew_violations"] == "2" and out["unconstrained_endpoints"] == "1"
    # 2 from the router, 3 from the kit's deck's two runs (M1.b once, M2.k, Cnt.h)
    assert out["drc_violations"] == "5" and out["klayout_drc_violations"] == "3"
    assert out["klayout_drc_rule_M1_b"] == "1" and out["klayout_drc_rule_Cnt_h"] == "1"
    assert out["klayout_rules"] == "8"
    assert out["density_items_dropped"] == "3"
    assert out["density_AFil_g_percent"] == "26.10" and out["density_AFil_g_min_percent"] == "35.00"
    assert out["density_M4_j_percent"] == "0.87"
    assert out["antenna_violations"] == "2"       # 1 net after routing, 1 item of the deck
    assert out["equiv_fail"] == "0" and out["gate_cases"] == "13" and out["lvs_mismatch"] == "0"
    assert out["equiv_rtl_synth_matched"] == "764" and out["equiv_rtl_synth_unproven"] == "0"
    assert out["cells"] == "12120"
    assert out["area_um2"] == "151204"         # 163704.87 less the fillers' 12500.50
    assert out["power_fast_mw"] == "13.400"
    assert "lvs_mismatch" not in dict(flow.figures(flow_dir(tmp_path / "n"), lvs=False))


def test_worst_over_nominal_too(tmp_path):
    nom = case("flow_corners_nom.rpt").replace("corner fast nom hold 0.1090", "corner fast nom hold 0.0500")
    m = json.loads(case("flow_report.json"))
    m["finish__timing__hold__ws"] = 0.05
    out = dict(flow.figures(flow_dir(tmp_path, **{"6_corners_nom.rpt": nom,
                                                  "6_report.json": json.dumps(m)})))
    assert out["hold_slack_ns"] == "0.050"


@pytest.mark.parametrize("name", ["6_corners_nom.rpt", "6_corners_rc.rpt", "5_route_drc.rpt",
                                  "6_final_jetrelock_ctrl_full.lyrdb", "max_full.lyrdb",
                                  "6_final_jetrelock_ctrl_sg13g2_maximal.log",
                                  "6_final_jetrelock_ctrl_antenna.log",
                                  "6_final_jetrelock_ctrl_density.log", "drt_antennas.log",
                                  "6_finish.rpt", "5_2_route.log", "6_report.log",
                                  "6_report.json", "equiv.rpt", "gates.log", "run.log"])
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
    # 19 Gray paths
    rc = case("flow_corners_rc.rpt").replace("gray_paths 20", "gray_paths 19")
    with pytest.raises(FlowError):
        flow.figures(flow_dir(tmp_path / "e", **{"6_corners_rc.rpt": rc}))


def test_two_drc_reports_fail(tmp_path):
    d = flow_dir(tmp_path)
    shutil.copy(d / "drc" / "6_final_jetrelock_ctrl_full.lyrdb", d / "drc" / "other_full.lyrdb")
    with pytest.raises(FlowError):
        flow.figures(d)


def test_main_prints_nothing_on_failure(tmp_path, capsys):
    assert flow.main([str(flow_dir(tmp_path, **{"6_finish.rpt": "garbled\n"}))]) == 1
    assert capsys.readouterr().out == ""
    assert flow.main([str(flow_dir(tmp_path / "ok"))]) == 0
    assert "setup_slack_ns = 0.198" in capsys.readouterr().out
