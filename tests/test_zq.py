"""zq bench: worst-of picking, leg levels and the judging deck, without the PDK."""

import math

import numpy
import pytest

from benches import legs, zq
from benches.ngspice import SimulationError

VDD = 1.2


class FakeCorner:
    name = "tt"
    vdd = VDD

    def includes(self):
        return ".include header.spice\n.include netlist.spice\n"


# worst of

@pytest.mark.parametrize("values, target, expected", [
    ([45.0, 50.0], 48.0, 45.0),
    ([47.0, 52.0], 48.0, 52.0),
    ([44.0, 53.0], 48.0, 53.0),
    ([220.0, 262.0], 240.0, 262.0),
    ([250.0, 225.0, 241.0], 240.0, 225.0),
])
def test_worst_both_orders(values, target, expected):
    assert zq.worst(values, target) == expected
    assert zq.worst(list(reversed(values)), target) == expected


def test_worst_is_relative():
    # 30 ohm off 240 is 12.5 %, 5 ohm off 48 is 10.4 %: the target matters, not the ohms
    assert zq.worst([270.0], 240.0) == 270.0
    assert abs(zq.worst([43.0, 53.0], 48.0) / 48.0 - 1) > 0.10


def test_worst_open_leg():
    assert zq.worst([48.0, math.inf], 48.0) == math.inf


@pytest.mark.parametrize("values", [[], [float("nan")], [48.0, -1.0], [0.0]])
def test_worst_bad_input_fails(values):
    with pytest.raises(ValueError):
        zq.worst(values, 48.0)


# levels

def sweep(ohm, pulldown, offset=0.0):
    pad = numpy.arange(0, VDD + 1e-9, 0.01)
    across = pad if pulldown else VDD - pad
    return pad, -(across / ohm + offset)


def test_level_table_known_answer():
    pad, current = sweep(48.0, True)
    table = zq.level_table(pad, current, VDD, True)
    assert set(table) == set(legs.PULLDOWN_LEVELS)
    assert all(value == pytest.approx(48.0, rel=1e-6) for value in table.values())
    pad, current = sweep(240.0, False)
    table = zq.level_table(pad, current, VDD, False)
    assert set(table) == set(legs.PULLUP_LEVELS)
    assert all(value == pytest.approx(240.0, rel=1e-6) for value in table.values())


def test_level_table_nonlinear_leg():
    # a leg whose current grows as the square of its voltage reads lower V/I at larger swings
    pad = numpy.arange(0, VDD + 1e-9, 0.01)
    current = pad * (1 + pad) / 48.0
    table = zq.level_table(pad, current, VDD, True)
    assert table["calibration"] == pytest.approx(48.0 / 1.6, rel=1e-3)
    assert table["short_low"] == pytest.approx(48.0 / 1.2, rel=1e-3)
    assert table["near_zero"] == pytest.approx(48.0, rel=0.02)


def test_level_table_open_leg_reads_infinite():
    pad = numpy.arange(0, VDD + 1e-9, 0.01)
    table = zq.level_table(pad, numpy.zeros_like(pad), VDD, False)
    assert all(math.isinf(value) for value in table.values())


def test_level_table_garbled_sweep_fails():
    pad, current = sweep(48.0, True)
    with pytest.raises(SimulationError):
        zq.level_table(pad[::-1], current, VDD, True)
    with pytest.raises(SimulationError):
        zq.level_table(pad[:50], current[:50], VDD, True)


# comparator into the model

def test_comparator_model():
    result = {"polarity": 1, "trip_v": 0.6032, "vmid": 0.6}
    assert zq.comparator_model(result) == (pytest.approx(0.0032), 1)
    result = {"polarity": -1, "trip_v": 0.5990, "vmid": 0.6}
    assert zq.comparator_model(result) == (pytest.approx(-0.0010), -1)


def test_comparator_model_stuck():
    assert zq.comparator_model({"polarity": 0, "stuck": 1, "vmid": 0.6}) == (-math.inf, 1)
    assert zq.comparator_model({"polarity": 0, "stuck": 0, "vmid": 0.6}) == (math.inf, 1)


def test_searches_straddle_the_bound():
    assert sorted(zq.SEARCHES.values()) == [-0.005, 0.005]


# judging deck

def driven_codes(deck, predriver):
    """The level each kit inverter drives on the predriver's code pins, as pu and pd tie strings."""
    cells = {}
    for line in deck.splitlines():
        words = line.split()
        if words[-1:] == ["sg13g2_inv_1"]:
            assert words[3:5] == ["vdd", "vss"]
            cells[words[1]] = {"vdd": "vss", "vss": "vdd"}[words[2]]
    pins = predriver.split()[3:15]
    return " ".join(cells[pin] for pin in pins[:6]), " ".join(cells[pin] for pin in pins[6:])


