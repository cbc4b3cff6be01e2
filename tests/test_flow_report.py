# ----------------------------------------------------------------------------
# test_flow_report.py  tests of the stock flow figures
# ----------------------------------------------------------------------------
import json
import pathlib
import shutil

import pytest

import flow_report

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CASE = CASES / "flow"


def timing_text(corner, setup, hold):
    return f"corner {corner}\nStartpoint: start\n\nworst slack max {setup}\nworst slack min {hold}\n"


@pytest.fixture
def run(tmp_path):
    work = tmp_path / "flow"
    shutil.copytree(CASE, work)
    return work


# ---- known answers ---------------------------------------------------------
# The case holds real slow and fast reports of one run, a real routing report
# stopped after the first router iteration (11 spacing violations and 9 shorts)
# with the router's count set to match, and an antenna check edited to 2 nets
# on 3 pins. Its finish report comes from a later clean run, and the
# flow_limits case is that report with one slew, one capacitance and one
# fanout violator added.

def test_known_run(run):
    result = flow_report.figures(run)
    assert result["setup_slack_slow_ns"] == pytest.approx(18.051)
    assert result["setup_slack_fast_ns"] == pytest.approx(19.069)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.248)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.090)
    assert result["setup_slack_ns"] == pytest.approx(18.051)
    assert result["hold_slack_ns"] == pytest.approx(0.090)
    assert result["route_drc_violations"] == 20
    assert result["antenna_violations"] == 2
    assert result["violations"] == 22
    assert result["limit_violations"] == 0
    assert result["slew_violations"] == 0
    assert result["capacitance_violations"] == 0
    assert result["fanout_violations"] == 0
    assert result["core_area_um2"] == pytest.approx(15807.1, abs=0.1)
    assert result["cell_count"] == 390


