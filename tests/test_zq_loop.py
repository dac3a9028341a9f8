"""ZQ divider model against hand-worked dividers."""

import math

import pytest

from model import zq_loop

VDDQ = 1.2


def leg_table(unit_ohm=9120.0):
    """Binary-weighted leg: code k is unit_ohm / k, so 240 ohm falls at code 38."""
    return [math.inf] + [unit_ohm / code for code in range(1, 64)]


def test_divider_known_answers():
    assert zq_loop.divider(VDDQ, 240.0, 240.0) == pytest.approx(0.6)
    assert zq_loop.divider(VDDQ, 240.0, 120.0) == pytest.approx(0.4)
    assert zq_loop.divider(VDDQ, 120.0, 240.0) == pytest.approx(0.8)
    assert zq_loop.divider(VDDQ, math.inf, 240.0) == 0.0
    assert zq_loop.divider(VDDQ, 240.0, math.inf) == VDDQ
    assert zq_loop.divider(VDDQ, 0.0, 240.0) == VDDQ
    assert zq_loop.divider(VDDQ, math.inf, math.inf) == 0.0


def test_divider_rejects_negative_and_nan():
    with pytest.raises(ValueError):
        zq_loop.divider(VDDQ, -1.0, 240.0)
    with pytest.raises(ValueError):
        zq_loop.divider(VDDQ, 240.0, math.nan)


def test_pulldown_crossing_at_240_ohm():
    out = zq_loop.pulldown_compare(leg_table(), VDDQ)
    assert len(out) == 64
    # code 0 is open, so zq sits at VDDQ; code 38 is exactly 240 ohm, which is not above VDDQ/2
    assert out[0] == 1
    assert out[:38] == [1] * 38
    assert out[38:] == [0] * 26


def test_pulldown_trip_error_moves_crossing_the_right_way():
    # code 37 is 246.5 ohm, 8.0 mV above VDDQ/2; code 39 is 233.8 ohm, 7.8 mV below
    table = leg_table()
    high = zq_loop.pulldown_compare(table, VDDQ, trip_v=0.010)
    low = zq_loop.pulldown_compare(table, VDDQ, trip_v=-0.010)
    assert high[36] == 1 and high[37] == 0
    assert low[38] == 1 and low[39] == 1 and low[40] == 0
    assert zq_loop.pulldown_compare(table, VDDQ, trip_v=0.005)[37] == 1


def test_pulldown_polarity_inverts():
    table = leg_table()
    normal = zq_loop.pulldown_compare(table, VDDQ)
    inverted = zq_loop.pulldown_compare(table, VDDQ, polarity=-1)
    assert inverted == [1 - value for value in normal]
    with pytest.raises(ValueError):
        zq_loop.pulldown_compare(table, VDDQ, polarity=0)


def test_pulldown_open_and_short_resistor():
    table = leg_table()
    assert zq_loop.pulldown_compare(table, VDDQ, zq_ohm=math.inf) == [0] * 64
    assert zq_loop.pulldown_compare(table, VDDQ, zq_ohm=0.0) == [1] * 64


def test_pulldown_scales_with_vddq():
    # a 0.6x leg crosses at code 23 whatever the supply, because the divider is ratiometric
    table = leg_table(9120.0 * 0.6)
    for vddq in (1.14, 1.26):
        out = zq_loop.pulldown_compare(table, vddq)
        assert out.index(0) == 23


def test_pullup_against_replica():
    pu = leg_table(9120.0 * 1.5)
    pd = leg_table()
    out = zq_loop.pullup_compare(pu, pd, VDDQ)
    assert len(out) == 64 and all(len(row) == 64 for row in out)
    # pull-up stronger than the replica pull-down lifts zq above VDDQ/2
    row = out[38]
    assert row[0] == 0
    assert row[:57] == [0] * 57
    assert row[58:] == [1] * 6
    # 1.5 x 9120 / 57 = 240.0 exactly, which is not above
    assert row[57] == 0
    assert out[0] == [0] + [1] * 63


def test_pullup_trip_and_polarity():
    pu = leg_table()
    pd = leg_table()
    out = zq_loop.pullup_compare(pu, pd, VDDQ, trip_v=-0.001)
    assert out[38][38] == 1
    inverted = zq_loop.pullup_compare(pu, pd, VDDQ, polarity=-1)
    assert inverted[38][39] == 0 and inverted[38][37] == 1


def test_garbled_tables_fail():
    with pytest.raises(ValueError):
        zq_loop.pulldown_compare(leg_table()[:63], VDDQ)
    with pytest.raises(ValueError):
        zq_loop.pulldown_compare([math.inf] + [math.nan] * 63, VDDQ)
    with pytest.raises(ValueError):
        zq_loop.pullup_compare(leg_table(), leg_table()[1:], VDDQ)
    with pytest.raises(ValueError):
        zq_loop.pulldown_compare(leg_table(), 0.0)
    with pytest.raises(ValueError):
        zq_loop.pulldown_compare(["x"] * 64, VDDQ)
