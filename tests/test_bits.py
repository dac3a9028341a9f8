"""PRBS7, word packing, crossings, sampling and bit comparison."""

import numpy as np
import pytest

from model.bits import compare, crossings, prbs7, sample, split, unwords, words

# seed 0x7F, b[n] = b[n-7] ^ b[n-6], worked by hand from the polynomial
PRBS7_FIRST_16 = "0000001000001100"


def digits(text):
    return np.array([int(character) for character in text], dtype=np.uint8)


# prbs7

def test_prbs7_first_bits():
    assert "".join(str(bit) for bit in prbs7(16)) == PRBS7_FIRST_16


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    assert bits.dtype == np.uint8
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert int(bits[:127].sum()) == 64

    # every non-zero 7-bit window once per period, so no shorter period
    windows = {tuple(np.roll(bits[:127], -index)[:7]) for index in range(127)}
    assert len(windows) == 127
    assert (0,) * 7 not in windows


def test_prbs7_recurrence():
    bits = prbs7(300).astype(int)
    assert np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])


def test_prbs7_seed_rotates_the_sequence():
    reference = prbs7(127)
    other = prbs7(127, state=0x01)
    assert not np.array_equal(other, reference)
    shifts = [shift for shift in range(127) if np.array_equal(np.roll(reference, -shift), other)]
    assert len(shifts) == 1


def test_prbs7_rejects_bad_arguments():
    with pytest.raises(ValueError):
        prbs7(10, state=0)
    with pytest.raises(ValueError):
        prbs7(10, state=0x80)
    with pytest.raises(ValueError):
        prbs7(-1)
    with pytest.raises(ValueError):
        prbs7(2.5)
    assert prbs7(0).size == 0


# words and streams

def test_words_lsb_first():
    first = digits(PRBS7_FIRST_16)
    assert words(first).tolist() == [(1 << 6) | (1 << 12) | (1 << 13)]

    single = np.zeros(32, dtype=np.uint8)
    single[15] = 1
    single[16] = 1
    assert words(single).tolist() == [0x8000, 0x0001]
    assert words(digits("1101"), width=4).tolist() == [0b1011]


def test_words_round_trip():
    bits = prbs7(16 * 127)
    packed = words(bits)
    assert packed.size == 127
    assert np.array_equal(unwords(packed), bits)
    assert unwords([0x3040]).tolist() == digits(PRBS7_FIRST_16).tolist()


def test_words_reject_garbled_input():
    with pytest.raises(ValueError):
        words(prbs7(254))
    with pytest.raises(ValueError):
        words(np.array([0, 1, 2, 0]), width=4)
    with pytest.raises(ValueError):
        words(np.array([0, 1, np.nan, 0]), width=4)
    with pytest.raises(ValueError):
        unwords([0x10000])
    with pytest.raises(ValueError):
        unwords([-1])
    with pytest.raises(ValueError):
        unwords([1.5])
    with pytest.raises(ValueError):
        unwords([np.nan])
    with pytest.raises(ValueError):
        words(prbs7(16), width=0)


def test_split_deals_bits_in_turn():
    streams = split(digits("10010110"))
    assert streams.tolist() == [[1, 0], [0, 1], [0, 1], [1, 0]]
    assert split(digits("110100"), count=2).tolist() == [[1, 0, 0], [1, 1, 0]]
    with pytest.raises(ValueError):
        split(digits("1101001"))
    with pytest.raises(ValueError):
        split(np.array([0, 1, 3, 0]))


# crossings

def triangle():
    # 0 V at 0, 1 V at 100 ps, 0 V at 300 ps, 1 V at 400 ps; non-uniform steps
    corners_t = np.array([0.0, 100.0, 300.0, 400.0]) * 1e-12
    corners_v = np.array([0.0, 1.0, 0.0, 1.0])
    rng = np.random.default_rng(7)
    time = np.unique(np.concatenate([corners_t, rng.uniform(0, 400e-12, 57)]))
    return time, np.interp(time, corners_t, corners_v)


def test_crossings_known_times():
    time, voltage = triangle()
    assert crossings(time, voltage, 0.25, "rise") == pytest.approx([25e-12, 325e-12], abs=1e-18)
    assert crossings(time, voltage, 0.25, "fall") == pytest.approx([250e-12], abs=1e-18)
    assert crossings(time, voltage, 0.75, "fall") == pytest.approx([150e-12], abs=1e-18)


