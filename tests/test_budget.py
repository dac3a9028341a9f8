"""Voltage budget rows from stub links with known eyes."""

import types

import pytest

from model import budget


def eye(height):
    return types.SimpleNamespace(height=height)


class StubLink:
    def __init__(self, quiet, worst):
        self.eyes = {"quiet": eye(quiet), "worst": eye(worst)}
        self.vddq = 1.2
        self.far_low = 0.89
        self.far_high = 1.2
        self.swing = self.far_high - self.far_low

    def pda_eyes(self, patterns=("quiet", "worst")):
        return {pattern: self.eyes[pattern] for pattern in patterns}


def blocks(rise, fall, step=7.5e-3):
    return {"vref_levels_v": [0.24 + step * code for code in range(128)],
            "slicer_offset_v": {"rise": rise, "fall": fall}}


def rows(quiet=0.300, worst=0.296, calibrated=0.288, rise=3e-3, fall=-5e-3):
    return dict(budget.voltage_budget(StubLink(quiet, worst), StubLink(quiet, calibrated),
                                      blocks(rise, fall)))


def test_each_loss_is_the_difference_of_two_eyes():
    table = rows()
    assert table["swing_mv"] == pytest.approx(310.0)
    assert table["isi_mv"] == pytest.approx(-10.0)
    assert table["crosstalk_mv"] == pytest.approx(-4.0)
    assert table["calibration_mv"] == pytest.approx(-8.0)
    assert table["eye_mv"] == pytest.approx(288.0)


def test_margin_takes_half_the_eye_less_both_offsets_and_half_a_step():
    table = rows()
    assert table["slicer_offset_mv"] == pytest.approx(5.0)
    assert table["slicer_offset_random_mv"] == pytest.approx(35.0)
    assert table["vref_half_step_mv"] == pytest.approx(3.75)
    assert table["slicer_margin_mv"] == pytest.approx(144.0 - 5.0 - 35.0 - 3.75)


def test_worse_slicer_offset_counts_in_either_order():
    assert rows(rise=3e-3, fall=-5e-3)["slicer_offset_mv"] == pytest.approx(5.0)
    assert rows(rise=-5e-3, fall=3e-3)["slicer_offset_mv"] == pytest.approx(5.0)


def test_missing_block_result_fails():
    with pytest.raises(KeyError):
        budget.voltage_budget(StubLink(0.3, 0.3), StubLink(0.3, 0.3), {"vref_levels_v": [0.2, 0.21]})


def test_supply_cost_comes_off_the_eye_and_the_margin():
    plain = rows()
    table = dict(budget.voltage_budget(StubLink(0.300, 0.296), StubLink(0.300, 0.288), blocks(3e-3, -5e-3),
                                       supply_cost_v=0.012))
    assert table["supply_mv"] == pytest.approx(-12.0)
    assert table["eye_mv"] == pytest.approx(276.0)
    assert table["slicer_margin_mv"] == pytest.approx(plain["slicer_margin_mv"] - 6.0)
    with pytest.raises(ValueError):
        budget.voltage_budget(StubLink(0.3, 0.3), StubLink(0.3, 0.3), blocks(0, 0), supply_cost_v=-0.001)


def test_supply_jitter_adds_both_delays_magnitudes():
    sensitivity = {"strobe_s_per_v": -0.15e-9, "clock_to_pad_s_per_v": 0.31e-9}
    noise = {"near_vdd": 0.040, "far_vdd": 0.020}
    assert budget.supply_jitter(sensitivity, noise) == pytest.approx(0.15e-9 * 0.020 + 0.31e-9 * 0.040)
    swapped = {"near_vdd": 0.020, "far_vdd": 0.040}
    assert budget.supply_jitter(sensitivity, swapped) == pytest.approx(0.15e-9 * 0.040 + 0.31e-9 * 0.020)
    with pytest.raises(ValueError):
        budget.supply_jitter({"strobe_s_per_v": 0.15e-9}, noise)
    with pytest.raises(ValueError):
        budget.supply_jitter(sensitivity, {"near_vdd": float("nan"), "far_vdd": 0.02})


def test_deterministic_jitter_takes_half_of_itself_from_the_margin():
    from test_lane_model import synthetic_blocks
    from model import lane_model
    model = lane_model.Link(synthetic_blocks(), "long", "long", "byte")
    plain = budget.timing(model, 137.3e-12, 27.0)
    jittered = budget.timing(model, 137.3e-12, 27.0, deterministic_s=20e-12)
    assert jittered["margin_s"] == pytest.approx(plain["margin_s"] - 10e-12, abs=1e-15)
    rows_of, _ = budget.timing_budget(model, 137.3e-12, 27.0, 172.8e-12, 20e-12)
    assert dict(rows_of)["supply_jitter_ps"] == pytest.approx(20.0)
    with pytest.raises(ValueError):
        budget.timing(model, 137.3e-12, 27.0, deterministic_s=-1e-12)
