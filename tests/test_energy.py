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


# supply currents for the rail noise

def test_decap_leakage_is_both_ends_shared_by_eight_lanes():
    parts = energy.decap_leakage({"leak_vdd_a": 8e-6, "leak_vddq_a": 4e-6}, 1.2)
    assert parts["decap_leak_vdd"] == pytest.approx(2 * 8e-6 * 1.2 * UI / 8)
    assert parts["decap_leak_vddq"] == pytest.approx(2 * 4e-6 * 1.2 * UI / 8)
    for figures in ({"leak_vdd_a": 8e-6}, {"leak_vdd_a": -1e-6, "leak_vddq_a": 0.0},
                    {"leak_vdd_a": "8u", "leak_vddq_a": 0.0}, None):
        with pytest.raises(ValueError):
            energy.decap_leakage(figures, 1.2)


def test_transmitter_supply_deck_puts_every_node_on_its_own_source(tmp_path):
    deck, _ = energy.transmitter_supply_deck(StubCorner(), tmp_path, {"pd_code": 38, "pu_code": 37},
                                             energy.SENSITIVITY_BITS, 0.05, "high")
    text = deck.read_text()
    for source in energy.CURRENT_SOURCES.values():
        assert "\nv%s %s 0 " % (source, source) in text
    assert "vvdd_near vdd_near 0 {vdd+0.0500}" in text
    assert "vvddq_near vddq_near 0 {vdd}\n" in text
    assert "xline near_pad far_pad line_ref line_long" in text
    assert " gnd" not in text.split(".subckt line_long")[1].split(".ends")[0]
    transmitter = [line for line in text.splitlines() if line.startswith("xtx ")][0].split()
    assert transmitter[-4:] == ["vdd_near", "vddq_near", "vss_near", "tx_dq"]
    far = [line for line in text.splitlines() if line.startswith("xrx ")][0].split()
    assert far[3:5] == ["vdd_far", "vdd_far"] and far[-4:] == ["vdd_far", "vddq_far", "vss_far", "rx_term"]


def synthetic_run(t_bit0=3e-9, step_ma=6.0, ripple_ma=0.5):
    """Node currents of a transmitter run: a clock ripple on VDD and the ODT current while low."""
    time_axis = numpy.arange(0, t_bit0 + 38 * UI, 1e-12)
    bits = numpy.array(energy.SUPPLY_BITS)
    position = numpy.clip(numpy.floor((time_axis - t_bit0) / UI).astype(int), 0, bits.size - 1)
    low = (bits[position] == 0) * step_ma * 1e-3
    ripple = ripple_ma * 1e-3 * numpy.sin(2 * numpy.pi * (time_axis - t_bit0) / (4 * UI))
    columns = {node: numpy.zeros(time_axis.size) for node in energy.CURRENT_SOURCES}
    columns["vddq_far"] = -low
    columns["vdd_near"] = -1e-3 + ripple
    columns["vss_near"] = low + 1e-3 - ripple
    return time_axis, [columns[node] for node in energy.CURRENT_SOURCES]


def test_transmitter_currents_split_static_period_and_edges():
    t_bit0 = 3e-9
    time_axis, columns = synthetic_run(t_bit0)
    templates = energy.transmitter_currents(time_axis, columns, t_bit0)
    assert templates["static_low"]["vddq_far"] == pytest.approx(-6e-3, rel=1e-3)
    assert templates["static_high"]["vddq_far"] == pytest.approx(0.0, abs=1e-9)
    assert templates["static_low"]["vdd_near"] == pytest.approx(-1e-3, rel=1e-3)
    rise = numpy.array(templates["rise"]["vddq_far"])
    pre = int(round(templates["pre_s"] / 5e-12))
    assert numpy.allclose(rise[:pre - 2], 0.0, atol=1e-9) and rise[-1] == pytest.approx(6e-3, rel=1e-3)
    assert numpy.array(templates["fall"]["vddq_far"])[-1] == pytest.approx(-6e-3, rel=1e-3)
    # the clock ripple goes to the period, aligned to bit 0, not into the edges
    period = numpy.array(templates["period"]["vdd_near"])
    assert period[25] == pytest.approx(0.5e-3 * numpy.sin(2 * numpy.pi * 25 / 500), rel=0.01)
    assert numpy.max(numpy.abs(templates["rise"]["vdd_near"])) < 1e-5
    with pytest.raises(ValueError):
        energy.transmitter_currents(time_axis, columns[:-1], t_bit0)


