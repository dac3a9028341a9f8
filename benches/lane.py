#!/usr/bin/env python3
"""Transistor lane: one DQ and the DQS pair through the package channel."""

import os
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import blocks, fingers, icarus, ngspice, plots, strobe_trim, tx_stimulus, zq, zq_comp  # noqa: E402
from model import bits as bitstream, channel, eye as eyes, lane_model, supply  # noqa: E402

UI = 625e-12
PERIOD = 2 * UI
WORDS = 17
SKIP_BITS = 16
NEIGHBOUR_STATES = (0x35, 0x4B)

STROBE_DELAY_TT = tx_stimulus.STROBE_DELAY_TT
LAUNCH_OFFSET = tx_stimulus.LAUNCH_OFFSET

# The write lane launches the strobe a quarter period after the data less the strobe path's
# typical delay, and compares two PRBS7 periods after 16 bits. The read lane is the receiver
# of an edge-aligned strobe: one PRBS7 period after 8 bits. The serializer takes whole 4-bit
# words, so the read lane sends 136 bits and leaves the last one uncompared.
MODES = {
    "write": {"launch": LAUNCH_OFFSET, "bits": 16 * WORDS, "skip": SKIP_BITS, "compare": 16 * WORDS - SKIP_BITS},
    "read": {"launch": 0.0, "bits": 136, "skip": 8, "compare": 127},
}
TRIM_BITS = 8

CHANNELS = lane_model.CHANNELS
ODT_LEGS = {"long": 5, "short": 1}
NEIGHBOUR = lane_model.BENCH_NEIGHBOUR

SAMPLER_CLOCK_FARAD = 9.4e-15

# A guard against a hung run, not a budget: the ff write lane needed about 55 minutes of wall time on
# a CI run that shared the cores with other work.
LANE_TIMEOUT = 5400

# the other DQs of the byte beside the victim and its two neighbours
OTHERS = 5
CIRCUITS = ngspice.ROOT / "circuits"

# The receive gearbox captures each decision on the next strobe edge of its own direction, just
# before the slicer decides again, less flop setup and clock skew.
READ_SETUP = 75e-12

# strobe bit 0 is a rising edge, so the rise slicer decides the even bits
SLICER_PARITY = {"rise": 0, "fall": 1}

# In the held form, the parts that never switch in a lane run are held at their levels: the
# ODT predrivers (rx_term_held), every static inverter of the transmitters and the Vref DAC, and
# the strobe transmitters' first serializer stage and data inputs; one clock set drives the
# transmitters, the extracted sampler's parallel fingers are merged (benches/fingers.py), and the
# run takes HELD_OPTIONS. LANE_FORM=reference is the held form as it stood before the static
# inverters, the shared clocks and the options, at ngspice's default tolerances, and full runs
# every device as extracted; `make lane-accuracy` compares the held form with the reference.
FORMS = ("held", "reference", "full")
RX_TERM = {"held": "rx_term_held", "reference": "rx_term_held", "full": "rx_term"}
HELD_OPTIONS = "chgtol=1e-13"
PARENTS = ["tx_dq", "rx_dq", "strobe_tree", "strobe_path"]
PROBES = ("v(xrx.core) v(vref) v(q_rise) v(q_fall) v(xrx.xsampler.clk_rise) v(xrx.xsampler.clk_fall) "
          "v(ck_p) v(ck_n)")


def odt_nets(legs_on, high="vdd", low="vss"):
    """odt_en (leg 0) and odt_long (legs 1 to 4)."""
    return {5: "%s %s" % (high, high), 1: "%s %s" % (high, low)}[legs_on]


def includes(corner, form="full", receive_pads=True):
    """Models, cells and the lane's parents. The held forms merge the sampler's parallel
    fingers (benches/fingers.py), which is exact and halves the sampler's device evaluations.
    Without receive_pads the deck defines rx_term itself."""
    lines = [corner.includes() if form == "full" else fingers.includes(corner, corner.directory)]
    lines.append('.include "%s"\n' % ngspice.STDCELLS)
    for parent in ([RX_TERM[form]] if receive_pads else []) + PARENTS:
        lines.append('.include "%s"\n' % (ngspice.ROOT / "circuits" / (parent + ".spice")))
    return "".join(lines)


def supplies(corner):
    return ("vdd_supply vdd 0 {vdd}\n"
            "vddq_supply vddq 0 {vdd}\n"
            "vss_tie vss 0 0\n")


# die rails of the two ends, as model.supply names them
NEAR = {rail: supply.die_rail("near", rail) for rail in ("vdd", "vddq", "vss")}
FAR = {rail: supply.die_rail("far", rail) for rail in ("vdd", "vddq", "vss")}
RAIL_PROBES = ["v(%s)" % rails[rail] for rails in (NEAR, FAR) for rail in ("vddq", "vdd", "vss")]


def power_delivery():
    """Board supplies, the package network and each end's on-die decap."""
    ports = " ".join(supply.die_rail(end, rail) for end in supply.ENDS for rail in ("vddq", "vdd", "vss"))
    return "\n".join([
        supply.network_subckt("supply_network").strip(),
        "vboard_vddq board_vddq 0 {vdd}",
        "vboard_vdd board_vdd 0 {vdd}",
        "xsupply %s pkg_vss board_vddq board_vdd supply_network" % ports,
        "xdecap_near %s %s %s decap" % (NEAR["vddq"], NEAR["vdd"], NEAR["vss"]),
        "xdecap_far %s %s %s decap" % (FAR["vddq"], FAR["vdd"], FAR["vss"]),
    ])


def rail_noise(time_axis, columns, start, stop):
    """Peak-to-peak of VDDQ-VSS and VDD-VSS at each die between start and stop, in volts.

    columns maps each die rail net (NEAR and FAR values) to its voltage against board ground.
    """
    time_axis = numpy.asarray(time_axis, dtype=float)
    if not (time_axis[0] <= start < stop <= time_axis[-1]):
        raise ValueError("the noise window %.4g to %.4g s lies outside the run" % (start, stop))
    window = (time_axis >= start) & (time_axis <= stop)
    noise = {}
    for end, rails in (("near", NEAR), ("far", FAR)):
        for rail in ("vddq", "vdd"):
            difference = numpy.asarray(columns[rails[rail]]) - numpy.asarray(columns[rails["vss"]])
            if not numpy.all(numpy.isfinite(difference[window])):
                raise ValueError("the %s %s rail holds a NaN" % (end, rail))
            noise["%s_%s" % (end, rail)] = float(numpy.ptp(difference[window]))
    return noise


