"""Supply energy per bit of the short setting and the blocks' supply currents, from block runs on transistors."""

import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import ngspice, strobe, tx_stimulus  # noqa: E402
from model import bits as bitstream, channel, supply  # noqa: E402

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

# Every far pad holds its ODT leg gates at the levels their predrivers drive, which saves CPU,
# because the predrivers never switch. Their VDD draw is leakage and coupled charge, about 1 fJ a bit.
RX_TERM = {"dq": "rx_term_held", "dqs": "rx_term_held", "strobe": "rx_term_held"}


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


def transient(step, stop, probes, table):
    """Control cards: a transient with step as its largest step, probes saved to table."""
    return [
        ".control",
        "save %s" % probes,
        "tran %.4e %.4e 0 %.4e" % (step, stop, step),
        "set numdgt=12",
        "wrdata %s %s" % (table, probes),
        ".endc",
        ".end",
    ]


def control(stop, sources, table):
    probes = " ".join("i(v%s)" % name for name in sources)
    return "\n".join([".option klu"] + transient(MAX_STEP, stop, probes, table))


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
        "xpath dqs_t dqs_c path path vss %s %s ck_p ck_n path vddq_path vss strobe_path"
        % (tie(codes["pu_code"], 6, "path"), tie(0, 8, "path")),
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


def decap_leakage(figures, vdd):
    """Energy a DQ bit (J) of both byte ends' decap leakage, by rail, from the decap bench's figures.

    Each end's decap serves its eight DQs, and both ends are powered while they move data.
    """
    result = {}
    for rail in ("vdd", "vddq"):
        current = figures.get("leak_%s_a" % rail) if isinstance(figures, dict) else None
        if isinstance(current, bool) or not isinstance(current, (int, float)) \
                or not (math.isfinite(current) and current >= 0):
            raise ValueError("decap leakage of %s must be a current that is not negative" % rail)
        result["decap_leak_%s" % rail] = 2 * current * vdd * UI / SAMPLERS
    return result


