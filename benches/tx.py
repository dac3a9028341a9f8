#!/usr/bin/env python3
"""Driver and serializer bench: tx_dq sends PRBS7 words into the pad load and 48 ohm to VDDQ."""

import sys
import time
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import ngspice, legs, tx_stimulus  # noqa: E402
from model import bits as bitstream  # noqa: E402

UI = tx_stimulus.UI
WORDS = 3
FAR_OHM = 48
FAR_CAP = 200e-15
LEAD_BITS = 4
IV_STEP = 0.01

PARENTS = ["tx_dq"]
NODES = {key: "in_" + key for key in tx_stimulus.KEYS}


def includes(corner):
    lines = [corner.includes(), '.include "%s"\n' % ngspice.STDCELLS]
    for parent in PARENTS:
        lines.append('.include "%s"\n' % (ngspice.ROOT / "circuits" / (parent + ".spice")))
    return "".join(lines)


def supplies():
    return "vdd_supply vdd 0 {vdd}\nvddq_supply vddq 0 {vdd}\nvss_tie vss 0 0\n"


def code_lines(name, codes):
    """Kit cells driving the pull-up and pull-down codes; returns (text, pu nets, pd nets)."""
    pu_text, pu_nets = ngspice.code_drivers("%s_pu_code" % name, codes["pu_code"], 6)
    pd_text, pd_nets = ngspice.code_drivers("%s_pd_code" % name, codes["pd_code"], 6)
    return pu_text + pd_text, pu_nets, pd_nets


def tx_instance(name, inputs, codes, pad):
    """One tx_dq and its code drivers; inputs are the eight serializer nets in tx_stimulus.KEYS order."""
    drivers, pu_nets, pd_nets = code_lines(name, codes)
    return drivers + ("x%s %s vdd %s %s %s vdd vddq vss tx_dq"
                      % (name, " ".join(inputs), pu_nets, pd_nets, pad))


def _subcircuits(text):
    """Ports and instance cards of every subcircuit in a netlist, continuation lines joined."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line.split(";")[0].strip())
    found, current = {}, None
    for card in cards:
        words = card.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "Xx":
            found[current][1].append(words)
    return found


def _child(subcircuits, parent, model):
    """The one instance of model inside parent, as (instance name, connections)."""
    if parent not in subcircuits:
        raise ValueError("no subcircuit %s" % parent)
    hits = [words for words in subcircuits[parent][1]
            if [word for word in words[1:] if "=" not in word][-1].lower() == model]
    if len(hits) != 1:
        raise ValueError("%s holds %d instances of %s, not one" % (parent, len(hits), model))
    connections = [word for word in hits[0][1:] if "=" not in word][:-1]
    return hits[0][0].lower(), connections


def code_line_vectors(text, instance, connections):
    """ngspice node names of the code pins of tx_dq's predrivers, MSB first, pu then pd.

    A pin on a port net of tx_out or tx_dq resolves to the net outside it, so a code
    line that runs straight through reads as the bench net that drives it.
    """
    subcircuits = _subcircuits(text)
    tx_ports = subcircuits.get("tx_dq", ([], []))[0]
    out_ports = subcircuits.get("tx_out", ([], []))[0]
    out_name, out_connections = _child(subcircuits, "tx_dq", "tx_out")
    _, pre_connections = _child(subcircuits, "tx_out", "predriver")
    if len(connections) != len(tx_ports) or len(out_connections) != len(out_ports):
        raise ValueError("tx_dq or tx_out is connected with the wrong number of nets")
    vectors = []
    for net in pre_connections[2:14]:
        if net in out_ports:
            net = out_connections[out_ports.index(net)]
            if net in tx_ports:
                vectors.append(connections[tx_ports.index(net)])
            else:
                vectors.append("%s.%s" % (instance, net))
        else:
            vectors.append("%s.%s.%s" % (instance, out_name, net))
    return vectors


def code_line_extremes(lines, vdd, vss=0.0):
    """Highest and lowest voltage over every code line, and the larger excursion past a rail in mV."""
    if not lines:
        raise ValueError("no code line to judge")
    highest, lowest = None, None
    for name, wave in lines.items():
        wave = numpy.asarray(wave, dtype=float)
        if wave.ndim != 1 or wave.size == 0 or not numpy.all(numpy.isfinite(wave)):
            raise ngspice.SimulationError("code line %s is empty or garbled" % name)
        if highest is None or wave.max() > highest[0]:
            highest = (float(wave.max()), name)
        if lowest is None or wave.min() < lowest[0]:
            lowest = (float(wave.min()), name)
    above, below = highest[0] - vdd, vss - lowest[0]
    return {"max_v": highest[0], "max_line": highest[1], "min_v": lowest[0], "min_line": lowest[1],
            "overshoot_mv": max(above, below) * 1e3,
            "worst_line": highest[1] if above >= below else lowest[1]}


def transient_deck(corner, folder, codes, data):
    drive, t_bit0 = tx_stimulus.serializer_drive("s", list(data), NODES)
    stop = t_bit0 + (len(data) + 2) * UI
    instance = tx_instance("tx", [NODES[key] for key in tx_stimulus.KEYS], codes, "pad")
    lines = code_lines_of(instance)
    text = [
        "* tx_dq into 48 ohm to vddq and 200 fF, corner %s" % corner.name,
        includes(corner),
        supplies(),
        drive,
        instance,
        "",
        "* far end",
        "rfar pad vddq %d" % FAR_OHM,
        "cfar pad 0 %gf" % (FAR_CAP * 1e15),
        "",
        ".control",
        "save v(pad) %s" % " ".join("v(%s)" % line for line in lines),
        "tran 2p %.4e 0 5p" % stop,
        "wrdata tx_pad.dat v(pad)",
        "wrdata tx_codes.dat %s" % " ".join("v(%s)" % line for line in lines),
        ".endc",
        ".end",
    ]
    deck = Path(folder, "tx.sp")
    deck.write_text("\n".join(text) + "\n")
    return deck, t_bit0, lines


def code_lines_of(instance):
    """Every code line of the tx_dq card in an instance text: its port nets, then the predrivers' pins."""
    card = next(line.split() for line in instance.splitlines() if line.split()[-1:] == ["tx_dq"])
    text = (ngspice.ROOT / "circuits" / "tx_dq.spice").read_text()
    ports = _subcircuits(text)["tx_dq"][0]
    driven = [card[1 + ports.index("%s_code%d" % (side, bit))]
              for side in ("pu", "pd") for bit in range(5, -1, -1)]
    local = code_line_vectors(text, card[0].lower(), card[1:-1])
    return list(dict.fromkeys(driven + local))


