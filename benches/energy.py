"""Supply energy per bit of the short setting, from block runs on transistors."""

import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import ngspice, tx_stimulus  # noqa: E402
from model import bits as bitstream, channel  # noqa: E402

UI = tx_stimulus.UI
SHORT_MM = channel.SHORT_MM
SAMPLERS = 8

# Bits after the pad's bit 0 that are left out as start-up, and the bits counted after them.
# 64 PRBS7 bits from seed 0x7F put the DQ path within 3.6 % of a whole 127-bit period, whose
# ones and transitions are 64 of 127. The receive side moves by under 2 % between 32 and 64 bits
# and between seeds, and the strobe is periodic.
SKIP_BITS = 8
DATA_BITS = 64
DATA_STATE = 0x7F
RX_BITS = 32
STROBE_BITS = 8

# Each strobe_tree output drives eight samplers' clock inputs. The DQ's own sampler is in the
# receive run, so here each is its clock input capacitance (extracted, AC at 800 MHz).
SAMPLER_CLOCK_FARAD = 9.4e-15

# The sampler outputs each drive a flop's D pin and 20 um of wire, as in the decision deck.
OUTPUT_FARAD = 6e-15

PAD_EDGE = 50e-12
CLOCK_EDGE = 80e-12
MAX_STEP = 40e-12

# The DQ's far pad runs with its ODT predrivers. The strobe pads hold their ODT leg gates at
# the levels those predrivers drive, which saves CPU, because the predrivers never switch.
RX_TERM = {"dq": "rx_term", "dqs": "rx_term_held", "strobe": "rx_term_held"}