def levels(corner, folder, channel_name, setting, codes):
    """DC levels at the slicer input with the line held low and high, at this corner's codes."""
    length = CHANNELS[channel_name]
    legs_on = ODT_LEGS[setting]
    text = ["* lane DC levels", includes(corner), supplies(corner),
            channel.ladder_subckt("line_dc", 1, length),
            "vdata data 0 0",
            ]
    # five legs share data and codes, so one pair with m=5 stands for them exactly
    text.append("xpre data vdd %s %s pu_g5 pu_g4 pu_g3 pu_g2 pu_g1 pu_g0 "
                "pd_g5 pd_g4 pd_g3 pd_g2 pd_g1 pd_g0 vdd vss predriver m=5"
                % (ngspice.code_nets(codes["pu_code"], 6), ngspice.code_nets(codes["pd_code"], 6)))
    text.append("xleg near pu_g5 pu_g4 pu_g3 pu_g2 pu_g1 pu_g0 "
                "pd_g5 pd_g4 pd_g3 pd_g2 pd_g1 pd_g0 vddq vss drv_leg m=5")
    text += [
        "xpad_tx near near vddq vss pad_esd",
        "xline near far 0 line_dc",
        "xterm far core %s %s vdd vddq vss rx_term" % (odt_nets(legs_on), ngspice.code_nets(codes["pu_code"], 6)),
        ".control",
        "alter vdata dc=0",
        "op",
        "let low_level = v(core)",
        "print low_level",
        "alter vdata dc=%g" % corner.vdd,
        "op",
        "let high_level = v(core)",
        "print high_level",
        ".endc",
        ".end",
    ]
    deck = Path(folder, "levels.sp")
    deck.write_text("\n".join(text) + "\n")
    log, _ = ngspice.run(deck, folder)
    values = ngspice.printed(log, ["low_level", "high_level"])
    return values["low_level"], values["high_level"]


def source(name, plus, minus, points, breakpoints=True, pair="%.5e %.5e"):
    """A PWL voltage source; without breakpoints a behavioural source with the same corners.

    ngspice cuts its step at every corner of a PWL source and grows it again from a tenth of the
    gap to the next corner, which the neighbours' ramps and pulses pay for at every edge. A
    behavioural source leaves the step to the truncation error.
    """
    if breakpoints:
        return "v%s %s %s pwl(%s)" % (name, plus, minus, " ".join(pair % point for point in points))
    # pwl() in a behavioural source goes on along its last segment, so a last corner a second
    # later holds the final level
    held = list(points) + [(points[-1][0] + 1.0, points[-1][1])]
    return "b%s %s %s v = pwl(time, %s)" % (name, plus, minus,
                                            ", ".join(pair.replace(" ", ", ") % point for point in held))


def bench_driver(name, bits, t_bit0, near, far, setting, edge=NEIGHBOUR["edge_s"], breakpoints=True):
    """A neighbour: 48 ohm POD driver with real edges, 200 fF at each pad, the setting's ODT at the far end.

    The driver is a pull-up and a pull-down conductance between the near die's VDDQ and VSS
    that share the 48 ohm between them as the data ramps, so it is the model's 48 ohm source
    with a ramped voltage, and its current flows through the die rails. The ODT goes to the far
    die's VDDQ.
    """
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = t_bit0 + index * UI - edge / 2
            points += [(start, bits[index - 1]), (start + edge, bits[index])]
    ohm = NEIGHBOUR["source_ohm"]
    return "\n".join([
        source(name, "%s_level" % name, "0", points, breakpoints, "%.4e %d"),
        "b%s_up %s %s i = v(%s, %s) * v(%s_level) / %g" % (name, NEAR["vddq"], near, NEAR["vddq"], near, name, ohm),
        "b%s_down %s %s i = v(%s, %s) * (1 - v(%s_level)) / %g"
        % (name, near, NEAR["vss"], near, NEAR["vss"], name, ohm),
        "c%s_near %s %s %g" % (name, near, NEAR["vss"], NEIGHBOUR["pad_farad"]),
        "r%s_odt %s %s %g" % (name, far, FAR["vddq"], NEIGHBOUR["odt_ohm"][setting]),
        "c%s_far %s %s %g" % (name, far, FAR["vss"], NEIGHBOUR["pad_farad"]),
    ])


def edge_pulse(template, step, pre):
    """A triangle with the charge and peak of one edge's supply current template.

    template is the current that enters the rail node from the source (negative while the
    transmitter draws), on a grid of step from pre before the pad's mid-swing crossing.
    Returns the drawn current's (start, peak time, end, peak) relative to that crossing.
    """
    drawn = -numpy.asarray(template, dtype=float)
    if drawn.ndim != 1 or drawn.size < 3 or not numpy.all(numpy.isfinite(drawn)):
        raise ValueError("an edge template needs finite samples")
    charge = float(drawn.sum() * step)
    peak_index = int(numpy.argmax(drawn))
    peak = float(drawn[peak_index])
    if not (charge > 0 and peak > 0):
        raise ValueError("the edge template draws no charge from its rail")
    base = 2 * charge / peak
    centre = peak_index * step - pre
    return centre - base / 2, centre, centre + base / 2, peak


def neighbour_supply(name, bits, t_bit0, transmitter, step, node="vdd_near", breakpoints=True):
    """The predriver and serializer current of a neighbour as pulses from the near VDD to VSS.

    The neighbours' legs are behavioural, so their gate drive would be missing from the near
    die's VDD. Each edge draws a triangle with the charge and peak that the transistor
    transmitter draws from VDD at an edge of that direction.
    """
    pulses = {direction: edge_pulse(transmitter[direction][node], step, transmitter["pre_s"])
              for direction in ("rise", "fall")}
    points = [(0.0, 0.0)]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        start, top, end, peak = pulses["rise" if bits[index] else "fall"]
        crossing = t_bit0 + index * UI
        if crossing + start <= points[-1][0]:
            raise ValueError("neighbour edge pulses overlap at bit %d" % index)
        points += [(crossing + start, 0.0), (crossing + top, peak), (crossing + end, 0.0)]
    # The triangles drive a transconductance through a 20 ps RC. A PWL current source with
    # corners straight into the die rail made the trapezoidal rule ring and stop at ff.
    text = "\n".join([
        source("%s_vdd" % name, "%s_vdd_shape" % name, "0", points, breakpoints),
        "r%s_vdd %s_vdd_shape %s_vdd_smooth 1k" % (name, name, name),
        "c%s_vdd %s_vdd_smooth 0 20f" % (name, name),
        "g%s_vdd %s %s %s_vdd_smooth 0 1" % (name, NEAR["vdd"], NEAR["vss"], name),
    ])
    return text, pulses


def load_samplers(count):
    """The other samplers of the byte on the strobe tree, as their clock input capacitance.

    Eight real samplers load the tree in the strobe bench, which times the path. Here the
    other seven lanes' slicers only load it, so their measured ck_p and ck_n capacitance
    stands in to keep the lane's cost down. It is 9.4 fF each for the extracted sampler
    (8.7 fF on the schematic), from an AC run at 800 MHz with the other clock input held.
    """
    return "\n".join([
        "* clock inputs of the other %d samplers" % count,
        "cload_p ck_p %s %.1ff" % (FAR["vss"], SAMPLER_CLOCK_FARAD * 1e15 * count),
        "cload_n ck_n %s %.1ff" % (FAR["vss"], SAMPLER_CLOCK_FARAD * 1e15 * count),
    ])


def first_stage_levels(bits, high="vdd", low="vss"):
    """Tie nets for even and odd when the first serializer stage only ever sends constants."""
    lanes = [bits[index::tx_stimulus.WORD_BITS] for index in range(tx_stimulus.WORD_BITS)]
    levels = []
    for first, second in ((0, 2), (1, 3)):
        values = set(lanes[first]) | set(lanes[second])
        if len(values) != 1:
            raise ValueError("the first serializer stage does not send a constant from d%d and d%d"
                             % (first, second))
        levels.append(high if values.pop() else low)
    return levels


