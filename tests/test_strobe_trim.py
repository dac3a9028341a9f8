"""Strobe trim bench: edge timing, figures and the held form."""

import math
import shutil
from pathlib import Path

import numpy
import pytest

from benches import ngspice, strobe_trim

PERIOD = strobe_trim.PERIOD


def sine(delay, stop=6e-9, step=25e-12):
    times = numpy.arange(0.0, stop, step)
    return times, numpy.sin(2 * math.pi * (times - delay) / PERIOD)


# crossings

def test_crossings_of_a_sine_fall_on_its_zeros():
    times, values = sine(0.1e-9)
    rising = strobe_trim.crossings(times, values, True)
    falling = strobe_trim.crossings(times, values, False)
    assert rising[:3] == pytest.approx([0.1e-9 + k * PERIOD for k in (0, 1, 2)], abs=0.05e-12)
    assert falling[:3] == pytest.approx([0.1e-9 + PERIOD / 2 + k * PERIOD for k in (0, 1, 2)], abs=0.05e-12)


def test_crossings_keep_the_direction():
    times, values = sine(0.1e-9)
    assert not numpy.any(numpy.isin(numpy.round(strobe_trim.crossings(times, values, True) * 1e12),
                                    numpy.round(strobe_trim.crossings(times, values, False) * 1e12)))


@pytest.mark.parametrize("spoil", ["nan", "short", "backwards"])
def test_crossings_refuse_a_garbled_waveform(spoil):
    times, values = sine(0.1e-9)
    if spoil == "nan":
        values[40] = math.nan
    elif spoil == "short":
        values = values[:-3]
    else:
        times = times[::-1].copy()
    with pytest.raises(ngspice.SimulationError):
        strobe_trim.crossings(times, values, True)


# edge pairing

def test_edge_delay_pairs_the_launching_edge():
    inputs = numpy.array([1.0, 2.25, 3.5, 4.75]) * 1e-9
    outputs = numpy.array([3.6e-9])
    assert strobe_trim.edge_delay(inputs, outputs, 3e-9, 4e-9, 0.1e-9) == pytest.approx(0.1e-9)
    assert strobe_trim.edge_delay(inputs, outputs, 3e-9, 4e-9, 1.3e-9) == pytest.approx(1.35e-9)


def test_edge_delay_needs_exactly_one_output_edge():
    inputs = numpy.array([1.0, 2.25]) * 1e-9
    with pytest.raises(ngspice.SimulationError):
        strobe_trim.edge_delay(inputs, numpy.array([]), 0, 4e-9, 0.1e-9)
    with pytest.raises(ngspice.SimulationError):
        strobe_trim.edge_delay(inputs, numpy.array([2.3e-9, 3.5e-9]), 0, 4e-9, 0.1e-9)


def edges_to_wave(times, rises, falls, width=10e-12):
    """A differential clock from -1 to 1 that crosses zero exactly at the given edges."""
    values = numpy.full_like(times, -1.0)
    for rise, fall in zip(rises, falls):
        values += numpy.tanh((times - rise) / (2 * width)) - numpy.tanh((times - fall) / (2 * width))
    return values


def test_static_delays_read_rise_and_fall_apart():
    codes = [0, 128]
    stop = strobe_trim.WARMUP + len(codes) * strobe_trim.STATIC_SLOT
    times = numpy.arange(0.0, stop, 5e-12)
    sources = numpy.arange(-4, 12) * PERIOD + strobe_trim.FIRST_EDGE
    split = strobe_trim.WARMUP + strobe_trim.STATIC_SLOT
    rises_in, falls_in = sources + 60e-12, sources + PERIOD / 2 + 60e-12
    rises_out = numpy.where(rises_in + 0.30e-9 < split, rises_in + 0.30e-9, rises_in + 0.95e-9)
    falls_out = numpy.where(falls_in + 0.31e-9 < split, falls_in + 0.31e-9, falls_in + 0.93e-9)
    run = {"time": times, "in": edges_to_wave(times, rises_in, falls_in),
           "out": edges_to_wave(times, rises_out, falls_out)}
    rise, fall, offsets = strobe_trim.static_delays(run, codes)
    assert rise == pytest.approx([0.30e-9, 0.95e-9], abs=0.2e-12)
    assert fall == pytest.approx([0.31e-9, 0.93e-9], abs=0.2e-12)
    assert offsets[:, 0] == pytest.approx([0.36e-9, 1.01e-9], abs=0.2e-12)
    assert offsets[:, 1] == pytest.approx([0.37e-9, 0.99e-9], abs=0.2e-12)


