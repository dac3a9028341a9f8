"""The side-by-side comparison of the held lane with the reference lane."""

import pytest

from benches import lane, lane_accuracy

FIGURES = {"pd_code": 38, "pu_code": 37, "vref_code": 64, "trim_code": 130, "errors": 0, "bits_compared": 256,
           "eye_height_mv": 273.1, "eye_width_ui": 0.941, "sample_rise_offset_ps": -5.1,
           "sample_fall_offset_ps": -5.1, "supply_noise_mv": 35.8, "mos_devices": 955, "time_points": 25923,
           "rejected_points": 4875, "iterations_per_point": 3.65, "mos_evaluations_per_bit": 394155, "cpu_s": 1200}


def run(folder, shifts=None, figures=None, flipped=(), drop=None):
    """A bench folder with a printout and 20 decisions a slicer, instants moved by shifts[slicer]."""
    folder.mkdir()
    values = dict(FIGURES, **(figures or {}))
    (folder / "command.log").write_text("note: a run\n" + "".join("%s = %g\n" % item for item in values.items()))
    decisions = []
    for slicer, parity in (("rise", 0), ("fall", 1)):
        for bit in range(16 + parity, 56, 2):
            shift = (shifts or {}).get(slicer, lambda bit: 0.0)(bit)
            value = bit % 3 == 0
            decisions.append((slicer, bit, int(value != ((slicer, bit) in flipped)), (bit * 625 + 300 + shift) * 1e-12,
                              (shift - 12.5) * 1e-12))
    if drop:
        decisions = [decision for decision in decisions if decision[:2] != drop]
    lane.write_decisions(folder / "decisions.txt", decisions)
    return folder


def rows_of(tmp_path, **held):
    rows, within = lane_accuracy.compare(run(tmp_path / "reference"), run(tmp_path / "held", **held))
    return {row[0]: row for row in rows}, within


def test_identical_runs_are_within(tmp_path):
    rows, within = rows_of(tmp_path)
    assert within
    assert rows["decisions_changed"][2] == 0
    assert rows["offset_rise_worst_shift_ps"][2] == pytest.approx(0, abs=1e-3)


def test_a_mean_shift_of_two_ps_is_outside_and_signed(tmp_path):
    rows, within = rows_of(tmp_path, shifts={"fall": lambda bit: -2.0})
    assert not within
    assert rows["offset_fall_mean_shift_ps"][2] == pytest.approx(-2.0, abs=1e-3)
    assert rows["offset_fall_mean_shift_ps"][5] is False
    assert rows["offset_rise_mean_shift_ps"][5] is True
    assert rows["instant_fall_mean_shift_ps"][5] is None


@pytest.mark.parametrize("first, second", [(2.5, -3.5), (-3.5, 2.5)])
def test_the_worst_shift_is_the_largest_either_way(tmp_path, first, second):
    shifts = {"rise": lambda bit: first if bit == 20 else (second if bit == 40 else 0.0)}
    rows, within = rows_of(tmp_path, shifts=shifts)
    assert rows["offset_rise_worst_shift_ps"][2] == pytest.approx(-3.5, abs=1e-3)
    assert not within


def test_eye_bounds_and_a_changed_decision(tmp_path):
    rows, within = rows_of(tmp_path, figures={"eye_height_mv": 271.9}, flipped=[("rise", 30)])
    assert rows["eye_height_mv"][3] == pytest.approx(-1.2)
    assert rows["eye_height_mv"][5] is False
    assert rows["decisions_changed"][2] == 1
    assert not within
    (tmp_path / "narrow").mkdir()
    rows, within = rows_of(tmp_path / "narrow", figures={"eye_width_ui": 0.937})
    assert rows["eye_width_ui"][5] is True and within


def test_different_training_or_bits_fail(tmp_path):
    with pytest.raises(lane_accuracy.AccuracyError):
        rows_of(tmp_path, figures={"trim_code": 131})
    reference = run(tmp_path / "reference_bits")
    with pytest.raises(lane_accuracy.AccuracyError):
        lane_accuracy.compare(reference, run(tmp_path / "short", drop=("fall", 55)))


def test_missing_or_garbled_inputs_fail(tmp_path):
    reference = run(tmp_path / "reference")
    held = run(tmp_path / "held")
    (held / "decisions.txt").write_text("slicer bit value instant_ps offset_ps\nrise 16 1 nan 0.5\n")
    with pytest.raises(lane_accuracy.AccuracyError):
        lane_accuracy.compare(reference, held)
    (held / "decisions.txt").write_text("rise 16 1 10300 0.5\n")
    with pytest.raises(lane_accuracy.AccuracyError):
        lane_accuracy.compare(reference, held)
    (held / "command.log").write_text("eye_height_mv = 273.1\n")
    with pytest.raises(lane_accuracy.AccuracyError):
        lane_accuracy.compare(reference, held)
    assert lane_accuracy.main([str(reference), str(tmp_path / "nothing")]) == 2
