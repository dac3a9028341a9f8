#!/usr/bin/env python3
"""Transistor lane: one DQ and the DQS pair through the package channel."""

import os
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import blocks, icarus, ngspice, plots, tx_stimulus, zq, zq_comp  # noqa: E402
from model import bits as bitstream, channel, eye as eyes, lane_model  # noqa: E402

UI = 625e-12
PERIOD = 2 * UI
WORDS = 17
SKIP_BITS = 16
NEIGHBOUR_STATES = (0x35, 0x4B)

STROBE_DELAY_TT = tx_stimulus.STROBE_DELAY_TT
LAUNCH_OFFSET = tx_stimulus.LAUNCH_OFFSET

CHANNELS = lane_model.CHANNELS
ODT_LEGS = {"long": 5, "short": 1}
NEIGHBOUR = lane_model.BENCH_NEIGHBOUR

SAMPLER_CLOCK_FARAD = 9.4e-15

# The receive gearbox captures each decision on the next strobe edge of its own direction, just
# before the slicer decides again, less flop setup and clock skew.
READ_SETUP = 75e-12

# strobe bit 0 is a rising edge, so the rise slicer decides the even bits
SLICER_PARITY = {"rise": 0, "fall": 1}

# In the held form, the parts that never switch in a lane run are held at their levels: the
# ODT predrivers (rx_term_held) and the strobe transmitters' first serializer stage and data
# inputs. LANE_FORM=full runs every device, to check that the two forms agree.
FORMS = ("held", "full")
RX_TERM = {"held": "rx_term_held", "full": "rx_term"}
PARENTS = ["tx_dq", "rx_dq", "strobe_tree", "strobe_path"]
PROBES = ("v(xrx.core) v(vref) v(q_rise) v(q_fall) v(xrx.xsampler.clk_rise) v(xrx.xsampler.clk_fall) "
          "v(ck_p) v(ck_n)")


def odt_nets(legs_on):
    """odt_en (leg 0) and odt_long (legs 1 to 4)."""
    return {5: "vdd vdd", 1: "vdd vss"}[legs_on]


def includes(corner, form="full"):
    lines = [corner.includes(), '.include "%s"\n' % ngspice.STDCELLS]
    for parent in [RX_TERM[form]] + PARENTS:
        lines.append('.include "%s"\n' % (ngspice.ROOT / "circuits" / (parent + ".spice")))
    return "".join(lines)


def supplies(corner):
    return ("vdd_supply vdd 0 {vdd}\n"
            "vddq_supply vddq 0 {vdd}\n"
            "vss_tie vss 0 0\n")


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


def bench_driver(name, bits, t_bit0, near, far, setting, edge=NEIGHBOUR["edge_s"]):
    """A neighbour: 48 ohm POD driver with real edges, 200 fF at each pad, the setting's ODT at the far end."""
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = t_bit0 + index * UI - edge / 2
            points += [(start, bits[index - 1]), (start + edge, bits[index])]
    pwl = " ".join("%.4e {%d*vdd}" % (when, level) for when, level in points)
    return "\n".join([
        "v%s %s_src 0 pwl(%s)" % (name, name, pwl),
        "r%s_drv %s_src %s %g" % (name, name, near, NEIGHBOUR["source_ohm"]),
        "c%s_near %s 0 %g" % (name, near, NEIGHBOUR["pad_farad"]),
        "r%s_odt %s vddq %g" % (name, far, NEIGHBOUR["odt_ohm"][setting]),
        "c%s_far %s 0 %g" % (name, far, NEIGHBOUR["pad_farad"]),
    ])


def load_samplers(count):
    """The other samplers of the byte on the strobe tree, as their clock input capacitance.

    Eight real samplers load the tree in the strobe bench, which times the path. Here the
    other seven lanes' slicers only load it, so their measured ck_p and ck_n capacitance
    stands in to keep the lane's CPU time down. It is 9.4 fF each for the extracted sampler
    (8.7 fF on the schematic), from an AC run at 800 MHz with the other clock input held.
    """
    return "\n".join([
        "* clock inputs of the other %d samplers" % count,
        "cload_p ck_p vss %.1ff" % (SAMPLER_CLOCK_FARAD * 1e15 * count),
        "cload_n ck_n vss %.1ff" % (SAMPLER_CLOCK_FARAD * 1e15 * count),
    ])