# figures

def curve(steps, duty_ps=0.0):
    mean = numpy.concatenate([[200e-12], 200e-12 + numpy.cumsum(steps)])
    return numpy.arange(len(mean)), mean - duty_ps / 2 * 1e-12, mean + duty_ps / 2 * 1e-12


def test_figures_of_a_known_curve():
    codes, rise, fall = curve(numpy.full(255, 4.5e-12), duty_ps=2.5)
    result = strobe_trim.figures(codes, rise, fall, current=numpy.full(256, 1.5e-3))
    assert result["range_ps"] == pytest.approx(255 * 4.5)
    assert result["step_ps"] == pytest.approx(4.5)
    assert result["least_step_ps"] == pytest.approx(4.5)
    assert result["duty_change_pct"] == pytest.approx(0.2)
    assert result["current_ma"] == pytest.approx(1.5)
    assert result["delay_code0_ps"] == pytest.approx(200)
    assert result["delay_code255_ps"] == pytest.approx(200 + 255 * 4.5)


@pytest.mark.parametrize("where", [10, 200])
def test_figures_pick_the_worst_step_anywhere(where):
    steps = numpy.full(255, 4.5e-12)
    steps[where] = 9e-12
    steps[255 - where] = -1e-12
    codes, rise, fall = curve(steps)
    result = strobe_trim.figures(codes, rise, fall)
    assert result["step_ps"] == pytest.approx(9)
    assert result["least_step_ps"] == pytest.approx(-1)


def test_duty_change_is_the_larger_magnitude_either_sign():
    codes, rise, fall = curve(numpy.full(255, 4.5e-12))
    fall = fall.copy()
    fall[3] += 5e-12
    fall[200] -= 8e-12
    assert strobe_trim.figures(codes, rise, fall)["duty_change_pct"] == pytest.approx(0.64)
    fall[3] += 10e-12
    assert strobe_trim.figures(codes, rise, fall)["duty_change_pct"] == pytest.approx(1.2)


def test_swapped_edges_show_as_the_opposite_duty_change():
    codes, rise, fall = curve(numpy.full(255, 4.5e-12), duty_ps=5.0)
    assert strobe_trim.figures(codes, fall, rise)["duty_change_pct"] == pytest.approx(0.4)
    assert strobe_trim.figures(codes, rise, fall)["range_ps"] == strobe_trim.figures(codes, fall, rise)["range_ps"]


def test_sparse_curve_steps_are_per_code():
    codes = numpy.array([0, 8, 16, 255])
    mean = numpy.array([0, 40, 80, 1275]) * 1e-12
    result = strobe_trim.figures(codes, mean, mean)
    assert result["step_ps"] == pytest.approx(5.0)
    assert result["least_step_ps"] == pytest.approx(5.0)
    assert "delay_code255_ps" in result


@pytest.mark.parametrize("spoil", ["short", "nan", "order"])
def test_figures_refuse_a_garbled_curve(spoil):
    codes, rise, fall = curve(numpy.full(255, 4.5e-12))
    if spoil == "short":
        rise = rise[:-1]
    elif spoil == "nan":
        fall = fall.copy()
        fall[7] = math.nan
    else:
        codes = codes[::-1]
    with pytest.raises(ValueError):
        strobe_trim.figures(codes, rise, fall)


def test_supply_sensitivity_takes_the_worst_code_in_both_orders():
    low = numpy.array([300, 700, 1500]) * 1e-12
    high = low + numpy.array([2, -9, 5]) * 1e-12
    assert strobe_trim.supply_sensitivity(low, high) == pytest.approx(0.09)
    assert strobe_trim.supply_sensitivity(high, low) == pytest.approx(0.09)
    with pytest.raises(ValueError):
        strobe_trim.supply_sensitivity(low, high[:2])


# sweep schedule

def test_sweep_holds_large_changes_two_periods():
    assert [strobe_trim.hold_periods(code, previous) for code, previous in
            ((0, None), (1, 0), (7, 6), (8, 7), (9, 8), (32, 31), (40, 32))] == [2, 1, 1, 2, 1, 2, 2]
    assert strobe_trim.hold_periods(201, 200, 1.3e-9) == 2
    assert strobe_trim.hold_periods(201, 200, 1.2e-9) == 1


