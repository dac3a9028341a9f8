"""Deskew bench: schedule, crossings and figures on synthetic waveforms, without the PDK."""

import numpy
import pytest

from benches import deskew, tx_stimulus

VDD = 1.2
STEP = 1e-12


def level_wave(time_axis, edges, initial):
    """A rail-to-rail trapezoid through (centre, level) edges, as the stimulus draws them."""
    points = tx_stimulus.pwl_points(sorted(edges), initial)
    return numpy.interp(time_axis, [when for when, _ in points], [level * VDD for _, level in points])


def synthetic(delay_of, current_of=None, skew=0.0):
    """Waveforms for the whole plan; delay_of(code, supply) gives the path delay in seconds.

    skew delays ck_out against ckb_out on both edges.
    """
    plan = deskew.settings(VDD)
    periods = deskew.PERIODS_PER_SETTING * len(plan)
    stop = deskew.rise_time(periods) + deskew.HALF
    time_axis = numpy.arange(0.0, stop, STEP)
    inputs, outputs, inverted = [], [], []
    for period in range(periods):
        code, supply = plan[period // deskew.PERIODS_PER_SETTING]
        delay = delay_of(code, supply)
        rise = deskew.rise_time(period)
        inputs += [(rise, 1), (rise + deskew.HALF, 0)]
        outputs += [(rise + delay + skew / 2, 1), (rise + deskew.HALF + delay + skew / 2, 0)]
        inverted += [(rise + delay - skew / 2, 0), (rise + deskew.HALF + delay - skew / 2, 1)]
    waves = {"ck": level_wave(time_axis, inputs, 0),
             "ckb": level_wave(time_axis, [(when, 1 - level) for when, level in inputs], 1),
             "ck_out": level_wave(time_axis, outputs, 0),
             "ckb_out": level_wave(time_axis, inverted, 1)}
    current = numpy.zeros_like(time_axis)
    for index, (code, _) in enumerate(plan):
        start = deskew.change_time(index) if index else 0.0
        current[time_axis >= start] = -(current_of or (lambda value: 300e-6))(code)
    waves["current"] = current
    return time_axis, waves


def linear(code, supply):
    return 100e-12 + code * 2e-12 - 0.25e-12 * (supply - VDD) * 1e3


# schedule

def test_plan_warms_up_at_the_last_code_then_sweeps_every_code():
    plan = deskew.settings(VDD)
    assert plan[0] == (31, VDD)
    assert [code for code, _ in plan[1:33]] == list(range(32))
    assert all(supply == VDD for _, supply in plan[:33])
    assert plan[33:] == [(31, VDD + 0.02), (31, VDD - 0.02), (0, VDD + 0.02), (0, VDD - 0.02)]


def test_codes_change_ahead_of_the_measured_period():
    for index in range(1, 5):
        assert deskew.change_time(index) < deskew.measured_rise(index) - deskew.PERIOD
        assert deskew.measured_rise(index) - deskew.change_time(index) < 2 * deskew.PERIOD


def test_level_outside_its_range_fails():
    with pytest.raises(deskew.DeskewError):
        deskew._level_points([0.0, 1.5], 0.0, VDD)


class FakeCorner:
    name = "tt"
    vdd = VDD

    def includes(self):
        return ".include header.spice\n.include netlist.spice\n"


def test_deck_loads_the_deskew_with_one_mux_and_its_wire():
    text = deskew.deck_text(FakeCorner(), deskew.settings(VDD))
    assert "xdut ck ckb code4 code3 code2 code1 code0 ck_out ckb_out vdd_dut vss deskew" in text
    assert "xload vdd vss ck_out ckb_out load_q vdd vss ser_mux2" in text
    assert "cwire_ck ck_out vss 4e-15" in text and "cwire_ckb ckb_out vss 4e-15" in text
    assert text.count("sg13g2_buf_4") == 2 and text.count("sg13g2_inv_1") == 5


# crossings and figures

def test_linear_trim_reads_back_its_delays():
    time_axis, waves = synthetic(linear)
    result, sweep, steps = deskew.figures(time_axis, waves, VDD)
    assert result["delay_code0_ps"] == pytest.approx(100.0, abs=0.05)
    assert result["range_ps"] == pytest.approx(62.0, abs=0.05)
    assert result["step_ps"] == pytest.approx(2.0, abs=0.05)
    assert result["least_step_ps"] == pytest.approx(2.0, abs=0.05)
    assert result["supply_ps_per_mv"] == pytest.approx(0.25, abs=0.005)
    assert result["skew_ps"] == pytest.approx(0.0, abs=0.05)
    assert result["duty_change_pct"] == pytest.approx(0.0, abs=0.01)
    assert len(sweep) == 32 and len(steps) == 31


def test_one_slow_code_shows_as_largest_and_least_step():
    time_axis, waves = synthetic(lambda code, supply: linear(code, supply) + (1.5e-12 if code == 20 else 0.0))
    result, _, steps = deskew.figures(time_axis, waves, VDD)
    assert result["step_ps"] == pytest.approx(3.5, abs=0.05)
    assert result["least_step_ps"] == pytest.approx(0.5, abs=0.05)
    assert steps[19] * 1e12 == pytest.approx(3.5, abs=0.05)


def test_skew_between_the_outputs_is_measured():
    time_axis, waves = synthetic(linear, skew=6e-12)
    result, sweep, _ = deskew.figures(time_axis, waves, VDD)
    assert result["skew_ps"] == pytest.approx(6.0, abs=0.05)
    assert sweep[5]["skew_rise"] * 1e12 == pytest.approx(6.0, abs=0.05)
    assert sweep[5]["skew_fall"] * 1e12 == pytest.approx(6.0, abs=0.05)
    assert result["range_ps"] == pytest.approx(62.0, abs=0.05)


def test_duty_change_follows_the_code():
    time_axis, waves = synthetic(linear)
    plan = deskew.settings(VDD)
    periods = deskew.PERIODS_PER_SETTING * len(plan)
    edges = []
    for period in range(periods):
        code, supply = plan[period // deskew.PERIODS_PER_SETTING]
        rise = deskew.rise_time(period)
        edges += [(rise + linear(code, supply), 1), (rise + deskew.HALF + linear(code, supply) + code * 0.4e-12, 0)]
    waves["ck_out"] = level_wave(time_axis, edges, 0)
    result, sweep, _ = deskew.figures(time_axis, waves, VDD)
    assert result["duty_change_pct"] == pytest.approx(31 * 0.4e-12 / deskew.PERIOD * 100, abs=0.005)
    assert sweep[31]["duty_ck_out"] - sweep[0]["duty_ck_out"] == pytest.approx(12.4e-12 / deskew.PERIOD, abs=5e-5)


def test_swapped_outputs_fail():
    time_axis, waves = synthetic(linear)
    waves["ck_out"], waves["ckb_out"] = waves["ckb_out"], waves["ck_out"]
    with pytest.raises(deskew.DeskewError):
        deskew.figures(time_axis, waves, VDD)


def test_stuck_output_fails():
    time_axis, waves = synthetic(linear)
    waves["ckb_out"] = numpy.full_like(time_axis, VDD)
    with pytest.raises(deskew.DeskewError):
        deskew.figures(time_axis, waves, VDD)


def test_missing_waveform_fails():
    time_axis, waves = synthetic(linear)
    del waves["current"]
    with pytest.raises(deskew.DeskewError):
        deskew.figures(time_axis, waves, VDD)


def test_current_is_read_at_both_ends_of_the_trim():
    time_axis, waves = synthetic(linear, current_of=lambda code: 200e-6 + code * 5e-6)
    result, _, _ = deskew.figures(time_axis, waves, VDD)
    assert result["current_code0_ua"] == pytest.approx(200.0, rel=1e-6)
    assert result["current_code31_ua"] == pytest.approx(355.0, rel=1e-6)
    assert result["current_ua"] == pytest.approx(355.0, rel=1e-6)


def test_current_into_the_source_fails():
    time_axis = numpy.linspace(0.0, 1e-9, 11)
    with pytest.raises(deskew.DeskewError):
        deskew.average_current(time_axis, numpy.full(11, 1e-4), 0.0, 1e-9)


def test_current_window_outside_the_run_fails():
    time_axis = numpy.linspace(0.0, 1e-9, 11)
    with pytest.raises(deskew.DeskewError):
        deskew.average_current(time_axis, numpy.full(11, -1e-4), 0.5e-9, 1.5e-9)


# transfer and worst values

def test_transfer_of_known_delays():
    delays = [50e-12 + 3e-12 * code for code in range(32)]
    delays[16] += 1e-12
    shape = deskew.transfer(delays)
    assert shape["range"] == pytest.approx(93e-12)
    assert shape["step"] == pytest.approx(4e-12)
    assert shape["least_step"] == pytest.approx(2e-12)


def test_falling_delay_gives_a_negative_least_step():
    delays = [50e-12 + 3e-12 * code for code in range(32)]
    delays[10] = delays[9] - 1e-12
    assert deskew.transfer(delays)["least_step"] == pytest.approx(-1e-12)


@pytest.mark.parametrize("delays", [[1e-12] * 31, [1e-12] * 31 + [float("nan")], []])
def test_transfer_refuses_a_short_or_garbled_sweep(delays):
    with pytest.raises(deskew.DeskewError):
        deskew.transfer(delays)


@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [2.0, -3.0, 1.0], [-3.0, 2.0, 1.0]])
def test_worst_magnitude_keeps_the_sign_in_any_order(values):
    assert deskew.worst_magnitude(values) == -3.0