def _cards(text):
    """The lines of a netlist with continuation lines joined and comments dropped."""
    cards = []
    for line in text.splitlines():
        body = line.split(";")[0].rstrip()
        if body.startswith("+") and cards:
            cards[-1] += " " + body[1:].strip()
        elif body and not body.startswith("*"):
            cards.append(body.strip())
    return cards


def _copy_parents(texts, names, suffix, body, calls_with_m=False):
    """Copies NAME+suffix of the subcircuits `names`, whose cards body(card, words, inside) rewrites.

    Calls of the other subcircuits in `names` go to their copies; body returns the cards that
    stand for one card of the copy of `inside`, and sees neither the calls nor the .subckt and
    .ends cards. A call with m is refused unless calls_with_m, because a scaled copy could not
    multiply through it.
    """
    lowered = {name.lower() for name in names}
    found, text, inside = set(), [], None
    for source in texts:
        for card in _cards(source):
            words = card.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                inside = words[1] if words[1].lower() in lowered else None
                if inside:
                    found.add(inside.lower())
                    text.append(" ".join([words[0], words[1] + suffix] + words[2:]))
                continue
            if inside is None:
                continue
            if keyword == ".ends":
                text.append(".ends %s%s" % (inside, suffix))
                inside = None
                continue
            plain = [word for word in words if "=" not in word]
            if keyword[0] == "x" and plain[-1].lower() in lowered:
                if not calls_with_m and any(word.lower().startswith("m=") for word in words):
                    raise ValueError("%s calls the parent %s with m" % (inside, plain[-1]))
                text.append(" ".join(plain[:-1] + [plain[-1] + suffix] + [w for w in words if "=" in w]))
                continue
            text.extend(body(card, words, inside))
    missing = lowered - found
    if missing:
        raise ValueError("no subcircuit %s in the netlist" % ", ".join(sorted(missing)))
    return "\n".join(text) + "\n"


def scaled_parents(texts, names, factor):
    """Copies of the parent subcircuits `names` standing for `factor` equal ones in parallel.

    ngspice's m on a subcircuit call does not multiply through a further call that carries
    its own m (the outer value replaces the inner one), so a parent cannot be called with
    m. Each copy is renamed NAME_xFACTOR instead: every leaf it calls gets its m times
    factor, its capacitors are factor times larger and its resistors factor times smaller,
    and calls of the other parents in `names` go to their copies. Behavioural sources are
    kept, because they only set gate levels.
    """
    if isinstance(factor, bool) or not isinstance(factor, int) or factor < 1:
        raise ValueError("factor must be a whole number, not %r" % (factor,))

    def scale(card, words, inside):
        keyword = words[0].lower()
        if keyword[0] == "x":
            multiplier = [int(word.split("=")[1]) for word in words if word.lower().startswith("m=")]
            kept = [word for word in words if not word.lower().startswith("m=")]
            return [" ".join(kept + ["m=%d" % ((multiplier[0] if multiplier else 1) * factor)])]
        if keyword[0] == "c":
            return [" ".join(words[:3] + ["%.6g" % (ngspice.number(words[3]) * factor)] + words[4:])]
        if keyword[0] == "r":
            return [" ".join(words[:3] + ["%.6g" % (ngspice.number(words[3]) / factor)] + words[4:])]
        if keyword[0] == "b":
            return [card]
        raise ValueError("%r cannot be scaled" % words[0])

    return _copy_parents(texts, names, "_x%d" % factor, scale)


def _code_pair_holder(buffered, code, held):
    """A card rewriter that turns each local code inverter pair into one source (see held_code_buffers)."""

    def hold(card, words, inside):
        plain = [word for word in words if "=" not in word]
        drain = plain[1] if words[0].lower().startswith("x") and len(plain) > 2 else ""
        if not (drain.startswith((buffered, code + "b")) and ngspice.MOS_MODEL.match(plain[-1].lower())):
            return [card]
        bit = drain[len(buffered):] if drain.startswith(buffered) else drain[len(code) + 1:]
        if bit in held:
            return []
        held.add(bit)
        return ["B%s%s %s%s vss v = v(%s%s, vss) > v(vdd, vss) / 2 ? v(vdd, vss) : 0"
                % (buffered, bit, buffered, bit, code, bit)]

    return hold


def held_code_buffers(source, names, buffered="pu_local", code="pu_code"):
    """Copies NAME_held of the parents `names`, with the local pu_code inverter pairs held.

    A pair's input never switches in a lane run, and its output only carries the kick that
    the predrivers' code devices couple back, which the pair holds to about 70 mV. In the
    aggressor transmitters each pair becomes a source at the level it drives, as rx_term_held
    does for the ODT predrivers.
    """
    held = set()
    text = _copy_parents([source], names, "_held", _code_pair_holder(buffered, code, held))
    if not held:
        raise ValueError("no %s inverter pair to hold" % code)
    return text


# Static inverters of the leaf cells, by the prefix of the net each drives: the predriver's enable
# and pull-down code inverters, and the Vref DAC's bit inverters. Their inputs are tie nets in a
# lane run.
STATIC_INVERTERS = {"predriver": ("enb", "pd_codeb"), "vref_dac": ("bit",)}


def _inverter_holder(rules, pairs, levels=None):
    """A card rewriter that holds each static inverter named in rules.

    An inverter is an NMOS from its output to vss and a PMOS from its output to a high rail,
    gates on one net. Without levels it becomes a source that drives the output to that rail
    while the gate is below half of it and to vss above, as the inverter does with a tie net on
    its gate. With levels (gate net to 0 or 1) only the device that is on stays, so the output
    keeps the impedance that holds it against the kick of the devices its gates.
    pairs collects the devices found, by cell and output net.
    """

    def hold(card, words, inside):
        prefixes = rules.get(inside.lower(), ())
        plain = [word for word in words if "=" not in word]
        if not (prefixes and words[0][0].lower() == "x" and len(plain) == 6
                and ngspice.MOS_MODEL.match(plain[-1].lower())):
            return [card]
        drain, gate, source = plain[1:4]
        if not drain.lower().startswith(prefixes):
            return [card]
        kind = "pmos" if plain[-1].lower().endswith("pmos") else "nmos"
        pair = pairs.setdefault((inside.lower(), drain), {})
        if kind in pair:
            raise ValueError("%s: %s has two %s devices" % (inside, drain, kind))
        pair[kind] = (gate, source, card)
        if len(pair) < 2:
            return []
        (gate_n, low, card_n), (gate_p, high, card_p) = pair["nmos"], pair["pmos"]
        if gate_n != gate_p or low.lower() != "vss" or high.lower() == "vss":
            raise ValueError("%s: %s is not an inverter between vss and a rail" % (inside, drain))
        if levels is None:
            return ["B%s %s %s v = v(%s, %s) > v(%s, %s) / 2 ? 0 : v(%s, %s)"
                    % (drain, drain, low, gate_n, low, high, low, high, low)]
        if gate_n not in levels:
            raise ValueError("%s: no level for %s" % (inside, gate_n))
        return [card_n if levels[gate_n] else card_p]

    return hold


