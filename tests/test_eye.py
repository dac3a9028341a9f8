"""Eye height, width and centre on synthetic NRZ with known answers, and strobe offsets."""

import numpy as np
import pytest

from model.bits import crossings, prbs7
from model.eye import eye, sampling_offsets, summary

UI = 625e-12
T_BIT0 = 2e-9
DELAY = 187.5e-12
EDGE = 100e-12
LOW = 0.88
HIGH = 1.20
MIDDLE = 1.04
PS = 1e-12

BITS = prbs7(254)


def nrz(levels, shifts=None, seed=11):
    """Bit k flat at levels[k], entered by a linear edge centred on T_BIT0 + k*UI + DELAY + shifts[k].

    The time base is random (0.5 to 6 ps steps) plus every edge corner, as
    ngspice puts its breakpoints on a PWL source.
    """
    levels = np.asarray(levels, dtype=float)
    count = levels.size
    shifts = np.zeros(count) if shifts is None else np.asarray(shifts, dtype=float)
    middles = T_BIT0 + np.arange(count) * UI + DELAY + shifts
    begin = T_BIT0 - UI
    end = T_BIT0 + (count + 1) * UI

    corner_time = [begin]
    corner_level = [levels[0]]
    for index in range(1, count):
        corner_time += [middles[index] - EDGE / 2, middles[index] + EDGE / 2]
        corner_level += [levels[index - 1], levels[index]]
    corner_time.append(end)
    corner_level.append(levels[-1])

    rng = np.random.default_rng(seed)
    grid = begin + np.cumsum(rng.uniform(0.5 * PS, 6 * PS, int((end - begin) / (0.5 * PS))))
    time = np.unique(np.concatenate([corner_time, grid[grid < end]]))
    return time, np.interp(time, corner_time, corner_level)


def clean_levels(bits=BITS, low=LOW, high=HIGH):
    return np.where(bits == 1, high, low)


def edge_shifts(bits, rise, fall):
    """Shift of the edge entering each bit: rise on 0 to 1, fall on 1 to 0."""
    shifts = np.zeros(bits.size)
    previous = np.concatenate([[bits[0]], bits[:-1]])
    shifts[(previous == 0) & (bits == 1)] = rise
    shifts[(previous == 1) & (bits == 0)] = fall
    return shifts


# known answers

def test_clean_eye():
    time, voltage = nrz(clean_levels())
    result = eye(time, voltage, BITS, UI, T_BIT0, MIDDLE)

    # at the mid-level reference a clean NRZ opens for a whole UI between crossings
    assert result.height == pytest.approx(0.32, abs=1e-9)
    assert result.best_height == pytest.approx(0.32, abs=1e-9)
    assert result.width_ui * UI == pytest.approx(UI, abs=0.01 * PS)
    assert result.centre == pytest.approx(T_BIT0 + UI / 2 + DELAY, abs=0.01 * PS)
    assert result.phase_ui == pytest.approx(0.5 + DELAY / UI, abs=1e-5)


def test_crossing_spread_narrows_the_eye():
    # rising crossings 50 ps late and falling 50 ps early leave (625 - 100) / 625 UI
    time, voltage = nrz(clean_levels(), edge_shifts(BITS, 50 * PS, -50 * PS))
    result = eye(time, voltage, BITS, UI, T_BIT0, MIDDLE)
    assert result.width_ui == pytest.approx((625 - 100) / 625, abs=0.01 * PS / UI)
    assert result.centre == pytest.approx(T_BIT0 + UI / 2 + DELAY, abs=0.01 * PS)
    assert result.height == pytest.approx(0.32, abs=1e-9)


def test_late_rising_edges_move_the_centre():
    time, voltage = nrz(clean_levels(), edge_shifts(BITS, 60 * PS, 0.0))
    result = eye(time, voltage, BITS, UI, T_BIT0, MIDDLE)
    assert result.width_ui == pytest.approx((625 - 60) / 625, abs=0.01 * PS / UI)
    assert result.centre == pytest.approx(T_BIT0 + DELAY + (60 + 625) / 2 * PS, abs=0.01 * PS)
    assert result.height == pytest.approx(0.32, abs=1e-9)