def test_sweep_schedule_places_each_slot_after_its_change():
    codes = [0, 1, 8, 9]
    offsets = numpy.array([[0.30e-9, 0.31e-9], [0.30e-9, 0.31e-9]])
    schedule, slots = strobe_trim.sweep_schedule(codes, [0, 255], offsets)
    starts = [slot[1] - slot[0] for slot in slots]
    assert starts == pytest.approx([PERIOD] * 4)
    ends = numpy.array([slot[1] for slot in slots])
    assert numpy.diff(ends) == pytest.approx([PERIOD, 2 * PERIOD, PERIOD])
    assert [code for _, code in schedule] == codes
    assert [when for when, _ in schedule[1:]] == pytest.approx(ends[:-1], abs=1e-12)
    assert all(abs(when / 1e-12 % 5 - 2.5) < 2.4 for when, _ in schedule[1:])
    for start, end, rise, fall in slots:
        assert start < rise < fall < end
        assert end - fall == pytest.approx(strobe_trim.GUARD)
        assert fall - rise == pytest.approx(PERIOD / 2 + 0.01e-9)


# decoder and held form

def test_decoder_levels_follow_the_tap_and_weight_rule():
    levels = strobe_trim.decoder_levels(100)
    high = strobe_trim.HELD_HIGH
    assert [levels["sel_o%d" % j] for j in range(4)] == ["vss", high, "vss", "vss"]
    assert [levels["sel_e%d" % j] for j in range(5)] == ["vss", "vss", high, "vss", "vss"]
    odd = sum(2 ** k for k in range(5) if levels["god%d" % k] == high) + (levels["c0"] == high)
    even = sum(2 ** k for k in range(5) if levels["gev%d" % k] == high) + (levels["c0b"] == high)
    assert (odd, even) == (28, 4)
    with pytest.raises(ValueError):
        strobe_trim.decoder_levels(256)


@pytest.mark.parametrize("code", [0, 31, 32, 100, 255])
def test_held_form_is_small_and_free_of_the_decoder(code):
    text = strobe_trim.held_subckt(code)
    assert ".subckt strobe_trim_held in_p in_n vbn out_p out_n vdd vss" in text
    assert "code" not in text.replace("held at code", "")
    assert strobe_trim.held_devices(code) <= 100
    tails = [line.split() for line in text.splitlines() if line.startswith("XMu") and line.split()[2] == "vbu"]
    units = sum(int(words[-1][2:]) if words[-1].startswith("m=") else 1 for words in tails)
    assert units == 32


def test_held_form_steers_the_fine_weight():
    """At code 100 (c = 3, f = 4) the odd side carries 28 units and the even side 4."""
    cards = [line.split() for line in strobe_trim.held_subckt(100).splitlines() if line.startswith("XMu")]
    weight = {"u%d" % k: 1 << k for k in range(5)}
    weight["u5"] = 1
    odd = sum(weight[words[0][2:4]] for words in cards if words[0].endswith("so") and words[2] == "vdd")
    even = sum(weight[words[0][2:4]] for words in cards if words[0].endswith("se") and words[2] == "vdd")
    assert (odd, even) == (28, 4)


HEADER = """* tt
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.option seed=1
.temp 27
"""


class HandCorner:
    name = "tt"
    vdd = 1.2

    def __init__(self, folder):
        models = ngspice.PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
        self.header = Path(folder, "header.spice")
        self.header.write_text(HEADER.format(models=models))
        self.netlist = Path(folder, "cells.spice")
        self.netlist.write_text("".join(Path(ngspice.ROOT, "circuits", part + ".spice").read_text()
                                        for part in strobe_trim.PARTS))

    def includes(self):
        return '.include "%s"\n.include "%s"\n' % (self.header, self.netlist)


@pytest.mark.skipif(shutil.which("ngspice") is None or not (ngspice.OSDI / "psp103.osdi").is_file(),
                    reason="needs ngspice and the PDK")
def test_held_form_matches_the_full_trim(tmp_path):
    corner = HandCorner(tmp_path)
    for code in (37, 128, 230):
        full, _ = strobe_trim.static_run(corner, tmp_path, "full%d" % code, [code], corner.vdd, strobe_trim.FINE_STEP)
        held, _ = strobe_trim.static_run(corner, tmp_path, "held%d" % code, [code], corner.vdd, strobe_trim.FINE_STEP,
                                         trim="strobe_trim_held", trim_text=strobe_trim.held_subckt(code))
        expected = [0.1e-9 + code * 5.4e-12]
        full_rise, full_fall, _ = strobe_trim.static_delays(full, [code], expected)
        rise, fall, _ = strobe_trim.static_delays(held, [code], expected)
        assert rise[0] == pytest.approx(full_rise[0], abs=0.3e-12)
        assert fall[0] == pytest.approx(full_fall[0], abs=0.3e-12)