def _check_inverters(pairs, cells):
    incomplete = sorted(drain for (_, drain), pair in pairs.items() if len(pair) != 2)
    if incomplete:
        raise ValueError("half an inverter on %s" % ", ".join(incomplete))
    missing = sorted(set(cells) - {cell for cell, _ in pairs})
    if missing:
        raise ValueError("no static inverter found in %s" % ", ".join(missing))


def held_transmitters(transmitters, netlist, pd_code):
    """tx_dq_held, tx_out_held and predriver_held: the transmitter with every static inverter held.

    On top of the local pu_code pairs (held_code_buffers), each predriver's enable inverter and
    pull-down code inverters keep only the device that is on at enable high and pd_code, so the
    pd_code lines see one gate a bit and are tied. The leaf predriver is taken from the netlist
    that signoff hands over.
    """
    held, pairs = set(), {}
    pair_hold = _code_pair_holder("pu_local", "pu_code", held)
    levels = {"en": 1}
    levels.update({"pd_code%d" % bit: (pd_code >> bit) & 1 for bit in range(6)})
    inverter_hold = _inverter_holder({"predriver": STATIC_INVERTERS["predriver"]}, pairs, levels)

    def hold(card, words, inside):
        cards = pair_hold(card, words, inside) if inside.lower() == "tx_out" else [card]
        return inverter_hold(card, words, inside) if cards == [card] else cards

    text = _copy_parents([transmitters, netlist], ["tx_dq", "tx_out", "predriver"], "_held", hold,
                         calls_with_m=True)
    if not held:
        raise ValueError("no pu_code inverter pair to hold")
    _check_inverters(pairs, ["predriver"])
    return text


def held_receiver(receiver, netlist):
    """rx_dq_held and vref_dac_held: the DQ receiver with the Vref DAC's bit inverters held."""
    pairs = {}
    text = _copy_parents([receiver, netlist], ["rx_dq", "vref_dac"], "_held",
                         _inverter_holder({"vref_dac": STATIC_INVERTERS["vref_dac"]}, pairs))
    _check_inverters(pairs, ["vref_dac"])
    return text


def merged_odt_legs(text):
    """rx_term_held for the long setting: ODT leg 0 and legs 1 to 4 as one drv_leg at m = 5.

    With odt_en and odt_long both high, the held gates of legs 1 to 4 equal those of leg 0, so
    the five legs are the same circuit between the same nets and one instance is exact.
    """
    lines = text.splitlines()
    first = [index for index, line in enumerate(lines) if line.split()[:1] == ["XLEG0"]]
    rest = [index for index, line in enumerate(lines) if line.split()[:1] == ["XLEG14"]]
    if len(first) != 1 or len(rest) != 1 or lines[rest[0]].split()[-1] != "m=4" or "m=" in lines[first[0]]:
        raise ValueError("rx_term_held has no leg 0 and legs 1 to 4 at m=4 to merge")
    lines[first[0]] += " m=5"
    return "\n".join(line for index, line in enumerate(lines)
                     if index != rest[0] and not line.startswith("BG14_")) + "\n"


def held_strobe_path(trim_code, merge_units=False):
    """strobe_path_held: the strobe path with its trim held at one code (strobe_trim_held).

    The trim's decoder only sets static tail switches, so at a fixed code the held trim
    carries the same signal path with a fraction of the devices. merge_units merges its
    interpolator units that are steered alike (merged_units).
    """
    replaced = []

    def hold(card, words, inside):
        plain = [word for word in words if "=" not in word]
        if words[0].lower().startswith("x") and plain[-1].lower() == "strobe_trim":
            nets = plain[1:-1]
            if len(nets) != 5 + TRIM_BITS + 2:
                raise ValueError("the strobe trim call has %d nets" % len(nets))
            replaced.append(card)
            return [" ".join([plain[0]] + nets[:2] + nets[2 + TRIM_BITS:] + ["strobe_trim_held"])]
        return [card]

    text = _copy_parents([(CIRCUITS / "strobe_path.spice").read_text()], ["strobe_path"], "_held", hold)
    if len(replaced) != 1:
        raise ValueError("strobe_path calls strobe_trim %d times" % len(replaced))
    trim = strobe_trim.held_subckt(trim_code)
    return (merged_units(trim) if merge_units else trim) + "\n" + text


TRIM_UNIT = re.compile(r"XMu(\d+)(\w+)", re.IGNORECASE)


def merged_units(text):
    """The held trim with the interpolator units that are steered alike merged into one.

    At a fixed code every unit group (XMu<k>...) steers its tail to the even or to the odd
    pair, and groups steered alike are the same circuit between the same nets, so one copy
    carrying the sum of their m is exact, as the sampler's merged fingers are.
    """
    lines, units, order = [], {}, []
    for line in text.splitlines():
        words = line.split()
        match = TRIM_UNIT.fullmatch(words[0]) if words else None
        if not match:
            lines.append(line)
            continue
        unit, device = match.groups()
        multipliers = [int(word[2:]) for word in words if word.lower().startswith("m=")] or [1]
        nets = ["u_" + word[len("u%s_" % unit):] if word.startswith("u%s_" % unit) else word
                for word in words[1:] if not word.lower().startswith("m=")]
        units.setdefault(unit, []).append((device, tuple(nets), multipliers[0]))
        if unit not in order:
            order.append(unit)
            lines.append(("unit", unit))

    groups = {}
    for unit in order:
        cards = units[unit]
        if len({multiplier for _, _, multiplier in cards}) != 1:
            raise ValueError("trim unit %s has devices of different m" % unit)
        signature = tuple(sorted((device, nets) for device, nets, _ in cards))
        groups.setdefault(signature, []).append(unit)
    if len(order) < 2:
        raise ValueError("the held trim has %d interpolator units" % len(order))

    merged = []
    for line in lines:
        if not isinstance(line, tuple):
            merged.append(line)
            continue
        unit = line[1]
        members = next(members for members in groups.values() if unit in members)
        if members[0] != unit:
            continue
        total = sum(units[member][0][2] for member in members)
        for device, nets, _ in units[unit]:
            named = ["u%s_%s" % (unit, net[2:]) if net.startswith("u_") else net for net in nets]
            merged.append("XMu%s%s %s m=%d" % (unit, device, " ".join(named), total))
    return "\n".join(merged) + "\n"