def test_edge_times_find_each_mid_swing_crossing():
    t_bit0 = 3e-9
    time_axis = numpy.arange(0, t_bit0 + 16 * UI, 1e-12)
    position = (time_axis - t_bit0) / UI
    pad = 0.6 + 0.6 * numpy.clip(position - 7.9, 0, 0.2) / 0.2 - 0.6 * numpy.clip(position - 11.8, 0, 0.2) / 0.2
    times = energy.edge_times(time_axis, pad, t_bit0, energy.SENSITIVITY_EDGES)
    assert times["rise"] == pytest.approx(t_bit0 + 8.0 * UI, abs=1e-12)
    assert times["fall"] == pytest.approx(t_bit0 + 11.9 * UI, abs=1e-12)
    with pytest.raises(energy.ngspice.SimulationError):
        energy.edge_times(time_axis, numpy.full(time_axis.size, 0.6), t_bit0, energy.SENSITIVITY_EDGES)


def test_sensitivity_is_the_delay_change_per_volt():
    edges = {"high": {"rise": 1.000e-9, "fall": 2.000e-9}, "low": {"rise": 1.030e-9, "fall": 2.040e-9}}
    figures = energy.sensitivity_figures(edges, {"high": 170e-12, "low": 185e-12})
    assert figures["clock_to_pad_rise_s_per_v"] == pytest.approx(-0.30e-9)
    assert figures["clock_to_pad_fall_s_per_v"] == pytest.approx(-0.40e-9)
    assert figures["clock_to_pad_s_per_v"] == pytest.approx(-0.35e-9)
    assert figures["strobe_s_per_v"] == pytest.approx(-0.15e-9)
    with pytest.raises(ValueError):
        energy.sensitivity_figures({"high": edges["high"]}, {"high": 1e-10, "low": 1e-10})
    with pytest.raises(ValueError):
        energy.sensitivity_figures(edges, {"high": 0.0, "low": 1e-6})


def test_receive_currents_start_at_the_strobe_and_time_its_path():
    period = 1.25e-9
    first = 3.125e-9
    time_axis = numpy.arange(0, first + 7 * period, 1e-12)
    phase = numpy.mod(time_axis - first, period) / period
    pad = numpy.where(phase < 0.5, 0.3, -0.3)
    ports = numpy.where(numpy.mod(time_axis - first - 80e-12, period) / period < 0.5, 0.2, -0.2)
    clock_rise = numpy.where(numpy.mod(time_axis - first - 170e-12, period) / period < 0.4, 1.2, 0.0)
    clock_fall = numpy.where(numpy.mod(time_axis - first - period / 2 - 170e-12, period) / period < 0.4, 1.2, 0.0)
    sampler = -1e-3 - 1e-3 * (numpy.mod(time_axis - first - 170e-12, period) < 20e-12)
    path = numpy.full(time_axis.size, -2.3e-3)
    table = [time_axis, pad / 2, -pad / 2, ports / 2, -ports / 2, clock_rise, clock_fall, sampler, path]
    waves = energy.receive_currents(table, first, 1.2)
    assert waves["pad_to_clock_s"] == pytest.approx(170e-12, abs=2e-12)
    assert waves["clock_s"] == pytest.approx(90e-12, abs=2e-12)
    drawn = -numpy.array(waves["sampler"]["vdd_far"])
    assert numpy.argmax(drawn) == pytest.approx(18, abs=1)
    assert numpy.allclose(numpy.array(waves["strobe_path"]["vss_far"]), 2.3e-3)
    with pytest.raises(ValueError):
        energy.receive_currents(table[:-1], first, 1.2)


def test_every_far_pad_holds_its_odt_gates(tmp_path):
    # the ODT predrivers never switch, so each deck includes rx_term_held in place of rx_term
    for name, bits in (("dq", [1, 0] * 8), ("dqs", [1, 0] * 8)):
        deck, _ = energy.tx_deck(StubCorner(), tmp_path, {"pd_code": 38, "pu_code": 37}, bits, name)
        text = deck.read_text()
        assert "circuits/rx_term_held.spice" in text
        assert "circuits/rx_term.spice" not in text