def test_post_cursor_isi():
    # flat level = middle + 0.16 * s[k] + 0.03 * s[k-1] with s = +-1, so ones sit
    # at +0.13 or +0.19 and zeros at -0.13 or -0.19 around the middle
    sign = 2.0 * BITS - 1
    previous = np.concatenate([[sign[0]], sign[:-1]])
    time, voltage = nrz(MIDDLE + 0.16 * sign + 0.03 * previous)
    result = eye(time, voltage, BITS, UI, T_BIT0, MIDDLE)

    # a 0.32 V edge from -0.19 or +0.19 crosses 0.19 / 0.32 * 100 = 9.375 ps late,
    # every other edge crosses on time, so the eye runs from +9.375 ps to +625 ps
    assert result.height == pytest.approx(0.26, abs=1e-9)
    assert result.best_height == pytest.approx(0.26, abs=1e-9)
    assert result.width_ui * UI == pytest.approx((625 - 9.375) * PS, abs=0.01 * PS)
    assert result.centre == pytest.approx(T_BIT0 + DELAY + (9.375 + 625) / 2 * PS, abs=0.01 * PS)


def test_sinusoid_at_half_the_bit_rate():
    # A * sin(pi * x / UI), zero on every crossing and +-A at every bit centre,
    # alternating from bit to bit, so the centre opening loses 2A and the
    # crossings stay put
    amplitude = 0.04
    time, voltage = nrz(clean_levels())
    voltage = voltage + amplitude * np.sin(np.pi * (time - T_BIT0 - DELAY) / UI)
    result = eye(time, voltage, BITS, UI, T_BIT0, MIDDLE)

    assert result.height == pytest.approx(0.32 - 2 * amplitude, abs=2e-5)
    assert result.width_ui * UI == pytest.approx(UI, abs=0.01 * PS)
    assert result.centre == pytest.approx(T_BIT0 + UI / 2 + DELAY, abs=0.01 * PS)
    # the best phase is where the edges have just settled, 50 ps after the crossing
    assert result.best_height == pytest.approx(0.32 - 2 * amplitude * np.sin(np.pi * 50 / 625), abs=2e-5)


def test_reference_off_the_middle():
    # at 1.06 V the rising crossing is 6.25 ps late and the falling one 6.25 ps early
    time, voltage = nrz(clean_levels())
    result = eye(time, voltage, BITS, UI, T_BIT0, 1.06)
    assert result.width_ui * UI == pytest.approx((625 - 12.5) * PS, abs=0.01 * PS)
    assert result.centre == pytest.approx(T_BIT0 + UI / 2 + DELAY, abs=0.01 * PS)
    assert result.height == pytest.approx(0.32, abs=1e-9)


def test_reference_waveform_is_subtracted():
    time, voltage = nrz(clean_levels())
    common = 0.05 * np.sin(2 * np.pi * time / 7.3e-9)
    moving = eye(time, voltage + common, BITS, UI, T_BIT0, MIDDLE + common)
    assert moving.height == pytest.approx(0.32, abs=1e-9)
    assert moving.width_ui * UI == pytest.approx(UI, abs=0.01 * PS)
    assert moving.centre == pytest.approx(T_BIT0 + UI / 2 + DELAY, abs=0.01 * PS)

    fixed = eye(time, voltage + common, BITS, UI, T_BIT0, MIDDLE)
    assert fixed.height < 0.32 - 0.05


