"""Pass and fail decisions of the serializer setup and hold bench on made-up waveforms; needs no PDK."""

import numpy
import pytest

from benches import ser_timing
from benches.ngspice import ROOT, SimulationError

VDD = 1.2
EDGE = 1.0e-9
END = 2.2e-9
REFERENCE = 100e-12
TIME = numpy.arange(0.0, 2.5e-9, 1e-12)


def step(start, finish, when, width=20e-12):
    """A smooth edge from start to finish, through mid-swing at `when`."""
    return start + (finish - start) / (1 + numpy.exp(-(TIME - when) / (width / 4)))


def clocked(bit, delay):
    """The output shows the other bit until it switches to `bit` delay after the edge."""
    return step(VDD * (1 - bit), VDD * bit, EDGE + delay)


def glitch(bit, depth, when=1.5e-9, width=40e-12):
    """A quiet output at `bit` with a pulse of `depth` (fraction of the swing) towards the other rail."""
    towards = -1 if bit else 1
    pulse = numpy.exp(-((TIME - when) / width) ** 2)
    return VDD * bit + towards * depth * VDD * pulse


def setup(output, bit, reference=REFERENCE):
    return ser_timing.bit_passes(TIME, output, EDGE, END, bit, "setup", 0.0, VDD, reference)


def hold(output, bit):
    return ser_timing.bit_passes(TIME, output, EDGE, END, bit, "hold", 0.0, VDD)


# setup decisions

@pytest.mark.parametrize("bit", [1, 0])
def test_right_bit_on_time_passes(bit):
    assert setup(clocked(bit, REFERENCE), bit)


@pytest.mark.parametrize("bit", [1, 0])
def test_wrong_bit_fails(bit):
    # the output never leaves the previous bit
    assert not setup(numpy.full_like(TIME, VDD * (1 - bit)), bit)


@pytest.mark.parametrize("bit", [1, 0])
def test_push_out_just_under_limit_passes(bit):
    assert setup(clocked(bit, 1.09 * REFERENCE), bit)


@pytest.mark.parametrize("bit", [1, 0])
def test_push_out_just_over_limit_fails(bit):
    assert not setup(clocked(bit, 1.11 * REFERENCE), bit)


def test_half_reference_catches_double_delay():
    assert not setup(clocked(1, REFERENCE), 1, reference=REFERENCE / 2)


def test_swapped_edge_fails():
    # a falling output never carries a 1
    with pytest.raises(ValueError):
        setup(clocked(0, REFERENCE), 1)


def test_late_bit_that_flips_back_fails():
    output = clocked(1, REFERENCE) - step(0.0, VDD, EDGE + 0.6e-9)
    assert not setup(output, 1)


def test_crossing_back_and_again_is_timed_at_the_last_crossing():
    # right at first, lost, and regained 300 ps after the edge
    output = clocked(1, REFERENCE) - step(0.0, VDD, EDGE + 0.2e-9) + step(0.0, VDD, EDGE + 0.3e-9)
    assert not setup(output, 1)
    assert setup(output, 1, reference=0.3e-9)


def test_setup_needs_a_reference():
    for reference in (None, 0.0, -REFERENCE, float("nan")):
        with pytest.raises(ValueError):
            setup(clocked(1, REFERENCE), 1, reference=reference)


# hold decisions

@pytest.mark.parametrize("bit", [1, 0])
def test_quiet_output_holds(bit):
    assert hold(glitch(bit, 0.0), bit)


@pytest.mark.parametrize("bit", [1, 0])
def test_glitch_just_under_limit_holds(bit):
    assert hold(glitch(bit, 0.09), bit)


@pytest.mark.parametrize("bit", [1, 0])
def test_glitch_just_over_limit_fails(bit):
    assert not hold(glitch(bit, 0.11), bit)


@pytest.mark.parametrize("bit", [1, 0])
def test_lost_bit_fails_hold(bit):
    assert not hold(clocked(1 - bit, REFERENCE), bit)


def test_glitch_before_the_edge_is_not_counted():
    assert hold(glitch(1, 0.5, when=0.5e-9), 1)


def test_bad_arguments_fail():
    output = clocked(1, REFERENCE)
    with pytest.raises(ValueError):
        ser_timing.bit_passes(TIME, output, EDGE, END, 2, "setup", 0.0, VDD, REFERENCE)
    with pytest.raises(ValueError):
        ser_timing.bit_passes(TIME, output, EDGE, END, 1, "recovery", 0.0, VDD, REFERENCE)
    with pytest.raises(ValueError):
        ser_timing.bit_passes(TIME, output, EDGE, END, 1, "hold", VDD, 0.0)
    with pytest.raises(ValueError):
        ser_timing.bit_passes(TIME, output, EDGE, 3e-9, 1, "hold", 0.0, VDD)
    with pytest.raises(ValueError):
        ser_timing.bit_passes(TIME[:-1], output, EDGE, END, 1, "hold", 0.0, VDD)