def lane_deck(corner, folder, channel_name, setting, codes, vref_code, data, pattern, delay, form="held",
              templates=None, step=None, launch=LAUNCH_OFFSET, trim_code=0, trim_delay=0.0):
    """The lane deck on the package's power delivery.

    pattern holds the bits of the two neighbours ("neighbours") and of the five other DQs
    ("others"), which are one transmitter at m = 5 into a line of a fifth of the impedance
    with five far-end ODTs: exact for five lanes that send the same bits. launch is the
    strobe's launch after the data, and trim_code the strobe trim's code.
    """
    length = CHANNELS[channel_name]
    legs_on = ODT_LEGS[setting]
    near_rails = "%s %s %s" % (NEAR["vdd"], NEAR["vddq"], NEAR["vss"])
    far_rails = "%s %s %s" % (FAR["vdd"], FAR["vddq"], FAR["vss"])

    # Code lines from kit cells on the near die's rails. Every held form holds the transmitters'
    # pu_code pairs, so the near pu_code lines reach only the held pairs' inputs and are tied,
    # and the far end's pu_code only sets the held ODT gates, so it is tied there. The held form
    # also holds the predrivers' pd_code inverters, so the pd_code lines are tied as well.
    static = form == "held"
    if static:
        pd_text, pd_near = "", ngspice.code_nets(codes["pd_code"], 6, NEAR["vdd"], NEAR["vss"])
    else:
        pd_text, pd_near = ngspice.code_drivers("pd_code_near", codes["pd_code"], 6, NEAR["vdd"], NEAR["vss"])
    if form == "full":
        pu_text, pu_near = ngspice.code_drivers("pu_code_near", codes["pu_code"], 6, NEAR["vdd"], NEAR["vss"])
        odt_text, pu_far = ngspice.code_drivers("pu_code_far", codes["pu_code"], 6, FAR["vdd"], FAR["vss"])
    else:
        pu_text, pu_near = "", ngspice.code_nets(codes["pu_code"], 6, NEAR["vdd"], NEAR["vss"])
        odt_text, pu_far = "", ngspice.code_nets(codes["pu_code"], 6, FAR["vdd"], FAR["vss"])
    code_nets = "%s %s" % (pu_near, pd_near)

    # In the long setting both ODT enables are high, so the held form merges the five ODT legs.
    term_text = (CIRCUITS / (RX_TERM[form] + ".spice")).read_text()
    merge_legs = static and legs_on == ODT_LEGS["long"]
    if merge_legs:
        term_text = merged_odt_legs(term_text)

    # transmitters and receiver in the form's hold
    transmitters = (CIRCUITS / "tx_dq.spice").read_text()
    receiver_text, receiver_cell = "", "rx_dq"
    if form == "full":
        aggressors, victim_cell, strobe_cell, others_cells = "", "tx_dq", "tx_out", ["tx_dq", "tx_out"]
    else:
        if static:
            netlist = Path(corner.netlist).read_text()
            aggressors = held_transmitters(transmitters, netlist, codes["pd_code"])
            receiver_text = held_receiver((CIRCUITS / "rx_dq.spice").read_text(), netlist)
            receiver_cell = "rx_dq_held"
        else:
            aggressors = held_code_buffers(transmitters, ["tx_dq", "tx_out"])
        victim_cell, strobe_cell, others_cells = "tx_dq_held", "tx_out_held", ["tx_dq_held", "tx_out_held"]
    others_cell = others_cells[0] + "_x%d" % OTHERS

    # Each transmitter keeps its own clock buffers, as the leaf buffers of the byte's clock tree,
    # with the five others' five in parallel. In the held form the 400 Mb/s inputs come straight
    # from their sources, because the first serializer stage retimes them.
    def transmitter(name, prefix, bits, pad, start=0.0, cell="tx_dq", lanes=1):
        nodes = {key: prefix + "_" + key for key in tx_stimulus.KEYS}
        drive, t_first = tx_stimulus.serializer_drive("s" + prefix, list(bits), nodes, start=start,
                                                      vdd=NEAR["vdd"], vss=NEAR["vss"], multiplier=lanes,
                                                      direct=tx_stimulus.INPUTS if static else ())
        return drive + ("x%s %s %s %s %s %s %s"
                        % (name, " ".join(nodes[key] for key in tx_stimulus.KEYS), NEAR["vdd"], code_nets,
                           pad, near_rails, cell)), t_first

    def strobe_tx(name, prefix, bits, pad):
        if form == "full":
            return transmitter(name, prefix, bits, pad, start=launch)[0]
        even, odd = first_stage_levels(bits, NEAR["vdd"], NEAR["vss"])
        nodes = {key: prefix + "_" + key for key in tx_stimulus.KEYS}
        drive, _ = tx_stimulus.serializer_drive("s" + prefix, bits, nodes, start=launch,
                                                keys=("ck800", "ck800b"), vdd=NEAR["vdd"], vss=NEAR["vss"])
        return drive + ("x%s %s %s %s %s %s %s %s %s %s"
                        % (name, even, odd, nodes["ck800"], nodes["ck800b"], NEAR["vdd"], code_nets, pad,
                           near_rails, strobe_cell))

    dq_tx, t_bit0 = transmitter("tx_dq", "dq", data, "dq_near", cell=victim_cell)
    # The five other DQs' buffers are five in parallel, as their transmitter is. A single buffer
    # set on their five clock loads delayed the others' edges against the victim's.
    others_tx, _ = transmitter("tx_others", "oth", pattern["others"], "others_near", cell=others_cell,
                               lanes=OTHERS)
    strobe_true = [1 - (index % 2) for index in range(len(data))]
    strobe_comp = [index % 2 for index in range(len(data))]
    # last strobe edge, its slicer decision and the read-out point must fit
    stop = t_bit0 + len(data) * UI + delay + launch + trim_delay + 2 * PERIOD
    left, right = pattern["neighbours"]

    if form == "full":
        path_text, path_cell = "", "strobe_path"
        trim_nets = ngspice.code_nets(trim_code, TRIM_BITS, FAR["vdd"], FAR["vss"])
    else:
        path_text, path_cell = held_strobe_path(trim_code, merge_units=static), "strobe_path_held"
        trim_nets = ngspice.code_nets(0, TRIM_BITS, FAR["vdd"], FAR["vss"])

    text = [
        "* virefbyte lane on the supply network, %s channel, %s setting, corner %s"
        % (channel_name, setting, corner.name),
        includes(corner, form, receive_pads=not merge_legs),
        term_text if merge_legs else "",
        path_text,
        receiver_text,
        "",
        "* power delivery",
        power_delivery(),
        channel.ladder_subckt("line_dq", 3, length),
        channel.ladder_subckt("line_dqs", 2, length),
        channel.ladder_subckt("line_others", 1, length, parallel=OTHERS),
        "",
        "* code lines",
        pu_text, pd_text, odt_text,
        "",
        "* data and strobe launch",
        aggressors,
        dq_tx,
        strobe_tx("tx_dqs_t", "dqst", strobe_true, "dqs_t_near"),
        strobe_tx("tx_dqs_c", "dqsc", strobe_comp, "dqs_c_near"),
        "",
        "* the five other DQs",
        scaled_parents([transmitters, aggressors], others_cells, OTHERS).strip(),
        scaled_parents([term_text], ["rx_term"], OTHERS).strip(),
        others_tx,
        "xline_others others_near others_far pkg_vss line_others",
        "xterm_others others_far others_core %s %s %s rx_term_x%d"
        % (odt_nets(legs_on, FAR["vdd"], FAR["vss"]), pu_far, far_rails, OTHERS),
        "",
        "* neighbours",
        bench_driver("left", left, t_bit0, "left_near", "left_far", setting, breakpoints=not static),
        bench_driver("right", right, t_bit0, "right_near", "right_far", setting, breakpoints=not static),
        neighbour_supply("left", left, t_bit0, templates, step, breakpoints=not static)[0] if templates else "",
        neighbour_supply("right", right, t_bit0, templates, step, breakpoints=not static)[0] if templates else "",
        "",
        "* channels, referred to the package VSS plane",
        "xline_dq left_near dq_near right_near left_far dq_far right_far pkg_vss line_dq",
        "xline_dqs dqs_t_near dqs_c_near dqs_t_far dqs_c_far pkg_vss line_dqs",
        "",
        "* receive",
        "xrx dq_far ck_p ck_n %s %s %s q_rise q_fall vref %s %s"
        % (odt_nets(legs_on, FAR["vdd"], FAR["vss"]), pu_far,
           ngspice.code_nets(vref_code, 7, FAR["vdd"], FAR["vss"]), far_rails, receiver_cell),
        "xstrobe dqs_t_far dqs_c_far %s %s %s %s ck_p ck_n %s %s"
        % (FAR["vdd"], odt_nets(legs_on, FAR["vdd"], FAR["vss"]), pu_far, trim_nets, far_rails, path_cell),
        load_samplers(7),
        "",
        "* KLU takes about 40 % less time than the default solver on this deck, at the same steps",
        ".option klu%s" % (" " + HELD_OPTIONS if static else ""),
        ".control",
        "save %s %s" % (PROBES, " ".join(RAIL_PROBES)),
        "tran 20p %.4e" % stop,
        "set numdgt=12",
        "wrdata lane.dat %s %s" % (PROBES, " ".join(RAIL_PROBES)),
        "rusage all",
        ".endc",
        ".end",
    ]
    deck = Path(folder, "lane.sp")
    deck.write_text("\n".join(text) + "\n")
    return deck, t_bit0


