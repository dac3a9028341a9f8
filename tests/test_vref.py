"""Vref DAC bench: code deck, log reading and figures, without the PDK."""

import math

import numpy
import pytest

from benches import ngspice, vref


class FakeCorner:
    name = "tt"
    vdd = 1.2

    def includes(self):
        return ".include header.spice\n.include netlist.spice\n"


def ladder(step=0.0075, low=0.24):
    return [low + step * code for code in range(vref.CODES)]


def ties(deck, code):
    """Code pin voltages that the deck sets before the operating point of one code."""
    block = deck.split("\nop\n")[code]
    levels = {}
    for line in block.splitlines():
        if line.startswith("alter vcode"):
            name, value = line[len("alter vcode"):].split(" dc = ")
            levels[int(name)] = float(value)
    return levels


# code ties

@pytest.mark.parametrize("code, high_bits", [(0, []), (1, [0]), (5, [0, 2]), (64, [6]), (127, list(range(7)))])
def test_code_levels(code, high_bits):
    levels = vref.code_levels(code, 1.14)
    assert levels == {bit: (1.14 if bit in high_bits else 0.0) for bit in range(vref.BITS)}


@pytest.mark.parametrize("code", [-1, vref.CODES])
def test_code_outside_range_fails(code):
    with pytest.raises(ValueError):
        vref.code_levels(code, 1.2)


def test_deck_sets_every_code_in_order():
    deck = vref.deck_text(FakeCorner())
    assert deck.count("\nop\n") == vref.CODES
    assert "xdac code6 code5 code4 code3 code2 code1 code0 vref vddq 0 vref_dac" in deck
    assert ties(deck, 0) == {bit: 0.0 for bit in range(vref.BITS)}
    assert ties(deck, 6) == {0: 0.0, 1: 1.2, 2: 1.2, 3: 0.0, 4: 0.0, 5: 0.0, 6: 0.0}
    assert ties(deck, 96) == {0: 0.0, 1: 0.0, 2: 0.0, 3: 0.0, 4: 0.0, 5: 1.2, 6: 1.2}
    assert "let level_006 = v(vref)" in deck.split("\nop\n")[7]


def test_sweep_reads_levels_by_name(monkeypatch, tmp_path):
    expected = ladder()
    lines = ["level_%03d = %.6e\nsupply_%03d = %.6e" % (code, expected[code], code, 20e-6 + code * 1e-7)
             for code in range(vref.CODES)]
    log = "\n".join(reversed(lines)) + "\nripple_gain = 7.512e-01\n"
    monkeypatch.setattr(ngspice, "run", lambda deck, folder: (log, 0.0))
    levels, supplies, ripple = vref.sweep(FakeCorner(), tmp_path)
    assert ripple == pytest.approx(0.7512)
    assert levels == pytest.approx(expected)
    assert supplies[0] == pytest.approx(20e-6)
    assert supplies[-1] == pytest.approx(20e-6 + 127e-7)


# figures

def test_even_ladder():
    figures = vref.figures(ladder(), [30e-6] * vref.CODES)
    assert figures["low_v"] == pytest.approx(0.24)
    assert figures["high_v"] == pytest.approx(0.24 + 127 * 0.0075)
    assert figures["step_mv"] == pytest.approx(7.5)
    assert figures["smallest_step_mv"] == pytest.approx(7.5)
    assert figures["monotonic"] == 1
    assert figures["current_ua"] == pytest.approx(30)


def test_falling_ladder_is_not_monotonic():
    figures = vref.figures(ladder()[::-1], [30e-6] * vref.CODES)
    assert figures["low_v"] == pytest.approx(0.24 + 127 * 0.0075)
    assert figures["high_v"] == pytest.approx(0.24)
    assert figures["step_mv"] == pytest.approx(7.5)
    assert figures["smallest_step_mv"] == pytest.approx(-7.5)
    assert figures["monotonic"] == 0


@pytest.mark.parametrize("where", [5, 64, 120])
def test_largest_step_found_anywhere(where):
    levels = ladder()
    for code in range(where, vref.CODES):
        levels[code] += 0.004
    assert vref.figures(levels, [30e-6] * vref.CODES)["step_mv"] == pytest.approx(11.5)


@pytest.mark.parametrize("where", [3, 100])
def test_step_down_is_not_monotonic(where):
    levels = ladder()
    levels[where] -= 0.010
    figures = vref.figures(levels, [30e-6] * vref.CODES)
    assert figures["monotonic"] == 0
    assert figures["step_mv"] == pytest.approx(17.5)
    assert figures["smallest_step_mv"] == pytest.approx(-2.5)


def test_current_takes_the_largest_in_either_order():
    supplies = [30e-6] * vref.CODES
    supplies[0], supplies[-1] = 31e-6, 29e-6
    assert vref.figures(ladder(), supplies)["current_ua"] == pytest.approx(31)
    assert vref.figures(ladder(), supplies[::-1])["current_ua"] == pytest.approx(31)


# bad input

def test_missing_code_fails():
    with pytest.raises(ngspice.SimulationError):
        vref.figures(ladder()[:-1], [30e-6] * (vref.CODES - 1))


def test_missing_current_fails():
    with pytest.raises(ngspice.SimulationError):
        vref.figures(ladder(), [30e-6] * (vref.CODES - 1))


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_value_that_is_not_a_number_fails(bad):
    levels = ladder()
    levels[40] = bad
    with pytest.raises(ngspice.SimulationError):
        vref.figures(levels, [30e-6] * vref.CODES)


