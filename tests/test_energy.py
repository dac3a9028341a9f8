"""Tests of the supply energy integration and the energy decks."""

import math

import numpy
import pytest

from benches import energy

UI = energy.UI


def constant_run(milliamps, bits=20, points=400):
    time_axis = numpy.linspace(0, bits * UI, points)
    return time_axis, numpy.full(points, milliamps * 1e-3)


def test_constant_current_gives_charge_times_voltage():
    time_axis, current = constant_run(-2.0)
    joules = energy.supply_energy(time_axis, current, 1.2, 2 * UI, 10)
    assert joules == pytest.approx(2e-3 * 1.2 * UI, rel=1e-9)


def test_sign_of_a_sinking_source_is_negative():
    time_axis, current = constant_run(1.0)
    assert energy.supply_energy(time_axis, current, 1.2, 0.0, 4) == pytest.approx(-1e-3 * 1.2 * UI)


def test_one_pulse_a_bit_counts_once_per_bit():
    # a triangle of 4 mA peak and 100 ps base in every bit: 0.2 pC a bit
    time_axis = numpy.arange(0, 12 * UI, 1e-12)
    phase = numpy.mod(time_axis, UI)
    current = -4e-3 * numpy.clip(1 - numpy.abs(phase - 200e-12) / 50e-12, 0, None)
    joules = energy.supply_energy(time_axis, current, 1.0, UI, 8)
    assert joules == pytest.approx(0.2e-12, rel=1e-3)
    assert energy.supply_energy(time_axis, current, 2.0, UI, 8) == pytest.approx(0.4e-12, rel=1e-3)


def test_window_edges_between_time_points_are_interpolated():
    time_axis = numpy.array([0.0, 1.0, 2.0, 3.0]) * UI
    current = numpy.array([0.0, -2.0, -2.0, 0.0])
    # from 0.5 to 2.5 bits: 0.75 + 2 + 0.75 in units of UI at 1 A, over two bits
    assert energy.supply_energy(time_axis, current, 1.0, 0.5 * UI, 2) == pytest.approx(3.5 * UI / 2)


@pytest.mark.parametrize("bits", [2.5, 0, -3, True, "8"])
def test_window_of_no_whole_bits_fails(bits):
    time_axis, current = constant_run(-1.0)
    with pytest.raises(ValueError):
        energy.supply_energy(time_axis, current, 1.2, 0.0, bits)


def test_window_beyond_the_run_fails():
    time_axis, current = constant_run(-1.0, bits=10)
    with pytest.raises(ValueError):
        energy.supply_energy(time_axis, current, 1.2, 2 * UI, 9)
    with pytest.raises(ValueError):
        energy.supply_energy(time_axis, current, 1.2, -UI, 2)


@pytest.mark.parametrize("where", ["current", "time"])
def test_nan_fails(where):
    time_axis, current = constant_run(-1.0)
    if where == "current":
        current[100] = math.nan
    else:
        time_axis[100] = math.nan
    with pytest.raises(ValueError):
        energy.supply_energy(time_axis, current, 1.2, 0.0, 4)


def test_time_running_backwards_fails():
    time_axis, current = constant_run(-1.0)
    time_axis[50], time_axis[51] = time_axis[51], time_axis[50]
    with pytest.raises(ValueError):
        energy.supply_energy(time_axis, current, 1.2, 0.0, 4)


def test_missing_or_extra_column_fails():
    time_axis, current = constant_run(-1.0)
    with pytest.raises(ValueError):
        energy.energies([time_axis, current], ("tx", "vddq_tx"), 1.2, 0.0, 4)
    with pytest.raises(ValueError):
        energy.energies([time_axis, current, current], ("tx",), 1.2, 0.0, 4)
    with pytest.raises(ValueError):
        energy.supply_energy(time_axis, current[:-1], 1.2, 0.0, 4)


def test_energies_keeps_each_source_apart():
    time_axis, current = constant_run(-1.0)
    values = energy.energies([time_axis, current, 3 * current], ("tx", "vddq_tx"), 1.0, 0.0, 4)
    assert values["vddq_tx"] == pytest.approx(3 * values["tx"])
    assert values["tx"] == pytest.approx(1e-3 * UI)


class StubCorner:
    name = "tt"
    vdd = 1.2

    def includes(self):
        return '.include "header.spice"\n.include "cells.spice"\n'


def test_transmit_deck_puts_each_block_on_its_own_supply(tmp_path):
    deck, _ = energy.tx_deck(StubCorner(), tmp_path, {"pd_code": 38, "pu_code": 37}, [1, 0] * 8, "dq")
    text = deck.read_text()
    for name in energy.TX_SOURCES:
        assert "\nv%s %s 0 {vdd}\n" % (name, name) in text
    transmitter = [line for line in text.splitlines() if line.startswith("xtx ")][0].split()
    assert transmitter[-5:] == ["near", "tx", "vddq_tx", "vss", "tx_dq"]
    assert transmitter[-18] == "tx"
    assert transmitter[-17:-11] == ["tx", "vss", "vss", "tx", "vss", "tx"]
    assert transmitter[-11:-5] == ["tx", "vss", "vss", "tx", "tx", "vss"]
    far = [line for line in text.splitlines() if line.startswith("xrx ")][0].split()
    assert far[1] == "far_pad" and far[3:5] == ["far", "vss"] and far[-3:] == ["vddq_far", "vss", "rx_term"]
    clock_buffers = [line.split() for line in text.splitlines()
                     if line.startswith("xcdq_") and line.endswith("sg13g2_buf_4")]
    assert len(clock_buffers) == 4 and all(words[3] == "clk_tx" for words in clock_buffers)
    assert "wrdata energy_dq.dat %s" % " ".join("i(v%s)" % name for name in energy.TX_SOURCES) in text


def test_receive_clock_alternates_each_bit():
    text = energy.clock_sources(1e-9, 1e-9 + 4 * UI, 1.2, 0.8)
    ck_p = text.splitlines()[0]
    levels = [float(word) for word in ck_p.split("(")[1].rstrip(")").split()[1::2]]
    assert levels[:5] == [0.8, 0.8, 1.2, 1.2, 0.8]


def test_open_level_puts_the_pad_at_its_level_through_one_odt_leg():
    vddq = 1.2
    for level in (0.25, 0.9):
        source = energy.open_level(level, vddq)
        pad = source + (vddq - source) * energy.LINE_OHMS / (energy.LINE_OHMS + energy.ODT_SHORT_OHMS)
        assert abs(pad - level) < 1e-12
    assert energy.open_level(vddq, vddq) == vddq
    assert abs(energy.open_level(0.25, vddq) - (0.25 - 50 * 0.95 / 240)) < 1e-12
