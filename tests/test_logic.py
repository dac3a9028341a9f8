"""Model side of the logic bench: leg tables, eye windows and ideal codes."""

import math

import pytest

from benches import logic
from model import bits


def test_leg_table_nominal_and_scaled():
    table = logic.leg_table(1.0, finger_error=(0,) * 6)
    assert math.isinf(table[0])
    assert table[38] == pytest.approx(240.0)
    assert table[1] == pytest.approx(9120.0)
    weak = logic.leg_table(1.5, finger_error=(0,) * 6)
    assert weak[57] == pytest.approx(240.0)
    # finger errors keep the table monotonic
    table = logic.leg_table(1.0)
    assert all(high > low for high, low in zip(table[1:], table[2:]))


def test_dac_levels():
    assert logic.dac_level(0, 1.2) == pytest.approx(0.24)
    assert logic.dac_level(127, 1.2) == pytest.approx(1.2)
    assert logic.dac_level(127, 1.14) == pytest.approx(1.14)


def test_long_eye_window_known_codes():
    errors, centre = logic.eye_errors("long", 1.2)
    assert centre == pytest.approx(1.04)
    passing = [code for code, count in enumerate(errors) if count == 0]
    # 1.04 V +- 135 mV is 0.905 to 1.175 V, codes 88 to 123
    assert passing == list(range(88, 124))
    assert errors[87] == 1 and errors[124] == 1
    assert errors[0] == 16
    assert logic.nearest_vref(centre, 1.2) == 106


def test_eye_window_is_ratiometric_and_shifts_the_right_way():
    low, _ = logic.eye_errors("long", 1.14)
    nominal, _ = logic.eye_errors("long", 1.2)
    assert [code for code, count in enumerate(low) if count == 0] == \
        [code for code, count in enumerate(nominal) if count == 0]
    up, centre_up = logic.eye_errors("short", 1.2, centre_shift=0.025)
    down, centre_down = logic.eye_errors("short", 1.2, centre_shift=-0.025)
    assert centre_up > centre_down
    assert min(c for c, n in enumerate(up) if n == 0) > min(c for c, n in enumerate(down) if n == 0)
    closed, _ = logic.eye_errors("long", 1.2, width_scale=0.0)
    assert all(count > 0 for count in closed)
    with pytest.raises(KeyError):
        logic.eye_errors("medium", 1.2)


def test_ideal_codes():
    pd = logic.plain_table(9120.0)
    assert logic.ideal_pd(pd, 1.2, 0.0) == 38
    # a trip point 10 mV high settles on a weaker leg (zq higher), 10 mV low on a stronger one
    assert logic.ideal_pd(pd, 1.2, 0.010) < 38 < logic.ideal_pd(pd, 1.2, -0.010)
    pu = logic.plain_table(9120.0 * 1.1)
    assert logic.ideal_pu(pu, pd, 38, 1.2, 0.0) == 42
    assert logic.ideal_pu(pu, pd, 38, 1.2, 0.010) > 42


def test_recurrence_failures_known_words():
    period = [int(word) for word in bits.words(bits.prbs7(127 * 16))]
    assert all(logic.recurrence_failures(word) == 0 for word in period)
    # bit 15 is checked once, bit 9 twice (as b[9] and as b[15 - 6]), bit 0 once
    assert logic.recurrence_failures(period[3] ^ 1 << 15) == 1
    assert logic.recurrence_failures(period[3] ^ 1 << 9) == 2
    assert logic.recurrence_failures(period[3] ^ 1) == 1
    assert logic.recurrence_failures(0x0000) == 0
    assert logic.recurrence_failures(0xFFFF) == 9


def test_seed_errors():
    period = [int(word) for word in bits.words(bits.prbs7(127 * 16))]
    # a flipped seed bit: its recurrence failures and one more for the next word
    assert logic.seed_errors(period[5] ^ 1 << 12) == 2
    assert logic.seed_errors(period[5] ^ 1 << 9) == 3
    # constant words seed nothing and count one each, plus their recurrence failures
    assert logic.seed_errors(0x0000) == 1
    assert logic.seed_errors(0xFFFF) == 10
    # seed bits all zero: no candidate, so no extra count
    assert logic.seed_errors(0x01FF) == logic.recurrence_failures(0x01FF)


def test_step_toward():
    assert logic.step_toward(38, 35) == 37
    assert logic.step_toward(35, 38) == 36
    assert logic.step_toward(38, 38) == 38
    assert logic.step_toward(0, 63) == 1


# two-dimensional eyes

def test_diamond_eye_zones_and_centre():
    table = logic.diamond_eye((65, 196), 106, 18)
    assert len(table) == 256 and all(len(row) == 128 for row in table)
    failing = [trim for trim in range(256) if table[trim][106] > 0]
    # 13-code zones centred on 65 and 196 at the Vref centre, no third zone in range
    assert failing == list(range(59, 72)) + list(range(190, 203))
    # the eye centre passes over most of its height and closes at the tip
    assert table[130][106 + 17] == 0 and table[130][106 - 17] == 0
    assert table[130][106 + 18] > 0 and table[130][106 - 18] > 0
    # errors grow away from the diamond, up to a whole word
    assert table[65][106] < table[65][0] == 16
    # off the Vref centre the zones widen
    assert sum(row[100] > 0 for row in table) > len(failing)
    with pytest.raises(ValueError):
        logic.diamond_eye((65, 70), 106, 18)


def test_dq_failing_follows_skew():
    table = logic.diamond_eye((65, 196), 106, 18)
    early, late = logic.dq_failing(table, 106, (-4, 5))
    # a DQ that arrives later fails later up the trim
    assert early.index(True) == 59 - 4 and late.index(True) == 59 + 5
    # held to the ends of the trim range
    last, = logic.dq_failing(table, 106, (200,))
    assert last[:200] == [table[0][106] > 0] * 200


def test_runs_counts_failing_zones():
    assert logic.runs([False] * 256) == 0
    assert logic.runs([True] + [False] * 254 + [True]) == 2
    assert logic.runs([code in (3, 4, 9) for code in range(20)]) == 2