STATISTICS = {
    "time_points": "Accepted timepoints",
    "rejected_points": "Rejected timepoints",
    "iterations": "Transient iterations",
    "analysis_s": "Transient analysis time",
    "load_s": "Transient load time",
}


def run_statistics(log):
    """Time points, Newton iterations and where the time went, from the lane's rusage printout."""
    values = {}
    for key, label in STATISTICS.items():
        match = re.search(r"^%s\s*=\s*([-+0-9.eE]+)" % re.escape(label), log, re.MULTILINE)
        if not match:
            raise ngspice.SimulationError("the lane log has no %r" % label)
        values[key] = float(match.group(1))
    return values


def iterations_per_point(statistics):
    """Newton iterations per time point, accepted and rejected points together."""
    points = statistics["time_points"] + statistics["rejected_points"]
    if not (points > 0 and statistics["iterations"] > 0):
        raise ValueError("the lane ran no time point")
    return statistics["iterations"] / points


def evaluations_per_bit(devices, statistics, bits):
    """MOS device evaluations a bit: devices times points times iterations a point, over the bits.

    ngspice loads every device once per Newton iteration, so this is the lane's cost as a count,
    which does not move with the machine's load as CPU seconds do.
    """
    if devices < 1 or bits < 1:
        raise ValueError("need devices and bits, not %r and %r" % (devices, bits))
    points = statistics["time_points"] + statistics["rejected_points"]
    return devices * points * iterations_per_point(statistics) / bits


def increasing(table):
    """The rows of a wrdata table whose time is later than the row before.

    ngspice can accept two points less than a femtosecond apart next to a breakpoint, and
    wrdata may then print one time twice. The later row of such a pair is dropped.
    """
    keep = numpy.concatenate([[True], numpy.diff(table[0]) > 0])
    return [column[keep] for column in table]


def line_delay(length_mm):
    """Phase delay of the line at the strobe frequency."""
    frequency = 1 / PERIOD
    gamma = numpy.ravel(channel.propagation(numpy.array([frequency])))[0]
    return float(numpy.imag(gamma)) / (2 * numpy.pi * frequency) * length_mm


def strobe_edges(time_axis, clock, vdd, direction):
    return bitstream.crossings(time_axis, clock, vdd / 2, direction)


def decode(time_axis, strobe, q, vdd, direction, first_strobe, parity, count):
    """Bits the slicer decided, read where the receive gearbox will capture them.

    strobe is v(ck_p) - v(ck_n) at the sampler's ports. The slicer fires where it crosses
    zero in direction, and its decision is read READ_SETUP before the next crossing in the
    same direction, where the slicer fires again. Returns the firing crossings, the strobe
    bit of each, the values read and the read instants.
    """
    if direction not in ("rise", "fall"):
        raise ValueError("direction must be 'rise' or 'fall', got %r" % (direction,))
    crossings = bitstream.crossings(time_axis, strobe, 0.0, direction)
    edges, reads = crossings[:-1], crossings[1:] - READ_SETUP
    indices = numpy.rint((edges - first_strobe) / UI).astype(int)
    keep = (indices >= 0) & (indices < count) & (indices % 2 == parity)
    edges, indices, reads = edges[keep], indices[keep], reads[keep]
    values = bitstream.sample(time_axis, q, reads, 0.3 * vdd, 0.7 * vdd)
    return edges, indices, values, reads


def firing_instants(time_axis, clock, vdd, edges):
    """The first rising edge of a slicer's own clock after each strobe crossing that fires it."""
    fired = strobe_edges(time_axis, clock, vdd, "rise")
    following = numpy.searchsorted(fired, edges)
    if numpy.any(following >= fired.size):
        raise ValueError("a strobe crossing has no slicer clock edge after it")
    instants = fired[following]
    if numpy.any(instants - edges > UI):
        raise ValueError("a strobe crossing has no slicer clock edge within one UI after it")
    return instants


def read_slack(time_axis, q, vdd, edges, reads):
    """Read instant less the time q crossed mid-swing, for every decision that moved q."""
    moves = numpy.sort(numpy.concatenate([bitstream.crossings(time_axis, q, vdd / 2, "rise"),
                                          bitstream.crossings(time_axis, q, vdd / 2, "fall")]))
    following = numpy.searchsorted(moves, edges)
    found = following < moves.size
    settled = moves[following[found]]
    moved = settled < edges[found] + PERIOD
    return reads[found][moved] - settled[moved]


def sampled_bits(instants, eye_centre0):
    """The data bit whose eye holds each sampling instant, bit 0's eye centred on eye_centre0."""
    return numpy.floor((numpy.asarray(instants) - eye_centre0 + UI / 2) / UI).astype(int)


