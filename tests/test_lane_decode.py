"""Bit decisions read from the slicer outputs before the next strobe edge of their direction, by the strobe bit that fired each one."""

import numpy
import pytest

from benches import lane
from model import bits as bitstream

UI = lane.UI
VDD = 1.2
SWING = 0.4
SETUP = 75e-12  # gearbox flop setup plus clock skew
STROBE_EDGE = 40e-12
Q_EDGE = 20e-12


def slicer_waves(bits, first_strobe, parity, decision=300e-12):
    """A CML strobe (ck_p - ck_n) that rises at even strobe bits and falls at odd ones, and the
    slicer output of one parity, which takes each bit a decision time after its firing crossing.
    """
    stop = first_strobe + (len(bits) + 4) * UI
    corners = [0.0]
    strobe_levels = [-SWING]
    for index in range(len(bits) + 2):
        middle = first_strobe + index * UI
        level = SWING if index % 2 == 0 else -SWING
        corners += [middle - STROBE_EDGE / 2, middle + STROBE_EDGE / 2]
        strobe_levels += [-level, level]
    corners.append(stop)
    strobe_levels.append(strobe_levels[-1])

    q_corners = [0.0]
    q_levels = [0.0]
    for index in range(parity, len(bits), 2):
        middle = first_strobe + index * UI + decision
        q_corners += [middle - Q_EDGE / 2, middle + Q_EDGE / 2]
        q_levels += [q_levels[-1], VDD * bits[index]]
    q_corners.append(stop)
    q_levels.append(q_levels[-1])

    time_axis = numpy.unique(numpy.concatenate([numpy.arange(0.0, stop, 2e-12), corners, q_corners]))
    strobe = numpy.interp(time_axis, corners, strobe_levels)
    return time_axis, strobe, numpy.interp(time_axis, q_corners, q_levels)


def test_each_decision_is_read_before_the_next_edge_of_its_direction():
    bits = bitstream.prbs7(40)
    first = 2e-9
    for parity, direction in ((0, "rise"), (1, "fall")):
        time_axis, strobe, q = slicer_waves(bits, first, parity)
        edges, indices, values, reads = lane.decode(time_axis, strobe, q, VDD, direction, first, parity,
                                                    len(bits))
        assert len(indices) >= 18
        assert numpy.all(indices % 2 == parity)
        assert numpy.allclose(edges, first + indices * UI, atol=1e-12)
        assert numpy.allclose(reads, edges + 2 * UI - SETUP, atol=1e-12)
        assert numpy.array_equal(values, bits[indices])
        slack = lane.read_slack(time_axis, q, VDD, edges, reads)
        assert numpy.allclose(slack, 2 * UI - SETUP - 300e-12, atol=1e-12)


def test_a_decision_after_the_read_instant_is_missed():
    bits = bitstream.prbs7(40)
    first = 2e-9
    read_after = 2 * UI - SETUP
    time_axis, strobe, q = slicer_waves(bits, first, 0, decision=read_after - 15e-12)
    edges, indices, values, reads = lane.decode(time_axis, strobe, q, VDD, "rise", first, 0, len(bits))
    assert bitstream.compare(bits[indices], values)["errors"] == 0
    time_axis, strobe, q = slicer_waves(bits, first, 0, decision=read_after + 15e-12)
    edges, indices, values, reads = lane.decode(time_axis, strobe, q, VDD, "rise", first, 0, len(bits))
    assert bitstream.compare(bits[indices], values)["errors"] > 0


def test_swapped_strobe_ports_are_not_read_as_the_right_bits():
    bits = bitstream.prbs7(40)
    first = 2e-9
    time_axis, strobe, q = slicer_waves(bits, first, 0)
    edges, indices, values, reads = lane.decode(time_axis, -strobe, q, VDD, "rise", first, 0, len(bits))
    assert len(indices) == 0
    edges, indices, values, reads = lane.decode(time_axis, -strobe, q, VDD, "rise", first, 1, len(bits))
    assert bitstream.compare(bits[indices], values)["errors"] > 0


def test_garbled_waveform_fails():
    bits = bitstream.prbs7(20)
    time_axis, strobe, q = slicer_waves(bits, 2e-9, 0)
    garbled = q.copy()
    garbled[len(q) // 2:] = numpy.nan
    with pytest.raises(ValueError):
        lane.decode(time_axis, strobe, garbled, VDD, "rise", 2e-9, 0, len(bits))
    garbled = strobe.copy()
    garbled[len(strobe) // 2:] = numpy.nan
    with pytest.raises(ValueError):
        lane.decode(time_axis, garbled, q, VDD, "rise", 2e-9, 0, len(bits))
    with pytest.raises(ValueError):
        lane.decode(time_axis, strobe, q, VDD, "both", 2e-9, 0, len(bits))


def test_agreement_is_relative_to_the_transistor_figure():
    assert lane.error_pct(220.0, 200.0) == pytest.approx(10.0)
    assert lane.error_pct(180.0, 200.0) == pytest.approx(10.0)
    # the transistor figure is the reference: a swapped pair gives another answer
    assert lane.error_pct(200.0, 220.0) == pytest.approx(9.0909, rel=1e-4)
    assert lane.error_pct(400.0, 200.0) == pytest.approx(100.0)


def test_agreement_refuses_a_missing_transistor_figure():
    for bad in (0.0, -1.0, float("nan")):
        with pytest.raises(ValueError):
            lane.error_pct(200.0, bad)


def test_a_time_printed_twice_is_dropped():
    time_axis = numpy.array([0.0, 1e-12, 1e-12, 2e-12])
    table = lane.increasing([time_axis, numpy.array([0.0, 0.1, 0.2, 0.3])])
    assert numpy.array_equal(table[0], [0.0, 1e-12, 2e-12])
    assert numpy.array_equal(table[1], [0.0, 0.1, 0.3])
