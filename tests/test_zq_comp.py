"""ZQ comparator bench: deck, trial reading and trip point, on made-up simulator output."""

import re

import pytest

from benches import zq_comp
from benches.ngspice import SimulationError

VDD = 1.2
VMID = VDD / 2


class FakeCorner:
    name = "tt"
    vdd = VDD

    def includes(self):
        return ".include header.spice\n.include netlist.spice\n"


def out_level(level, trip, sign):
    return VDD if (level > trip) == (sign == 1) else 0.0


def printout(trip, sign, steps=zq_comp.STEPS, window=zq_comp.WINDOW, rise=2.7e-9, fall=2.6e-9, held=True):
    """The log that the deck prints for a comparator with this trip point and polarity."""
    lines = []

    def trial(name, level, late=None):
        lines.append("%s_level = %.10e" % (name, level))
        lines.append("%s_out = %.10e" % (name, out_level(level, trip, sign)))
        if late is not None:
            lines.append("%s_late = %.10e" % (name, late))

    low, high = VMID - window, VMID + window
    trial("bound_low", low)
    trial("bound_high", high)
    found = (out_level(high, trip, sign) > VMID) - (out_level(low, trip, sign) > VMID)
    lines.append("polarity = %.10e" % found)
    for step in range(steps):
        level = (low + high) / 2
        trial("search%02d" % step, level)
        if level > trip:
            high = level
        else:
            low = level
    middle = (low + high) / 2
    up = middle + zq_comp.OVERDRIVE * found
    down = middle - zq_comp.OVERDRIVE * found
    trial("rise", up, out_level(up, trip, sign) if held else 0.0)
    lines.append("rise_delay          =  %.6e targ=  1.7e-07 trig=  1.7e-07" % rise)
    trial("fall", down, out_level(down, trip, sign))
    lines.append("fall_delay          =  %.6e targ=  1.7e-07 trig=  1.7e-07" % fall)
    return "\n".join(lines) + "\n"


# trip point

@pytest.mark.parametrize("trip", [VMID + 0.0031, VMID - 0.0127, VMID + 0.00004])
@pytest.mark.parametrize("sign", [1, -1])
def test_figures_known_trip(trip, sign):
    result = zq_comp.figures(printout(trip, sign), VDD)
    assert result["polarity"] == sign
    assert abs(result["trip_v"] - trip) <= result["bracket_v"] / 2
    assert result["bracket_v"] == pytest.approx(2 * zq_comp.WINDOW / 2 ** zq_comp.STEPS)
    assert result["rise_delay_s"] == pytest.approx(2.7e-9)
    assert result["fall_delay_s"] == pytest.approx(2.6e-9)


def test_trip_point_midway():
    results = [(0.58, 0), (0.62, 1), (0.60, 0), (0.61, 1), (0.605, 1)]
    assert zq_comp.trip_point(results, 1) == (pytest.approx(0.6025), pytest.approx(0.005))


def test_trip_point_reversed_polarity():
    results = [(0.58, 1), (0.62, 0), (0.60, 1), (0.61, 0), (0.605, 0)]
    assert zq_comp.trip_point(results, -1)[0] == pytest.approx(0.6025)
    with pytest.raises(SimulationError):
        zq_comp.trip_point(results, 1)


def test_trip_point_not_monotonic_fails():
    with pytest.raises(SimulationError):
        zq_comp.trip_point([(0.58, 0), (0.62, 1), (0.60, 1), (0.61, 0)], 1)


def test_trip_point_one_side_fails():
    with pytest.raises(SimulationError):
        zq_comp.trip_point([(0.58, 1), (0.62, 1)], 1)
    with pytest.raises(SimulationError):
        zq_comp.trip_point([(0.58, 0), (0.62, 1)], 0)


def test_polarity():
    assert zq_comp.polarity(0, 1) == 1
    assert zq_comp.polarity(1, 0) == -1
    assert zq_comp.polarity(1, 1) == 0


def test_stuck_comparator():
    result = zq_comp.figures(printout(VMID + 0.5, 1), VDD)
    assert result["polarity"] == 0 and result["stuck"] == 0
    result = zq_comp.figures(printout(VMID - 0.5, 1), VDD)
    assert result["polarity"] == 0 and result["stuck"] == 1


