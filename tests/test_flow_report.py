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
    places = {"5_route_drc.rpt": reports, "6_finish_corners.rpt": reports, "6_pd_power.rpt": reports,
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
    assert out == ["violations = 0", "worst_slack_slow_ns = 0.3885", "worst_slack_fast_ns = 0.3277",
                   "pd_power_uw = 5.45"]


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


@pytest.mark.parametrize("missing", ["5_route_drc.rpt", "6_finish_corners.rpt", "6_pd_power.rpt", "5_2_route.json",
                                     "6_report.json"])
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


def power_row(name, internal, switching, leakage, share):
    total = internal + switching + leakage
    return f"{name:<20} {internal:.4e} {switching:.4e} {leakage:.4e} {total:.4e} {share:5.1f}%\n"


def power_report(groups, gated, corner="typical", period="20"):
    """A power-down report from (internal, switching, leakage) in W for each group and for each gated cell."""
    total = [sum(group[k] for group in groups.values()) for k in range(3)]
    text = (f"Power in power-down at the {corner} corner, clk period {period} ns: "
            "pd and rst_n high, data inputs static\n"
            "Group                  Internal  Switching    Leakage      Total\n"
            "                          Power      Power      Power      Power (Watts)\n"
            + "-" * 64 + "\n")
    for name, powers in groups.items():
        text += power_row(name, *powers, 100 * sum(powers) / sum(total))
    text += "-" * 64 + "\n" + power_row("Total", *total, 100.0)
    text += "".join(f"{100 * part / sum(total):10.1f}%" for part in total) + "\n\n"
    text += (f"Cells clocked through the clock gate gate.latch_and: {len(gated)}\n"
             "   Internal  Switching    Leakage      Total\n"
             "      Power      Power      Power      Power (Watts)\n"
             + "-" * 44 + "\n")
    for name, (internal, switching, leakage) in gated.items():
        text += f" {internal:.4e} {switching:.4e} {leakage:.4e} {internal + switching + leakage:.4e} {name}\n"
    return text


GROUPS = {"Sequential": (4.0e-6, 0.0, 3.0e-10), "Combinational": (0.0, 0.0, 7.0e-10), "Clock": (3.5e-6, 0.0, 0.0),
          "Macro": (0.0, 0.0, 0.0), "Pad": (0.0, 0.0, 0.0)}
GATED = {"dout\\[0\\]$_DFF_PN0_": (0.0, 0.0, 1.1e-11), "clkbuf_0_gate.gclk": (0.0, 0.0, 4.9e-12)}


def test_pd_power_known_answer(tmp_path):
    path = tmp_path / "6_pd_power.rpt"
    path.write_text(power_report(GROUPS, GATED))
    assert flow_report.pd_power(path) == pytest.approx(7.501, abs=1e-4)


def test_pd_power_of_the_captured_run():
    # 6_pd_power.rpt is captured from make flow, where the free-running clock's three sinks draw nearly all of it
    assert flow_report.pd_power(CASES / "6_pd_power.rpt") == pytest.approx(5.45, abs=1e-4)


POWER_TEXT = (CASES / "6_pd_power.rpt").read_text()


@pytest.mark.parametrize("text", [
    "",
    POWER_TEXT.split("\n", 1)[1],
    corrupted(POWER_TEXT, "typical corner", "slow corner"),
    corrupted(POWER_TEXT, "clk period 20 ns", "clk period 10 ns"),
    corrupted(POWER_TEXT, "clk period 20 ns", "clk period 2o ns"),
    corrupted(POWER_TEXT, "Total                5.4489e-06 0.0000e+00 1.1311e-09 5.4500e-06",
              "Total                1.0898e-05 0.0000e+00 2.2622e-09 1.0900e-05"),
    corrupted(POWER_TEXT, "1.3250e-06 0.0000e+00 3.6817e-11 1.3250e-06",
              "1.3250e-06 0.0000e+00 3.6817e-11 2.6500e-06"),
    corrupted(POWER_TEXT, "Sequential           4.1239e-06 0.0000e+00 3.3358e-10 4.1242e-06",
              "Sequential          -4.1239e-06 0.0000e+00 3.3358e-10 -4.1242e-06"),
    corrupted(POWER_TEXT, "4.1239e-06", "4.12x9e-06"),
    corrupted(POWER_TEXT, "Clock ", "Clocks "),
    POWER_TEXT.replace("Clock                1.3250e-06 0.0000e+00 3.6817e-11 1.3250e-06  24.3%\n", ""),
    POWER_TEXT.split("\nCells clocked")[0],
    corrupted(POWER_TEXT, "gate.latch_and: 41", "gate.latch_and: 42"),
    corrupted(POWER_TEXT, "gate.latch_and: 41", "gate.latch_and: 40"),
    corrupted(POWER_TEXT, "gate.latch_and: 41", "gate.latch_and: 0"),
    corrupted(POWER_TEXT, " 0.0000e+00 0.0000e+00 1.3225e-11 1.3225e-11 ovr$_DFF_PN0_",
              " 2.0300e-06 0.0000e+00 1.3225e-11 2.0300e-06 ovr$_DFF_PN0_"),
    POWER_TEXT + "[ERROR STA-2204] get_property NULL is not an object.\n",
])
def test_garbled_power_report_fails(tmp_path, text):
    path = tmp_path / "6_pd_power.rpt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        flow_report.pd_power(path)


def test_gated_cells_that_toggle_fail(tmp_path):
    path = tmp_path / "6_pd_power.rpt"
    path.write_text(power_report(GROUPS, {**GATED, "ready$_DFF_PN0_": (2.0e-8, 0.0, 1.4e-12)}))
    with pytest.raises(MeasurementError, match="cells behind the clock gate draw"):
        flow_report.pd_power(path)