def slicer_figures(table, data, t_bit0, delay, vdd, launch=LAUNCH_OFFSET, trim_delay=0.0, skip=SKIP_BITS,
                   compare=None):
    """Eye at the slicer input, and each slicer's decisions, sampling instants and read slack.

    Bits skip to skip + compare are compared (to the last bit by default).
    """
    last = len(data) if compare is None else skip + compare
    if last > len(data):
        raise ValueError("%d bits to compare after %d, but %d sent" % (compare, skip, len(data)))
    time_axis, slicer_in, vref_node, q_rise, q_fall, clk_rise, clk_fall, ck_p, ck_n = table
    opening = eyes.eye(time_axis, slicer_in, data[skip:], UI, t_bit0 + delay + skip * UI, vref_node)
    eye_centre0 = opening.centre - skip * UI

    # The rise slicer fires as ck_p rises through ck_n and the fall slicer as it falls, each
    # one strobe bit apart. first_strobe is the expected clock edge of strobe bit 0. The
    # decisions need only the sampler's ports, but the sampling instants are still its own
    # clock edges (clk_rise, clk_fall), which an extracted sampler must keep by name. The
    # trim can move the strobe by a whole bit, so each decision is compared with the bit
    # whose eye holds its sampling instant, as the self-seeding checkers take it.
    strobe = ck_p - ck_n
    first_strobe = t_bit0 + launch + delay + STROBE_DELAY_TT + trim_delay
    decided, offsets, slack, decisions = {}, {}, {}, []
    for name, clock, q in (("rise", clk_rise, q_rise), ("fall", clk_fall, q_fall)):
        edges, indices, values, reads = decode(time_axis, strobe, q, vdd, name, first_strobe,
                                               SLICER_PARITY[name], len(data))
        # a trim of up to two bits lets strobe bits just before skip take the first compared bits
        started = indices >= skip - 2
        edges, indices, values, reads = edges[started], indices[started], values[started], reads[started]
        instants = firing_instants(time_axis, clock, vdd, edges)
        taken = sampled_bits(instants, eye_centre0)
        keep = (taken >= skip) & (taken < last)
        decided[name] = bitstream.compare(data[taken[keep]], values[keep])
        decisions += [(name, int(bit), int(value), float(instant), float(offset)) for bit, value, instant, offset
                      in zip(taken[keep], values[keep], instants[keep],
                             eyes.sampling_offsets(instants[keep], taken[keep], eye_centre0, UI))]
        offsets[name] = eyes.summary(eyes.sampling_offsets(instants[keep], taken[keep], eye_centre0, UI))
        slack[name] = read_slack(time_axis, q, vdd, edges[keep], reads[keep])
        if slack[name].size == 0:
            raise ValueError("q_%s never moved" % name)
    return {"eye": opening, "decided": decided, "offsets": offsets, "slack": slack, "eye_centre0": eye_centre0,
            "decisions": decisions}


DECISIONS_FILE = "decisions.txt"


def write_decisions(path, decisions):
    """Each compared decision as slicer, bit, value, sampling instant and its offset from the eye
    centre in ps, for make lane-accuracy."""
    lines = ["slicer bit value instant_ps offset_ps"]
    lines += ["%s %d %d %.4f %.4f" % (name, bit, value, instant * 1e12, offset * 1e12)
              for name, bit, value, instant, offset in decisions]
    Path(path).write_text("\n".join(lines) + "\n")


def logic_codes(corner, folder):
    """ZQ on the logic, around the comparator's nominal trip point: a chooser for blocks.measure.

    Returns the chooser and a dict that it fills with the comparator tables, so the
    training run that follows searches the same ones.
    """
    tables = {}

    def choose(sweep):
        comparator = zq_comp.measure(corner, Path(folder, "zq_comp"))
        tables["trip_v"], polarity = zq.comparator_model(comparator)
        tables["pd"], tables["pu"] = zq.comparator_tables(sweep, corner.vdd, tables["trip_v"], polarity)
        found = icarus.run_zq(Path(folder, "zq_logic"), tables["pd"], tables["pu"])
        if found["zq_error"] or not found["zq_done"]:
            raise ngspice.SimulationError("zq_cal ended in zq_error at pd %d, pu %d"
                                          % (found["pd_code"], found["pu_code"]))
        return {"pd_code": found["pd_code"], "pu_code": found["pu_code"]}

    return choose, tables


def error_pct(model_value, transistor_value):
    if not transistor_value > 0:
        raise ValueError("the transistor figure %r is not positive" % (transistor_value,))
    return abs(model_value - transistor_value) / transistor_value * 100


