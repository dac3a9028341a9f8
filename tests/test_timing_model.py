"""Timing training on the model lane: the trim curve, the (trim, Vref) error table and the trained offsets."""

import copy

import numpy
import pytest

from benches import lane
from model import bits as bitstream, lane_model
from test_lane_model import synthetic_blocks

UI = lane_model.UI
STEP = 5e-12
LAUNCH = UI / 2 - 175.2e-12


def with_trim(step=STEP, fall_extra=0.0):
    blocks = synthetic_blocks()
    codes = list(range(0, 256, 8)) + [255]
    blocks["trim"] = {"codes": codes, "rise_s": [100e-12 + code * step for code in codes],
                      "fall_s": [100e-12 + fall_extra + code * (step + 0.1e-12) for code in codes]}
    return blocks


@pytest.fixture(scope="module")
def table():
    data = bitstream.prbs7(160)
    quiet = [[0] * 160, [0] * 160]
    return numpy.array(lane_model.timing_word_errors(with_trim(), data, quiet, LAUNCH))


def test_trim_shifts_start_at_zero_and_interpolate():
    rise, fall = lane_model.trim_shifts(with_trim())
    assert rise[0] == 0 and fall[0] == 0
    assert rise[100] == pytest.approx(100 * STEP, rel=1e-9)
    assert fall[255] == pytest.approx(255 * (STEP + 0.1e-12), rel=1e-9)


def test_trim_shifts_reject_a_curve_that_misses_the_last_code_or_falls_back():
    blocks = with_trim()
    blocks["trim"]["codes"][-1] = 254
    with pytest.raises(ValueError):
        lane_model.trim_shifts(blocks)
    blocks = with_trim()
    blocks["trim"]["codes"][3], blocks["trim"]["codes"][4] = blocks["trim"]["codes"][4], blocks["trim"]["codes"][3]
    with pytest.raises(ValueError):
        lane_model.trim_shifts(blocks)
    blocks = with_trim()
    blocks["trim"]["rise_s"][5] = "garbled"
    with pytest.raises(ValueError):
        lane_model.trim_shifts(blocks)
    blocks = with_trim()
    del blocks["trim"]
    with pytest.raises(ValueError):
        lane_model.trim_shifts(blocks)


def test_table_fails_one_half_ui_and_one_and_a_half_ui_up_the_trim(table):
    assert table.shape == (256, 128)
    middle = 106   # the code nearest the middle of the far-end levels
    failing = numpy.flatnonzero(table[:, middle] > 0)
    # code 0 samples the eye centre, so the zones sit about UI/2 and 3 UI/2 up the trim; the
    # fall edge's steeper curve splits the second zone by a few codes
    zones = numpy.split(failing, numpy.flatnonzero(numpy.diff(failing) > 8) + 1)
    assert len(zones) == 2
    assert numpy.mean(zones[0]) * STEP == pytest.approx(UI / 2, abs=15e-12)
    assert numpy.mean(zones[1]) * STEP == pytest.approx(3 * UI / 2, abs=15e-12)
    assert table[0, middle] == 0 and table[125, middle] == 0


def test_table_fails_every_trim_code_at_vref_outside_the_levels(table):
    assert numpy.all(table[:, 0] > 0)
    assert numpy.all(table[:, 127] > 0)


def test_trained_offsets_fold_a_whole_bit_and_follow_the_code():
    blocks = with_trim()
    data = bitstream.prbs7(160)
    quiet = [[0] * 160, [0] * 160]
    at_zero = lane_model.trained_offsets(blocks, data, quiet, LAUNCH, 0)
    one_bit = lane_model.trained_offsets(blocks, data, quiet, LAUNCH, 125)
    later = lane_model.trained_offsets(blocks, data, quiet, LAUNCH, 10)
    assert abs(at_zero["rise"]) < 10e-12
    assert one_bit["rise"] == pytest.approx(at_zero["rise"], abs=1e-12)
    assert later["rise"] - at_zero["rise"] == pytest.approx(10 * STEP, rel=1e-6)
    assert later["fall"] - at_zero["fall"] == pytest.approx(10 * (STEP + 0.1e-12), rel=1e-6)


def test_sampled_bits_take_the_eye_that_holds_the_instant():
    centre = 1e-9
    instants = numpy.array([centre - 0.4 * UI, centre + 0.4 * UI, centre + 0.6 * UI, centre + 2 * UI])
    assert lane.sampled_bits(instants, centre).tolist() == [0, 0, 1, 2]


def test_table_rejects_a_trim_beyond_the_bits_sent():
    blocks = copy.deepcopy(with_trim(step=60e-12))
    data = bitstream.prbs7(40)
    quiet = [[0] * 40, [0] * 40]
    with pytest.raises(ValueError):
        lane_model.timing_word_errors(blocks, data, quiet, LAUNCH)


def test_scan_plot_writes_a_png_and_fails_on_a_missing_point(tmp_path):
    from benches import plots

    counts = {(vref, trim): (0 if 40 <= vref <= 80 and 16 <= trim <= 200 else 32)
              for vref in range(0, 128, 8) for trim in range(0, 256, 8)}
    delays = numpy.arange(256) * 5e-12
    levels = numpy.linspace(0.24, 1.2, 128)
    path = tmp_path / "scan.png"
    plots.scan_plot(path, counts, delays, levels, "test", (128, 64))
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    del counts[(8, 8)]
    with pytest.raises(KeyError):
        plots.scan_plot(tmp_path / "missing.png", counts, delays, levels, "test")
