"""The lane's held form against the full netlists, and the device count it prints; needs no PDK."""

import subprocess

import pytest

from benches import lane, ngspice, strobe_trim, tx_stimulus

CIRCUITS = ngspice.ROOT / "circuits"


def subckt_text(text, name):
    """Ports and cards of one subcircuit in a netlist text, continuation lines joined."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line.split(";")[0].strip())
    start = next(index for index, card in enumerate(cards) if card.lower().startswith(".subckt %s " % name))
    end = next(index for index in range(start, len(cards)) if cards[index].lower().startswith(".ends"))
    return cards[start].split()[2:], [card.split() for card in cards[start + 1:end] if card]


def subckt(path, name):
    """Ports and instance cards of one subcircuit, continuation lines joined."""
    ports, cards = subckt_text(path.read_text(), name)
    return ports, [card for card in cards if card[0][0] in "XBCxbc"]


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


PREDRIVER = (ngspice.ROOT / "circuits" / "predriver.spice").read_text()
TRANSMITTERS = (CIRCUITS / "tx_dq.spice").read_text()


@pytest.mark.parametrize("pd_code", [0b100110, 0b011001])
def test_held_transmitters_keep_the_on_device_of_each_static_inverter(pd_code):
    held = lane.held_transmitters(TRANSMITTERS, PREDRIVER, pd_code)
    ports, cards = subckt_text(held, "predriver_held")
    assert ports == subckt_text(PREDRIVER, "predriver")[0]
    _, full = subckt_text(PREDRIVER, "predriver")
    mos = [card for card in cards if card[0].upper().startswith("X")]
    assert len(mos) == len([card for card in full if card[0].upper().startswith("X")]) - 7
    by_drain = {}
    for card in mos:
        by_drain.setdefault(card[1], []).append(card)
    # enable high: the NMOS holds enb low
    assert [card[5] for card in by_drain["enb"]] == ["sg13_lv_nmos"]
    for bit in range(6):
        kept = by_drain["pd_codeb%d" % bit]
        assert len(kept) == 1 and kept[0][2] == "pd_code%d" % bit
        assert kept[0][5] == ("sg13_lv_nmos" if (pd_code >> bit) & 1 else "sg13_lv_pmos")
    _, out = subckt_text(held, "tx_out_held")
    assert any(card[-2:] == ["predriver_held", "m=5"] for card in out)
    assert sum(card[0].startswith("Bpu_local") for card in out) == 6


def test_held_receiver_holds_the_dac_bit_inverters():
    dac = (CIRCUITS / "vref_dac.spice").read_text()
    held = lane.held_receiver((CIRCUITS / "rx_dq.spice").read_text(), dac)
    _, cards = subckt_text(held, "vref_dac_held")
    sources = [card for card in cards if card[0].upper().startswith("B")]
    assert sorted(card[1] for card in sources) == ["bit%db" % bit for bit in range(7)]
    assert " ".join(sources[0][2:]).endswith("? 0 : v(vddq, vss)")
    _, full = subckt_text(dac, "vref_dac")
    assert len([card for card in full if card[0].upper().startswith("XM")]) - \
        len([card for card in cards if card[0].upper().startswith("XM")]) == 14
    _, receiver = subckt_text(held, "rx_dq_held")
    assert any(card[-1] == "vref_dac_held" for card in receiver)


@pytest.mark.parametrize("broken", [
    # half an inverter
    "XMB0P bit0b code0 vddq vddq sg13_lv_pmos w=1u l=0.13u\n",
    # gates on different nets
    "XMB0N bit0b code0 vss vss sg13_lv_nmos w=0.5u l=0.13u\nXMB0P bit0b code1 vddq vddq sg13_lv_pmos w=1u l=0.13u\n",
    # NMOS to a rail other than vss
    "XMB0N bit0b code0 vddq vss sg13_lv_nmos w=0.5u l=0.13u\nXMB0P bit0b code0 vddq vddq sg13_lv_pmos w=1u l=0.13u\n",
])
def test_held_inverters_refuse_what_is_not_an_inverter(broken):
    cell = ".subckt vref_dac code0 code1 vref vddq vss\n" + broken + "XR bit0b vref vss rppd w=1u l=10u\n.ends\n"
    with pytest.raises(ValueError):
        lane.held_receiver((CIRCUITS / "rx_dq.spice").read_text(), cell)


def test_held_inverter_levels_in_ngspice(tmp_path):
    """The held source drives the rail for a low input and vss for a high one, as the inverter."""
    cell = (".subckt vref_dac code0 code1 vref vddq vss\n"
            "XMB0N bit0b code0 vss vss sg13_lv_nmos w=0.5u l=0.13u\n"
            "XMB0P bit0b code0 vddq vddq sg13_lv_pmos w=1u l=0.13u\n"
            "XMB1N bit1b code1 vss vss sg13_lv_nmos w=0.5u l=0.13u\n"
            "XMB1P bit1b code1 vddq vddq sg13_lv_pmos w=1u l=0.13u\n"
            "R0 bit0b vref 1k\nR1 bit1b vref 3k\n.ends\n")
    receiver = ".subckt rx_dq code0 code1 vref vddq vss\nXDAC code0 code1 vref vddq vss vref_dac\n.ends rx_dq\n"
    held = lane.held_receiver(receiver, cell)
    deck = tmp_path / "held.sp"
    deck.write_text("* held inverters\n" + held + "vq vddq 0 1.1\nvs vss 0 0.1\nv0 code0 0 0.1\nv1 code1 0 1.1\n"
                    "x1 code0 code1 vref vddq vss rx_dq_held\n.control\nop\nprint v(vref)\n.endc\n.end\n")
    log = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    value = float(log.stdout.split("v(vref) = ")[1].split()[0])
    # bit0b at vddq, bit1b at vss: 1 V over 1k and 3k above vss
    assert value == pytest.approx(0.1 + 1.0 * 3 / 4, abs=1e-6)


def test_merged_trim_units_keep_every_units_weight():
    for code in (0, 31, 32, 130, 255):
        held = strobe_trim.held_subckt(code)
        merged = lane.merged_units(held)

        def weights(text):
            total = {}
            for line in text.splitlines():
                words = line.split()
                if words and words[0].startswith("XMu") and words[0].endswith("se"):
                    side = "even" if words[2] == "vdd" else "odd"
                    total[side] = total.get(side, 0) + int(next((w[2:] for w in words if w.startswith("m=")), 1))
            return total

        assert weights(merged) == weights(held)
        assert sum(weights(held).values()) == 32
        units = {line.split()[0][3] for line in merged.splitlines() if line.startswith("XMu")}
        assert len(units) <= 2
    held = strobe_trim.held_subckt(130)
    assert held.count("sg13_lv_nmos") - lane.merged_units(held).count("sg13_lv_nmos") == 28
    with pytest.raises(ValueError):
        lane.merged_units(held.replace("XMu1t u1_d vbu vss vss", "XMu1t u1_d vbu vss vss m=3 "))


def test_merged_odt_legs_are_one_leg_at_five():
    text = (CIRCUITS / "rx_term_held.spice").read_text()
    merged = lane.merged_odt_legs(text)
    legs = [line.split() for line in merged.splitlines() if line.startswith("XLEG")]
    assert len(legs) == 1 and legs[0][-1] == "m=5" and legs[0][1:8] == ["pad"] + ["leg0_pu_g%d" % b for b in range(5, -1, -1)]
    assert "BG14_" not in merged and "BG0_5" in merged
    with pytest.raises(ValueError):
        lane.merged_odt_legs(merged)


def test_serializer_drive_with_shared_clocks_and_direct_inputs():
    nodes = {key: "n_" + key for key in tx_stimulus.KEYS}
    text, t_bit0 = tx_stimulus.serializer_drive("s", [1, 0, 1, 1] * 4, nodes, keys=tx_stimulus.CLOCKS, multiplier=6)
    buffers = [line.split() for line in text.splitlines() if line.startswith("xs_")]
    assert len(buffers) == 4 and all(words[-1] == "m=6" for words in buffers)
    direct, t_direct = tx_stimulus.serializer_drive("d", [1, 0, 1, 1] * 4, nodes, keys=tx_stimulus.INPUTS,
                                                    direct=tx_stimulus.INPUTS)
    assert t_direct == t_bit0
    assert "sg13g2_buf_4" not in direct
    assert "vd_d0 n_d0 vss pwl(" in direct
    with pytest.raises(ValueError):
        tx_stimulus.serializer_drive("d", [1, 0, 1, 1], nodes, keys=tx_stimulus.INPUTS, direct=("ck800",))
    with pytest.raises(ValueError):
        tx_stimulus.serializer_drive("d", [1, 0, 1, 1], nodes, multiplier=0)