def main(mode="write"):
    corner = ngspice.Corner()
    folder = corner.directory
    run = MODES[mode]
    launch, skip = run["launch"], run["skip"]
    channel_name = os.environ.get("LANE_CHANNEL", "long")
    setting = os.environ.get("LANE_SETTING", channel_name)
    if channel_name not in CHANNELS:
        raise SystemExit("LANE_CHANNEL must be long or short, not %r" % channel_name)
    if setting not in ODT_LEGS:
        raise SystemExit("LANE_SETTING must be long or short, not %r" % setting)
    form = os.environ.get("LANE_FORM", "held")
    if form not in FORMS:
        raise SystemExit("LANE_FORM must be one of %s, not %r" % (", ".join(FORMS), form))
    print("channel_mm = %d" % CHANNELS[channel_name])
    print("odt_legs = %d" % ODT_LEGS[setting])

    # blocks at this corner, with the codes zq_cal finds on the model
    choose, tables = logic_codes(corner, folder)
    results = blocks.measure(corner, Path(folder, "blocks"), setting, choose, supply_currents=True,
                             trim_curve=True)
    codes = {"pd_code": results["pd_code"], "pu_code": results["pu_code"]}

    # stimulus: the victim's PRBS7, and the aggressors in the model's worst pattern
    data = bitstream.prbs7(run["bits"])
    pattern = lane_model.worst_pattern(results, data, setting, channel_name)
    neighbours = pattern["neighbours"]
    print("note: aggressor pattern %s, chosen on the model lane with supply noise and crosstalk"
          % pattern["name"])

    # Vref and strobe timing trained by the logic on the model lane
    table = lane_model.timing_word_errors(results, data, neighbours, launch, setting, channel_name,
                                          others=pattern["others"], supply=True)
    training = icarus.run_training(Path(folder, "training"), tables["pd"], tables["pu"], table, setting)
    if training["zq_error"] or training["train_error"] or training["timing_error"]:
        raise ngspice.SimulationError("bring-up ended with zq_error %d, train_error %d, timing_error %d"
                                      % (training["zq_error"], training["train_error"], training["timing_error"]))
    if (training["pd_code"], training["pu_code"]) != (codes["pd_code"], codes["pu_code"]):
        raise ngspice.SimulationError("bring-up found codes %d/%d, ZQ alone %d/%d"
                                      % (training["pd_code"], training["pu_code"],
                                         codes["pd_code"], codes["pu_code"]))
    vref_code, trim_code = training["vref_code"], training["trim_code"]
    vref_level = results["vref_levels_v"][vref_code]
    shifts = lane_model.trim_shifts(results)
    trim_delay = (shifts[0][trim_code] + shifts[1][trim_code]) / 2
    passing = [code for code, count in enumerate(table[trim_code]) if count == 0]
    passing_trim = [code for code, row in enumerate(table) if row[vref_code] == 0]
    low, high = levels(corner, folder, channel_name, setting, codes)
    print("zq_trip_mv = %.2f" % (tables["trip_v"] * 1e3))
    print("pd_code = %d" % codes["pd_code"])
    print("pu_code = %d" % codes["pu_code"])
    print("vref_code = %d" % vref_code)
    print("vref_v = %.4f" % vref_level)
    print("vref_passing_codes = %d" % len(passing))
    print("trim_code = %d" % trim_code)
    print("trim_delay_ps = %.1f" % (trim_delay * 1e12))
    print("trim_passing_codes = %d" % len(passing_trim))
    print("level_low_v = %.4f" % low)
    print("level_high_v = %.4f" % high)
    print("note: codes from byte_ctrl in Icarus, ZQ on the comparator model at the measured trip point, "
          "Vref and the strobe trim trained on the model lane")

    # the launch after the data, and the strobe path at trim code 0
    print("launch_offset_ps = %.1f" % (launch * 1e12))
    print("strobe_delay_assumed_ps = %.1f" % (STROBE_DELAY_TT * 1e12))
    print("strobe_delay_ps = %.1f" % (results["strobe"]["delay_rise_s"] * 1e12))
    print("strobe_delay_fall_ps = %.1f" % (results["strobe"]["delay_fall_s"] * 1e12))
    print("strobe_duty_pct = %.2f" % results["strobe"]["duty_pct"])

    # transistor lane at those codes
    delay = line_delay(CHANNELS[channel_name])
    currents = results["supply"]["currents"]
    deck, t_bit0 = lane_deck(corner, folder, channel_name, setting, codes, vref_code, data, pattern, delay,
                             form, currents["transmitter"], currents["step_s"], launch=launch,
                             trim_code=trim_code, trim_delay=trim_delay)
    pulses = {direction: edge_pulse(currents["transmitter"][direction]["vdd_near"], currents["step_s"],
                                    currents["transmitter"]["pre_s"]) for direction in ("rise", "fall")}
    for direction, (start, _, end, peak) in pulses.items():
        print("neighbour_vdd_%s_pc = %.3f" % (direction, peak * (end - start) / 2 * 1e12))
        print("neighbour_vdd_%s_peak_ma = %.2f" % (direction, peak * 1e3))
    log, cpu = ngspice.run(deck, folder, timeout=LANE_TIMEOUT)
    columns = len(PROBES.split())
    table = increasing(ngspice.read_table(Path(folder, "lane.dat"), columns + len(RAIL_PROBES)))
    rails = dict(zip([name for rails in (NEAR, FAR) for name in (rails["vddq"], rails["vdd"], rails["vss"])],
                     table[columns + 1:]))
    table = table[:columns + 1]
    lane_figures = slicer_figures(table, data, t_bit0, delay, corner.vdd, launch, trim_delay, skip, run["compare"])
    noise = rail_noise(table[0], rails, t_bit0 + delay + skip * UI, t_bit0 + delay + len(data) * UI)
    opening, offsets = lane_figures["eye"], lane_figures["offsets"]
    write_decisions(Path(folder, DECISIONS_FILE), lane_figures["decisions"])
    time_axis, slicer_in, vref_node = table[:3]

    # the model lane on the same bits and codes
    model_time, model_voltage, model_arrival = lane_model.lane(results, data, neighbours, setting=setting,
                                                               channel_name=channel_name,
                                                               others=pattern["others"], supply=True)
    model_opening = eyes.eye(model_time, model_voltage, data[skip:], UI,
                             model_arrival + skip * UI, vref_level)
    quiet = [[0] * len(data), [0] * len(data)]
    quiet_time, quiet_voltage, quiet_arrival = lane_model.lane(results, data, quiet, setting=setting,
                                                               channel_name=channel_name)
    quiet_opening = eyes.eye(quiet_time, quiet_voltage, data[skip:], UI,
                             quiet_arrival + skip * UI, vref_level)
    model_trained = lane_model.trained_offsets(results, data, neighbours, launch, trim_code, setting, channel_name,
                                               others=pattern["others"], supply=True, skip=skip)

    plots.eye_plot(Path(folder, "eye.png"), time_axis, slicer_in, vref_node,
                   opening.centre - UI / 2, UI, len(data) - skip,
                   "%s lane eye at the slicer input, %s channel, %s setting, %s, schematic, sampler extracted"
                   % (mode, channel_name, setting, corner.name),
                   [("q_rise sampling, mean", UI / 2 + offsets["rise"]["mean"]),
                    ("q_fall sampling, mean", UI / 2 + offsets["fall"]["mean"])])

    decided, slack = lane_figures["decided"], lane_figures["slack"]
    compared = decided["rise"]["compared"] + decided["fall"]["compared"]
    errors = decided["rise"]["errors"] + decided["fall"]["errors"]
    print("bits_sent = %d" % len(data))
    print("bits_compared = %d" % compared)
    print("errors = %d" % errors)
    print("errors_rise = %d" % decided["rise"]["errors"])
    print("errors_fall = %d" % decided["fall"]["errors"])
    print("eye_height_mv = %.1f" % (opening.height * 1e3))
    print("eye_width_ui = %.3f" % opening.width_ui)
    for name in ("rise", "fall"):
        print("sample_%s_offset_ps = %.1f" % (name, offsets[name]["mean"] * 1e12))
        print("sample_%s_worst_ps = %.1f" % (name, offsets[name]["worst"] * 1e12))
    for name in ("rise", "fall"):
        print("read_slack_%s_ps = %.1f" % (name, slack[name].min() * 1e12))
    centre_errors = {}
    for name in ("rise", "fall"):
        print("model_sample_%s_offset_ps = %.1f" % (name, model_trained[name] * 1e12))
        centre_errors[name] = offsets[name]["mean"] - model_trained[name]
    print("model_centre_error_ps = %.1f" % (eyes.summary(list(centre_errors.values()))["worst"] * 1e12))
    print("model_eye_height_mv = %.1f" % (model_opening.height * 1e3))
    print("model_eye_width_ui = %.3f" % model_opening.width_ui)
    print("model_eye_height_error_pct = %.2f" % error_pct(model_opening.height, opening.height))
    print("model_eye_width_error_pct = %.2f" % error_pct(model_opening.width_ui, opening.width_ui))
    print("model_quiet_eye_height_mv = %.1f" % (quiet_opening.height * 1e3))
    print("model_xtalk_eye_cost_pct = %.2f" % ((1 - model_opening.height / quiet_opening.height) * 100))
    for name, value in noise.items():
        print("supply_noise_%s_mv = %.1f" % (name, value * 1e3))
    print("supply_noise_mv = %.1f" % (max(noise.values()) * 1e3))
    statistics = run_statistics(log)
    devices = ngspice.mos_devices(deck)
    print("note: %s lane, form %s, receive pads from circuits/%s.spice" % (mode, form, RX_TERM[form]))
    print("mos_devices = %d" % devices)
    print("time_points = %d" % statistics["time_points"])
    print("rejected_points = %d" % statistics["rejected_points"])
    print("iterations_per_point = %.2f" % iterations_per_point(statistics))
    print("mos_evaluations_per_bit = %.0f" % evaluations_per_bit(devices, statistics, len(data)))
    print("device_load_pct = %.1f" % (statistics["load_s"] / statistics["analysis_s"] * 100))
    print("bits_simulated = %d" % len(data))
    print("cpu_s = %.1f" % cpu)
    print("cpu_s_per_bit = %.2f" % (cpu / len(data)))
    print("bench_cpu_s = %.1f" % ngspice.cpu_seconds())


def run(mode="write"):
    try:
        main(mode)
    except (ngspice.SimulationError, icarus.IcarusError, ValueError) as error:
        print("%s lane failed: %s" % (mode, error), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run("write")
