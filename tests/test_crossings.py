"""Crossed-corner judgement and throw-away configurations, on made-up bench output."""

import tomllib

import pytest

from benches import crossings
from benches.crossings import CrossingError

STROBE_TT = {"delay_rise_ps": 175.0, "delay_fall_ps": 176.0, "duty_pct": 54.9}

LEGS_GOOD = {"pd_code": 38, "pu_code": 38, "pd_ohm_code63": 143.4, "pu_ohm_code63": 146.0,
             "pd_min_ohm": 233.1, "pd_max_ohm": 237.8, "pu_min_ohm": 238.3, "pu_max_ohm": 245.5}

SIGNOFF_MET = ("vref ss: low_v=0.2283\n"
               "row vref_low, met on the schematic: 0.2283 V (at most 0.3) at ss temp=-40.0\n"
               "row vref_step, met on the schematic: 7.13 mV (at most 10) at ss temp=-40.0\n")


# figures and rows

def test_bench_figures_known_answer():
    text = "pu_code = 38\ndelay_rise_ps = 175.16\nnot a figure\nswing_mv = -3.5e1\n"
    assert crossings.bench_figures(text) == {"pu_code": 38.0, "delay_rise_ps": 175.16, "swing_mv": -35.0}


@pytest.mark.parametrize("text", ["", "strobe failed: no value\n", "delay_rise_ps = 17x5\n",
                                  "delay_rise_ps = nan\n", "delay_rise_ps = inf\n"])
def test_bench_figures_garbled_fails(text):
    with pytest.raises(CrossingError):
        crossings.bench_figures(text)


def test_row_verdicts_met_and_missed():
    text = SIGNOFF_MET + "row vref_high, missed on the schematic: 1.10 V (at least 1.12) at ss\n"
    assert crossings.row_verdicts(text) == {"vref_low": True, "vref_step": True, "vref_high": False}


def test_row_verdicts_unmeasured_fails():
    text = "row vref_step, not measured: 1 of 1 runs gave no value: at ss\n"
    with pytest.raises(CrossingError):
        crossings.row_verdicts(text)


# one signoff sim