# reading out

def test_decision_levels():
    assert zq_comp.decision([1.19, 1.2], VDD) == 1
    assert zq_comp.decision([0.01], VDD) == 0


def test_decision_not_held_fails():
    with pytest.raises(SimulationError, match="precharge"):
        zq_comp.decision([1.2, 0.0], VDD)


@pytest.mark.parametrize("readings", [[], [0.6], [0.45], [1.5], [-0.3]])
def test_decision_bad_reading_fails(readings):
    with pytest.raises(SimulationError):
        zq_comp.decision(readings, VDD)


def test_latch_that_drops_in_precharge_fails():
    with pytest.raises(SimulationError, match="precharge"):
        zq_comp.figures(printout(VMID + 0.002, 1, held=False), VDD)


def test_missing_trial_fails():
    log = printout(VMID + 0.002, 1)
    cut = "\n".join(line for line in log.splitlines() if not line.startswith("search04"))
    with pytest.raises(SimulationError):
        zq_comp.figures(cut, VDD)


def test_missing_delay_fails():
    log = printout(VMID + 0.002, 1)
    cut = "\n".join(line for line in log.splitlines() if not line.startswith("fall_delay"))
    with pytest.raises(SimulationError):
        zq_comp.figures(cut, VDD)


def test_garbled_value_fails():
    log = printout(VMID + 0.002, 1).replace("search03_out = ", "search03_out = nan", 1)
    with pytest.raises(SimulationError):
        zq_comp.figures(log, VDD)


def test_delay_outside_cycle_fails():
    with pytest.raises(SimulationError):
        zq_comp.figures(printout(VMID + 0.002, 1, rise=12e-9), VDD)
    with pytest.raises(SimulationError):
        zq_comp.figures(printout(VMID + 0.002, 1, fall=-1e-10), VDD)


def test_short_search_fails():
    log = printout(VMID + 0.002, 1, steps=zq_comp.STEPS - 2)
    with pytest.raises(SimulationError):
        zq_comp.figures(log, VDD)


# deck

def test_deck_structure():
    deck = zq_comp.deck_text(FakeCorner())
    assert deck.count("\ntran ") == 2 + zq_comp.STEPS + 2
    assert "rzq_src zq_src zq 120" in deck
    assert "xdut zq clk out vddq vss zq_comp" in deck
    assert "let low = %.6f" % (VMID - zq_comp.WINDOW) in deck
    assert "let high = %.6f" % (VMID + zq_comp.WINDOW) in deck


def test_deck_timing():
    deck = zq_comp.deck_text(FakeCorner())
    # the trial compare comes 16 cycles after the step, and out is read late in precharge
    assert zq_comp.SECOND_EDGE - zq_comp.STEP_AT == pytest.approx(16 * 10e-9)
    assert "meas tran late find v(out) at=%.6e" % (zq_comp.SECOND_EDGE + 2.9 * 10e-9) in deck
    assert "meas tran out find v(out) at=%.6e" % (zq_comp.FIRST_EDGE + 0.9 * 10e-9) in deck
    # rising out is measured from the preset below the trip point, falling out from above
    assert "let preset = trip - 0.06 * polarity" in deck
    assert "let level = trip + 0.001 * polarity" in deck
    assert "targ v(out) val=%.6f rise=1" % VMID in deck
    assert "targ v(out) val=%.6f fall=1" % VMID in deck


def test_search_compares_hold_the_step():
    deck = zq_comp.deck_text(FakeCorner())
    steps = re.findall(r"^tran (\S+) (\S+) 0 (\S+)$", deck, re.MULTILINE)
    assert len(steps) == 2 + zq_comp.STEPS
    assert all(float(maximum) == zq_comp.SEARCH_STEP for _, _, maximum in steps)
    assert all(float(stop) == pytest.approx(zq_comp.FIRST_EDGE + zq_comp.READ_EARLY + zq_comp.SEARCH_STEP)
               for _, stop, _ in steps)