def measure(corner, folder, codes, vref_code, levels, decap=None):
    """Energy per bit of each block share in the short setting, in joules, with the CPU spent.

    levels are the far pad's low and high levels in the short setting at this corner;
    decap, the decap bench's figures, adds its leakage.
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
    if decap is not None:
        parts.update(decap_leakage(decap, vdd))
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


# Supply currents of the byte's blocks, for the rail noise of the model

SUPPLY_BITS = [0] * 12 + [1] * 12 + [0] * 12
SENSITIVITY_BITS = [0] * 8 + [1] * 4 + [0] * 4
SUPPLY_EDGES = {"rise": 12, "fall": 24}
SENSITIVITY_EDGES = {"rise": 8, "fall": 12}
SUPPLY_SHIFT = 0.05
SUPPLY_STEP = 10e-12
LONG_MM = channel.LONG_MM

# the current of each template node is the branch current of its own source
CURRENT_SOURCES = {"vddq_near": "vddq_near", "vdd_near": "vdd_near", "vss_near": "vss_near",
                   "line": "line_ref", "vddq_far": "vddq_far", "vdd_far": "vdd_far", "vss_far": "vss_far"}


def write_supply_deck(folder, name, cards, probes, stop):
    """Write NAME.sp: the cards, then a transient on the supply grid that saves probes to NAME.dat."""
    cards = cards + transient(SUPPLY_STEP, stop, probes, name + ".dat")
    deck = Path(folder, name + ".sp")
    deck.write_text("\n".join(cards) + "\n")
    return deck


def transmitter_supply_deck(corner, folder, codes, bits, vdd_shift=0.0, tag="nominal"):
    """tx_dq into the long line and a far pad with the long ODT, each end on its own rails.

    The line's reference conductor has its own source, so every current the blocks draw
    is read at the node it enters. VDD of the near end (serializer, predrivers, clock and
    data buffers) moves by vdd_shift; both VDDQ and the far end stay at the corner's VDD.
    """
    nodes = {key: "sup_%s" % key for key in tx_stimulus.KEYS}
    drive, t_bit0 = tx_stimulus.serializer_drive("s", list(bits), nodes, vdd="vdd_near", vss="vss_near")
    stop = t_bit0 + (len(bits) + 1) * UI
    probes = " ".join("i(v%s)" % source for source in CURRENT_SOURCES.values()) + " v(near_pad)"
    text = [
        "* transmitter supply currents, long channel and setting, corner %s, vdd %+g V" % (corner.name, vdd_shift),
        corner.includes() + '.include "%s"' % ngspice.STDCELLS,
        parents(["tx_dq", "rx_term_held"]).rstrip(),
        channel.ladder_subckt("line_long", 1, LONG_MM),
        "vvdd_near vdd_near 0 {vdd%+.4f}" % vdd_shift,
        "vvddq_near vddq_near 0 {vdd}",
        "vvss_near vss_near 0 0",
        "vline_ref line_ref 0 0",
        "vvddq_far vddq_far 0 {vdd}",
        "vvdd_far vdd_far 0 {vdd}",
        "vvss_far vss_far 0 0",
        drive,
        "xtx %s vdd_near %s %s near_pad vdd_near vddq_near vss_near tx_dq"
        % (" ".join(nodes[key] for key in tx_stimulus.KEYS),
           ngspice.code_nets(codes["pu_code"], 6, "vdd_near", "vss_near"),
           ngspice.code_nets(codes["pd_code"], 6, "vdd_near", "vss_near")),
        "xline near_pad far_pad line_ref line_long",
        "xrx far_pad far_core vdd_far vdd_far %s vdd_far vddq_far vss_far rx_term"
        % ngspice.code_nets(codes["pu_code"], 6, "vdd_far", "vss_far"),
        ".option klu",
    ]
    return write_supply_deck(folder, "supply_tx_%s" % tag, text, probes, stop), t_bit0


def on_grid(time_axis, columns, stop):
    """Columns interpolated onto the supply grid from 0 to stop."""
    grid = numpy.arange(int(stop / supply.STEP) + 1) * supply.STEP
    if grid[-1] > time_axis[-1] or time_axis[0] > 0:
        raise ValueError("the run does not cover 0 to %.4g s" % stop)
    return grid, [numpy.interp(grid, time_axis, column) for column in columns]


def transmitter_currents(time_axis, columns, t_bit0, edges=SUPPLY_EDGES):
    """Templates of one transmitter from its run (columns in CURRENT_SOURCES order).

    Each column is the branch current of a source, which ngspice reads positive into the
    source's positive node, so it is also the current that enters that network node. A
    whole ck400 period of each settled state gives the static current and the clock's
    periodic part, and each edge's template is what is left from pre_s before its pad time
    to six bits after it.
    """
    if len(columns) != len(CURRENT_SOURCES):
        raise ValueError("need %d current columns, not %d" % (len(CURRENT_SOURCES), len(columns)))
    period = supply.PERIOD_BITS * supply.UI_STEPS
    pre = 200
    after = 6 * supply.UI_STEPS
    rise, fall = edges["rise"], edges["fall"]
    if not (6 + supply.PERIOD_BITS <= rise and rise + 6 + supply.PERIOD_BITS <= fall):
        raise ValueError("the edges leave no settled ck400 period before each of them")
    grid, values = on_grid(time_axis, columns, t_bit0 + (fall + 6) * UI)

    def index(bits):
        return int(round((t_bit0 + bits * UI) / supply.STEP))

    def settled(first_bit):
        start = index(first_bit)
        return [column[start:start + period] for column in values], start

    low, low_start = settled(rise - 6)
    high, high_start = settled(fall - 6)
    result = {"pre_s": pre * supply.STEP, "static_low": {}, "static_high": {}, "period": {},
              "rise": {}, "fall": {}}
    offset = index(0)
    for node, low_wave, high_wave, column in zip(CURRENT_SOURCES, low, high, values):
        result["static_low"][node] = float(low_wave.mean())
        result["static_high"][node] = float(high_wave.mean())
        # both windows start a whole number of ck400 periods after bit 0
        background = ((low_wave - low_wave.mean()) + (high_wave - high_wave.mean())) / 2
        shift = (low_start - offset) % period
        cycle = numpy.roll(background, shift)
        result["period"][node] = cycle.tolist()
        for name, bit, before in (("rise", rise, low_wave.mean()), ("fall", fall, high_wave.mean())):
            start = index(bit) - pre
            phases = (numpy.arange(start, start + pre + after) - offset) % period
            result[name][node] = (column[start:start + pre + after] - before - cycle[phases]).tolist()
    return result


def edge_times(time_axis, pad, t_bit0, edges):
    """Mid-swing crossings of the near pad at the rising and falling edge, from the levels before each."""
    result = {}
    for direction, bit in edges.items():
        before = numpy.interp(t_bit0 + (bit - 1.5) * UI, time_axis, pad)
        after = numpy.interp(t_bit0 + (bit + 2.5) * UI, time_axis, pad)
        if (after > before) != (direction == "rise") or abs(after - before) < 0.1:
            raise ngspice.SimulationError("the near pad makes no %s edge at bit %d" % (direction, bit))
        times = bitstream.crossings(time_axis, pad, (before + after) / 2, direction)
        near = times[numpy.abs(times - (t_bit0 + bit * UI)) < UI]
        if near.size != 1:
            raise ngspice.SimulationError("the near pad crosses mid-swing %d times at bit %d" % (near.size, bit))
        result[direction] = float(near[0])
    return result


RECEIVE_SOURCES = ("vdd_sampler", "vdd_path")
RECEIVE_PROBES = ("v(dqs_t)", "v(dqs_c)", "v(ck_p)", "v(ck_n)", "v(xs.clk_rise)", "v(xs.clk_fall)")
RECEIVE_WARMUP = 3
RECEIVE_PERIODS = 2


def receive_supply_deck(corner, folder, pu_code, vdd_shift=0.0, tag="nominal"):
    """The strobe path and one sampler on the strobe tree, with seven more samplers' clock load.

    The sampler's input sends 1100 around its vref, so both slicers decide both ways in
    every two strobe periods. The path and the sampler have their own VDD sources, which
    move by vdd_shift; VDDQ (the strobe pads' ODT) stays at the corner's VDD.
    """
    periods = RECEIVE_WARMUP + RECEIVE_PERIODS + 1
    stop = strobe.SETTLE + periods * strobe.PERIOD
    first = strobe.SETTLE + strobe.PERIOD / 2
    # data changes half a UI before the typical firing of each strobe edge
    points = ["0 {0.74*vdd}"]
    for index in range(int((stop - first) / UI)):
        level = "{vdd}" if index % 4 < 2 else "{0.74*vdd}"
        previous = "{vdd}" if (index - 1) % 4 < 2 else "{0.74*vdd}"
        change = first + index * UI + tx_stimulus.STROBE_DELAY_TT - UI / 2
        if level != previous:
            points.append("%.4e %s %.4e %s" % (change - PAD_EDGE / 2, previous, change + PAD_EDGE / 2, level))
    probes = " ".join(RECEIVE_PROBES + tuple("i(v%s)" % name for name in RECEIVE_SOURCES))
    load = SAMPLER_CLOCK_FARAD * (SAMPLERS - 1) * 1e15
    text = [
        "* receive supply currents, long setting, corner %s, vdd %+g V" % (corner.name, vdd_shift),
        corner.includes().rstrip(),
        parents(["rx_term_held", "strobe_tree", "strobe_path"]).rstrip(),
        "vvdd_sampler vdd_sampler 0 {vdd%+.4f}" % vdd_shift,
        "vvdd_path vdd_path 0 {vdd%+.4f}" % vdd_shift,
        "vvddq vddq 0 {vdd}",
        "vss_tie vss 0 0",
        strobe.strobe_source("dqs_t", "dqs_t", stop, False),
        strobe.strobe_source("dqs_c", "dqs_c", stop, True),
        "xpath dqs_t dqs_c vdd_path vdd_path vdd_path %s %s ck_p ck_n vdd_path vddq vss strobe_path"
        % (ngspice.code_nets(pu_code, 6, "vdd_path", "vss"), ngspice.code_nets(0, 8, "vdd_path", "vss")),
        "cload_p ck_p vss %.1ff" % load,
        "cload_n ck_n vss %.1ff" % load,
        "vin in_source 0 pwl(%s)" % " ".join(points),
        "rin in_source in %g" % LINE_OHMS,
        "vvref vref 0 {0.87*vdd}",
        "xs in vref ck_p ck_n q_rise q_fall vdd_sampler vss sampler",
        "cq_rise q_rise vss %gf" % (OUTPUT_FARAD * 1e15),
        "cq_fall q_fall vss %gf" % (OUTPUT_FARAD * 1e15),
        ".option method=gear",
    ]
    return write_supply_deck(folder, "supply_rx_%s" % tag, text, probes, stop), first


def receive_currents(table, first, vdd):
    """Receive templates and timing from a receive run (columns in RECEIVE_PROBES, RECEIVE_SOURCES order).

    Returns the sampler's and the strobe path's node currents over two strobe periods from
    a rising strobe crossing at the sampler's ports, the delay from that crossing to clk_rise,
    and the mean delay from the pad crossings to the slicer clocks.
    """
    if len(table) != 1 + len(RECEIVE_PROBES) + len(RECEIVE_SOURCES):
        raise ValueError("the receive table has %d columns" % len(table))
    time_axis, dqs_t, dqs_c, ck_p, ck_n, clk_rise, clk_fall, sampler, path = table
    pad = dqs_t - dqs_c
    strobe_wave = ck_p - ck_n
    start = first + RECEIVE_WARMUP * strobe.PERIOD
    pads = {direction: bitstream.crossings(time_axis, pad, 0.0, direction) for direction in ("rise", "fall")}
    ports = bitstream.crossings(time_axis, strobe_wave, 0.0, "rise")
    clocks = {"rise": bitstream.crossings(time_axis, clk_rise, vdd / 2, "rise"),
              "fall": bitstream.crossings(time_axis, clk_fall, vdd / 2, "rise")}
    delays = []
    for direction in ("rise", "fall"):
        for crossing in pads[direction][pads[direction] >= start - strobe.PERIOD / 4]:
            following = clocks[direction][clocks[direction] > crossing]
            if following.size == 0 or following[0] - crossing > strobe.PERIOD / 2:
                continue
            delays.append(following[0] - crossing)
    if len(delays) < RECEIVE_PERIODS:
        raise ngspice.SimulationError("the slicer clocks fired %d times after the warm-up" % len(delays))
    reference = ports[ports >= start - strobe.PERIOD / 4]
    if reference.size == 0:
        raise ngspice.SimulationError("the strobe never rises at the sampler after the warm-up")
    reference = float(reference[0])
    following = clocks["rise"][clocks["rise"] > reference]
    if following.size == 0 or following[0] - reference > strobe.PERIOD / 2:
        raise ngspice.SimulationError("clk_rise does not follow the strobe at the sampler")
    stop = reference + supply.PERIOD_BITS * UI
    if stop > time_axis[-1]:
        raise ngspice.SimulationError("the receive run ends inside its last strobe period")
    grid = reference + numpy.arange(supply.PERIOD_BITS * supply.UI_STEPS) * supply.STEP
    waves = {}
    for part, column in (("sampler", sampler), ("strobe_path", path)):
        drawn = numpy.interp(grid, time_axis, column)
        waves[part] = {"vddq_far": [0.0] * grid.size, "vdd_far": drawn.tolist(),
                       "vss_far": (-drawn).tolist()}
    waves["clock_s"] = float(following[0] - reference)
    waves["pad_to_clock_s"] = float(numpy.mean(delays))
    return waves


def run_supply_tx(corner, folder, codes, bits, vdd_shift, tag):
    deck, t_bit0 = transmitter_supply_deck(corner, folder, codes, bits, vdd_shift, tag)
    _, cpu = ngspice.run(deck, folder, timeout=1200)
    table = ngspice.read_table(Path(folder, "supply_tx_%s.dat" % tag), len(CURRENT_SOURCES) + 1)
    keep = numpy.concatenate([[True], numpy.diff(table[0]) > 0])
    return [column[keep] for column in table], t_bit0, cpu


def run_supply_rx(corner, folder, pu_code, vdd_shift, tag):
    deck, first = receive_supply_deck(corner, folder, pu_code, vdd_shift, tag)
    _, cpu = ngspice.run(deck, folder, timeout=1200)
    table = ngspice.read_table(Path(folder, "supply_rx_%s.dat" % tag),
                               len(RECEIVE_PROBES) + len(RECEIVE_SOURCES))
    keep = numpy.concatenate([[True], numpy.diff(table[0]) > 0])
    return receive_currents([column[keep] for column in table], first, corner.vdd + vdd_shift), cpu


def supply_currents(corner, folder, codes, sensitivity=False):
    """Supply currents of a transmitter with its line and far pad and of the receive side, at the corner.

    With sensitivity, the same runs at VDD +-SUPPLY_SHIFT give the transmit clock-to-pad
    and the strobe path's delay against VDD (s/V). Returns the currents in the form
    model.supply takes, the sensitivity, and the CPU seconds of each run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cpu = {}
    table, t_bit0, cpu["supply_tx"] = run_supply_tx(corner, folder, codes, SUPPLY_BITS, 0.0, "nominal")
    currents = {"step_s": supply.STEP,
                "transmitter": transmitter_currents(table[0], table[1:8], t_bit0)}
    receive, cpu["supply_rx"] = run_supply_rx(corner, folder, codes["pu_code"], 0.0, "nominal")
    currents["receive"] = {"sampler": receive["sampler"], "strobe_path": receive["strobe_path"],
                           "clock_s": receive["clock_s"]}
    supply.check_currents(currents)
    result = {"currents": currents, "cpu_s": cpu}
    if sensitivity:
        edges, delays, converter = {}, {}, {}
        for sign, tag in ((1, "high"), (-1, "low")):
            table, t_bit0, cpu["supply_tx_" + tag] = run_supply_tx(
                corner, folder, codes, SENSITIVITY_BITS, sign * SUPPLY_SHIFT, tag)
            edges[tag] = edge_times(table[0], table[8], t_bit0, SENSITIVITY_EDGES)
            figures, cpu["supply_rx_" + tag] = run_supply_rx(corner, folder, codes["pu_code"],
                                                             sign * SUPPLY_SHIFT, tag)
            delays[tag] = figures["pad_to_clock_s"]
            converter[tag] = figures["clock_s"]
        result["sensitivity"] = sensitivity_figures(edges, delays)
        result["sensitivity"]["converter_s_per_v"] = (converter["high"] - converter["low"]) / (2 * SUPPLY_SHIFT)
    return result


def sensitivity_figures(edges, delays, shift=SUPPLY_SHIFT):
    """Delay change per volt of VDD from the runs at +shift ("high") and -shift ("low")."""
    span = 2 * shift
    try:
        clock_to_pad = {direction: (edges["high"][direction] - edges["low"][direction]) / span
                        for direction in ("rise", "fall")}
        strobe_path = (delays["high"] - delays["low"]) / span
    except (KeyError, TypeError):
        raise ValueError("sensitivity needs both edges at high and low VDD") from None
    values = list(clock_to_pad.values()) + [strobe_path]
    if not all(math.isfinite(value) and abs(value) < 5e-9 for value in values):
        raise ValueError("a delay moves by more than 5 ps/mV, or not by a number")
    return {"clock_to_pad_s_per_v": (clock_to_pad["rise"] + clock_to_pad["fall"]) / 2,
            "clock_to_pad_rise_s_per_v": clock_to_pad["rise"],
            "clock_to_pad_fall_s_per_v": clock_to_pad["fall"],
            "strobe_s_per_v": strobe_path}
