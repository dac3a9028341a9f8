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


# cut form

def test_cut_form_and_decoder_share_out_the_trim():
    cut, decoder, nets = strobe_trim.cut_subckts()
    header, cards = strobe_trim._subckt_cards(strobe_trim.TRIM_FILE.read_text(), "strobe_trim")
    devices = {card.split()[0] for card in cards if card.startswith("XM")}
    in_cut = {line.split()[0] for line in cut.splitlines() if line.startswith("XM")}
    in_decoder = {line.split()[0] for line in decoder.splitlines() if line.startswith("XM")}
    assert in_cut | in_decoder == devices
    assert (len(in_cut), len(in_decoder), len(in_cut & in_decoder)) == (157, 100, 62)
    assert nets == ["eb%d" % j for j in range(5)] + ["ob%d" % j for j in range(4)]
    assert cut.splitlines()[0].split()[2:] == header[2:12] + nets + header[12:]
    channels = {word for line in cut.splitlines() if line.startswith("XM") for word in (line.split()[1], line.split()[3])}
    assert not channels & set(nets)
    assert {"XMf3p", "XMgo3c", "XMge3n", "XMso0p", "XMi5n", "XMc0p"} <= in_cut & in_decoder
    assert {"XMno0a", "XMme2c", "XMi6p"} <= in_decoder - in_cut
    assert "vbn" not in decoder and "in_p" not in decoder


def test_cut_form_refuses_a_decoder_gate_on_a_signal_net():
    text = strobe_trim.TRIM_FILE.read_text().replace("XMf0n fb0 code0 vss vss", "XMf0n fb0 code0 vbn vss")
    with pytest.raises(ValueError, match="outside the decoder"):
        strobe_trim.cut_subckts(text)


def test_cut_form_refuses_a_signal_device_on_a_decoder_net():
    text = strobe_trim.TRIM_FILE.read_text().replace("Cw_evp ev_p vss 5f", "Cw_evp ev_p fb2 5f")
    with pytest.raises(ValueError, match="signal path devices on decoder nets"):
        strobe_trim.cut_subckts(text)


def test_cut_sources_follow_the_schedule():
    schedule = [(0.0, 4), (3e-9, 5), (5e-9, 6), (7e-9, 7)]
    levels = {4: (1.2, 0.0), 5: (1.2, 1.2), 6: (0.0, 1.2), 7: (0.00002, 1.19999)}
    first, second = strobe_trim.cut_sources(schedule, ["fb0", "ob1"], levels)
    assert first.startswith("vcut_fb0 cut_fb0 0 pwl(0 1.200000 ")
    assert "5.00000000e-09 1.200000 5.02000000e-09 0.000000" in first
    assert "3.0" not in first and "7.0" not in first and "7.0" not in second
    assert second.startswith("vcut_ob1 cut_ob1 0 pwl(0 0.000000 3.00000000e-09 0.000000 3.02000000e-09 1.200000)")


# sweep parts

def offsets(first, last):
    return numpy.array([[first, first + 1e-12], [last, last + 1e-12]])


def test_full_sweep_runs_in_two_parts_of_about_equal_length():
    codes = list(range(256))
    parts = strobe_trim.sweep_parts(codes, [0, 255], offsets(0.22e-9, 1.58e-9))
    assert [warm for _, warm in parts] == [0, strobe_trim.WARM_CODES]
    reported = [code for part, warm in parts for code in part[warm:]]
    assert reported == codes
    second, warm = parts[1]
    assert second[:warm + 1] == list(range(second[warm] - warm, second[warm] + 1))
    assert second[warm] % 32 == 17
    lengths = [strobe_trim.sweep_schedule(part, [0, 255], offsets(0.22e-9, 1.58e-9))[1][-1][1] for part, _ in parts]
    assert lengths[0] == pytest.approx(lengths[1], rel=0.15)


def test_parts_start_in_the_middle_of_a_segment(monkeypatch):
    monkeypatch.setattr(strobe_trim, "PART_PERIODS", 90)
    parts = strobe_trim.sweep_parts(list(range(256)), [0, 255], offsets(0.22e-9, 1.58e-9))
    assert len(parts) == 4
    assert [part[warm] % 32 for part, warm in parts] == [0, 17, 17, 17]
    assert len({part[warm] for part, warm in parts}) == 4