def test_main_prints_figures(run, capsys):
    assert flow_report.main(["flow_report.py", str(run)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 18.051" in lines
    assert "hold_slack_ns = 0.09" in lines
    assert "violations = 22" in lines


def test_limit_violations_skip_path_slack():
    text = ("                             -0.412   slack (VIOLATED)\n\n"
            "max fanout\n\n"
            "Pin                                   Limit Fanout  Slack\n"
            "---------------------------------------------------------\n"
            "clkbuf_0_clk/X                            8     16     -8 (VIOLATED)\n"
            "_301_/Y                                   8      9     -1 (VIOLATED)\n")
    assert flow_report.limit_violations(text) == 2


@pytest.mark.parametrize("slow, fast", [(0, 3), (3, 0)])
def test_limit_violations_worst_corner(run, slow, fast):
    line = "clkbuf_0_clk/X                            8     16     -8 (VIOLATED)\n"
    for corner, count in (("slow", slow), ("fast", fast)):
        path = run / f"timing_{corner}.rpt"
        path.write_text(line * count + path.read_text())
    assert flow_report.figures(run)["limit_violations"] == 3


def test_one_violation_of_each_limit(run):
    shutil.copy(CASES / "flow_limits" / "6_finish.rpt", run / flow_report.FINISH_REPORT)
    result = flow_report.figures(run)
    assert result["slew_violations"] == 1
    assert result["capacitance_violations"] == 1
    assert result["fanout_violations"] == 1
    assert result["violations"] == 22 + 3


@pytest.mark.parametrize("label, count", [("max slew", 1), ("max cap", 2), ("max fanout", 4)])
def test_each_limit_counts_on_its_own(run, label, count):
    path = run / flow_report.FINISH_REPORT
    path.write_text(path.read_text().replace(f"{label} violation count 0", f"{label} violation count {count}"))
    result = flow_report.figures(run)
    kinds = {"max slew": "slew", "max cap": "capacitance", "max fanout": "fanout"}
    for name, kind in kinds.items():
        assert result[f"{kind}_violations"] == (count if name == label else 0)
    assert result["violations"] == 22 + count


def test_negative_slack_keeps_its_sign():
    assert flow_report.corner_slack(timing_text("slow", "-0.412", "0.031"), "slow") == (-0.412, 0.031)


# ---- worst over the corners ------------------------------------------------

@pytest.mark.parametrize("slow, fast", [((3.0, 0.40), (5.0, 0.10)), ((5.0, 0.10), (3.0, 0.40))])
def test_worst_in_both_orders(slow, fast):
    assert flow_report.worst_slack({"slow": slow, "fast": fast}) == (3.0, 0.10)


@pytest.mark.parametrize("slow_setup, fast_setup", [(2.5, 7.5), (7.5, 2.5)])
def test_worst_setup_from_reports(run, slow_setup, fast_setup):
    (run / "timing_slow.rpt").write_text(timing_text("slow", slow_setup, 0.3))
    (run / "timing_fast.rpt").write_text(timing_text("fast", fast_setup, -0.2))
    result = flow_report.figures(run)
    assert result["setup_slack_ns"] == 2.5
    assert result["hold_slack_ns"] == -0.2


# ---- missing or garbled reports --------------------------------------------

@pytest.mark.parametrize("name", ["timing_slow.rpt", "timing_fast.rpt", "route_drc.rpt",
                                  "route.json", "layout.rpt", "final.json"])
def test_missing_report_fails(run, name, capsys):
    (run / name).unlink()
    assert flow_report.main(["flow_report.py", str(run)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("text", [
    "corner slow\nworst slack min 0.2\n",
    "corner slow\nworst slack max 3.0\nworst slack max 2.0\nworst slack min 0.2\n",
    "corner slow\nworst slack max INF\nworst slack min 0.2\n",
    "corner slow\nworst slack max 1e+30\nworst slack min 0.2\n",
    "corner slow\nworst slack max 3.0\nworst slack min -nan\n",
    "corner slow\nworst slack max 3,0\nworst slack min 0.2\n",
    "corner fast\nworst slack max 3.0\nworst slack min 0.2\n",
    "worst slack max 3.0\nworst slack min 0.2\n",
    "",
])
def test_garbled_timing_fails(text):
    with pytest.raises(flow_report.FlowReportError):
        flow_report.corner_slack(text, "slow")


def test_swapped_corner_reports_fail(run):
    slow = (run / "timing_slow.rpt").read_text()
    (run / "timing_slow.rpt").write_text((run / "timing_fast.rpt").read_text())
    (run / "timing_fast.rpt").write_text(slow)
    with pytest.raises(flow_report.FlowReportError):
        flow_report.figures(run)


def test_missing_finish_report_fails(run, capsys):
    (run / flow_report.FINISH_REPORT).unlink()
    assert flow_report.main(["flow_report.py", str(run)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("section, line", [
    ("max_slew_violation_count", "max slew violation count 0"),
    ("max_cap_violation_count", "max cap violation count 0"),
    ("max_fanout_violation_count", "max fanout violation count 0"),
])
def test_missing_limit_section_fails(run, section, line):
    path = run / flow_report.FINISH_REPORT
    text = path.read_text()
    for removed in (f"finish {section}\n", f"{line}\n"):
        path.write_text(text.replace(removed, ""))
        with pytest.raises(flow_report.FlowReportError):
            flow_report.figures(run)


@pytest.mark.parametrize("garbled", [
    "max cap violation count\n",
    "max cap violation count -1\n",
    "max cap violation count 1.5\n",
    "max cap violation count nan\n",
    "max cap violation count 0\nmax cap violation count 0\n",
])
def test_garbled_limit_count_fails(run, garbled):
    path = run / flow_report.FINISH_REPORT
    path.write_text(path.read_text().replace("max cap violation count 0\n", garbled))
    with pytest.raises(flow_report.FlowReportError):
        flow_report.figures(run)


def test_router_count_must_agree(run):
    (run / "route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 19}))
    with pytest.raises(flow_report.FlowReportError):
        flow_report.figures(run)


def test_empty_routing_report_needs_the_router_count(run):
    (run / "route_drc.rpt").write_text("")
    with pytest.raises(flow_report.FlowReportError):
        flow_report.figures(run)
    (run / "route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    assert flow_report.figures(run)["route_drc_violations"] == 0


def test_truncated_routing_report_fails(run):
    text = (run / "route_drc.rpt").read_text()
    (run / "route_drc.rpt").write_text(text[: text.rindex("\tbbox")])
    with pytest.raises(flow_report.FlowReportError):
        flow_report.figures(run)


def test_router_metric_missing_fails(run):
    (run / "route.json").write_text(json.dumps({"detailedroute__antenna_diodes_count": 0}))
    with pytest.raises(flow_report.FlowReportError):
        flow_report.figures(run)


@pytest.mark.parametrize("text", [
    "[INFO ANT-0001] Found 0 pin violations.\n",
    "[INFO ANT-0002] Found 0 net violations.\n",
    "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0002] Found 1 net violations.\n"
    "[INFO ANT-0001] Found 1 pin violations.\n",
])
def test_garbled_antenna_check_fails(text):
    with pytest.raises(flow_report.FlowReportError):
        flow_report.antenna_violations(text)


@pytest.mark.parametrize("text", ["{", '{"finish__design__core__area": "large"}', "{}"])
def test_garbled_final_metrics_fail(run, text):
    (run / "final.json").write_text(text)
    with pytest.raises(flow_report.FlowReportError):
        flow_report.figures(run)
