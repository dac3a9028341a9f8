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


# code lines

def test_code_line_extremes_known_answer():
    lines = {"pu5": numpy.array([1.2, 1.27, 1.15, 1.2]), "pu4": numpy.array([0.0, 0.03, -0.02, 0.0])}
    result = tx.code_line_extremes(lines, 1.2)
    assert result["max_v"] == pytest.approx(1.27) and result["max_line"] == "pu5"
    assert result["min_v"] == pytest.approx(-0.02) and result["min_line"] == "pu4"
    assert result["overshoot_mv"] == pytest.approx(70.0)
    assert result["worst_line"] == "pu5"


@pytest.mark.parametrize("order", [1, -1])
def test_code_line_overshoot_takes_the_larger_side_in_either_order(order):
    lines = {"high": numpy.array([1.2, 1.23]), "low": numpy.array([0.0, -0.09])}
    result = tx.code_line_extremes(dict(list(lines.items())[::order]), 1.2)
    assert result["overshoot_mv"] == pytest.approx(90.0)
    assert result["worst_line"] == "low"
    lines["high"] = numpy.array([1.2, 1.35])
    result = tx.code_line_extremes(dict(list(lines.items())[::order]), 1.2)
    assert result["overshoot_mv"] == pytest.approx(150.0)
    assert result["worst_line"] == "high"


def test_code_line_below_the_rails_reads_negative():
    # lines that never reach a rail show how far inside they stay, not zero
    result = tx.code_line_extremes({"pu5": numpy.array([1.1, 1.15]), "pu4": numpy.array([0.05, 0.08])}, 1.2)
    assert result["overshoot_mv"] == pytest.approx(-50.0)


@pytest.mark.parametrize("lines", [{}, {"pu5": numpy.array([])}, {"pu5": numpy.array([1.2, numpy.nan])},
                                   {"pu5": numpy.ones((2, 2))}])
def test_code_lines_missing_or_garbled_fail(lines):
    with pytest.raises((ValueError, ngspice.SimulationError)):
        tx.code_line_extremes(lines, 1.2)


THROUGH = """.subckt tx_dq d pu_code1 pu_code0 pd_code1 pd_code0 pad vdd vss
Xout d pu_code1 pu_code0 pd_code1 pd_code0 pad vdd vss tx_out
.ends tx_dq
.subckt tx_out d pu_code1 pu_code0 pd_code1 pd_code0 pad vdd vss
Xpre d vdd pu_code1 pu_code0 pu_code1 pu_code0 pu_code1 pu_code0 pd_code1 pd_code0 pd_code1 pd_code0 pd_code1
+ pd_code0 g vdd vss predriver m=5
.ends tx_out
"""


def test_code_line_vectors_follow_ports_out_of_the_subcircuits():
    vectors = tx.code_line_vectors(THROUGH, "xtx", ["d", "a1", "a0", "b1", "b0", "pad", "vdd", "vss"])
    assert vectors == ["a1", "a0"] * 3 + ["b1", "b0"] * 3


def test_code_line_vectors_name_local_lines_by_their_path():
    text = THROUGH.replace("Xpre d vdd pu_code1 pu_code0", "Xpre d vdd pu_local1 pu_local0")
    vectors = tx.code_line_vectors(text, "xtx", ["d", "a1", "a0", "b1", "b0", "pad", "vdd", "vss"])
    assert vectors[:2] == ["xtx.xout.pu_local1", "xtx.xout.pu_local0"]
    assert vectors[2:6] == ["a1", "a0", "a1", "a0"]


def test_code_line_vectors_need_one_predriver():
    with pytest.raises(ValueError):
        tx.code_line_vectors(THROUGH.replace("predriver m=5", "other"), "xtx", ["n"] * 8)
    with pytest.raises(ValueError):
        tx.code_line_vectors(THROUGH, "xtx", ["n"] * 7)


def test_tx_bench_watches_port_and_local_code_lines():
    instance = tx.tx_instance("tx", ["in%d" % index for index in range(8)], {"pu_code": 38, "pd_code": 5}, "pad")
    lines = tx.code_lines_of(instance)
    assert lines[:12] == ["tx_pu_code%d" % bit for bit in range(5, -1, -1)] + \
        ["tx_pd_code%d" % bit for bit in range(5, -1, -1)]
    assert len(lines) == len(set(lines))
    # each port line is driven by a kit inverter whose input is tied to the other rail
    flip = {"vdd": "vss", "vss": "vdd"}
    ties = {line.split()[1]: flip[line.split()[2]] for line in instance.splitlines() if line.endswith("sg13g2_inv_1")}
    assert " ".join(ties["tx_pu_code%d" % bit] for bit in range(5, -1, -1)) == ngspice.code_nets(38, 6)
    assert " ".join(ties["tx_pd_code%d" % bit] for bit in range(5, -1, -1)) == ngspice.code_nets(5, 6)