def test_output_delay_known_answer():
    for bit in (1, 0):
        delay = ser_timing.output_delay(TIME, clocked(bit, 123e-12), EDGE, END, bit, 0.0, VDD)
        assert delay == pytest.approx(123e-12, abs=0.5e-12)
    assert ser_timing.output_delay(TIME, clocked(0, 123e-12), EDGE, END, 1, 0.0, VDD) is None


# worst of both polarities

def test_worst_in_both_orders():
    assert ser_timing.worst([35e-12, 52e-12]) == 52e-12
    assert ser_timing.worst([52e-12, 35e-12]) == 52e-12
    assert ser_timing.worst([-40e-12, -12e-12]) == -12e-12
    assert ser_timing.worst([-12e-12, -40e-12]) == -12e-12


@pytest.mark.parametrize("values", [[], [1e-12, None], [float("nan"), 1e-12], [1e-12, float("inf")]])
def test_worst_of_missing_figure_fails(values):
    with pytest.raises(ValueError):
        ser_timing.worst(values)


def test_figures_pick_the_worse_bit():
    ends = {}
    for case in ser_timing.CASES:
        ends[case] = {1: 40e-12, 0: 60e-12}[case.bit] if case.latch == "rise" else {1: 70e-12, 0: 20e-12}[case.bit]
    reference = {(mux, latch, bit): 150e-12 for mux, bit in ser_timing.POLARITIES for latch in ser_timing.LATCHES}
    result = ser_timing.figures(reference, ends)
    assert result["setup_rise_ps"] == pytest.approx(60.0)
    assert result["hold_rise_ps"] == pytest.approx(60.0)
    assert result["setup_fall_ps"] == pytest.approx(70.0)
    assert result["hold_fall_ps"] == pytest.approx(70.0)


def test_figures_with_a_case_missing_fail():
    ends = {case: 10e-12 for case in ser_timing.CASES if not (case.latch == "fall" and case.kind == "hold")}
    with pytest.raises(ValueError):
        ser_timing.figures({}, ends)


# bisection

def test_halving_converges_from_the_passing_side():
    threshold = 0.1234e-9
    bracket = (1.25e-9, -0.4e-9)
    for _ in range(ser_timing.STEPS):
        bracket = ser_timing.halve(bracket, sum(bracket) / 2 >= threshold)
    passing, failing = bracket
    assert failing < threshold <= passing
    assert passing - failing == pytest.approx(1.65e-9 / 2 ** ser_timing.STEPS)


# stimulus

def level_at(points, when):
    value = points[0][1]
    for moment, level in points:
        if moment <= when:
            value = level
    return value


def test_setup_data_reaches_the_bit_offset_before_the_closing_edge():
    case = ser_timing.Case("even", "rise", "setup", 1)
    tested, steady = ser_timing.data_points(case, 80e-12)
    edge = ser_timing.RISE_EDGE
    assert level_at(tested, edge - 120e-12) == 0
    assert level_at(tested, edge - 40e-12) == 1
    assert {level for _, level in steady} == {0}


def test_hold_data_leaves_the_bit_offset_after_the_closing_edge():
    case = ser_timing.Case("odd", "fall", "hold", 0)
    steady, tested = ser_timing.data_points(case, 50e-12)
    edge = ser_timing.FALL_EDGE
    assert level_at(tested, edge + 20e-12) == 0
    assert level_at(tested, edge + 80e-12) == 1
    assert {level for _, level in steady} == {0}


def test_first_stage_comes_from_tx_dq():
    text = ser_timing.first_stage((ROOT / "circuits" / "tx_dq.spice").read_text())
    names = [line.split()[0] for line in text.splitlines()]
    for name in ("Xmux_even", "Xmux_odd", "Cwire_even", "Cwire_ck400", "Xmux_out", "Cwire_data"):
        assert name in names
    assert "Xpre" not in names and "Xleg" not in names


def test_first_stage_without_its_sections_fails():
    text = (ROOT / "circuits" / "tx_dq.spice").read_text().replace("* serializer first stage", "* mux")
    with pytest.raises(SimulationError):
        ser_timing.first_stage(text)


# waveform table

def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        ser_timing.read_waves(tmp_path / "ser_timing.dat", ["a", "b"])


@pytest.mark.parametrize("body", [
    "1e-12 0.1 1e-12 0.2\n2e-12 0.1 2e-12 nan\n",
    "1e-12 0.1 1e-12\n2e-12 0.1 2e-12\n",
    "1e-12 0.1 1e-12 0.2\n2e-12 garbage 2e-12 0.2\n",
    "2e-12 0.1 2e-12 0.2\n1e-12 0.1 1e-12 0.2\n",
    "",
])
def test_garbled_table_fails(tmp_path, body):
    path = tmp_path / "ser_timing.dat"
    path.write_text(body)
    with pytest.raises(SimulationError):
        ser_timing.read_waves(path, ["a", "b"])


def test_table_known_answer(tmp_path):
    path = tmp_path / "ser_timing.dat"
    path.write_text("1e-12 0.1 1e-12 0.2\n2e-12 0.3 2e-12 0.4\n")
    time_axis, waves = ser_timing.read_waves(path, ["a", "b"])
    assert list(time_axis) == [1e-12, 2e-12]
    assert list(waves["b"]) == [0.2, 0.4]