def test_short_log_fails():
    log = "\n".join("level_%03d = 0.5" % code for code in range(vref.CODES - 1))
    with pytest.raises(ngspice.SimulationError):
        ngspice.printed(log, ["level_%03d" % code for code in range(vref.CODES)])


def test_missing_ripple_fails(monkeypatch, tmp_path):
    log = "\n".join("level_%03d = 0.5\nsupply_%03d = 3e-05" % (code, code) for code in range(vref.CODES))
    monkeypatch.setattr(ngspice, "run", lambda deck, folder: (log, 0.0))
    with pytest.raises(ngspice.SimulationError):
        vref.sweep(FakeCorner(), tmp_path)


def test_garbled_value_fails(monkeypatch, tmp_path):
    log = "\n".join("level_%03d = %s\nsupply_%03d = 3e-05" % (code, "nan" if code == 9 else "0.5", code)
                    for code in range(vref.CODES))
    monkeypatch.setattr(ngspice, "run", lambda deck, folder: (log, 0.0))
    with pytest.raises(ngspice.SimulationError):
        vref.sweep(FakeCorner(), tmp_path)


# vddq ripple and settling

def test_ripple_runs_at_the_reset_code():
    deck = vref.deck_text(FakeCorner())
    assert "vvddq vddq 0 1.2 ac 1" in deck
    tail = deck.split("\nop\n")[-1]
    assert ties(tail + "\nop\n", 0) == vref.code_levels(vref.RIPPLE_CODE, 1.2)
    assert "ac lin 1 8e+08 8e+08" in tail and "print ripple_gain" in tail


def test_settle_deck_steps_every_bit():
    deck = vref.settle_deck_text(FakeCorner())
    first, second = vref.settle_times()
    for bit in range(vref.BITS):
        line = next(line for line in deck.splitlines() if line.startswith("vcode%d " % bit))
        assert line == ("vcode%d code%d 0 pwl(0 0 %.6g 0 %.6g 1.2 %.6g 1.2 %.6g 0)"
                        % (bit, bit, first, first + vref.SETTLE_EDGE, second, second + vref.SETTLE_EDGE))
    assert "tran 1n %.6g" % (second + vref.SETTLE_HOLD) in deck


def exponential_steps(tau_up, tau_down, low=0.24, high=1.19):
    """vref after a step up at 100 ns and down at 2.1 us, single-pole."""
    time_axis = numpy.arange(0, 4.1e-6 + 1e-12, 1e-9)
    up, down = vref.settle_times()
    wave = numpy.full(time_axis.size, low)
    rising = (time_axis >= up) & (time_axis < down)
    wave[rising] = high - (high - low) * numpy.exp(-(time_axis[rising] - up) / tau_up)
    at_down = high - (high - low) * math.exp(-(down - up) / tau_up)
    falling = time_axis >= down
    wave[falling] = low + (at_down - low) * numpy.exp(-(time_axis[falling] - down) / tau_down)
    return time_axis, wave


def test_settling_known_time_constant():
    time_axis, wave = exponential_steps(130e-9, 130e-9)
    result = vref.settling(time_axis, wave, vref.settle_times(), vref.SETTLE_HOLD, 0.0075)
    assert result["tau_s"] == pytest.approx(130e-9, abs=1.5e-9)
    # 127 LSB to half an LSB is ln(254) time constants
    assert result["settle_s"] == pytest.approx(130e-9 * math.log(254), rel=0.02)


@pytest.mark.parametrize("up, down", [(130e-9, 165e-9), (165e-9, 130e-9)])
def test_settling_takes_the_slower_step(up, down):
    time_axis, wave = exponential_steps(up, down)
    result = vref.settling(time_axis, wave, vref.settle_times(), vref.SETTLE_HOLD, 0.0075)
    assert result["tau_s"] == pytest.approx(165e-9, abs=1.5e-9)


def test_settling_without_a_step_fails():
    time_axis = numpy.arange(0, 4.1e-6, 1e-9)
    with pytest.raises(ngspice.SimulationError):
        vref.settling(time_axis, numpy.full(time_axis.size, 0.6), vref.settle_times(), vref.SETTLE_HOLD, 0.0075)


def test_settling_short_or_garbled_record_fails():
    time_axis, wave = exponential_steps(130e-9, 130e-9)
    with pytest.raises(ngspice.SimulationError):
        vref.settling(time_axis[:3000], wave[:3000], vref.settle_times(), vref.SETTLE_HOLD, 0.0075)
    wave[500] = math.nan
    with pytest.raises(ngspice.SimulationError):
        vref.settling(time_axis, wave, vref.settle_times(), vref.SETTLE_HOLD, 0.0075)
    with pytest.raises(ngspice.SimulationError):
        vref.settling([], [], vref.settle_times(), vref.SETTLE_HOLD, 0.0075)


def test_settling_that_never_ends_fails():
    # a pole ten times too slow leaves vref outside half an LSB at the end of the window
    time_axis, wave = exponential_steps(130e-9, 130e-9)
    slow = wave.copy()
    up, down = vref.settle_times()
    window = (time_axis >= up) & (time_axis < down)
    slow[window] = 0.24 + 0.95 * (1 - numpy.exp(-(time_axis[window] - up) / 1.3e-6))
    with pytest.raises(ngspice.SimulationError):
        vref.settling(time_axis, slow, vref.settle_times(), vref.SETTLE_HOLD, 0.0075)