def test_closed_eye_reports_negative_height():
    # two 0.12 V post-cursors against a 0.16 V main cursor leave a one after
    # two zeros at -0.08 V and a zero after two ones at +0.08 V
    sign = 2.0 * BITS - 1
    first = np.concatenate([[sign[0]], sign[:-1]])
    second = np.concatenate([[sign[0]] * 2, sign[:-2]])
    time, voltage = nrz(MIDDLE + 0.16 * sign + 0.12 * first + 0.12 * second)
    result = eye(time, voltage, BITS, UI, T_BIT0, MIDDLE)
    assert result.width_ui == 0.0
    assert result.height == pytest.approx(-0.16, abs=1e-9)
    assert result.best_height == pytest.approx(-0.16, abs=1e-9)


def test_inverted_bits_close_the_eye():
    time, voltage = nrz(clean_levels())
    result = eye(time, voltage, 1 - BITS, UI, T_BIT0, MIDDLE)
    assert result.width_ui == 0.0
    assert result.height == pytest.approx(-0.32, abs=1e-9)


# the tolerances above must see these slips

def test_half_swing_halves_the_height():
    time, voltage = nrz(clean_levels(low=0.96, high=1.12))
    result = eye(time, voltage, BITS, UI, T_BIT0, MIDDLE)
    assert result.height == pytest.approx(0.16, abs=1e-9)


def test_wrong_ui_moves_or_closes_the_eye():
    time, voltage = nrz(clean_levels())
    right = eye(time, voltage, BITS, UI, T_BIT0, MIDDLE)

    half = eye(time, voltage, BITS, UI / 2, T_BIT0, MIDDLE)
    assert half.width_ui == 0.0
    assert half.height < 0

    # PRBS7 read at every other bit is PRBS7 again (here bit 2k+1 equals bit k),
    # so a doubled UI finds an eye, but a UI late and half as wide in its units
    double = eye(time, voltage, BITS[:120], 2 * UI, T_BIT0, MIDDLE)
    assert double.width_ui == pytest.approx(0.5, abs=1e-4)
    assert double.centre - right.centre == pytest.approx(UI, abs=0.01 * PS)


def test_bits_off_by_one():
    time, voltage = nrz(clean_levels())
    # each bit compared with the next slot, then with the slot before
    early = eye(time, voltage, BITS[1:], UI, T_BIT0, MIDDLE)
    late = eye(time, voltage, BITS[:-1], UI, T_BIT0 + UI, MIDDLE)
    for result in (early, late):
        assert abs(result.width_ui - 1.0) > 0.15
        assert not 0.0 <= result.phase_ui <= 1.0
    assert early.width_ui == pytest.approx(0.2, abs=1e-4)
    assert late.width_ui == pytest.approx(0.8, abs=1e-4)


def test_swapped_edges_change_the_centre():
    late_rise = nrz(clean_levels(), edge_shifts(BITS, 60 * PS, 0.0))
    early_fall = nrz(clean_levels(), edge_shifts(BITS, 0.0, -60 * PS))
    first = eye(*late_rise, BITS, UI, T_BIT0, MIDDLE)
    second = eye(*early_fall, BITS, UI, T_BIT0, MIDDLE)
    assert first.width_ui == pytest.approx(second.width_ui, abs=1e-6)
    assert first.centre - second.centre == pytest.approx(60 * PS, abs=0.01 * PS)


# worst one and worst zero

def dipped(index_pairs):
    levels = clean_levels()
    for index, change in index_pairs:
        levels[index] += change
    return nrz(levels)


def inside_runs(value):
    """Bits with the same value on both sides, away from any edge."""
    same = (BITS[1:-1] == value) & (BITS[:-2] == value) & (BITS[2:] == value)
    return np.flatnonzero(same) + 1


def test_lowest_one_either_order():
    runs = inside_runs(1)
    ones = np.flatnonzero(BITS == 1)
    for first, second in ((runs[2], runs[-3]), (ones[0], ones[-1])):
        for pairs in (((first, -0.03), (second, -0.05)), ((first, -0.05), (second, -0.03))):
            result = eye(*dipped(pairs), BITS, UI, T_BIT0, MIDDLE)
            assert result.height == pytest.approx(0.32 - 0.05, abs=1e-9)