def steady_levels(time_axis, pad, data, t_bit0):
    """Pad level in the middle of bits that follow two equal bits, for 0 and for 1."""
    levels = {}
    centres = t_bit0 + (numpy.arange(len(data)) + 0.5) * UI
    for bit in (0, 1):
        settled = [index for index in range(2, len(data))
                   if data[index] == data[index - 1] == data[index - 2] == bit]
        if not settled:
            raise ValueError("no settled %d in the bit stream" % bit)
        levels[bit] = float(numpy.mean(numpy.interp(centres[settled], time_axis, pad)))
    if not levels[1] > levels[0]:
        raise ngspice.SimulationError("pad high %.3f V is not above low %.3f V" % (levels[1], levels[0]))
    return levels[0], levels[1]


def _crossing_near(times, expected, window):
    if times.size == 0:
        return None
    nearest = times[numpy.argmin(numpy.abs(times - expected))]
    return float(nearest) if abs(nearest - expected) < window else None


def edge_figures(time_axis, pad, data, t_bit0, first=LEAD_BITS):
    """20-80 % times, clock-to-pad by edge direction and slot, and the bits read at each bit centre.

    Bit k's selecting ck800 source edge sits at t_bit0 - CLOCK_TO_PAD + k*UI, so each
    mid-swing crossing less that time is the clock-to-pad delay of its edge.
    """
    data = bitstream.bit_array(data)
    time_axis, pad = bitstream.waveform(time_axis, pad)
    low, high = steady_levels(time_axis, pad, data, t_bit0)
    swing = high - low
    thresholds = {name: low + fraction * swing for name, fraction in
                  (("p20", 0.2), ("p50", 0.5), ("p80", 0.8))}

    result = {"rise": [], "fall": [], "delay": [], "direction": [], "parity": []}
    for index in range(max(first, 1), len(data)):
        if data[index] == data[index - 1]:
            continue
        direction = "rise" if data[index] else "fall"
        expected = t_bit0 + index * UI
        found = {name: _crossing_near(bitstream.crossings(time_axis, pad, level, direction),
                                      expected, UI / 2)
                 for name, level in thresholds.items()}
        if None in found.values():
            raise ngspice.SimulationError("bit %d: no %s edge at the pad" % (index, direction))
        span = found["p80"] - found["p20"] if direction == "rise" else found["p20"] - found["p80"]
        result[direction].append(span)
        result["delay"].append(found["p50"] - (expected - tx_stimulus.CLOCK_TO_PAD))
        result["direction"].append(1.0 if direction == "rise" else -1.0)
        result["parity"].append(1.0 if index % 2 == 0 else -1.0)
    if not (result["rise"] and result["fall"]):
        raise ngspice.SimulationError("the pad needs rising and falling edges")

    # In a short PRBS run the edge direction and the bit slot are correlated, so we fit
    # delay = mean + rise/fall term + even/odd term jointly instead of averaging each group.
    matrix = numpy.column_stack([numpy.ones(len(result["delay"])), result["direction"], result["parity"]])
    if numpy.linalg.matrix_rank(matrix) < 3:
        raise ngspice.SimulationError("edges do not separate rise/fall from even/odd slots")
    (mean, edge_term, slot_term), *_ = numpy.linalg.lstsq(matrix, numpy.asarray(result["delay"]), rcond=None)

    centres = t_bit0 + (numpy.arange(first, len(data)) + 0.5) * UI
    values = bitstream.sample(time_axis, pad, centres, low + 0.3 * swing, low + 0.7 * swing)
    compared = bitstream.compare(data[first:], values)

    delays = result["delay"]
    return {
        "low_v": low,
        "high_v": high,
        "rise_20_80_s": float(numpy.mean(result["rise"])),
        "fall_20_80_s": float(numpy.mean(result["fall"])),
        "clock_to_pad_s": float(mean),
        "clock_to_pad_rise_s": float(mean + edge_term),
        "clock_to_pad_fall_s": float(mean - edge_term),
        "clock_to_pad_even_s": float(mean + slot_term),
        "clock_to_pad_odd_s": float(mean - slot_term),
        "edge_spread_s": float(max(delays) - min(delays)),
        "bits_compared": compared["compared"],
        "errors": compared["errors"],
    }


