"""Strobe path deck: held ODT predrivers, the whole trim, and edge timing from the operating point."""

import re

import pytest

from benches import strobe


class StubCorner:
    name = "tt"
    vdd = 1.2

    def __init__(self, folder):
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.header.write_text("* tt\n")
        self.netlist.write_text(".subckt sampler in vref ck_p ck_n q_rise q_fall vdd vss\n"
                                "XM1 q_rise in vss vss sg13_lv_nmos w=1u l=0.13u ad=1p as=1p pd=1u ps=1u\n.ends\n")


def source_edges(text, name):
    """(time, level before, level after) of each edge of the named PWL source."""
    line = next(line for line in text.splitlines() if line.startswith("v%s " % name))
    values = line.split("pwl(")[1].rstrip(")").split()
    pairs = list(zip(values[0::2], values[1::2]))
    return [(float(pairs[index][0]), pairs[index][1], pairs[index + 1][1]) for index in range(1, len(pairs) - 1, 2)]


def test_deck_holds_the_odt_predrivers_and_keeps_the_trim(tmp_path):
    text = strobe.deck(StubCorner(tmp_path), tmp_path, 38).read_text()
    assert "circuits/rx_term_held.spice" in text
    assert "circuits/rx_term.spice" not in text
    assert "circuits/strobe_path.spice" in text
    assert re.search(r"^xpath .* strobe_path$", text, re.MULTILINE)
    assert len(re.findall(r" sampler$", text, re.MULTILINE)) == strobe.SAMPLERS


def test_warm_up_counts_whole_periods_from_the_first_rising_edge(tmp_path):
    text = strobe.deck(StubCorner(tmp_path), tmp_path, 38).read_text()
    edges = source_edges(text, "dqs_t")
    first_time, before, after = edges[0]
    assert (before, after) == ("{0*vdd}", "{1*vdd}")
    centre = first_time + strobe.EDGE / 2
    measured = strobe.SETTLE + strobe.WARMUP * strobe.PERIOD + strobe.PERIOD / 2
    assert measured - centre == pytest.approx(strobe.WARMUP * strobe.PERIOD)
    rising = [time + strobe.EDGE / 2 for time, low, high in edges if high == "{1*vdd}"]
    assert any(abs(time - measured) < 1e-13 for time in rising)
    complement = source_edges(text, "dqs_c")
    assert [time for time, _, _ in complement] == [time for time, _, _ in edges]
    assert complement[0][1:] == ("{1*vdd}", "{0*vdd}")
