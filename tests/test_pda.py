"""Peak-distortion eyes, aggressor patterns and the bathtub, on synthetic pulses."""

import numpy
import pytest

from model import bits as bitstream, eye as eyes, pda

UI = 8


def flat_pulse(cursors, before=2):
    """A pulse that holds each cursor for one whole UI, the main cursor at UI `before`."""
    return numpy.repeat(numpy.concatenate([numpy.zeros(before), cursors, numpy.zeros(4)]), UI)


def main_phases(before=2):
    return numpy.arange(before * UI, (before + 1) * UI)


def prbs_wave(pulse, bits, before=2):
    """Superposition of the pulse for every one in the bit stream, bit k starting k UIs later."""
    wave = numpy.zeros(bits.size * UI + pulse.size)
    for index in numpy.flatnonzero(bits):
        wave[index * UI:index * UI + pulse.size] += pulse
    return wave


def test_short_pulse_pda_equals_the_prbs7_eye():
    # pre, main and two post cursors: every 4-bit window occurs in PRBS7, so the worst case is sent
    pulse = flat_pulse([0.05, 1.0, 0.2, -0.1], before=1)
    opening = pda.eye(pulse, UI, numpy.arange(2 * UI, 3 * UI))
    assert opening.height == pytest.approx(1.0 - 0.05 - 0.2 - 0.1)
    assert opening.width_ui == pytest.approx(1.0)

    bits = bitstream.prbs7(3 * 127)
    wave = prbs_wave(pulse, bits, before=1)
    time_axis = numpy.arange(wave.size) * 1.0
    # bit k's main cursor spans samples (k + 2) UI to (k + 3) UI
    measured = eyes.eye(time_axis, wave, bits[127:254], UI, (127 + 2.5) * UI, 0.5, step=0.25)
    assert measured.best_height == pytest.approx(0.65, abs=1e-9)


def test_tailed_pulse_pda_is_below_the_prbs7_eye():
    # ten post cursors of 0.05: peak distortion closes 0.5, PRBS7 only 0.35, because the
    # lowest one has a single one in the ten bits before it and the highest zero eight
    tail = [0.05] * 10
    pulse = flat_pulse([1.0] + tail)
    opening = pda.eye(pulse, UI, main_phases())
    assert opening.height == pytest.approx(0.5)

    bits = bitstream.prbs7(4 * 127)
    wave = prbs_wave(pulse, bits)
    time_axis = numpy.arange(wave.size) * 1.0
    measured = eyes.eye(time_axis, wave, bits[254:381], UI, (254 + 2.5) * UI, 0.725, step=0.25)
    assert measured.best_height == pytest.approx(0.65, abs=1e-9)


def test_levels_of_a_lone_pulse_are_its_main_cursor_and_base():
    pulse = flat_pulse([0.3])
    top, bottom = pda.levels(pulse, UI, main_phases(), base=0.9)
    assert numpy.allclose(top, 1.2)
    assert numpy.allclose(bottom, 0.9)


def test_worst_pattern_takes_every_aggressor_cursor_against_the_victim():
    pulse = flat_pulse([1.0])
    strong = flat_pulse([0.0, 0.03, -0.01])
    weak = flat_pulse([-0.02, 0.005])
    for aggressors in ([strong, weak], [weak, strong]):
        quiet = pda.eye(pulse, UI, main_phases(), aggressors, "quiet")
        worst = pda.eye(pulse, UI, main_phases(), aggressors, "worst")
        assert quiet.height == pytest.approx(1.0)
        assert worst.height == pytest.approx(1.0 - 0.04 - 0.025)


def test_even_and_odd_follow_the_sign_of_the_crosstalk():
    pulse = flat_pulse([1.0])
    negative = flat_pulse([-0.05])
    positive = flat_pulse([0.05])
    for aggressor, smaller in ((negative, "even"), (positive, "odd")):
        heights = {pattern: pda.eye(pulse, UI, main_phases(), [aggressor, aggressor], pattern).height
                   for pattern in pda.PATTERNS}
        larger = "odd" if smaller == "even" else "even"
        assert heights[smaller] == pytest.approx(0.9)
        assert heights[larger] == pytest.approx(1.1)
        assert heights["worst"] == pytest.approx(0.9)


def test_odd_pattern_keeps_the_aggressors_dc_part():
    pulse = flat_pulse([1.0])
    aggressor = flat_pulse([0.0, 0.1])
    top, bottom = pda.levels(pulse, UI, main_phases(), [aggressor], "odd")
    # the aggressor sends the complement, so its post cursor follows every victim zero:
    # the worst one comes after a one (1.0) and the worst zero after a zero (0.1)
    assert numpy.allclose(top, 1.0 + 0.1 - 0.1)
    assert numpy.allclose(bottom, 0.1)


def test_bad_inputs_fail():
    pulse = flat_pulse([1.0])
    with pytest.raises(ValueError):
        pda.levels(pulse, UI, main_phases(), pattern="loud")
    with pytest.raises(ValueError):
        pda.levels(numpy.array([1.0, numpy.nan, 0.0]), UI, [0])
    with pytest.raises(ValueError):
        pda.levels(pulse, UI, [pulse.size + 3])
    with pytest.raises(ValueError):
        pda.bathtub(pda.eye(pulse, UI, main_phases()), 0.0, 1.0)


def test_bathtub_walls_follow_noise_and_jitter():
    pulse = numpy.concatenate([numpy.zeros(20), numpy.linspace(0, 1, 11), numpy.ones(60),
                               numpy.linspace(1, 0, 11), numpy.zeros(40)])
    ui = 80
    phases = numpy.arange(0, 140)
    opening = pda.eye(pulse, ui, phases, vref=0.5)
    rates = pda.bathtub(opening, 0.01, 0.0)
    centre = int(numpy.argmin(numpy.abs(phases - 65)))
    assert rates[centre] < 1e-30
    # at the 50 % crossing the one sits on vref, so it fails half the time
    assert rates[int(numpy.argmin(numpy.abs(phases - 25)))] == pytest.approx(0.25, abs=0.02)
    jittered = pda.bathtub(opening, 0.01, 5.0)
    quiet_edges = pda.opening(rates, phases, 1e-12, 65)
    jitter_edges = pda.opening(jittered, phases, 1e-12, 65)
    assert jitter_edges[0] > quiet_edges[0] and jitter_edges[1] < quiet_edges[1]


def test_height_at_reads_the_opening_between_phases():
    from types import SimpleNamespace
    opening = SimpleNamespace(phases=numpy.array([10, 11, 12]), top=numpy.array([0.5, 0.6, 0.4]),
                              bottom=numpy.array([0.3, 0.2, 0.3]))
    assert pda.height_at(opening, 11) == pytest.approx(0.4)
    assert pda.height_at(opening, 11.5) == pytest.approx(0.25)
    assert pda.height_at(opening, 10) == pytest.approx(0.2)
    for phase in (9.9, 12.1, float("nan")):
        with pytest.raises(ValueError):
            pda.height_at(opening, phase)