def transient(corner, folder, codes, words=WORDS):
    """Edges, levels, clock-to-pad and read-back of a few PRBS7 words at the given codes."""
    folder = Path(folder)
    data = bitstream.prbs7(16 * words)
    deck, t_bit0, lines = transient_deck(corner, folder, codes, data)
    _, cpu = ngspice.run(deck, folder, timeout=600)
    time_axis, pad = ngspice.read_table(folder / "tx_pad.dat", 1)
    figures = edge_figures(time_axis, pad, data, t_bit0)
    waves = ngspice.read_table(folder / "tx_codes.dat", len(lines))[1:]
    figures["code_lines"] = code_line_extremes(dict(zip(lines, waves)), corner.vdd)
    figures["cpu_s"] = cpu
    return figures


def driver_instance(name, data, codes, pad, cells=False):
    """The driver's output stage as in tx_dq: five predriver and leg pairs as m=5, and the pad.

    With cells the codes come from kit cells, which the deck must include; else from tie nets.
    """
    gates = ("%s_pu_g5 %s_pu_g4 %s_pu_g3 %s_pu_g2 %s_pu_g1 %s_pu_g0 "
             "%s_pd_g5 %s_pd_g4 %s_pd_g3 %s_pd_g2 %s_pd_g1 %s_pd_g0" % ((name,) * 12))
    if cells:
        drivers, pu_nets, pd_nets = code_lines(name, codes)
    else:
        drivers = ""
        pu_nets, pd_nets = ngspice.code_nets(codes["pu_code"], 6), ngspice.code_nets(codes["pd_code"], 6)
    return drivers + ("x%s_pre %s vdd %s %s %s vdd vss predriver m=5\n"
                      "x%s_leg %s %s vddq vss drv_leg m=5\n"
                      "x%s_esd %s %s_core vddq vss pad_esd\n"
                      % (name, data, pu_nets, pd_nets, gates, name, pad, gates, name, pad, name))


def iv_deck(corner, codes):
    """Pad current of the driver held low and held high, with the pad swept 0 to VDDQ.

    The serializer is left out because its latches hold no defined state in an
    operating point with the clocks stopped.
    """
    return "".join([
        "* driver output V/I, corner %s\n" % corner.name,
        corner.includes(), '.include "%s"\n' % ngspice.STDCELLS, supplies(),
        "vlow low_pad 0 0\nvhigh high_pad 0 0\n",
        driver_instance("low", "vss", codes, "low_pad", cells=True),
        driver_instance("high", "vdd", codes, "high_pad", cells=True),
        ".control\n",
        "dc vlow 0 %.6g %.6g\nwrdata tx_iv_low.txt i(vlow)\n" % (corner.vdd, IV_STEP),
        "dc vhigh 0 %.6g %.6g\nwrdata tx_iv_high.txt i(vhigh)\n" % (corner.vdd, IV_STEP),
        ".endc\n.end\n"])