def test_short_sweep_runs_in_one_part():
    codes = list(range(0, 256, 8)) + [255]
    assert strobe_trim.sweep_parts(codes, [0, 255], offsets(0.22e-9, 1.58e-9)) == [(codes, 0)]


def test_run_together_keeps_the_order_and_hands_back_a_failure():
    assert strobe_trim.run_together([(abs, (-2,)), (max, (1, 3)), (min, (4, 5))]) == [2, 3, 4]
    with pytest.raises(ZeroDivisionError):
        strobe_trim.run_together([(abs, (-2,)), (divmod, (1, 0))])


def fake_decoder_table(rows):
    def run(path, folder):
        numpy.savetxt(Path(folder, "decoder.txt"), rows)
        return "", 0.0
    return run


@pytest.mark.parametrize("spoil", ["shifted", "nan", "short"])
def test_decoder_run_refuses_a_garbled_table(tmp_path, monkeypatch, spoil):
    codes = [0, 1, 2]
    columns = [numpy.arange(3.0), numpy.array(codes, dtype=float)]
    for _ in strobe_trim.cut_subckts()[2]:
        columns += [numpy.arange(3.0), numpy.full(3, 1.2)]
    rows = numpy.array(columns).T
    if spoil == "shifted":
        rows[:, 1] += 1
    elif spoil == "nan":
        rows[1, 5] = math.nan
    else:
        rows = rows[:2]
    monkeypatch.setattr(ngspice, "run", fake_decoder_table(rows))
    with pytest.raises(ngspice.SimulationError):
        strobe_trim.decoder_run(HandCorner(tmp_path), tmp_path, codes, 1.2)


@pytest.mark.skipif(shutil.which("ngspice") is None or not (ngspice.OSDI / "psp103.osdi").is_file(),
                    reason="needs ngspice and the PDK")
def test_decoder_run_reads_the_active_low_selects(tmp_path):
    corner = HandCorner(tmp_path)
    codes = [0, 37, 100, 255]
    nets, levels = strobe_trim.decoder_run(corner, tmp_path, codes, corner.vdd)
    for code in codes:
        rule = strobe_trim.decoder_levels(code)
        for net, level in zip(nets, levels[code]):
            select = rule["sel_o" + net[2:]] if net.startswith("ob") else rule["sel_e" + net[2:]]
            assert level == pytest.approx(0.0 if select == strobe_trim.HELD_HIGH else corner.vdd, abs=0.01)


@pytest.mark.skipif(shutil.which("ngspice") is None or not (ngspice.OSDI / "psp103.osdi").is_file(),
                    reason="needs ngspice and the PDK")
def test_cut_form_matches_the_full_trim(tmp_path):
    """Codes on an odd segment, where the fine weights pass from fb through the output stage's gates."""
    corner = HandCorner(tmp_path)
    codes = [37, 38, 224]
    stop = strobe_trim.WARMUP + len(codes) * strobe_trim.STATIC_SLOT
    schedule = [(0.0, codes[0])] + [(strobe_trim.WARMUP + index * strobe_trim.STATIC_SLOT + 0.5e-12, code)
                                    for index, code in enumerate(codes)][1:]
    nets, levels = strobe_trim.decoder_run(corner, tmp_path, codes, corner.vdd)
    cut_text, _, _ = strobe_trim.cut_subckts()
    delays = []
    for name, trim, text, cut in (("full", "strobe_trim", None, None),
                                  ("cut", "strobe_trim_cut", cut_text, (nets, levels))):
        path = strobe_trim.deck(corner, tmp_path, name, schedule, stop, corner.vdd, strobe_trim.SWEEP_STEP, trim, text, cut)
        ngspice.run(path, tmp_path)
        run = strobe_trim.read_run(tmp_path / (name + ".txt"))
        delays.append(strobe_trim.static_delays(run, codes, [0.1e-9 + code * 5.4e-12 for code in codes])[:2])
    (full_rise, full_fall), (rise, fall) = delays
    assert rise == pytest.approx(full_rise, abs=0.05e-12)
    assert fall == pytest.approx(full_fall, abs=0.05e-12)
