"""Reading the OpenROAD flow's reports: corner slack, routing violations, size."""

from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).resolve().parent / "cases"


def test_known_corner_report():
    figures = flow.corner_figures(flow.read_report(CASES / "flow_corner_slow.rpt"), "slow")
    assert figures["setup_slack_ns"] == pytest.approx(-0.0840)
    assert figures["hold_slack_ns"] == pytest.approx(0.0520)
    assert figures["cells"] == 7412
    assert figures["core_area_um2"] == pytest.approx(231000.5)
    assert figures["cell_area_um2"] == pytest.approx(92400.2)


def test_negative_slack_stays_negative():
    text = "setup -0.2633 u_tx.d[21]$_DFF_NN0_/D\nsetup 1.5 prdata[0]\n"
    assert flow.group_slacks(text, "setup") == [-0.2633, 1.5]
    assert flow.worst(flow.group_slacks(text, "setup")) == pytest.approx(-0.2633)


def test_worst_in_both_orders():
    assert flow.worst([0.12, -0.03]) == pytest.approx(-0.03)
    assert flow.worst([-0.03, 0.12]) == pytest.approx(-0.03)
    assert flow.worst([0.40, 0.05]) == pytest.approx(0.05)
    assert flow.worst([0.05, 0.40]) == pytest.approx(0.05)
    with pytest.raises(flow.FlowError):
        flow.worst([])


def test_corner_report_of_the_other_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_figures(flow.read_report(CASES / "flow_corner_slow.rpt"), "fast")


def test_garbled_corner_report_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_figures(flow.read_report(CASES / "flow_corner_garbled.rpt"), "slow")


def test_missing_lines_fail():
    text = (CASES / "flow_corner_slow.rpt").read_text()
    no_hold = "\n".join(line for line in text.splitlines() if not line.startswith("hold"))
    with pytest.raises(flow.FlowError):
        flow.corner_figures(no_hold, "slow")
    twice = text + "cells 7413\n"
    with pytest.raises(flow.FlowError):
        flow.corner_figures(twice, "slow")


def test_missing_or_empty_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_report(tmp_path / "timing_slow.rpt")
    (tmp_path / "empty.rpt").write_text("\n")
    with pytest.raises(flow.FlowError):
        flow.read_report(tmp_path / "empty.rpt")


def test_route_violations_from_the_last_iteration():
    assert flow.route_violations((CASES / "flow_route.txt").read_text()) == 2


def test_garbled_or_missing_route_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations((CASES / "flow_route_garbled.txt").read_text())
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_utilisation():
    assert flow.utilisation(92400.0, 231000.0) == pytest.approx(0.4)
    with pytest.raises(flow.FlowError):
        flow.utilisation(300000.0, 231000.0)
    with pytest.raises(flow.FlowError):
        flow.utilisation(92400.0, 0.0)


def _work(folder, slow_cells=7412):
    slow = (CASES / "flow_corner_slow.rpt").read_text()
    fast = slow.replace("corner slow", "corner fast").replace("setup -0.0840", "setup 0.9000") \
        .replace("hold 0.0520", "hold -0.0110")
    (folder / "timing_slow.rpt").write_text(slow.replace("cells 7412", "cells %d" % slow_cells))
    (folder / "timing_fast.rpt").write_text(fast)
    route = folder / flow.ROUTE_LOG
    route.parent.mkdir(parents=True)
    route.write_text((CASES / "flow_route.txt").read_text())


def test_figures_of_a_work_folder(tmp_path):
    _work(tmp_path)
    result = flow.figures(tmp_path)
    assert result["route_violations"] == 2
    assert result["setup_slack_slow_ns"] == pytest.approx(-0.0840)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.0520)
    assert result["setup_slack_fast_ns"] == pytest.approx(0.3120)
    assert result["hold_slack_fast_ns"] == pytest.approx(-0.0110)
    assert result["cells"] == 7412
    assert result["utilisation_pct"] == pytest.approx(40.0, abs=0.01)


def test_corners_of_different_layouts_fail(tmp_path):
    _work(tmp_path, slow_cells=7000)
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)


TIME_LINE = ("Elapsed time: 1:02.34[h:]min:sec. CPU time: user 59.30 sys 0.75 (96%). "
             "Peak memory: 125936KB.")


def test_stage_time_of_a_log():
    text = "abc -script abc_speed.script\n%s\nLog  Elapsed/s\n" % TIME_LINE
    wall, cpu = flow.stage_time(text)
    assert wall == pytest.approx(62.34)
    assert cpu == pytest.approx(60.05)


def test_stage_time_with_hours_and_threads():
    line = ("Elapsed time: 1:02:03.50[h:]min:sec. CPU time: user 7000.10 sys 12.00 (188%). "
            "Peak memory: 1KB.")
    wall, cpu = flow.stage_time(line)
    assert wall == pytest.approx(3723.5)
    assert cpu == pytest.approx(7012.1)
    assert cpu > wall


def test_missing_twice_or_garbled_time_line_fails():
    with pytest.raises(flow.FlowError):
        flow.stage_time("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow.FlowError):
        flow.stage_time(TIME_LINE + "\n" + TIME_LINE + "\n")
    with pytest.raises(flow.FlowError):
        flow.stage_time("Elapsed time: 1:02.34[h:]min:sec. CPU time: user ? sys 0.75 (96%).\n")


def _stage_logs(folder):
    logs = folder / flow.LOG_DIR
    logs.mkdir(parents=True)
    (logs / "1_2_yosys.log").write_text(TIME_LINE + "\n")
    (logs / "5_2_route.log").write_text(TIME_LINE.replace("user 59.30", "user 900.00") + "\n")
    (logs / "1_synth.json").write_text("{}\n")
    for corner, user in (("slow", "20.00"), ("fast", "30.00")):
        (folder / ("timing_%s.time" % corner)).write_text(
            TIME_LINE.replace("user 59.30", "user " + user) + "\n")


def test_stage_times_of_a_work_folder(tmp_path):
    _stage_logs(tmp_path)
    times = flow.stage_times(tmp_path)
    assert list(times) == ["1_2_yosys", "5_2_route", "timing_slow", "timing_fast"]
    assert times["1_2_yosys"][1] == pytest.approx(60.05)
    assert times["5_2_route"][1] == pytest.approx(900.75)
    assert times["timing_slow"][1] == pytest.approx(20.75)
    assert times["timing_fast"][1] == pytest.approx(30.75)


def test_stage_times_with_a_session_or_the_logs_missing_fail(tmp_path):
    _stage_logs(tmp_path)
    (tmp_path / "timing_fast.time").unlink()
    with pytest.raises(flow.FlowError):
        flow.stage_times(tmp_path)
    with pytest.raises(flow.FlowError):
        flow.stage_times(tmp_path / "elsewhere")
    (tmp_path / "timing_fast.time").write_text(TIME_LINE + "\n")
    (tmp_path / flow.LOG_DIR / "5_2_route.log").write_text("routing stopped\n")
    with pytest.raises(flow.FlowError):
        flow.stage_times(tmp_path)
