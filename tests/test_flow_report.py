import json
import shutil
from pathlib import Path

import pytest

from quefold import MeasurementError, flow_report

CASES = Path(__file__).parent / "cases" / "flow"

BLOCK = """Startpoint: {start}
Endpoint: {end}
Path Group: {group}
Path Type: {path_type}
Corner: {corner}

    Delay      Time   Description
-------------------------------------------------------------
            {required:.4f}   data required time
-------------------------------------------------------------
             {slack:.4f}   slack ({verdict})


"""


def work_tree(folder, **files):
    """A flow work folder with the case files, where files maps a report's name to a case file or to text."""
    reports = folder / "reports" / flow_report.RUN
    logs = folder / "logs" / flow_report.RUN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    places = {"5_route_drc.rpt": reports, "6_finish_corners.rpt": reports,
              "5_2_route.json": logs, "6_report.json": logs}
    for name, place in places.items():
        source = files.get(name, CASES / name)
        if source is None:
            continue
        if isinstance(source, Path):
            shutil.copy(source, place / name)
        else:
            (place / name).write_text(source)
    return folder


def corner_report(slacks):
    """Paths of the clock group and of the reset group for every (corner, path type) in slacks."""
    text = ""
    for (corner, path_type), (clock_slack, reset_slack) in slacks.items():
        for group, slack in (("clk", clock_slack), ("asynchronous", reset_slack)):
            text += BLOCK.format(start="fine[3]$_DFF_NN0_", end="dout[1]$_DFF_PN0_", group=group,
                                 path_type=path_type, corner=corner, required=19.5, slack=slack,
                                 verdict="VIOLATED" if slack < 0 else "MET")
    return text


def finish_metrics(slacks):
    def worst(path_type):
        return min(min(pair) for (corner, kind), pair in slacks.items() if kind == path_type)

    return json.dumps({"finish__timing__setup__ws": worst("max"), "finish__timing__hold__ws": worst("min")})


def timed(folder, slacks):
    return flow_report.figures(work_tree(folder, **{"6_finish_corners.rpt": corner_report(slacks),
                                                    "6_report.json": finish_metrics(slacks)}))


def test_known_answer_of_a_clean_run(tmp_path, capsys):
    assert flow_report.main(["flow_report", str(work_tree(tmp_path))]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["violations = 0", "worst_slack_slow_ns = 0.3885", "worst_slack_fast_ns = 0.3277"]


def test_drc_and_antenna_violations_add_up(tmp_path):
    folder = work_tree(tmp_path, **{"5_2_route.json": CASES / "route_violations.json",
                                    "5_route_drc.rpt": CASES / "route_violations.rpt"})
    # 3 DRC markers and the final check's 2 antenna nets, not the earlier check's 4
    assert flow_report.figures(folder)["violations"] == 5


@pytest.mark.parametrize("setup, hold, worst", [(-0.5, 0.2, -0.5), (0.8, 0.1, 0.1)])
def test_worse_of_setup_and_hold(tmp_path, setup, hold, worst):
    slacks = {("slow", "max"): (setup, 6.0), ("slow", "min"): (hold, 2.0),
              ("fast", "max"): (4.0, 7.0), ("fast", "min"): (1.5, 0.9)}
    figures = timed(tmp_path, slacks)
    assert figures["worst_slack_slow_ns"] == pytest.approx(worst, abs=1e-9)
    assert figures["worst_slack_fast_ns"] == pytest.approx(0.9, abs=1e-9)


@pytest.mark.parametrize("slow, fast", [(0.3, 0.7), (0.7, 0.3)])
def test_each_corner_keeps_its_own_slack(tmp_path, slow, fast):
    slacks = {("slow", "max"): (3.0, 5.0), ("slow", "min"): (2.0, slow),
              ("fast", "max"): (4.0, 6.0), ("fast", "min"): (fast, 2.5)}
    figures = timed(tmp_path, slacks)
    assert figures["worst_slack_slow_ns"] == pytest.approx(slow, abs=1e-9)
    assert figures["worst_slack_fast_ns"] == pytest.approx(fast, abs=1e-9)


@pytest.mark.parametrize("missing", ["5_route_drc.rpt", "6_finish_corners.rpt", "5_2_route.json", "6_report.json"])
def test_missing_report_fails(tmp_path, capsys, missing):
    assert flow_report.main(["flow_report", str(work_tree(tmp_path, **{missing: None}))]) == 1
    assert missing in capsys.readouterr().err


def corrupted(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


CORNERS_TEXT = (CASES / "6_finish_corners.rpt").read_text()
ROUTE_TEXT = (CASES / "5_2_route.json").read_text()


@pytest.mark.parametrize("files", [
    {"6_finish_corners.rpt": corrupted(CORNERS_TEXT, "0.3277   slack", "0.32x7   slack")},
    {"6_finish_corners.rpt": corrupted(CORNERS_TEXT, "0.3885   slack (MET)", "-0.3885   slack (MET)")},
    {"6_finish_corners.rpt": CORNERS_TEXT.split("Startpoint: rst_n (input port clocked by clk)\n"
                                                "Endpoint: dout[4]$_DFF_PN0_ (removal check against rising-edge clock clk)\n"
                                                "Path Group: asynchronous\nPath Type: min\nCorner: fast")[0]},
    {"6_finish_corners.rpt": corrupted(CORNERS_TEXT, "Corner: fast", "Corner: nokit")},
    {"6_finish_corners.rpt": "No paths found.\n"},
    {"6_report.json": '{"finish__timing__setup__ws": 3.9402, "finish__timing__hold__ws": 0.35}'},
    {"6_report.json": '{"finish__timing__setup__ws": 3.9402}'},
    {"6_report.json": '{"finish__timing__setup__ws": 3.9402, "finish__timing__hold__ws": "N/A"}'},
    {"5_2_route.json": ROUTE_TEXT[:200]},
    {"5_2_route.json": corrupted(ROUTE_TEXT, '"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 1.5')},
    {"5_route_drc.rpt": CASES / "route_violations.rpt"},
    {"5_route_drc.rpt": "[ERROR DRT-0001] report cut short\n"},
])
def test_garbled_or_disagreeing_reports_fail(tmp_path, files):
    with pytest.raises(MeasurementError):
        flow_report.figures(work_tree(tmp_path, **files))