def test_duty_change_takes_the_worse_output_in_both_orders():
    base = [{"duty_ck_out": 0.49, "duty_ckb_out": 0.50} for _ in range(32)]
    first = [dict(row) for row in base]
    first[7]["duty_ck_out"] = 0.49 + 0.004
    first[9]["duty_ckb_out"] = 0.50 - 0.002
    second = [dict(row) for row in base]
    second[7]["duty_ckb_out"] = 0.50 + 0.004
    second[9]["duty_ck_out"] = 0.49 - 0.002
    assert deskew.duty_change(first) == pytest.approx(0.004)
    assert deskew.duty_change(second) == pytest.approx(0.004)


def test_duty_change_needs_every_code():
    with pytest.raises(deskew.DeskewError):
        deskew.duty_change([{"duty_ck_out": 0.5, "duty_ckb_out": 0.5}] * 31)


def test_supply_sensitivity_takes_the_worse_code_in_both_orders():
    steep = (100e-12 - 8e-12, 100e-12 + 8e-12)
    mild = (50e-12 - 2e-12, 50e-12 + 2e-12)
    expected = -16e-12 / 0.04
    assert deskew.supply_sensitivity([steep, mild]) == pytest.approx(expected)
    assert deskew.supply_sensitivity([mild, steep]) == pytest.approx(expected)