def write_log(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    return [str(path)]


def test_read_run_met(tmp_path):
    figures, rows = crossings.read_run(0, SIGNOFF_MET, write_log(tmp_path, "low_v = 0.2283\n"))
    assert figures == {"low_v": 0.2283}
    assert rows == {"vref_low": True, "vref_step": True}


def test_read_run_missed_row_is_a_result(tmp_path):
    output = "row vref_step, missed on the schematic: 12 mV (at most 10) at ss\n"
    _, rows = crossings.read_run(1, output, write_log(tmp_path, "step_mv = 12\n"))
    assert rows == {"vref_step": False}


@pytest.mark.parametrize("returncode, output", [
    (1, "vref ss: the command of bench vref exited with 1: x; see command.log\n"),
    (1, SIGNOFF_MET),
    (2, ""),
    (0, "vref ss: the command of bench vref exited with 3: low_v = 1\n"),
])
def test_read_run_failed_bench_fails(tmp_path, returncode, output):
    with pytest.raises(CrossingError):
        crossings.read_run(returncode, output, write_log(tmp_path, "low_v = 1\n"))


def test_read_run_missing_log_fails():
    with pytest.raises(CrossingError):
        crossings.read_run(0, SIGNOFF_MET, [])


# strobe

def test_strobe_within_spread_and_duty_works():
    figures = {"delay_rise_ps": 175.0 * 1.14, "delay_fall_ps": 176.0 * 0.86, "duty_pct": 54.9}
    assert crossings.strobe_misses(figures, STROBE_TT) == []


@pytest.mark.parametrize("rise, fall", [(1.16, 1.0), (1.0, 1.16), (0.84, 1.0), (1.0, 0.84), (2.0, 2.0)])
def test_strobe_delay_outside_spread_misses(rise, fall):
    figures = {"delay_rise_ps": 175.0 * rise, "delay_fall_ps": 176.0 * fall, "duty_pct": 50.0}
    missed = crossings.strobe_misses(figures, STROBE_TT)
    assert len(missed) == (rise != 1.0) + (fall != 1.0)


def test_strobe_sign_of_change():
    late = crossings.strobe_misses({"delay_rise_ps": 203.8, "delay_fall_ps": 176.0, "duty_pct": 50}, STROBE_TT)
    early = crossings.strobe_misses({"delay_rise_ps": 140.0, "delay_fall_ps": 176.0, "duty_pct": 50}, STROBE_TT)
    assert late == ["delay_rise_ps +16.5 % from tt"]
    assert early == ["delay_rise_ps -20.0 % from tt"]


@pytest.mark.parametrize("duty, works", [(55.7, False), (44.3, False), (45.0, True), (55.0, True)])
def test_strobe_duty(duty, works):
    figures = dict(STROBE_TT, duty_pct=duty)
    assert (crossings.strobe_misses(figures, STROBE_TT) == []) == works


def test_strobe_needs_reference():
    with pytest.raises(CrossingError):
        crossings.misses("strobe", STROBE_TT, {}, None)


# legs

def test_legs_good_works():
    assert crossings.legs_misses(LEGS_GOOD) == []


@pytest.mark.parametrize("name, value", [
    ("pd_min_ohm", 215.0), ("pu_min_ohm", 215.0), ("pd_max_ohm", 264.5), ("pu_max_ohm", 265.0),
    ("pd_ohm_code63", 241.0), ("pu_ohm_code63", 241.0), ("pd_code", 0), ("pu_code", 64)])
def test_legs_each_miss(name, value):
    missed = crossings.legs_misses(dict(LEGS_GOOD, **{name: value}))
    assert len(missed) == 1
    assert missed[0].startswith(name.split("_")[0])


def test_legs_missing_figure_fails():
    figures = dict(LEGS_GOOD)
    del figures["pu_max_ohm"]
    with pytest.raises(CrossingError):
        crossings.misses("legs", figures, {})


# tx, zq_comp, offset

def test_tx():
    assert crossings.tx_misses({"errors": 0, "bits_compared": 40}) == []
    assert crossings.tx_misses({"errors": 2, "bits_compared": 40}) == ["2 bit errors"]
    assert crossings.tx_misses({"errors": 0, "bits_compared": 0}) == ["no bit compared"]


@pytest.mark.parametrize("figures, count", [
    ({"polarity": 1, "trip_error_mv": 1.2, "decision_ns": 0.4}, 0),
    ({"polarity": -1, "trip_error_mv": 1.2, "decision_ns": 0.4}, 1),
    ({"polarity": 1, "trip_error_mv": 5.5, "decision_ns": 0.4}, 1),
    ({"polarity": 1, "trip_error_mv": -5.5, "decision_ns": 0.4}, 1),
    ({"polarity": 1, "trip_error_mv": 0.0, "decision_ns": 12.0}, 1),
    ({"polarity": 0, "trip_error_mv": 9.0, "decision_ns": 12.0}, 3),
])
def test_zq_comp(figures, count):
    assert len(crossings.zq_comp_misses(figures)) == count


@pytest.mark.parametrize("rise, fall, missed", [
    (10.0, -12.0, []), (36.0, 1.0, ["offset_mv"]), (1.0, -36.0, ["offset_fall_mv"]),
    (-40.0, 40.0, ["offset_mv", "offset_fall_mv"])])
def test_offset(rise, fall, missed):
    result = crossings.offset_misses({"offset_mv": rise, "offset_fall_mv": fall})
    assert [text.split()[0] for text in result] == missed


def test_rows_alone_judge_vref():
    assert crossings.misses("vref", {"low_v": 0.2}, {"vref_low": True}) == []
    assert crossings.misses("vref", {"low_v": 0.4}, {"vref_low": False}) == ["row vref_low missed"]
    with pytest.raises(CrossingError):
        crossings.misses("vref", {"low_v": 0.2}, {})


# throw-away configuration

LIMITS = {
    "kind": "models", "kit": "ihp-sg13g2", "models": {"no_liberty": "rows judge the blocks"},
    "corner": [{"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27},
               {"name": "ss", "process": "ss", "vdd": 1.14, "temp": 125,
                "res": "wcs", "cap": "wcs", "hbt": "wcs"}],
    "spec": [{"name": "vref_step", "figure": "vref.step_mv", "max": 10, "unit": "mV"},
             {"name": "vref_tt", "figure": "vref.low_v", "max": 0.3, "corners": ["tt"], "reason": "typical"},
             {"name": "lane_errors", "figure": "lane.errors", "max": 0},
             {"name": "vref_stretch", "figure": "vref.step_mv", "max": 5, "stretch": True}],
}
CONFIG = {
    "library": {"cells": ["vref_dac", "sampler"], "schematic": "circuits/{cell}.spice"},
    "spice": {"include": ["$PDK_ROOT/models/esd.lib"]},
    "cell": [{"name": "sampler", "layout": "build/gds/sampler.gds"}],
    "bench": [{"name": "vref", "command": "python3 benches/vref.py", "cell": ["vref_dac"]},
              {"name": "lane", "command": "python3 benches/lane.py", "cell": ["sampler"], "minutes": 60}],
    "spec": [{"name": "vref_ss", "figure": "vref.high_v", "min": 1.12, "corners": ["tt", "ss"],
              "reason": "project row"}],
}


def test_crossed_config_holds_one_corner_and_bench():
    crossing = crossings.Crossing("ss_res_bcs", "ss", "MOS ss, passives bcs", passives="bcs")
    parsed = tomllib.loads(crossings.crossed_config(CONFIG, LIMITS, crossing, "vref"))
    assert parsed["corner"] == [{"name": "ss_res_bcs", "process": "ss", "vdd": 1.14, "temp": 125,
                                 "res": "bcs", "cap": "bcs", "hbt": "wcs"}]
    assert [bench["name"] for bench in parsed["bench"]] == ["vref"]
    assert [row["name"] for row in parsed["spec"]] == ["vref_step", "vref_ss"]
    assert all("corners" not in row and "reason" not in row for row in parsed["spec"])
    assert parsed["library"] == CONFIG["library"]
    assert parsed["cell"] == CONFIG["cell"]
    assert parsed["models"] == LIMITS["models"]


def test_crossed_config_unknown_corner_or_bench_fails():
    with pytest.raises(CrossingError):
        crossings.crossed_config(CONFIG, LIMITS, crossings.Crossing("x", "ff", "", passives="wcs"), "vref")
    with pytest.raises(CrossingError):
        crossings.crossed_config(CONFIG, LIMITS, crossings.Crossing("x", "ss", "", passives="bcs"), "tx")


def test_toml_value_quotes():
    assert crossings.toml_value('python3 -c "x"') == '"python3 -c \\"x\\""'
    assert tomllib.loads("a = %s" % crossings.toml_value({"temp": [-40, 125]}))["a"] == {"temp": [-40, 125]}


def test_sim_command():
    hot = crossings.Crossing("ff_hot_low", "ff", "", at={"temp": 125, "vdd": 1.14})
    command = crossings.sim_command(hot, "strobe", "signoff/virefbyte.toml", "build/x")
    assert command[:6] == ["signoff", "sim", "signoff/virefbyte.toml", "strobe", "--corner", "ff"]
    assert command[-4:] == ["--at", "temp=125", "--at", "vdd=1.14"]
    crossed = crossings.Crossing("ff_res_wcs", "ff", "", passives="wcs")
    command = crossings.sim_command(crossed, "vref", "build/c.toml", "build/x")
    assert command[command.index("--corner") + 1] == "ff_res_wcs"
    assert "--at" not in command
