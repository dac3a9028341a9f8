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