def supply_energy(time_axis, current, volts, start, bits, unit_interval=UI):
    """Energy per bit that one DC source delivers over `bits` whole bits from `start`.

    current is the ngspice branch current of the source, which flows into its positive
    node, so a source that delivers power reads negative. The window must lie inside the
    run. Returns joules per bit.
    """
    if isinstance(bits, bool) or not isinstance(bits, (int, numpy.integer)) or bits < 1:
        raise ValueError("the window must hold a whole number of bits, not %r" % (bits,))
    if not (math.isfinite(volts) and math.isfinite(start) and unit_interval > 0):
        raise ValueError("supply voltage, start and bit time must be finite")
    time_axis = numpy.asarray(time_axis, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if time_axis.ndim != 1 or time_axis.shape != current.shape or time_axis.size < 2:
        raise ValueError("time and current must be equal one-dimensional columns")
    if not (numpy.all(numpy.isfinite(time_axis)) and numpy.all(numpy.isfinite(current))):
        raise ValueError("the current waveform holds a NaN or an infinity")
    if numpy.any(numpy.diff(time_axis) < 0):
        raise ValueError("time must not run backwards")
    stop = start + bits * unit_interval
    if start < time_axis[0] or stop > time_axis[-1]:
        raise ValueError("window %.4g to %.4g s lies outside the run (%.4g to %.4g s)"
                         % (start, stop, time_axis[0], time_axis[-1]))
    inside = (time_axis > start) & (time_axis < stop)
    times = numpy.concatenate([[start], time_axis[inside], [stop]])
    values = numpy.concatenate([[numpy.interp(start, time_axis, current)], current[inside],
                                [numpy.interp(stop, time_axis, current)]])
    charge = float(numpy.sum((values[1:] + values[:-1]) * numpy.diff(times)) / 2)
    return -charge * volts / bits


def energies(table, sources, volts, start, bits):
    """supply_energy of every named source column of a wrdata table (time first)."""
    if len(table) != len(sources) + 1:
        raise ValueError("the table has %d current columns for %d sources" % (len(table) - 1, len(sources)))
    return {name: supply_energy(table[0], column, volts, start, bits)
            for name, column in zip(sources, table[1:])}


def tie(value, width, high):
    """A static code on tie nets, MSB first, high bits on the block's own supply net."""
    return ngspice.code_nets(value, width).replace("vdd", high)


def parents(names):
    return "".join('.include "%s"\n' % (ngspice.ROOT / "circuits" / (name + ".spice")) for name in names)


def supply_lines(sources):
    lines = ["v%s %s 0 {vdd}" % (name, name) for name in sources]
    return "\n".join(lines + ["vss_tie vss 0 0"])


def control(stop, sources, table):
    probes = " ".join("i(v%s)" % name for name in sources)
    return "\n".join([
        ".option klu",
        ".control",
        "save %s" % probes,
        "tran %.4e %.4e 0 %.4e" % (MAX_STEP, stop, MAX_STEP),
        "set numdgt=12",
        "wrdata %s %s" % (table, probes),
        ".endc",
        ".end",
    ])


def transmitter(name, prefix, bits, codes, pad, supply):
    """tx_dq with its bench drive: clocks buffered from clk_SUPPLY, data inputs from data_SUPPLY."""
    nodes = {key: "%s_%s" % (prefix, key) for key in tx_stimulus.KEYS}
    clocks, t_bit0 = tx_stimulus.serializer_drive("c" + prefix, bits, nodes,
                                                  vdd="clk_" + supply, keys=tx_stimulus.CLOCKS)
    inputs, _ = tx_stimulus.serializer_drive("d" + prefix, bits, nodes,
                                             vdd="data_" + supply, keys=tx_stimulus.INPUTS)
    instance = ("x%s %s %s %s %s %s %s vddq_%s vss tx_dq"
                % (name, " ".join(nodes[key] for key in tx_stimulus.KEYS), supply,
                   tie(codes["pu_code"], 6, supply), tie(codes["pd_code"], 6, supply), pad, supply, supply))
    return clocks + inputs + instance, t_bit0


def far_end(name, pad, codes, supply):
    """Receive pad with the short setting's ODT: leg 0 enabled, legs 1 to 4 off."""
    return ("x%s %s %s_core %s vss %s %s vddq_%s vss rx_term"
            % (name, pad, name, supply, tie(codes["pu_code"], 6, supply), supply, supply))


TX_SOURCES = ("tx", "vddq_tx", "clk_tx", "data_tx", "far", "vddq_far")


def tx_deck(corner, folder, codes, data, name):
    """One transmitter into a 5 mm line and the far pad with one ODT leg."""
    transmit, t_bit0 = transmitter("tx", name, list(data), codes, "near", "tx")
    stop = t_bit0 + (len(data) + 1) * UI
    text = [
        "* %s transmit path energy, short channel and setting, corner %s" % (name, corner.name),
        corner.includes() + '.include "%s"' % ngspice.STDCELLS,
        parents(["tx_dq", RX_TERM[name]]).rstrip(),
        channel.ladder_subckt("line", 1, SHORT_MM),
        supply_lines(TX_SOURCES),
        transmit,
        "xline near far_pad vss line",
        far_end("rx", "far_pad", codes, "far"),
        control(stop, TX_SOURCES, "energy_%s.dat" % name),
    ]
    deck = Path(folder, "energy_%s.sp" % name)
    deck.write_text("\n".join(text) + "\n")
    return deck, t_bit0


RX_SOURCES = ("rx", "vddq_dac")

# source impedances of the stimulus: the line seen from its far end, and strobe_buf's rppd load
LINE_OHMS = 50.0
CML_OHMS = 420.0
ODT_SHORT_OHMS = 240.0


def open_level(level, vddq):
    """Source level behind LINE_OHMS that one short-setting ODT leg to vddq pulls to level."""
    return level - LINE_OHMS * (vddq - level) / ODT_SHORT_OHMS


def pad_source(name, node, bits, t_bit0, low, high, ohms=LINE_OHMS):
    """A PWL source at low and high behind ohms, its edges at the bit boundaries."""
    points = ["0 %.4f" % (high if bits[0] else low)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            begin = t_bit0 + index * UI - PAD_EDGE / 2
            before, after = (high, low) if bits[index - 1] else (low, high)
            points.append("%.4e %.4f %.4e %.4f" % (begin, before, begin + PAD_EDGE, after))
    return "v%s %s_source 0 pwl(%s)\nr%s %s_source %s %g" % (name, node, " ".join(points), name, node, node, ohms)


def clock_sources(first_rise, stop, high, low):
    """ck_p and ck_n at the CML levels, ck_p rising at first_rise and every period after."""
    waves = {"ck_p": ["0 %.4f" % low], "ck_n": ["0 %.4f" % high]}
    edge = first_rise
    rising = True
    while edge < stop:
        begin = edge - CLOCK_EDGE / 2
        for node, up in (("ck_p", rising), ("ck_n", not rising)):
            before, after = (low, high) if up else (high, low)
            waves[node].append("%.4e %.4f %.4e %.4f" % (begin, before, begin + CLOCK_EDGE, after))
        edge += UI
        rising = not rising
    return "\n".join("v%s %s_source 0 pwl(%s)\nr%s %s_source %s %g" % (node, node, " ".join(points), node, node, node, CML_OHMS)
                     for node, points in waves.items())


def rx_deck(corner, folder, data, levels, vref_code, clock_levels):
    """The DQ's sampler on a CML strobe at mid-bit, its vref from its own vref_dac."""
    low, high = levels
    t_bit0 = 1e-9
    stop = t_bit0 + (len(data) + 1) * UI
    text = [
        "* receive side energy, short setting, corner %s" % corner.name,
        corner.includes().rstrip(),
        supply_lines(RX_SOURCES),
        "",
        "* far pad behind the line's impedance, strobe behind strobe_buf's load resistor",
        pad_source("pad", "in", data, t_bit0, low, high),
        clock_sources(t_bit0 + UI / 2, stop, *clock_levels),
        "",
        "xdac %s vref vddq_dac vss vref_dac" % tie(vref_code, 7, "vddq_dac"),
        "xsampler in vref ck_p ck_n q_rise q_fall rx vss sampler",
        "cq_rise q_rise vss %gf" % (OUTPUT_FARAD * 1e15),
        "cq_fall q_fall vss %gf" % (OUTPUT_FARAD * 1e15),
        control(stop, RX_SOURCES, "energy_rx.dat"),
    ]
    deck = Path(folder, "energy_rx.sp")
    deck.write_text("\n".join(text) + "\n")
    return deck, t_bit0


STROBE_SOURCES = ("path", "vddq_path")


def strobe_deck(corner, folder, codes, count, levels):
    """strobe_path from the DQS pads to the tree with eight samplers' clock load.

    The pads are driven at the short setting's far levels, so the ODT legs draw their
    current from those sources; the transmit runs count that current at the far end.
    """
    low, high = levels
    open_low, open_high = (open_level(level, corner.vdd) for level in levels)
    t_bit0 = 1e-9
    stop = t_bit0 + (count + 1) * UI
    true_bits = [1 - (index % 2) for index in range(count)]
    load = SAMPLER_CLOCK_FARAD * SAMPLERS * 1e15
    text = [
        "* strobe path energy, short setting, corner %s" % corner.name,
        corner.includes().rstrip(),
        parents([RX_TERM["strobe"], "strobe_tree", "strobe_path"]).rstrip(),
        supply_lines(STROBE_SOURCES),
        pad_source("dqs_t", "dqs_t", true_bits, t_bit0, open_low, open_high),
        pad_source("dqs_c", "dqs_c", [1 - bit for bit in true_bits], t_bit0, open_low, open_high),
        "xpath dqs_t dqs_c path path vss %s ck_p ck_n path vddq_path vss strobe_path"
        % tie(codes["pu_code"], 6, "path"),
        "cload_p ck_p vss %.1ff" % load,
        "cload_n ck_n vss %.1ff" % load,
        control(stop, STROBE_SOURCES, "energy_strobe.dat"),
    ]
    deck = Path(folder, "energy_strobe.sp")
    deck.write_text("\n".join(text) + "\n")
    return deck, t_bit0


def run(deck, folder, sources, table, start, bits, volts):
    _, cpu = ngspice.run(deck, folder, timeout=1200)
    data = ngspice.read_table(Path(folder, table), len(sources))
    return energies(data, sources, volts, start, bits), cpu


def measure(corner, folder, codes, vref_code, levels):
    """Energy per bit of each block share in the short setting, in joules, with the CPU spent.

    levels are the far pad's low and high levels in the short setting at this corner.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner.vdd

    def bits_for(window):
        count = SKIP_BITS + window + 1
        return count + (-count) % tx_stimulus.WORD_BITS

    start = SKIP_BITS * UI
    data = bitstream.prbs7(bits_for(DATA_BITS), DATA_STATE)
    deck, t_bit0 = tx_deck(corner, folder, codes, data, "dq")
    dq, dq_cpu = run(deck, folder, TX_SOURCES, "energy_dq.dat", t_bit0 + start, DATA_BITS, vdd)

    # one strobe transmitter; DQS_c sends the same pattern a bit later, so over whole
    # strobe periods it draws the same energy
    pattern = [1 - (index % 2) for index in range(bits_for(STROBE_BITS))]
    deck, t_bit0 = tx_deck(corner, folder, codes, pattern, "dqs")
    dqs, dqs_cpu = run(deck, folder, TX_SOURCES, "energy_dqs.dat", t_bit0 + start, STROBE_BITS, vdd)

    # the CML strobe swings a third of vdd below vdd, as cml_bias sets it
    deck, t_bit0 = rx_deck(corner, folder, data[:bits_for(RX_BITS)], levels, vref_code, (vdd, vdd * 2 / 3))
    rx, rx_cpu = run(deck, folder, RX_SOURCES, "energy_rx.dat", t_bit0 + start, RX_BITS, vdd)

    deck, t_bit0 = strobe_deck(corner, folder, codes, bits_for(STROBE_BITS), levels)
    path, path_cpu = run(deck, folder, STROBE_SOURCES, "energy_strobe.dat", t_bit0 + start, STROBE_BITS, vdd)

    # The clock buffers stand for the clock drivers and are counted. The data buffers stand
    # for the transmit gearbox, which is not part of this path, and are only printed.
    share = 2 / SAMPLERS
    parts = {
        "tx_vdd": dq["tx"] + dq["clk_tx"],
        "tx_vddq": dq["vddq_tx"],
        "channel_odt_vdd": dq["far"],
        "channel_odt_vddq": dq["vddq_far"],
        "rx_vdd": rx["rx"],
        "rx_vddq": rx["vddq_dac"],
        "strobe_tx_vdd": share * (dqs["tx"] + dqs["clk_tx"] + dqs["far"]),
        "strobe_tx_vddq": share * (dqs["vddq_tx"] + dqs["vddq_far"]),
        "strobe_path_vdd": path["path"] / SAMPLERS,
    }
    for name in ("tx_vdd", "tx_vddq", "channel_odt_vddq", "rx_vdd", "rx_vddq", "strobe_tx_vdd",
                 "strobe_tx_vddq", "strobe_path_vdd"):
        if not parts[name] > 0:
            raise ngspice.SimulationError("%s draws %.4g J a bit, not a positive energy" % (name, parts[name]))
    return {
        "parts": parts,
        "total": sum(parts.values()),
        "tx_clock": dq["clk_tx"],
        "strobe_clock": share * dqs["clk_tx"],
        "gearbox_drive": dq["data_tx"],
        "bits": {"dq": DATA_BITS, "strobe": STROBE_BITS, "rx": RX_BITS},
        "bits_simulated": {"dq": len(data), "strobe": len(pattern), "rx": bits_for(RX_BITS)},
        "cpu_s": {"dq": dq_cpu, "strobe_tx": dqs_cpu, "rx": rx_cpu, "strobe_path": path_cpu},
    }