def test_judge_deck():
    deck = zq.judge_deck(FakeCorner(), 38, 41)
    lines = deck.splitlines()
    driver_down = next(line for line in lines if line.startswith("Xdpd_pre"))
    driver_up = next(line for line in lines if line.startswith("Xdpu_pre"))
    assert driver_down.startswith("Xdpd_pre vss vdd ")
    assert driver_up.startswith("Xdpu_pre vdd vdd ")
    assert driven_codes(deck, driver_down) == (legs.bits(0), legs.bits(38))
    assert driven_codes(deck, driver_up) == (legs.bits(41), legs.bits(0))
    assert driver_down.endswith("m=5") and driver_up.endswith("m=5")
    assert next(line for line in lines if line.startswith("Xdpd_leg")).endswith("drv_leg m=5")
    for name in ("dpd", "dpu"):
        assert "X%s_esd %s_pad %s_core vddq vss pad_esd" % (name, name, name) in deck
    # one sweep moves every pad, each through its own ammeter
    assert deck.count("\ndc ") == 1 and "dc VSWEEP 0 1.2 0.01\n" in deck
    for name in ("dpd", "dpu", "odt_long", "odt_short"):
        assert "\nV%s %s_pad sweep 0\n" % (name, name) in deck
        assert "wrdata %s.txt i(V%s)\n" % (name, name) in deck


def test_judge_deck_odt_on_rx_term():
    # the ODT is the receive pad's own rx_term: odt_en high, odt_long high in the long setting only
    deck = zq.judge_deck(FakeCorner(), 38, 41)
    assert "circuits/rx_term.spice" in deck
    terms = {line.split()[0]: line.split() for line in deck.splitlines() if line.endswith(" rx_term")}
    assert sorted(terms) == ["Xodt_long_term", "Xodt_short_term"]
    for name, long_level in (("odt_long", "vdd"), ("odt_short", "vss")):
        words = terms["X%s_term" % name]
        assert words[1:5] == ["%s_pad" % name, "%s_core" % name, "vdd", long_level]
        assert words[11:14] == ["vdd", "vddq", "vss"]
        cells = {line.split()[1]: {"vdd": "vss", "vss": "vdd"}[line.split()[2]]
                 for line in deck.splitlines() if line.endswith("sg13g2_inv_1")}
        assert " ".join(cells[pin] for pin in words[5:11]) == legs.bits(41)
    assert not any(line.startswith("Xodt_pre") for line in deck.splitlines())


def test_judge_figures_from_their_sweeps(tmp_path, monkeypatch):
    # each figure comes from its own sweep: the ODT rows from the rx_term pads, not the driver
    tables = {"dpd": (48.0, True), "dpu": (47.0, False), "odt_long": (50.0, False), "odt_short": (230.0, False)}

    def fake_run(deck, folder):
        for name, (ohm, pulldown) in tables.items():
            pad, current = sweep(ohm, pulldown)
            numpy.savetxt(folder / ("%s.txt" % name), numpy.column_stack([pad, current]))
        return "", 0.0

    monkeypatch.setattr(zq.ngspice, "run", fake_run)
    figures = zq.judge(FakeCorner(), tmp_path, 38, 41)
    assert figures["driver_pulldown_ohm"] == pytest.approx(48.0)
    assert figures["driver_pullup_ohm"] == pytest.approx(47.0)
    assert figures["odt_long_ohm"] == pytest.approx(50.0)
    assert figures["odt_short_ohm"] == pytest.approx(230.0)


def test_judge_missing_odt_sweep_fails(tmp_path, monkeypatch):
    def fake_run(deck, folder):
        for name in ("dpd", "dpu", "odt_long"):
            pad, current = sweep(48.0, name == "dpd")
            numpy.savetxt(folder / ("%s.txt" % name), numpy.column_stack([pad, current]))
        return "", 0.0

    monkeypatch.setattr(zq.ngspice, "run", fake_run)
    with pytest.raises(OSError):
        zq.judge(FakeCorner(), tmp_path, 38, 41)


def test_targets():
    assert zq.TARGETS["driver_pulldown_ohm"] == pytest.approx(48.0)
    assert zq.TARGETS["odt_long_ohm"] == pytest.approx(48.0)
    assert zq.TARGETS["odt_short_ohm"] == pytest.approx(240.0)


def test_printable():
    assert zq.printable(47.5) == 47.5
    assert zq.printable(math.inf) > 264


# open ZQ pin

@pytest.mark.parametrize("result, expected", [
    ({"zq_error": 1, "zq_done": 0}, 1),
    ({"zq_error": 0, "zq_done": 1}, 0),
    ({"zq_error": 1, "zq_done": 1}, 0),
    ({"zq_error": 0, "zq_done": 0}, 0),
])
def test_open_flagged_needs_the_error_and_no_done(result, expected):
    assert zq.open_flagged(result) == expected


@pytest.mark.parametrize("result", [{"zq_error": 1}, {"zq_error": None, "zq_done": 0}, {"zq_error": 2, "zq_done": 0}])
def test_open_flagged_garbled_result_fails(result):
    with pytest.raises(ValueError):
        zq.open_flagged(result)


def test_open_search_sees_zq_low_at_every_code(monkeypatch):
    seen = {}

    def fake_run_zq(folder, pd_compare, pu_compare):
        seen["pd"], seen["pu"] = pd_compare, pu_compare
        return {"zq_error": 1, "zq_done": 0, "pd_code": 63}

    monkeypatch.setattr(zq.icarus, "run_zq", fake_run_zq)
    table = [math.inf] + [240.0 * 38 / code for code in range(1, 64)]
    sweep_result = {"pd_table": table, "pu_table": table}
    assert zq.open_flagged(zq.open_search("folder", sweep_result, VDD, 0.0, 1)) == 1
    assert seen["pd"] == [0] * 64
    # the pull-up phase keeps the replica's decisions, which do cross
    assert 0 < sum(map(sum, seen["pu"])) < 64 * 64
