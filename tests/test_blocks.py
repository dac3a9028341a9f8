"""Pad load deck of the block runs: every instance on its own source, all on one bias."""

from benches import blocks, ngspice


class StubCorner:
    name = "tt"
    vdd = 1.2

    def includes(self):
        return '.include "header.spice"\n.include "cells.spice"\n'


def test_pad_load_deck_shares_one_bias():
    text, names, odt = blocks.pad_load_deck(StubCorner(), {"pd_code": 38, "pu_code": 37}, 38)
    assert "circuits/rx_term.spice" in text
    assert "circuits/rx_term_held.spice" not in text
    assert sorted(odt) == ["long", "long_strong", "short", "short_strong"]
    terms = {line.split()[0]: line.split() for line in text.splitlines() if line.endswith(" rx_term")}
    assert len(terms) == 4
    for tag, code in (("long", 37), ("long_strong", 38), ("short", 37), ("short_strong", 38)):
        words = terms["xodt_%s" % tag]
        assert words[3:5] == blocks.ODT_NETS[tag.split("_")[0]].split()
        assert " ".join(words[5:11]) == ngspice.code_nets(code, 6)
    for name in names:
        assert "\nv%s %s_pad bias dc 0 ac 1\n" % (name, name) in text
    # one bias for every pad: five AC points and one sweep for every ODT's V/I
    assert "\nvbias bias 0 dc 0.6000\n" in text
    assert [line for line in text.splitlines() if line.startswith("alter ")] == \
        ["alter vbias dc = %.6g" % (fraction * 1.2) for fraction in blocks.BIAS_FRACTIONS]
    assert [line for line in text.splitlines() if line.startswith("dc ")] == ["dc vbias 0 1.2 0.01"]
    for name in odt.values():
        assert "wrdata %s_iv.txt i(v%s)" % (name, name) in text