def test_supply_sensitivity_refuses_a_missing_delay():
    with pytest.raises(deskew.DeskewError):
        deskew.supply_sensitivity([(1e-10, float("nan"))])


# waveform table

def test_missing_table_fails(tmp_path):
    with pytest.raises(deskew.DeskewError):
        deskew.read_waves(tmp_path / "deskew.dat")


def test_table_with_a_column_missing_fails(tmp_path):
    table = tmp_path / "deskew.dat"
    numpy.savetxt(table, numpy.ones((4, 8)) * numpy.arange(4)[:, None])
    with pytest.raises(deskew.DeskewError):
        deskew.read_waves(table)


def test_table_reads_every_node(tmp_path):
    table = tmp_path / "deskew.dat"
    time_axis = numpy.arange(4) * 1e-12
    columns = []
    for index in range(5):
        columns += [time_axis, time_axis * 0 + index]
    numpy.savetxt(table, numpy.column_stack(columns))
    read_axis, waves = deskew.read_waves(table)
    assert numpy.allclose(read_axis, time_axis)
    assert [waves[name][0] for name in deskew.NODES + ("current",)] == [0, 1, 2, 3, 4]


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "deskew.dat"
    table.write_text("0 0.1 0 0.2\nnot a number\n")
    with pytest.raises(deskew.DeskewError):
        deskew.read_waves(table)