def output_iv(corner, folder, codes, tag="nominal"):
    """Pad voltage and the current the driver sinks (low) or sources (high) at each pad voltage."""
    folder = Path(folder)
    deck = folder / ("tx_iv_%s.sp" % tag)
    deck.write_text(iv_deck(corner, codes))
    ngspice.run(deck, folder)
    result = {}
    for state in ("low", "high"):
        pad, current = ngspice.read_table(folder / ("tx_iv_%s.txt" % state), 1)
        # ngspice gives a source's current into its positive node, so a pull-down reads negative
        result[state] = {"pad_v": pad.tolist(),
                         "current_a": (-current if state == "low" else current).tolist()}
    return result


def check_iv(iv, vdd):
    """Driver V/I at mid-rail: the pull-down must sink and the pull-up source current."""
    sink = numpy.interp(vdd / 2, iv["low"]["pad_v"], iv["low"]["current_a"])
    source = numpy.interp(vdd / 2, iv["high"]["pad_v"], iv["high"]["current_a"])
    if not (sink > 0 and source > 0):
        raise ngspice.SimulationError("driver V/I has the wrong sign (%.3g A low, %.3g A high)"
                                      % (sink, source))
    return vdd / 2 / sink, vdd / 2 / source


def main():
    started = time.process_time()
    corner = ngspice.Corner()
    folder = corner.directory
    sweep = legs.leg_sweep(corner, folder)
    codes = {"pd_code": sweep["pd_code"], "pu_code": sweep["pu_code"]}
    figures = transient(corner, folder, codes)
    pulldown, pullup = check_iv(output_iv(corner, folder, codes), corner.vdd)

    print("pd_code = %d" % codes["pd_code"])
    print("pu_code = %d" % codes["pu_code"])
    print("pad_rise_ps = %.1f" % (figures["rise_20_80_s"] * 1e12))
    print("pad_fall_ps = %.1f" % (figures["fall_20_80_s"] * 1e12))
    print("clock_to_pad_ps = %.1f" % (figures["clock_to_pad_s"] * 1e12))
    print("clock_to_pad_assumed_ps = %.1f" % (tx_stimulus.CLOCK_TO_PAD * 1e12))
    print("clock_to_pad_error_ps = %.1f" % ((figures["clock_to_pad_s"] - tx_stimulus.CLOCK_TO_PAD) * 1e12))
    print("clock_to_pad_rise_ps = %.1f" % (figures["clock_to_pad_rise_s"] * 1e12))
    print("clock_to_pad_fall_ps = %.1f" % (figures["clock_to_pad_fall_s"] * 1e12))
    print("clock_to_pad_even_ps = %.1f" % (figures["clock_to_pad_even_s"] * 1e12))
    print("clock_to_pad_odd_ps = %.1f" % (figures["clock_to_pad_odd_s"] * 1e12))
    print("edge_spread_ps = %.1f" % (figures["edge_spread_s"] * 1e12))
    print("pad_low_v = %.4f" % figures["low_v"])
    print("pad_high_v = %.4f" % figures["high_v"])
    print("driver_pulldown_mid_ohm = %.2f" % pulldown)
    print("driver_pullup_mid_ohm = %.2f" % pullup)
    lines = figures["code_lines"]
    print("code_line_max_v = %.4f" % lines["max_v"])
    print("code_line_min_v = %.4f" % lines["min_v"])
    print("code_line_overshoot_mv = %.1f" % lines["overshoot_mv"])
    print("bits_compared = %d" % figures["bits_compared"])
    print("errors = %d" % figures["errors"])
    print("cpu_s = %.1f" % figures["cpu_s"])
    print("bench_cpu_s = %.1f" % (time.process_time() - started + figures["cpu_s"]))
    print("code lines: highest on %s, lowest on %s" % (lines["max_line"], lines["min_line"]), file=sys.stderr)
    if figures["errors"]:
        raise ngspice.SimulationError("%d bits read back wrong at the pad" % figures["errors"])


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print("tx failed: %s" % error, file=sys.stderr)
        sys.exit(1)
