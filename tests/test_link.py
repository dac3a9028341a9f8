"""Terminated coupled lines against the channel model's S-parameters, edge responses and DC levels."""

import numpy
import pytest

from model import channel, link

MATCHED = link.Line(50.0, 0.0, 50.0, 0.0)
FREQUENCIES = numpy.array([50e6, 400e6, 800e6, 2e9, 5e9])


def test_matched_lines_give_the_channel_s_parameters():
    # with 50 ohm at every port S21 is twice the far-end voltage per volt of source
    s = channel.s_parameters(3, channel.LONG_MM, FREQUENCIES)
    _, far = link.transfer(channel.LONG_MM, [MATCHED] * 3, FREQUENCIES)
    assert numpy.allclose(2 * far[:, 1, 1], channel.victim_s21(s, 3), rtol=1e-9, atol=1e-12)
    assert numpy.allclose(2 * far[:, 1, 0], channel.far_end_crosstalk(s, 3), rtol=1e-9, atol=1e-12)


def test_crosstalk_step_matches_the_channel_model_in_sign_and_size():
    # the far-end crosstalk of a 60 ps edge, from our ladder solution and from an
    # inverse FFT of channel.py's own S-parameters
    f = link.frequency_grid()
    used = f < link.BAND
    s = numpy.zeros(f.size, dtype=complex)
    s[used] = channel.far_end_crosstalk(channel.s_parameters(3, channel.LONG_MM, f[used]), 3)
    reference = link.step_response(s * link.band_window(f) / 2, link.raised_cosine(60e-12 / 0.4097))
    _, far = link.transfer_on_grid(channel.LONG_MM, [MATCHED] * 3)
    ours = link.step_response(far[:, 1, 0], link.raised_cosine(60e-12 / 0.4097))
    assert numpy.max(numpy.abs(ours - reference)) < 1e-6
    # inductive coupling is the stronger, so the far end first swings against the aggressor,
    # about 4.5 mV per volt, before the line's delay (162 ps) plus the edge has passed
    first = ours[:250]
    assert -6e-3 < first.min() < -3e-3
    assert first.max() < 0.2e-3


def test_step_response_settles_at_the_dc_divider():
    lines = [link.Line(48.0, 200e-15, 48.0, 200e-15)]
    _, far = link.transfer_on_grid(channel.LONG_MM, lines)
    step = link.step_response(far[:, 0, 0], link.raised_cosine(100e-12))
    line_ohm = channel.R_DC * channel.LONG_MM
    assert step[-1] == pytest.approx(48 / (96 + line_ohm), rel=1e-4)
    # nothing reaches the far end before the line's delay
    assert numpy.max(numpy.abs(step[:100])) < 1e-3


def test_raised_cosine_twenty_eighty():
    edge = link.raised_cosine(100e-12)
    assert link.crossing(edge, 0.8) - link.crossing(edge, 0.2) == pytest.approx(40.97e-12, abs=0.1e-12)
    assert link.RAISED_COSINE_20_80 == pytest.approx(0.4097, abs=1e-4)


def test_low_level_of_linear_ends():
    # 48 ohm down at the near end, 91.5 ohm line, 48 ohm up at the far end, 1.2 V
    sink = link.curve([0.0, 0.6, 1.2], [0.0, 0.6 / 48, 1.2 / 48])
    source = link.curve([0.0, 0.6, 1.2], [1.2 / 48, 0.6 / 48, 0.0])
    near, far, current = link.low_level(1.2, sink, source, 91.5)
    assert current == pytest.approx(1.2 / 187.5)
    assert near == pytest.approx(1.2 * 48 / 187.5)
    assert far == pytest.approx(1.2 * 139.5 / 187.5)
    # a swapped V/I sign has no solution
    with pytest.raises(ValueError):
        link.low_level(1.2, source, sink, 91.5)


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        link.curve([0.0, 0.5, 0.4], [0.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        link.curve([0.0, 0.5, 1.0], [0.0, numpy.nan, 2.0])
    with pytest.raises(ValueError):
        link.Line(0.0, 0.0, 50.0, 0.0)
    with pytest.raises(ValueError):
        link.Line(50.0, float("nan"), 50.0, 0.0)
    with pytest.raises(ValueError):
        link.step_response(numpy.zeros(link.frequency_grid().size), numpy.array([0.0, 0.5]))


def test_grid_transfer_is_kept_per_line_set_and_read_only():
    strong = link.Line(40.0, 1e-12, 48.0, 1e-12)
    weak = link.Line(60.0, 1e-12, 48.0, 1e-12)
    first = link.transfer_on_grid(channel.SHORT_MM, [strong] * 2)
    again = link.transfer_on_grid(channel.SHORT_MM, [strong] * 2)
    other = link.transfer_on_grid(channel.SHORT_MM, [weak] * 2)
    longer = link.transfer_on_grid(channel.LONG_MM, [strong] * 2)
    assert again[1] is first[1]
    assert not numpy.allclose(other[1][1], first[1][1])
    assert not numpy.allclose(longer[1][1], first[1][1])
    with pytest.raises(ValueError):
        first[1][0, 0, 0] = 0
    # the kept responses are what a fresh computation gives
    f = link.frequency_grid()
    used = f < link.BAND
    _, far = link.transfer(channel.SHORT_MM, [weak] * 2, f[used][:50])
    assert numpy.allclose(other[1][:50], far * link.band_window(f[:50])[:, None, None])
    assert len(link._GRID_CACHE) <= link.GRID_CACHE_SIZE
