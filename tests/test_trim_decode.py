"""The strobe trim decode check: its comparison against the tap and weight rule, its table and deck."""

import math
import re
import shutil
from pathlib import Path

import numpy
import pytest

from benches import ngspice, strobe_trim, trim_decode

VDD = 1.2


def rule_levels(swap=None):
    """Ideal control levels at every code; swap=(a, b) crosses two code bits ahead of the rule."""
    levels = {}
    for code in range(trim_decode.CODES):
        seen = code
        if swap:
            a, b = swap
            if ((code >> a) ^ (code >> b)) & 1:
                seen = code ^ (1 << a) ^ (1 << b)
        levels[code] = {net: VDD if level == strobe_trim.HELD_HIGH else 0.0
                        for net, level in strobe_trim.decoder_levels(seen).items()}
    return levels


def test_a_clean_decoder_has_no_error_and_a_half_supply_margin():
    errors, codes, margin = trim_decode.decode_errors(rule_levels(), VDD)
    assert (errors, codes) == (0, [])
    assert margin == pytest.approx(VDD / 2)


def test_crossed_weight_bits_show_at_every_code_where_they_differ():
    errors, codes, _ = trim_decode.decode_errors(rule_levels(swap=(3, 4)), VDD)
    assert len(codes) == 128 and errors == 512
    assert codes[:4] == [8, 9, 10, 11]
    # crossed coarse bits move the selects as well as the weights
    errors, codes, _ = trim_decode.decode_errors(rule_levels(swap=(5, 6)), VDD)
    assert len(codes) == 128 and errors > 128


@pytest.mark.parametrize("level, wrong", [(0.61, True), (0.6, True), (0.59, False)])
def test_a_low_net_is_judged_against_half_the_supply(level, wrong):
    levels = rule_levels()
    low = next(net for net, value in levels[100].items() if value == 0.0)
    levels[100][low] = level
    errors, codes, margin = trim_decode.decode_errors(levels, VDD)
    assert (errors, codes) == ((1, [100]) if wrong else (0, []))
    assert margin == pytest.approx(VDD / 2 - level)


def test_a_high_net_pulled_low_is_an_error_whichever_code_comes_first():
    for first, second in ((20, 200), (200, 20)):
        levels = rule_levels()
        for code, value in ((first, 0.5), (second, 0.1)):
            high = next(net for net, level in levels[code].items() if level == VDD)
            levels[code][high] = value
        errors, codes, margin = trim_decode.decode_errors(levels, VDD)
        assert errors == 2 and codes == [20, 200]
        assert margin == pytest.approx(0.1 - VDD / 2)


def test_missing_levels_fail():
    levels = rule_levels()
    del levels[255]
    with pytest.raises(ValueError):
        trim_decode.decode_errors(levels, VDD)
    levels = rule_levels()
    del levels[3]["c0b"]
    with pytest.raises(ValueError):
        trim_decode.decode_errors(levels, VDD)


def write_table(path, codes, rows):
    columns = []
    for column in [codes] + list(rows):
        columns += [numpy.arange(len(codes), dtype=float), numpy.asarray(column, dtype=float)]
    numpy.savetxt(path, numpy.array(columns).T)


def test_the_table_reads_every_code_once_in_order(tmp_path):
    codes = numpy.arange(trim_decode.CODES, dtype=float)
    rows = [numpy.full(trim_decode.CODES, 1.2)] * len(trim_decode.CONTROLS)
    write_table(tmp_path / "good.txt", codes, rows)
    levels = trim_decode.read_levels(tmp_path / "good.txt")
    assert sorted(levels) == list(range(trim_decode.CODES))
    assert set(levels[7]) == set(trim_decode.CONTROLS)

    write_table(tmp_path / "short.txt", codes[:-1], [row[:-1] for row in rows])
    shifted = codes.copy()
    shifted[10] = 11
    write_table(tmp_path / "shifted.txt", shifted, rows)
    broken = [row.copy() for row in rows]
    broken[2][40] = math.nan
    write_table(tmp_path / "nan.txt", codes, broken)
    write_table(tmp_path / "narrow.txt", codes, rows[:-1])
    for name in ("short", "shifted", "nan", "narrow"):
        with pytest.raises(ngspice.SimulationError):
            trim_decode.read_levels(tmp_path / (name + ".txt"))


class Corner:
    name = "tt"
    vdd = VDD

    def __init__(self, folder):
        self.netlist = Path(folder, "cells.spice")
        self.netlist.write_text((ngspice.ROOT / "circuits" / "strobe_trim.spice").read_text())

    def includes(self):
        return ".include header.spice\n"


def test_the_deck_sweeps_every_code_and_probes_every_control(tmp_path):
    text = trim_decode.deck(Corner(tmp_path), tmp_path).read_text()
    pwl = re.search(r"pwl\(v\(index\), ([^)]*)\)", text).group(1)
    numbers = [int(value) for value in pwl.split(", ")]
    # the sweep variable never repeats, which would leave pwl() without a slope
    assert numbers[0::2] == list(range(trim_decode.CODES + 1))
    assert numbers[1::2] == list(range(trim_decode.CODES)) + [trim_decode.CODES - 1]
    assert "dc vindex 0 255 1" in text
    probes = re.search(r"^wrdata decode.txt v\(code\) (.*)$", text, re.MULTILINE).group(1).split()
    assert probes == ["v(xdecoder.%s)" % net for net in trim_decode.CONTROLS]
    assert len(trim_decode.CONTROLS) == 21


@pytest.mark.skipif(shutil.which("ngspice") is None or not (ngspice.OSDI / "psp103.osdi").is_file(),
                    reason="needs ngspice and the PDK")
def test_the_decoder_meets_its_rule_at_tt(tmp_path):
    from tests.test_strobe_trim import HandCorner

    corner = HandCorner(tmp_path)
    ngspice.run(trim_decode.deck(corner, tmp_path), tmp_path)
    levels = trim_decode.read_levels(tmp_path / "decode.txt")
    assert trim_decode.decode_errors(levels, corner.vdd)[:2] == (0, [])