def test_highest_zero_either_order():
    runs = inside_runs(0)
    zeros = np.flatnonzero(BITS == 0)
    for first, second in ((runs[2], runs[-3]), (zeros[0], zeros[-1])):
        for pairs in (((first, 0.02), (second, 0.04)), ((first, 0.04), (second, 0.02))):
            result = eye(*dipped(pairs), BITS, UI, T_BIT0, MIDDLE)
            assert result.height == pytest.approx(0.32 - 0.04, abs=1e-9)


def notched(mirror):
    """Clean NRZ with a disturbance toward the middle inside every bit, split into two eyes.

    Over the slot (x in ps from the entering crossing) it is 0.05 V from 50 to
    200 ps, peaks at 0.2 V at 250 ps and is gone by 300 ps, so the eye shuts
    from 236.67 to 260 ps and the earlier eye is the smaller one.
    """
    shape_x = np.array([0.0, 40.0, 50.0, 200.0, 250.0, 300.0, 625.0])
    shape_v = np.array([0.0, 0.0, 0.05, 0.05, 0.2, 0.0, 0.0])
    if mirror:
        shape_x, shape_v = 625.0 - shape_x[::-1], shape_v[::-1]
    time, voltage = nrz(clean_levels())
    slot = np.floor((time - T_BIT0 - DELAY) / UI).astype(int)
    inside = (slot >= 0) & (slot < BITS.size)
    position = (time - T_BIT0 - DELAY - slot * UI) / PS
    sign = np.where(inside, 2.0 * BITS[np.clip(slot, 0, BITS.size - 1)] - 1, 0.0)
    return time, voltage - sign * np.interp(position, shape_x, shape_v)


def test_better_of_two_eyes_either_order():
    later = eye(*notched(mirror=False), BITS, UI, T_BIT0, MIDDLE)
    assert later.width_ui * UI == pytest.approx((625 - 260) * PS, abs=0.01 * PS)
    assert later.centre == pytest.approx(T_BIT0 + DELAY + (260 + 625) / 2 * PS, abs=0.01 * PS)
    assert later.height == pytest.approx(0.32, abs=1e-9)

    earlier = eye(*notched(mirror=True), BITS, UI, T_BIT0, MIDDLE)
    assert earlier.width_ui * UI == pytest.approx((625 - 260) * PS, abs=0.01 * PS)
    assert earlier.centre == pytest.approx(T_BIT0 + DELAY + (625 - 260) / 2 * PS, abs=0.01 * PS)
    assert earlier.height == pytest.approx(0.32, abs=1e-9)


# missing or garbled input

def test_eye_rejects_garbled_input():
    time, voltage = nrz(clean_levels())
    with pytest.raises(ValueError):
        eye([], [], BITS, UI, T_BIT0, MIDDLE)
    with pytest.raises(ValueError):
        eye(time, voltage[:-1], BITS, UI, T_BIT0, MIDDLE)
    broken = voltage.copy()
    broken[1000] = np.nan
    with pytest.raises(ValueError):
        eye(time, broken, BITS, UI, T_BIT0, MIDDLE)
    backwards = time.copy()
    backwards[[1000, 1001]] = backwards[[1001, 1000]]
    with pytest.raises(ValueError):
        eye(backwards, voltage, BITS, UI, T_BIT0, MIDDLE)
    with pytest.raises(ValueError):
        eye(time, voltage, np.where(BITS == 1, 2, 0), UI, T_BIT0, MIDDLE)
    with pytest.raises(ValueError):
        eye(time, voltage, np.where(BITS == 1, np.nan, 0), UI, T_BIT0, MIDDLE)
    with pytest.raises(ValueError):
        eye(time, voltage, [], UI, T_BIT0, MIDDLE)
    with pytest.raises(ValueError):
        eye(time, voltage, np.ones(254), UI, T_BIT0, MIDDLE)
    with pytest.raises(ValueError):
        eye(time, voltage, BITS, UI, T_BIT0, np.full(time.size - 1, MIDDLE))
    with pytest.raises(ValueError):
        eye(time, voltage, BITS, UI, T_BIT0, np.nan)
    with pytest.raises(ValueError):
        eye(time, voltage, BITS, 0.0, T_BIT0, MIDDLE)
    with pytest.raises(ValueError):
        eye(time, voltage, BITS, UI, T_BIT0, MIDDLE, step=0.0)