def test_crossings_level_on_a_sample_counts_once():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    voltage = np.array([0.0, 0.5, 0.5, 1.0, 0.0])
    assert crossings(time, voltage, 0.5, "rise").tolist() == [1.0]
    assert crossings(time, voltage, 0.5, "fall") == pytest.approx([3.5])
    assert crossings(time, voltage, 2.0, "rise").size == 0


def test_crossings_reject_garbled_input():
    time, voltage = triangle()
    with pytest.raises(ValueError):
        crossings(time, voltage, 0.5, "either")
    with pytest.raises(ValueError):
        crossings(time, voltage, 0.5, "Rise")
    with pytest.raises(ValueError):
        crossings([], [], 0.5, "rise")
    with pytest.raises(ValueError):
        crossings(time, voltage[:-1], 0.5, "rise")
    with pytest.raises(ValueError):
        crossings(time[::-1], voltage, 0.5, "rise")
    with pytest.raises(ValueError):
        crossings(np.array([0.0, 1.0, 1.0]), np.array([0.0, 1.0, 0.0]), 0.5, "rise")
    broken = voltage.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError):
        crossings(time, broken, 0.5, "rise")
    with pytest.raises(ValueError):
        crossings(time, voltage, np.nan, "rise")


# sampling

def test_sample_thresholds():
    time, voltage = triangle()
    instants = np.array([10, 50, 90, 200, 290, 350]) * 1e-12
    # 0.1, 0.5, 0.9, 0.5, 0.05, 0.5 V
    assert sample(time, voltage, instants, 0.3, 0.7).tolist() == [0, -1, 1, -1, 0, -1]
    assert sample(time, voltage, instants, 0.45, 0.45).tolist() == [0, 1, 1, 1, 0, 1]
    assert sample(time, voltage, [0.0, 400e-12], 0.3, 0.7).tolist() == [0, 1]


def test_sample_rejects_garbled_input():
    time, voltage = triangle()
    with pytest.raises(ValueError):
        sample(time, voltage, [401e-12], 0.3, 0.7)
    with pytest.raises(ValueError):
        sample(time, voltage, [-1e-12], 0.3, 0.7)
    with pytest.raises(ValueError):
        sample(time, voltage, [np.nan], 0.3, 0.7)
    with pytest.raises(ValueError):
        sample(time, voltage, [50e-12], 0.7, 0.3)
    with pytest.raises(ValueError):
        sample([], [], [0.0], 0.3, 0.7)


# comparison

def test_compare_counts_errors_and_undecided():
    sent = digits("0110100111")
    assert compare(sent, sent) == {"compared": 10, "errors": 0, "undecided": 0, "first_error": None}

    received = sent.astype(np.int8)
    received[4] ^= 1
    received[8] = -1
    assert compare(sent, received) == {"compared": 10, "errors": 2, "undecided": 1, "first_error": 4}


def test_compare_first_error_either_kind_first():
    sent = digits("0110100111")
    wrong_then_undecided = sent.astype(np.int8)
    wrong_then_undecided[2] ^= 1
    wrong_then_undecided[6] = -1
    undecided_then_wrong = sent.astype(np.int8)
    undecided_then_wrong[2] = -1
    undecided_then_wrong[6] ^= 1
    assert compare(sent, wrong_then_undecided)["first_error"] == 2
    assert compare(sent, undecided_then_wrong)["first_error"] == 2

    later = sent.astype(np.int8)
    later[9] ^= 1
    later[3] ^= 1
    assert compare(sent, later)["first_error"] == 3


def test_compare_rejects_garbled_input():
    sent = digits("0110")
    with pytest.raises(ValueError):
        compare(sent, [0, 1, 1])
    with pytest.raises(ValueError):
        compare([], [])
    with pytest.raises(ValueError):
        compare(sent, [0, 1, 2, 0])
    with pytest.raises(ValueError):
        compare(sent, [0, 1, np.nan, 0])
    with pytest.raises(ValueError):
        compare([0, 1, -1, 0], sent)
    with pytest.raises(ValueError):
        compare([0, 1, np.nan, 0], sent)
    with pytest.raises(ValueError):
        compare(sent, ["0", "1", "1", "0"])
