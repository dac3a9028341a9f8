"""Driver bench measurements on synthetic pad waveforms, and block results that must fail."""


import numpy
import pytest

from benches import blocks, ngspice, tx, tx_stimulus
from model import bits as bitstream

UI = tx_stimulus.UI
T_BIT0 = 3e-9


def pad_wave(data, rise=60e-12, fall=40e-12, rise_delay=0.0, fall_delay=0.0, even_delay=0.0,
             low=0.6, high=1.2):
    """Linear pad edges centred on each bit boundary, moved by the given delays."""
    time_axis = numpy.arange(0, T_BIT0 + (len(data) + 2) * UI, 1e-12)
    level = numpy.full(time_axis.size, high if data[0] else low)
    for index in range(1, len(data)):
        if data[index] == data[index - 1]:
            continue
        rising = bool(data[index])
        span = (rise if rising else fall) / 0.6
        centre = T_BIT0 + index * UI + (rise_delay if rising else fall_delay)
        centre += even_delay if index % 2 == 0 else 0.0
        fraction = numpy.clip((time_axis - centre) / span + 0.5, 0, 1)
        after = time_axis >= centre - span / 2
        start, end = (low, high) if rising else (high, low)
        level[after] = start + (end - start) * fraction[after]
    return time_axis, level


def test_edges_levels_and_bits_of_a_known_wave():
    data = bitstream.prbs7(48)
    time_axis, pad = pad_wave(data)
    figures = tx.edge_figures(time_axis, pad, data, T_BIT0)
    assert figures["rise_20_80_s"] == pytest.approx(60e-12, abs=0.5e-12)
    assert figures["fall_20_80_s"] == pytest.approx(40e-12, abs=0.5e-12)
    assert figures["low_v"] == pytest.approx(0.6)
    assert figures["high_v"] == pytest.approx(1.2)
    assert figures["clock_to_pad_s"] == pytest.approx(tx_stimulus.CLOCK_TO_PAD, abs=0.5e-12)
    assert figures["errors"] == 0
    assert figures["bits_compared"] == 44


def test_rise_fall_and_even_odd_delays_are_told_apart():
    data = bitstream.prbs7(48)
    time_axis, pad = pad_wave(data, rise_delay=10e-12, fall_delay=-4e-12, even_delay=6e-12)
    figures = tx.edge_figures(time_axis, pad, data, T_BIT0)
    assert figures["clock_to_pad_rise_s"] - figures["clock_to_pad_fall_s"] == pytest.approx(14e-12, abs=0.5e-12)
    assert figures["clock_to_pad_even_s"] - figures["clock_to_pad_odd_s"] == pytest.approx(6e-12, abs=0.5e-12)


def test_a_wrong_bit_is_counted():
    data = bitstream.prbs7(48)
    sent = data.copy()
    sent[20] ^= 1
    time_axis, pad = pad_wave(sent)
    with pytest.raises(ngspice.SimulationError):
        # the flipped bit leaves an expected edge without a crossing
        tx.edge_figures(time_axis, pad, data, T_BIT0)


def test_swapped_edges_fail():
    data = bitstream.prbs7(48)
    time_axis, pad = pad_wave(data, low=1.2, high=0.6)
    with pytest.raises(ngspice.SimulationError):
        tx.edge_figures(time_axis, pad, data, T_BIT0)


def test_an_offset_result_without_a_slicer_fails(monkeypatch):
    monkeypatch.setattr(blocks.offset, "nominal_offset", lambda corner, folder: {"rise": 1e-3})
    with pytest.raises(KeyError):
        blocks.slicer_offset(None, None)


def test_offset_result_keeps_each_slicer(monkeypatch):
    monkeypatch.setattr(blocks.offset, "nominal_offset", lambda corner, folder: {"rise": 1e-3, "fall": -2e-3})
    assert blocks.slicer_offset(None, None) == {"rise": 1e-3, "fall": -2e-3}


def test_unknown_setting_fails():
    with pytest.raises(ValueError):
        blocks.measure(None, "/nonexistent", "medium")


def test_driver_iv_with_the_wrong_sign_fails():
    pad = numpy.linspace(0, 1.2, 13)
    iv = {"low": {"pad_v": pad.tolist(), "current_a": (-pad / 48).tolist()},
          "high": {"pad_v": pad.tolist(), "current_a": ((1.2 - pad) / 48).tolist()}}
    with pytest.raises(ngspice.SimulationError):
        tx.check_iv(iv, 1.2)
    iv["low"]["current_a"] = (pad / 48).tolist()
    assert tx.check_iv(iv, 1.2) == pytest.approx((48.0, 48.0))