def test_eye_rejects_bits_outside_the_waveform():
    time, voltage = nrz(clean_levels())
    # the sweep reaches half a UI before bit 0 and half a UI past the last bit
    with pytest.raises(ValueError):
        eye(time, voltage, BITS, UI, time[0], MIDDLE)
    with pytest.raises(ValueError):
        eye(time, voltage, np.concatenate([BITS, BITS[:2]]), UI, T_BIT0, MIDDLE)
    assert eye(time, voltage, BITS, UI, time[0] + UI / 2, MIDDLE).width_ui > 0


# strobe placement

def strobe(centre, rise_offset, fall_offset, count):
    """Differential clock whose rising crossings sample even bits and falling crossings odd bits."""
    edge = 60 * PS
    corner_time = [centre - UI]
    corner_level = [-0.2]
    for index in range(count):
        offset = rise_offset if index % 2 == 0 else fall_offset
        middle = centre + index * UI + offset
        start, stop = (-0.2, 0.2) if index % 2 == 0 else (0.2, -0.2)
        corner_time += [middle - edge / 2, middle + edge / 2]
        corner_level += [start, stop]
    time = np.arange(corner_time[0], corner_time[-1], 3.7 * PS)
    return time, np.interp(time, corner_time, corner_level)


def test_sampling_offsets_per_edge():
    centre = T_BIT0 + UI / 2 + DELAY
    time, difference = strobe(centre, 10 * PS, -15 * PS, 40)
    rising = crossings(time, difference, 0.0, "rise")
    falling = crossings(time, difference, 0.0, "fall")
    assert rising.size == falling.size == 20

    edges = np.concatenate([rising, falling])
    indices = np.concatenate([np.arange(0, 40, 2), np.arange(1, 40, 2)])
    offsets = sampling_offsets(edges, indices, centre, UI)
    assert offsets[:20] == pytest.approx(np.full(20, 10 * PS), abs=1e-3 * PS)
    assert offsets[20:] == pytest.approx(np.full(20, -15 * PS), abs=1e-3 * PS)

    result = summary(offsets)
    assert result["mean"] == pytest.approx(-2.5 * PS, abs=1e-3 * PS)
    assert result["worst"] == pytest.approx(-15 * PS, abs=1e-3 * PS)

    # rising edges taken for the odd bits put every edge a UI away
    swapped = summary(sampling_offsets(edges, indices ^ 1, centre, UI))
    assert abs(swapped["worst"]) > 0.9 * UI


def test_summary_worst_either_order():
    assert summary([-3.0, 2.0])["worst"] == -3.0
    assert summary([2.0, -3.0])["worst"] == -3.0
    assert summary([3.0, -2.0])["worst"] == 3.0
    assert summary([-2.0, 3.0])["worst"] == 3.0
    assert summary([1.0, 3.0, -2.0])["mean"] == pytest.approx(2.0 / 3.0)


def test_offsets_reject_garbled_input():
    with pytest.raises(ValueError):
        sampling_offsets([1e-9, 2e-9], [0], 0.0, UI)
    with pytest.raises(ValueError):
        sampling_offsets([], [], 0.0, UI)
    with pytest.raises(ValueError):
        sampling_offsets([np.nan], [0], 0.0, UI)
    with pytest.raises(ValueError):
        sampling_offsets([1e-9], [0.5], 0.0, UI)
    with pytest.raises(ValueError):
        sampling_offsets([1e-9], [0], 0.0, -UI)
    with pytest.raises(ValueError):
        summary([])
    with pytest.raises(ValueError):
        summary([1.0, np.nan])
