"""Bit decisions read from the slicer outputs, by the strobe bit that fired each one."""

import numpy
import pytest

from benches import lane
from model import bits as bitstream

UI = lane.UI
VDD = 1.2


def slicer_waves(bits, first_strobe, parity, decision=300e-12):
    """A slicer clock rising at each of its strobe bits and a latched output that follows."""
    time_axis = numpy.arange(0.0, first_strobe + (len(bits) + 4) * UI, 2e-12)
    clock = numpy.zeros_like(time_axis)
    q = numpy.zeros_like(time_axis)
    for index in range(parity, len(bits), 2):
        edge = first_strobe + index * UI
        clock[(time_axis >= edge) & (time_axis < edge + UI)] = VDD
        q[time_axis >= edge + decision] = VDD * bits[index]
    return time_axis, clock, q


def test_each_decision_lands_on_its_own_bit():
    bits = bitstream.prbs7(40)
    first = 2e-9
    for parity in (0, 1):
        time_axis, clock, q = slicer_waves(bits, first, parity)
        edges, indices, values = lane.decode(time_axis, clock, q, VDD, "rise", first, parity, len(bits))
        assert len(indices) >= 18
        assert numpy.all(indices % 2 == parity)
        assert numpy.allclose(edges, first + indices * UI, atol=3e-12)
        assert numpy.array_equal(values, bits[indices])


def test_a_strobe_one_ui_late_is_not_read_as_the_right_bits():
    bits = bitstream.prbs7(40)
    first = 2e-9
    time_axis, clock, q = slicer_waves(bits, first + UI, 0)
    edges, indices, values = lane.decode(time_axis, clock, q, VDD, "rise", first, 0, len(bits))
    assert len(indices) == 0
    edges, indices, values = lane.decode(time_axis, clock, q, VDD, "rise", first, 1, len(bits))
    assert bitstream.compare(bits[indices], values)["errors"] > 0


def test_garbled_waveform_fails():
    bits = bitstream.prbs7(20)
    time_axis, clock, q = slicer_waves(bits, 2e-9, 0)
    q[len(q) // 2:] = numpy.nan
    with pytest.raises(ValueError):
        edges, indices, values = lane.decode(time_axis, clock, q, VDD, "rise", 2e-9, 0, len(bits))
        bitstream.compare(bits[indices], values)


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