def first_stage_levels(bits):
    """Tie nets for even and odd when the first serializer stage only ever sends constants."""
    lanes = [bits[index::tx_stimulus.WORD_BITS] for index in range(tx_stimulus.WORD_BITS)]
    levels = []
    for first, second in ((0, 2), (1, 3)):
        values = set(lanes[first]) | set(lanes[second])
        if len(values) != 1:
            raise ValueError("the first serializer stage does not send a constant from d%d and d%d"
                             % (first, second))
        levels.append("vdd" if values.pop() else "vss")
    return levels


def lane_deck(corner, folder, channel_name, setting, codes, vref_code, data, neighbours, delay, form="held"):
    length = CHANNELS[channel_name]
    legs_on = ODT_LEGS[setting]

    code_nets = "%s %s" % (ngspice.code_nets(codes["pu_code"], 6), ngspice.code_nets(codes["pd_code"], 6))
    tx_nodes = {key: "dq_" + key for key in tx_stimulus.KEYS}
    dq_drive, t_bit0 = tx_stimulus.serializer_drive("sdq", list(data), tx_nodes)
    dq_tx = ("xtx_dq %s vdd %s dq_near vdd vddq vss tx_dq"
             % (" ".join(tx_nodes[key] for key in tx_stimulus.KEYS), code_nets))

    def strobe_tx(name, prefix, bits, pad):
        nodes = {key: prefix + "_" + key for key in tx_stimulus.KEYS}
        if form == "full":
            drive, _ = tx_stimulus.serializer_drive("s" + prefix, bits, nodes, start=LAUNCH_OFFSET)
            return drive + ("x%s %s vdd %s %s vdd vddq vss tx_dq"
                            % (name, " ".join(nodes[key] for key in tx_stimulus.KEYS), code_nets, pad))
        even, odd = first_stage_levels(bits)
        drive, _ = tx_stimulus.serializer_drive("s" + prefix, bits, nodes, start=LAUNCH_OFFSET,
                                                keys=("ck800", "ck800b"))
        return drive + ("x%s %s %s %s %s vdd %s %s vdd vddq vss tx_out"
                        % (name, even, odd, nodes["ck800"], nodes["ck800b"], code_nets, pad))

    strobe_true = [1 - (index % 2) for index in range(len(data))]
    strobe_comp = [index % 2 for index in range(len(data))]

    # last strobe edge, its slicer decision and the read-out point must fit
    stop = t_bit0 + len(data) * UI + delay + LAUNCH_OFFSET + 2 * PERIOD

    text = [
        "* virefbyte lane, %s channel, %s setting, corner %s" % (channel_name, setting, corner.name),
        includes(corner, form),
        supplies(corner),
        channel.ladder_subckt("line_dq", 3, length),
        channel.ladder_subckt("line_dqs", 2, length),
        "",
        "* data and strobe launch",
        dq_drive, dq_tx,
        strobe_tx("tx_dqs_t", "dqst", strobe_true, "dqs_t_near"),
        strobe_tx("tx_dqs_c", "dqsc", strobe_comp, "dqs_c_near"),
        "",
        "* neighbours",
        bench_driver("left", neighbours[0], t_bit0, "left_near", "left_far", setting),
        bench_driver("right", neighbours[1], t_bit0, "right_near", "right_far", setting),
        "",
        "* channels",
        "xline_dq left_near dq_near right_near left_far dq_far right_far 0 line_dq",
        "xline_dqs dqs_t_near dqs_c_near dqs_t_far dqs_c_far 0 line_dqs",
        "",
        "* receive",
        "xrx dq_far ck_p ck_n %s %s %s q_rise q_fall vref vdd vddq vss rx_dq"
        % (odt_nets(legs_on), ngspice.code_nets(codes["pu_code"], 6), ngspice.code_nets(vref_code, 7)),
        "xstrobe dqs_t_far dqs_c_far vdd %s %s ck_p ck_n vdd vddq vss strobe_path"
        % (odt_nets(legs_on), ngspice.code_nets(codes["pu_code"], 6)),
        load_samplers(7),
        "",
        "* KLU takes about 40 % less time than the default solver on this deck, at the same steps",
        ".option klu",
        ".control",
        "save %s" % PROBES,
        "tran 20p %.4e" % stop,
        "set numdgt=12",
        "wrdata lane.dat %s" % PROBES,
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


def slicer_figures(table, data, t_bit0, delay, vdd):
    """Eye at the slicer input, and each slicer's decisions, sampling instants and read slack."""
    time_axis, slicer_in, vref_node, q_rise, q_fall, clk_rise, clk_fall, ck_p, ck_n = table
    opening = eyes.eye(time_axis, slicer_in, data[SKIP_BITS:], UI, t_bit0 + delay + SKIP_BITS * UI, vref_node)
    eye_centre0 = opening.centre - SKIP_BITS * UI

    # The rise slicer fires as ck_p rises through ck_n and the fall slicer as it falls, each
    # one strobe bit apart. first_strobe is the expected clock edge of strobe bit 0. The
    # decisions need only the sampler's ports, but the sampling instants are still its own
    # clock edges (clk_rise, clk_fall), which an extracted sampler must keep by name.
    strobe = ck_p - ck_n
    first_strobe = t_bit0 + LAUNCH_OFFSET + delay + STROBE_DELAY_TT
    decided, offsets, slack = {}, {}, {}
    for name, clock, q in (("rise", clk_rise, q_rise), ("fall", clk_fall, q_fall)):
        edges, indices, values, reads = decode(time_axis, strobe, q, vdd, name, first_strobe,
                                               SLICER_PARITY[name], len(data))
        keep = indices >= SKIP_BITS
        decided[name] = bitstream.compare(data[indices[keep]], values[keep])
        instants = firing_instants(time_axis, clock, vdd, edges[keep])
        offsets[name] = eyes.summary(eyes.sampling_offsets(instants, indices[keep], eye_centre0, UI))
        slack[name] = read_slack(time_axis, q, vdd, edges[keep], reads[keep])
        if slack[name].size == 0:
            raise ValueError("q_%s never moved" % name)
    return {"eye": opening, "decided": decided, "offsets": offsets, "slack": slack}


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


def main():
    corner = ngspice.Corner()
    folder = corner.directory
    channel_name = os.environ.get("LANE_CHANNEL", "long")
    setting = os.environ.get("LANE_SETTING", channel_name)
    if channel_name not in CHANNELS:
        raise SystemExit("LANE_CHANNEL must be long or short, not %r" % channel_name)
    if setting not in ODT_LEGS:
        raise SystemExit("LANE_SETTING must be long or short, not %r" % setting)
    form = os.environ.get("LANE_FORM", "held")
    if form not in FORMS:
        raise SystemExit("LANE_FORM must be held or full, not %r" % form)
    print("channel_mm = %d" % CHANNELS[channel_name])
    print("odt_legs = %d" % ODT_LEGS[setting])

    # stimulus
    data = bitstream.prbs7(16 * WORDS)
    neighbours = [bitstream.prbs7(len(data), state) for state in NEIGHBOUR_STATES]

    # blocks at this corner, with the codes zq_cal finds on the model
    choose, tables = logic_codes(corner, folder)
    results = blocks.measure(corner, Path(folder, "blocks"), setting, choose)
    codes = {"pd_code": results["pd_code"], "pu_code": results["pu_code"]}

    # Vref training on the model lane
    word_errors = lane_model.vref_word_errors(results, data, neighbours, LAUNCH_OFFSET, setting, channel_name)
    training = icarus.run_training(Path(folder, "training"), tables["pd"], tables["pu"], word_errors, setting)
    if training["zq_error"] or training["train_error"]:
        raise ngspice.SimulationError("bring-up ended with zq_error %d, train_error %d"
                                      % (training["zq_error"], training["train_error"]))
    if (training["pd_code"], training["pu_code"]) != (codes["pd_code"], codes["pu_code"]):
        raise ngspice.SimulationError("bring-up found codes %d/%d, ZQ alone %d/%d"
                                      % (training["pd_code"], training["pu_code"],
                                         codes["pd_code"], codes["pu_code"]))
    vref_code = training["vref_code"]
    vref_level = results["vref_levels_v"][vref_code]
    passing = [code for code, count in enumerate(word_errors) if count == 0]
    low, high = levels(corner, folder, channel_name, setting, codes)
    print("zq_trip_mv = %.2f" % (tables["trip_v"] * 1e3))
    print("pd_code = %d" % codes["pd_code"])
    print("pu_code = %d" % codes["pu_code"])
    print("vref_code = %d" % vref_code)
    print("vref_v = %.4f" % vref_level)
    print("vref_passing_codes = %d" % len(passing))
    print("level_low_v = %.4f" % low)
    print("level_high_v = %.4f" % high)
    print("note: codes from byte_ctrl in Icarus, ZQ on the comparator model at the measured trip point, "
          "Vref trained on the model lane")

    # the launch offset is fixed; the strobe path measured here shows when it goes stale
    print("launch_offset_ps = %.1f" % (LAUNCH_OFFSET * 1e12))
    print("strobe_delay_assumed_ps = %.1f" % (STROBE_DELAY_TT * 1e12))
    print("strobe_delay_ps = %.1f" % (results["strobe"]["delay_rise_s"] * 1e12))
    print("strobe_delay_fall_ps = %.1f" % (results["strobe"]["delay_fall_s"] * 1e12))

    # transistor lane at those codes
    delay = line_delay(CHANNELS[channel_name])
    deck, t_bit0 = lane_deck(corner, folder, channel_name, setting, codes, vref_code, data, neighbours, delay,
                             form)
    log, cpu = ngspice.run(deck, folder, timeout=3000)
    table = increasing(ngspice.read_table(Path(folder, "lane.dat"), len(PROBES.split())))
    lane_figures = slicer_figures(table, data, t_bit0, delay, corner.vdd)
    opening, offsets = lane_figures["eye"], lane_figures["offsets"]
    time_axis, slicer_in, vref_node = table[:3]

    # the model lane on the same bits and codes
    model_time, model_voltage, model_arrival = lane_model.lane(results, data, neighbours, setting=setting,
                                                               channel_name=channel_name)
    model_opening = eyes.eye(model_time, model_voltage, data[SKIP_BITS:], UI,
                             model_arrival + SKIP_BITS * UI, vref_level)
    quiet = [[0] * len(data), [0] * len(data)]
    quiet_time, quiet_voltage, quiet_arrival = lane_model.lane(results, data, quiet, setting=setting,
                                                               channel_name=channel_name)
    quiet_opening = eyes.eye(quiet_time, quiet_voltage, data[SKIP_BITS:], UI,
                             quiet_arrival + SKIP_BITS * UI, vref_level)

    plots.eye_plot(Path(folder, "eye.png"), time_axis, slicer_in, vref_node,
                   opening.centre - UI / 2, UI, len(data) - SKIP_BITS,
                   "lane eye at the slicer input, %s channel, %s setting, %s, schematic, sampler extracted"
                   % (channel_name, setting, corner.name),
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
    print("model_eye_height_mv = %.1f" % (model_opening.height * 1e3))
    print("model_eye_width_ui = %.3f" % model_opening.width_ui)
    print("model_eye_height_error_pct = %.2f" % error_pct(model_opening.height, opening.height))
    print("model_eye_width_error_pct = %.2f" % error_pct(model_opening.width_ui, opening.width_ui))
    print("model_quiet_eye_height_mv = %.1f" % (quiet_opening.height * 1e3))
    print("model_xtalk_eye_cost_pct = %.2f" % ((1 - model_opening.height / quiet_opening.height) * 100))
    statistics = run_statistics(log)
    print("note: lane form %s, receive pads from circuits/%s.spice" % (form, RX_TERM[form]))
    print("mos_devices = %d" % ngspice.mos_devices(deck))
    print("time_points = %d" % statistics["time_points"])
    print("rejected_points = %d" % statistics["rejected_points"])
    print("iterations_per_point = %.2f" % (statistics["iterations"] / statistics["time_points"]))
    print("device_load_pct = %.1f" % (statistics["load_s"] / statistics["analysis_s"] * 100))
    print("bits_simulated = %d" % len(data))
    print("cpu_s = %.1f" % cpu)
    print("cpu_s_per_bit = %.2f" % (cpu / len(data)))
    print("bench_cpu_s = %.1f" % ngspice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, icarus.IcarusError, ValueError) as error:
        print("lane failed: %s" % error, file=sys.stderr)
        sys.exit(1)
