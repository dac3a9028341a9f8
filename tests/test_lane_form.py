"""The lane's held form against the full netlists, and the device count it prints; needs no PDK."""

import pytest

from benches import lane, ngspice, tx_stimulus

CIRCUITS = ngspice.ROOT / "circuits"


def subckt(path, name):
    """Ports and instance cards of one subcircuit, continuation lines joined."""
    cards = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line.split(";")[0].strip())
    start = next(index for index, card in enumerate(cards) if card.lower().startswith(".subckt %s " % name))
    end = next(index for index in range(start, len(cards)) if cards[index].lower().startswith(".ends"))
    return cards[start].split()[2:], [card.split() for card in cards[start + 1:end] if card and card[0] in "XBCxbc"]


def test_held_rx_term_keeps_the_ports_pad_and_legs():
    full_ports, full_cards = subckt(CIRCUITS / "rx_term.spice", "rx_term")
    held_ports, held_cards = subckt(CIRCUITS / "rx_term_held.spice", "rx_term")
    assert held_ports == full_ports

    def legs_and_pad(cards):
        kept = {}
        for card in cards:
            if card[-1] == "pad_esd" or "drv_leg" in card:
                kept[card[0].upper()] = [word for word in card[1:] if not word.startswith(("leg0_pd", "legs_pd"))]
        return kept

    full, held = legs_and_pad(full_cards), legs_and_pad(held_cards)
    assert set(held) == {"XPAD", "XLEG0", "XLEG14"}
    for name in held:
        # pull-down gates are tied to vss in the held form
        assert [word for word in held[name] if word != "vss"] == [word for word in full[name] if word != "vss"]
    assert not any("predriver" in card for card in held_cards)
    assert sum(card[0].upper().startswith("B") for card in held_cards) == 12


def test_strobe_pattern_holds_the_first_stage():
    strobe = [1 - index % 2 for index in range(32)]
    assert lane.first_stage_levels(strobe) == ["vdd", "vss"]
    assert lane.first_stage_levels([1 - bit for bit in strobe]) == ["vss", "vdd"]
    with pytest.raises(ValueError):
        lane.first_stage_levels([1, 0, 0, 0] * 8)


def test_strobe_drive_can_leave_out_the_first_stage_nets():
    nodes = {key: "net_" + key for key in tx_stimulus.KEYS}
    text, _ = tx_stimulus.serializer_drive("s", [1, 0] * 8, nodes, keys=("ck800", "ck800b"))
    assert "net_ck800 " in text and "net_ck800b " in text
    assert "net_ck400" not in text and "net_d0" not in text


def test_mos_devices_counts_through_subcircuits(tmp_path):
    (tmp_path / "cells.spice").write_text(
        "* cells\n"
        ".subckt inv a y vdd vss\n"
        "XMN y a vss vss sg13_lv_nmos w=1u l=0.13u\n"
        "XMP y a vdd vdd sg13_lv_pmos w=2u l=0.13u\n"
        "XR a y vss rppd w=1u l=10u\n"
        ".ends inv\n"
        ".subckt pair a y vdd vss\n"
        "x1 a mid vdd vss inv\n"
        "x2 mid y vdd vss inv m=4\n"
        ".ends pair\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n"
                    '.include "%s"\n' % (tmp_path / "cells.spice")
                    + "xa in out vdd 0 pair\n"
                    "xb out\n+ back vdd 0 inv\n"
                    "m1 back in 0 0 nmodel\n"
                    ".end\n")
    # four in the pair (m=4 is one instance), two in the inverter, one M card
    assert ngspice.mos_devices(deck) == 7


def test_held_strobe_path_calls_the_held_trim_with_the_same_signal_nets():
    text = lane.held_strobe_path(130)
    assert ".subckt strobe_trim_held " in text
    calls = [line.split() for line in text.splitlines() if line.lower().startswith("xtrim")]
    assert len(calls) == 1
    _, full_cards = subckt(CIRCUITS / "strobe_path.spice", "strobe_path")
    full = next(card for card in full_cards if card[0].lower() == "xtrim")
    # in_p in_n, then vbn out_p out_n vdd vss; the eight code nets are gone
    assert calls[0][1:-1] == full[1:3] + full[11:-1]
    assert calls[0][-1] == "strobe_trim_held"
    for card in full_cards:
        if card[0].lower() != "xtrim":
            assert " ".join(card) in text


def test_held_strobe_path_fails_without_a_trim_call(monkeypatch, tmp_path):
    source = (CIRCUITS / "strobe_path.spice").read_text()
    missing = "\n".join(line for line in source.splitlines() if not line.lower().startswith("xtrim"))
    (tmp_path / "strobe_path.spice").write_text(missing)
    monkeypatch.setattr(lane, "CIRCUITS", tmp_path)
    with pytest.raises(ValueError):
        lane.held_strobe_path(0)


def test_lane_modes_launch_and_compare_as_the_limits_need():
    assert lane.MODES["write"]["launch"] == pytest.approx(tx_stimulus.LAUNCH_OFFSET)
    assert lane.MODES["read"]["launch"] == 0.0
    assert lane.MODES["write"]["bits"] - lane.MODES["write"]["skip"] >= 254
    assert lane.MODES["read"]["compare"] == 127 <= lane.MODES["read"]["bits"] - lane.MODES["read"]["skip"]
    assert lane.MODES["write"]["bits"] % 4 == 0 and lane.MODES["read"]["bits"] % 4 == 0
