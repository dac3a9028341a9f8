"""Leg sweep arithmetic on made-up simulator output; needs no PDK."""

import math

import numpy
import pytest

from benches import legs
from benches.ngspice import SimulationError

VDD = 1.2


def sweep_log(side, unit, off=0.0, sign=-1.0, skip=None):
    """Printed currents for code 0 and each finger alone, finger k carrying unit * 2^k."""
    lines = ["i(v%s_off) = %.9e" % (side, sign * off)]
    for k in range(6):
        if k != skip:
            lines.append("i(v%s_f%d) = %.9e" % (side, k, sign * (off + unit * 2 ** k)))
    return "\n".join(lines) + "\n"


def test_resistances_known_answer():
    unit = 0.6 / 9120.0  # 9120 ohm per unit finger gives 240 ohm at code 38
    table = legs.resistances(sweep_log("pd", unit), VDD, "pd")
    assert len(table) == 64
    assert math.isinf(table[0])
    assert table[38] == pytest.approx(240.0, rel=1e-6)
    assert table[1] == pytest.approx(9120.0, rel=1e-6)
    assert table[63] == pytest.approx(9120.0 / 63, rel=1e-6)


def test_resistances_sign_and_leakage():
    unit = 0.6 / 9120.0
    positive = legs.resistances(sweep_log("pu", unit, off=1e-9, sign=1.0), VDD, "pu")
    negative = legs.resistances(sweep_log("pu", unit, off=1e-9, sign=-1.0), VDD, "pu")
    assert positive[38] == pytest.approx(negative[38])
    assert positive[38] == pytest.approx(0.6 / (38 * unit + 1e-9), rel=1e-9)


def test_resistances_missing_finger_fails():
    with pytest.raises(SimulationError):
        legs.resistances(sweep_log("pd", 1e-4, skip=3), VDD, "pd")


def test_resistances_garbled_fails():
    garbled = sweep_log("pd", 1e-4).replace("i(vpd_f2) = ", "i(vpd_f2) = nan")
    with pytest.raises(SimulationError):
        legs.resistances(garbled, VDD, "pd")


def test_resistances_dead_finger_fails():
    log = sweep_log("pd", 1e-4).replace("i(vpd_f4) = -1.600000000e-03", "i(vpd_f4) = 0")
    with pytest.raises(SimulationError):
        legs.resistances(log, VDD, "pd")


def test_resistances_weights_not_binary_fails():
    log = sweep_log("pd", 1e-4).replace("i(vpd_f5) = -3.200000000e-03", "i(vpd_f5) = -1.600000000e-03")
    with pytest.raises(SimulationError):
        legs.resistances(log, VDD, "pd")


def test_nearest_code_both_orders():
    falling = [math.inf] + [9120.0 / code for code in range(1, 64)]
    assert legs.nearest_code(falling) == 38
    rising = [math.inf] + [240.0 * code / 20 for code in range(1, 64)]
    assert legs.nearest_code(rising) == 20


def test_nearest_code_tie_takes_lower_code():
    table = [math.inf, 250.0, 230.0, 300.0]
    assert legs.nearest_code(table) == 1


def test_nearest_code_all_open_fails():
    with pytest.raises(ValueError):
        legs.nearest_code([math.inf] * 64)


def test_level_resistances_linear_legs():
    pad = numpy.linspace(0.0, VDD, 121)
    pulldown = legs.level_resistances(pad, -pad / 240.0, VDD, legs.PULLDOWN_LEVELS, True)
    pullup = legs.level_resistances(pad, (VDD - pad) / 240.0, VDD, legs.PULLUP_LEVELS, False)
    for value in list(pulldown.values()) + list(pullup.values()):
        assert value == pytest.approx(240.0, rel=1e-6)


def test_level_resistances_side_matters():
    # a pull-up read as a pull-down must not come out at 240 ohm at the short low level
    pad = numpy.linspace(0.0, VDD, 121)
    wrong = legs.level_resistances(pad, (VDD - pad) / 240.0, VDD, {"low": 0.25 / 1.2}, True)
    assert wrong["low"] == pytest.approx(240.0 * 0.25 / 0.95, rel=1e-6)


def test_level_resistances_nonlinear_leg():
    # a leg 10 % stronger above the midpoint reads 240 below and about 218 above
    pad = numpy.linspace(0.0, VDD, 241)
    current = numpy.where(pad < 0.6, pad / 240.0, 0.6 / 240.0 + (pad - 0.6) / (240.0 / 1.21))
    result = legs.level_resistances(pad, current, VDD, {"low": 0.3, "high": 0.9}, True)
    assert result["low"] == pytest.approx(240.0, rel=1e-6)
    assert result["high"] < 0.95 * 240.0


def test_level_resistances_bad_sweep_fails():
    pad = numpy.linspace(0.0, VDD, 121)
    with pytest.raises(SimulationError):
        legs.level_resistances(pad[::-1], pad / 240.0, VDD, legs.PULLDOWN_LEVELS, True)
    with pytest.raises(SimulationError):
        legs.level_resistances(pad[:60], pad[:60] / 240.0, VDD, legs.PULLDOWN_LEVELS, True)
    with pytest.raises(SimulationError):
        legs.level_resistances([], [], VDD, legs.PULLDOWN_LEVELS, True)


def test_bits_msb_first():
    assert legs.bits(1).split() == ["vss"] * 5 + ["vdd"]
    assert legs.bits(32).split() == ["vdd"] + ["vss"] * 5
    assert legs.bits(38).split() == ["vdd", "vss", "vss", "vdd", "vdd", "vss"]


def kit_cell_ties(text):
    """Output net to the level it drives, for every kit inverter in a deck (its input is the other rail)."""
    ties = {}
    for line in text.splitlines():
        words = line.split()
        if words[-1:] == ["sg13g2_inv_1"]:
            assert words[3:5] == ["vdd", "vss"]
            ties[words[1]] = {"vdd": "vss", "vss": "vdd"}[words[2]]
    return ties


@pytest.mark.parametrize("pulldown, pu, pd", [(True, 0, 38), (False, 38, 0)])
def test_leg_pair_codes_come_from_kit_cells(pulldown, pu, pd):
    text = legs.leg_pair("lp", 38, pulldown, "lp_pad")
    ties = kit_cell_ties(text)
    predriver = next(line.split() for line in text.splitlines() if line.startswith("Xlp_pre"))
    assert predriver[1:3] == (["vss", "vdd"] if pulldown else ["vdd", "vdd"])
    assert " ".join(ties[net] for net in predriver[3:9]) == legs.bits(pu)
    assert " ".join(ties[net] for net in predriver[9:15]) == legs.bits(pd)


class FakeCorner:
    name = "tt"
    vdd = VDD

    def includes(self):
        return ".include header.spice\n.include netlist.spice\n"


def test_sweep_deck_runs_both_sides_at_code_63_from_kit_cells():
    deck = legs.sweep_deck(FakeCorner())
    assert '.include "%s"' % legs.ngspice.STDCELLS in deck
    ties = kit_cell_ties(deck)
    for side, pu, pd in (("pd", 0, 63), ("pu", 63, 0)):
        predriver = next(line.split() for line in deck.splitlines() if line.startswith("X%s_pre" % side))
        assert " ".join(ties[net] for net in predriver[3:9]) == legs.bits(pu)
        assert " ".join(ties[net] for net in predriver[9:15]) == legs.bits(pd)
