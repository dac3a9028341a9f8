"""Tests of the serializer drive for tx_dq."""

import re

import pytest

from benches import tx_stimulus

NODES = {key: "net_" + key for key in tx_stimulus.KEYS}
BITS = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0]


def sources(text):
    """Waveform points of every buffered source, keyed by the node its buffer drives."""
    waves = {}
    pattern = re.compile(r"^v(\S+) (\S+) \S+ pwl\(\n((?:\+ .*\n)+)^x\S+ (\S+) \2 ", re.MULTILINE)
    for match in pattern.finditer(text):
        body = match.group(3).replace("+", " ").replace(")", " ").split()
        points = []
        for when, level in zip(body[0::2], body[1::2]):
            assert when.endswith("n")
            points.append((float(when[:-1]) * 1e-9, {"{vdd}": 1, "0": 0}[level]))
        waves[match.group(4)] = points
    return waves


def level(points, when):
    value = points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= when <= t1 and v0 != v1:
            return round(v0 + (v1 - v0) * (when - t0) / (t1 - t0))
        if when >= t1:
            value = v1
    return value


def edges(points, rising):
    """Mid-edge times of the rising (or falling) edges."""
    return [(t0 + t1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:])
            if v0 != v1 and (v1 > v0) == rising]


def changes(points):
    return [(t0 + t1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


def serial_bits(text, count, t_bit0):
    """Bits at the pad from a zero-delay model of the three latch-retimed muxes."""
    waves = {key: sources(text)[NODES[key]] for key in tx_stimulus.KEYS}
    epsilon = 1e-15

    def first_stage(when, high_input, low_input):
        rises = [t for t in edges(waves["ck400"], True) if t <= when]
        falls = [t for t in edges(waves["ck400"], False) if t <= when]
        if rises and (not falls or rises[-1] > falls[-1]):
            return level(waves[high_input], rises[-1] - epsilon)
        return level(waves[low_input], falls[-1] - epsilon)

    def last_stage(when):
        rises = [t for t in edges(waves["ck800"], True) if t <= when]
        falls = [t for t in edges(waves["ck800"], False) if t <= when]
        if rises and (not falls or rises[-1] > falls[-1]):
            return first_stage(rises[-1] - epsilon, "d0", "d2")
        return first_stage(falls[-1] - epsilon, "d1", "d3")

    select0 = t_bit0 - tx_stimulus.CLOCK_TO_PAD
    return [last_stage(select0 + (index + 0.5) * tx_stimulus.UI) for index in range(count)]


def shifted(text, source, delta):
    """The text with every edge of one source moved by delta."""
    out, inside = [], False
    for line in text.split("\n"):
        if line.startswith("v") and line.endswith("pwl("):
            inside = line.startswith("v%s " % source)
        if inside and line.startswith("+ ") and line != "+ )":
            fields = line[2:].split()
            for index in range(0, len(fields), 2):
                when = float(fields[index][:-1]) * 1e-9
                if when > 0:
                    fields[index] = "%.4fn" % ((when + delta) * 1e9)
            line = "+ " + " ".join(fields)
        out.append(line)
    return "\n".join(out)


def test_every_bit_reaches_the_pad_in_order():
    text, t_bit0 = tx_stimulus.serializer_drive("t", BITS, NODES)
    assert serial_bits(text, len(BITS), t_bit0) == BITS


def test_each_input_holds_its_bit_at_its_sampling_edge():
    text, _ = tx_stimulus.serializer_drive("t", BITS, NODES)
    waves = sources(text)
    rises = edges(waves[NODES["ck400"]], True)
    falls = edges(waves[NODES["ck400"]], False)
    # rise 0 clocks the repeated word 0 before the stream starts
    for word in range(len(BITS) // 4):
        launch, second = rises[word + 1], falls[word + 1]
        assert level(waves[NODES["d0"]], launch) == BITS[4 * word]
        assert level(waves[NODES["d1"]], launch) == BITS[4 * word + 1]
        assert level(waves[NODES["d2"]], second) == BITS[4 * word + 2]
        assert level(waves[NODES["d3"]], second) == BITS[4 * word + 3]


def test_inputs_keep_setup_and_hold_at_the_first_stage():
    text, _ = tx_stimulus.serializer_drive("t", BITS, NODES)
    waves = sources(text)
    clock_edges = changes(waves[NODES["ck400"]])
    for key in tx_stimulus.INPUTS:
        for when in changes(waves[NODES[key]]):
            assert min(abs(when - edge) for edge in clock_edges) == pytest.approx(625e-12, abs=1e-13)


def test_ck800_lags_ck400_by_half_a_ui_plus_the_first_stage():
    text, t_bit0 = tx_stimulus.serializer_drive("t", BITS, NODES)
    waves = sources(text)
    ck400 = changes(waves[NODES["ck400"]])
    ck800_rises = edges(waves[NODES["ck800"]], True)
    for edge in ck800_rises:
        earlier = [when for when in ck400 if when <= edge]
        assert edge - earlier[-1] == pytest.approx(tx_stimulus.CK800_LAG, abs=1e-13)
    assert any(abs(edge + tx_stimulus.CLOCK_TO_PAD - t_bit0) < 1e-13 for edge in ck800_rises)


def test_clock_pairs_are_complementary():
    text, _ = tx_stimulus.serializer_drive("t", BITS, NODES)
    waves = sources(text)
    for true, complement in (("ck400", "ck400b"), ("ck800", "ck800b")):
        assert edges(waves[NODES[true]], True) == edges(waves[NODES[complement]], False)
        assert edges(waves[NODES[true]], False) == edges(waves[NODES[complement]], True)
        assert len(changes(waves[NODES[true]])) >= 2 * len(BITS) // 4


def test_ck800_period_and_ui():
    text, _ = tx_stimulus.serializer_drive("t", BITS, NODES)
    rises = edges(sources(text)[NODES["ck800"]], True)
    assert rises[1] - rises[0] == pytest.approx(1.25e-9, abs=1e-13)
    assert tx_stimulus.UI == pytest.approx(625e-12)


def test_swapped_inputs_fail():
    text, t_bit0 = tx_stimulus.serializer_drive("t", BITS, NODES)
    swapped = text.replace("xt_d1 net_d1 ", "xt_d1 net_tmp ").replace("xt_d2 net_d2 ", "xt_d2 net_d1 ")
    swapped = swapped.replace("xt_d1 net_tmp ", "xt_d1 net_d2 ")
    assert sources(swapped)[NODES["d1"]] == sources(text)[NODES["d2"]]
    assert serial_bits(swapped, len(BITS), t_bit0) != BITS


def test_half_period_shifts_fail():
    text, t_bit0 = tx_stimulus.serializer_drive("t", BITS, NODES)
    late_clock = shifted(shifted(text, "t_ck800", tx_stimulus.UI), "t_ck800b", tx_stimulus.UI)
    assert serial_bits(late_clock, len(BITS), t_bit0) != BITS
    late_data = text
    for key in tx_stimulus.INPUTS:
        late_data = shifted(late_data, "t_" + key, tx_stimulus.clock_period)
    assert serial_bits(late_data, len(BITS), t_bit0) != BITS
    # the checks themselves see the unshifted stream
    assert serial_bits(shifted(text, "t_d0", 0.0), len(BITS), t_bit0) == BITS


def test_start_shifts_every_edge():
    base, t_base = tx_stimulus.serializer_drive("t", BITS, NODES)
    later, t_later = tx_stimulus.serializer_drive("t", BITS, NODES, start=0.3125e-9)
    assert t_later - t_base == pytest.approx(0.3125e-9, abs=1e-13)
    waves_base, waves_later = sources(base), sources(later)
    assert set(waves_base) == set(NODES.values())
    for node in NODES.values():
        assert len(waves_base[node]) == len(waves_later[node])
        for (t0, v0), (t1, v1) in zip(waves_base[node][1:], waves_later[node][1:]):
            assert v0 == v1
            assert t1 - t0 == pytest.approx(0.3125e-9, abs=1e-13)
    assert serial_bits(later, len(BITS), t_later) == BITS


def test_strobe_pattern_toggles_every_ui():
    strobe = [1 - index % 2 for index in range(16)]
    text, t_bit0 = tx_stimulus.serializer_drive("s", strobe, NODES)
    waves = sources(text)
    assert [len(changes(waves[NODES[key]])) for key in tx_stimulus.INPUTS] == [0, 0, 0, 0]
    pad = serial_bits(text, len(strobe), t_bit0)
    assert pad == strobe
    assert all(a != b for a, b in zip(pad, pad[1:]))
    complement, t_complement = tx_stimulus.serializer_drive("c", [1 - b for b in strobe], NODES)
    assert t_complement == t_bit0
    assert serial_bits(complement, len(strobe), t_complement) == [1 - b for b in strobe]


def test_names_carry_the_prefix_and_the_cell():
    text, _ = tx_stimulus.serializer_drive("dqs", BITS, NODES, vdd="vio", vss="gnd")
    for key in tx_stimulus.KEYS:
        assert re.search(r"^vdqs_%s dqs_%s_pwl gnd pwl\($" % (key, key), text, re.MULTILINE)
        assert re.search(r"^xdqs_%s net_%s dqs_%s_pwl vio gnd sg13g2_buf_4$" % (key, key, key),
                         text, re.MULTILINE)


@pytest.mark.parametrize("bad", [[1, 0, 1], [1, 0, 1, 0, 1], [], [1, 0, 2, 0], [1, 0, -1, 0],
                                 [1, 0, 0.5, 0], [1, "1", 0, 0], [1, None, 0, 0]])
def test_bad_bit_lists_raise(bad):
    with pytest.raises(ValueError):
        tx_stimulus.serializer_drive("t", bad, NODES)


def test_missing_node_raises():
    nodes = dict(NODES)
    del nodes["ck800b"]
    with pytest.raises(ValueError):
        tx_stimulus.serializer_drive("t", BITS, nodes)


def test_start_before_time_zero_raises():
    with pytest.raises(ValueError):
        tx_stimulus.serializer_drive("t", BITS, NODES, start=-1e-9)

