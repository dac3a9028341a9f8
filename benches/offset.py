#!/usr/bin/env python3
"""Sampler input offset at the long setting's eye centre, both slicers, one mismatch sample a run."""

import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import fingers, ngspice  # noqa: E402

PERIOD = 1.25e-9
HALF = PERIOD / 2

# The offsets follow the time step: 25 ps moved them by up to 0.5 mV and 40 ps by 1.25 mV at tt,
# so the cost of a sample is set by the cycles it simulates.
MAX_STEP = 20e-12

# strobe source, a CML stage like strobe_rx at the buffer input
STROBE_START = 0.2e-9
STROBE_EDGE = 60e-12
STROBE_SWING = 0.4
STROBE_OHM = 420

# CML source edge start to the slicer clock crossing, 0.195 ns at tt. The slots and reads are
# timed from it at every corner; ss is about 40 ps later, which they absorb.
CLOCK_DELAY = 0.195e-9
READ_BEFORE = 60e-12

# The input moves 0.4 ns after a slicer samples, which leaves it 0.18 ns to settle within
# 0.1 mV before the other slicer samples.
HOLD = 0.4e-9

# data input: far-pad levels of the long setting, ratiometric to VDDQ
CENTRE = 1.04 / 1.2
HIGH = 1.20 / 1.2
LOW = 0.88 / 1.2
DATA_EDGE = 80e-12

# The slicer's kickback onto its input sets a systematic offset that follows the source
# impedance, so the pad is terminated and fed as in the long setting: 48 ohm ODT to VDDQ and a
# 48 ohm driver. The 50 ohm line between them is left out. Nearly matched at the driver, it
# only delays the data, and a lossless copy of it cost twice the CPU time for the same offset
# (0.25 mV apart at tt). Its DC loss only moves the levels, which the driver's source sets.
ODT_OHM = 48.0
DRIVER_OHM = 48.0

# Successive approximation in mV, one move a test, halving. The coarse tests are shared; then
# two searches run side by side, one testing just after a high data bit and one just after a
# low one, because the slicer's threshold depends on the bit before by several mV. The
# offset is their mean and the memory their difference.
COARSE_MOVES = (64.0, 32.0, 16.0)
FINE_MOVES = (8.0, 4.0, 2.0, 1.0, 0.5, 0.25)
WARMUP_CYCLES = 1

# A fine unit is two cycles, a bit cycle and a test cycle. The bit reaches the rise slicer in two
# ways: through its own decision in the bit cycle and through its tail, which floats during reset
# and charges from the input in the fall slot before the test. At ss the two are about equal and
# of opposite sign. So the bit cycle's rise slot sits LEAD_MV beyond the rise slicer's level on
# the bit's side, plus twice the coming move to cover the search's span, and its fall slot holds
# the bit itself. The rise slot leaves the input a few mV from the fall slicer's last level, as the
# test cycle's fall slot does for the rise slicer, rather than 160 mV. A coarse unit is a test
# cycle alone, since the coarse search only has to land within the fine search's range.
LEAD_MV = 4.0
RANGE_MV = sum(COARSE_MOVES) + sum(FINE_MOVES)


def schedule():
    """Test units in time order: (track, move in mV, prime polarity).

    Track "c" is the shared coarse search; tracks "1" and "0" test after a high and after a low
    decision of the same slicer.
    """
    units = [("c", move, 1 - index % 2) for index, move in enumerate(COARSE_MOVES)]
    for move in FINE_MOVES:
        units += [("1", move, 1), ("0", move, 0)]
    return units


def search(decide):
    """Run the search against decide(level_mv, prime) -> 0 or 1.

    decide gives 1 when the slicer reads the input above vref at that level, prime being the
    polarity of the decision just before. Returns (offset_mv, memory_mv, tests), tests listing
    (track, level_mv, prime, decision) in order.
    """
    levels = {"c": 0.0}
    tests = []
    for track, move, prime in schedule():
        if track != "c" and track not in levels:
            levels["1"] = levels["0"] = levels["c"]
        level = levels[track]
        decision = decide(level, prime)
        if decision not in (0, 1):
            raise ValueError("decision %r is not 0 or 1" % (decision,))
        tests.append((track, level, prime, decision))
        levels[track] = level - move * (2 * decision - 1)
    return (levels["1"] + levels["0"]) / 2, levels["1"] - levels["0"], tests


def cycle_times(cycle, clock_delay=CLOCK_DELAY):
    """Sampling instants of the rise and fall slicers in one strobe cycle."""
    rise = STROBE_START + clock_delay + cycle * PERIOD
    return rise, rise + HALF


def slot_start(cycle, slicer):
    """Centre of the input edge that opens a slicer's slot, HOLD after the other slicer's sample."""
    rise, fall = cycle_times(cycle)
    return (rise if slicer == "rise" else fall) - HALF + HOLD


def source_level(pad_level, vdd):
    """Driver source voltage that holds the pad at pad_level against the ODT to VDDQ."""
    return pad_level + (pad_level - vdd) * DRIVER_OHM / ODT_OHM


def header_without_mismatch(text):
    """The corner's header with each model library taken at its nominal section."""
    return re.sub(r"^(\.lib\s+\S+\s+\w+?)_mismatch\b", r"\1", text, flags=re.MULTILINE | re.IGNORECASE)


def netlist(corner, header, input_pwl, cells=None):
    vdd = corner.vdd
    tree = []
    for side in ("p", "n"):
        tree += [
            "cw_%s0 buf_%s vss 10f" % (side, side),
            "rw_%s1 buf_%s tree_%s1 8.8" % (side, side, side),
            "cw_%s1 tree_%s1 vss 20f" % (side, side),
            "rw_%s2 tree_%s1 tree_%s2 8.8" % (side, side, side),
            "cw_%s2 tree_%s2 vss 20f" % (side, side),
            "rw_%s3 tree_%s2 tree_%s3 8.8" % (side, side, side),
            "cw_%s3 tree_%s3 vss 20f" % (side, side),
            "rw_%s4 tree_%s3 ck_%s 8.8" % (side, side, side),
            "cw_%s4 ck_%s vss 13f" % (side, side),  # tree end and this sampler's 15 um stub
        ]
    low = vdd - STROBE_SWING
    pulse = "pulse(%.4f %.4f %.4e %.4e %.4e %.4e %.4e)"
    return "\n".join([
        "* sampler offset, corner %s" % corner.name,
        '.include "%s"' % header,
        '.include "%s"' % (corner.netlist if cells is None else cells),
        "",
        "vdd_supply vdd 0 %.4f" % vdd,
        "vss_tie vss 0 0",
        "",
        "* strobe: CML source, strobe buffer and its bias, 400 um tree",
        "vck_p ck_p_src 0 " + pulse % (low, vdd, STROBE_START, STROBE_EDGE, STROBE_EDGE,
                                        HALF - STROBE_EDGE, PERIOD),
        "vck_n ck_n_src 0 " + pulse % (vdd, low, STROBE_START, STROBE_EDGE, STROBE_EDGE,
                                        HALF - STROBE_EDGE, PERIOD),
        "rck_p ck_p_src rx_p %d" % STROBE_OHM,
        "rck_n ck_n_src rx_n %d" % STROBE_OHM,
        "cw_rx_p rx_p vss 20f",
        "cw_rx_n rx_n vss 20f",
        "xbias vdd vbn vdd vss cml_bias",
        "xbuf rx_p rx_n vbn buf_p buf_n vdd vss strobe_buf",
        "\n".join(tree),
        "* clock inputs of the other seven samplers, 7 fF each",
        "cload_p ck_p vss 49f",
        "cload_n ck_n vss 49f",
        "",
        "* data: driver and ODT, pad with ESD, 60 um to the slicers",
        "vin in_src 0 pwl(%s)" % input_pwl,
        "rdriver in_src pad %g" % DRIVER_OHM,
        "rodt pad vdd %g" % ODT_OHM,
        "xpad pad core vdd vss pad_esd",
        "cw_core core vss 10f",
        "",
        "* vref: the DAC's 32 kohm output resistance and 4 pF decap at the eye centre",
        "vvref vref_src 0 %.5f" % (CENTRE * vdd),
        "xrvref vref_src vref vss rppd w=1u l=124u b=0",
        "xcvref vref vss cap_cmim w=52u l=52u",
        "cw_vref vref vss 15f",
        "",
        "xs core vref ck_p ck_n q_rise q_fall vdd vss sampler",
        "* each output: 10 fF of wire and a flop's D pin (1.4 fF in the kit's Liberty)",
        "cq_rise q_rise vss 11.4f",
        "cq_fall q_fall vss 11.4f",
    ])


SLICERS = ("rise", "fall")


def unit_cycles(units):
    """Test cycle of each unit, counting the warm-up and each fine unit's bit cycle."""
    cycles = []
    cycle = WARMUP_CYCLES
    for track, _, _ in units:
        cycle += 1 if track == "c" else 2
        cycles.append(cycle - 1)
    return cycles


def lead_mv(move):
    """Distance of the bit cycle's rise slot beyond the rise slicer's level before a fine move."""
    return 2 * move + LEAD_MV


def slots(vdd, units):
    """Input level of every slot in time order: (cycle, slicer index, level, setter).

    A level is a source voltage or the name of a control variable; setter is the unit whose
    read last sets that variable, None for a constant or a starting value.
    """
    def data(polarity):
        return source_level((HIGH if polarity else LOW) * vdd, vdd)

    levels = [(cycle, slicer, data(1), None) for cycle in range(WARMUP_CYCLES) for slicer in (0, 1)]
    last = {"c": None}
    for index, ((track, _, prime), cycle) in enumerate(zip(units, unit_cycles(units))):
        setter = last.get(track, last["c"])
        if track != "c":
            levels += [(cycle - 1, 0, "lead_rise_" + track, setter), (cycle - 1, 1, data(prime), None)]
        levels += [(cycle, 0, "level_rise_" + track, setter), (cycle, 1, "level_fall_" + track, setter)]
        last[track] = index
    return levels


def events(vdd, units):
    """Reads in time order: (time, unit, slicer index, kind), kind "test" or "bit".

    A test read comes before the slicer's next sampling edge, which moves its output, and before
    every edge whose level it sets. A bit read takes the rise slicer's decision in a bit cycle just
    before it samples the test.
    """
    cycles = unit_cycles(units)
    found = []
    for index, cycle in enumerate(cycles):
        for slicer in (0, 1):
            time = cycle_times(cycle + 1)[slicer] - READ_BEFORE
            for slot_cycle, slot_slicer, level, setter in slots(vdd, units):
                if setter == index and isinstance(level, str) and level.split("_")[1] == SLICERS[slicer]:
                    time = min(time, slot_start(slot_cycle, SLICERS[slot_slicer]) - DATA_EDGE / 2 - READ_BEFORE)
            found.append((time, index, slicer, "test"))
        if units[index][0] != "c":
            found.append((cycle_times(cycle)[0] - READ_BEFORE, index, 0, "bit"))
    return sorted(found)


def pwl(held, edges):
    """PWL text that holds `held`, then steps through (time, level) edges and holds the last level."""
    def text(level):
        return "%.6f" % level if isinstance(level, float) else "$&" + level

    points = ["0 %s" % text(held)]
    for centre, level in edges:
        points += ["%.5e %s" % (centre - DATA_EDGE / 2, text(held)), "%.5e %s" % (centre + DATA_EDGE / 2, text(level))]
        held = level
    return " ".join(points + ["1e-6 %s" % text(held)])


def printed_names(units):
    names = []
    for slicer in SLICERS:
        names += ["x_%s_1" % slicer, "x_%s_0" % slicer]
        for index in range(len(units)):
            names += ["decision_%s_%d" % (slicer, index), "test_%s_%d" % (slicer, index)]
    names += ["bit_rise_%d" % index for index, unit in enumerate(units) if unit[0] != "c"]
    return names + ["unresolved_%s" % slicer for slicer in SLICERS]


def next_moves(units):
    """Move of each unit's track at its next fine unit, None when it has none."""
    following = []
    for index, (track, _, _) in enumerate(units):
        later = [move for other, move, _ in units[index + 1:] if other == track or (track == "c" and other != "c")]
        following.append(later[0] if later and (track != "c" or units[index + 1][0] != "c") else None)
    return following


def control(corner, units):
    """The search as ngspice control lines: stop at each read, decide, move, set the next edges."""
    vdd = corner.vdd
    gain = 1 + DRIVER_OHM / ODT_OHM
    base = source_level(CENTRE * vdd, vdd)
    timeline = events(vdd, units)
    edges = [(slot_start(cycle, SLICERS[slicer]), level) for cycle, slicer, level, _ in slots(vdd, units)]
    following = next_moves(units)

    def between(start, stop):
        return [edge for edge in edges if start < edge[0] <= stop]

    def lead(track, move):
        return "let lead_rise_%s = %.6f + %.6f * (x_rise_%s %s %.6e)" % (
            track, base, gain, track, "+" if track == "1" else "-", lead_mv(move) * 1e-3)

    lines = ["let unresolved_%s = 0" % slicer for slicer in SLICERS]
    for slicer in SLICERS:
        for track in ("c", "1", "0"):
            lines += ["let x_%s_%s = 0" % (slicer, track),
                      "let level_%s_%s = %.6f" % (slicer, track, base)]
    lines += ["let lead_rise_%s = %.6f" % (track, base) for track in ("1", "0")]
    first = between(0, timeline[0][0])
    lines += [
        "alter @vin[pwl] = [ %s ]" % pwl(edges[0][1], first[1:]),
        "let held = %s" % first[-1][1],
        "stop when time > %.5e" % timeline[0][0],
        "tran %.4e %.5e 0 %.4e" % (MAX_STEP, timeline[-1][0] + 2 * MAX_STEP, MAX_STEP),
    ]
    for number, (now, index, position, kind) in enumerate(timeline):
        slicer = SLICERS[position]
        track, move, _ = units[index]
        variable = "x_%s_%s" % (slicer, track)
        lines += ["* unit %d, %s slicer, %s" % (index, slicer, kind),
                  "let q = v(q_%s)[length(time) - 1]" % slicer]
        if kind == "bit":
            lines += ["let bit_rise_%d = q / %.4f" % (index, vdd)]
        else:
            lines += [
                "if abs(q - %.4f) < %.4f" % (vdd / 2, 0.3 * vdd),
                "  let unresolved_%s = unresolved_%s + 1" % (slicer, slicer),
                "end",
                "if q > %.4f" % (vdd / 2),
                "  let decision = 1",
                "else",
                "  let decision = 0",
                "end",
                "let decision_%s_%d = decision" % (slicer, index),
                "let test_%s_%d = %s" % (slicer, index, variable),
                "let %s = %s - %.6e * (2 * decision - 1)" % (variable, variable, move * 1e-3),
                "let level_%s_%s = %.6f + %.6f * %s" % (slicer, track, base, gain, variable),
            ]
            if track == "c" and following[index] is not None:
                for fine in ("1", "0"):
                    lines += ["let x_%s_%s = %s" % (slicer, fine, variable),
                              "let level_%s_%s = %.6f + %.6f * %s" % (slicer, fine, base, gain, variable)]
                    if slicer == "rise":
                        lines += [lead(fine, following[index])]
            elif track != "c" and slicer == "rise" and following[index] is not None:
                lines += [lead(track, following[index])]
        if number + 1 == len(timeline):
            break
        later = between(now, timeline[number + 1][0])
        lines += ["delete all"]
        if later:
            lines += ["alter @vin[pwl] = [ %s ]" % pwl("held", later),
                      "let held = %s" % later[-1][1]]
        lines += ["stop when time > %.5e" % timeline[number + 1][0], "resume"]
    lines += ["print %s" % name for name in printed_names(units)]
    return "\n".join(lines)


def deck(corner, folder, header=None, name="offset", cells=None):
    header = corner.header if header is None else header
    level = "%.6f" % source_level(HIGH * corner.vdd, corner.vdd)
    text = [
        netlist(corner, header, "0 %s 1e-6 %s" % (level, level), cells),
        "",
        ".control",
        control(corner, schedule()),
        ".endc",
        ".end",
    ]
    path = Path(folder, name + ".sp")
    path.write_text("\n".join(text) + "\n")
    return path


def read_offsets(log):
    """Offset and memory of both slicers in volts from a run's log, checked against a replay of the search."""
    units = schedule()
    values = ngspice.printed(log, printed_names(units))
    # A slicer within microvolts of its threshold can hang with both outputs near 0.5 V at ss
    # and leave its output latch to resolve late, so one unsettled read of a slicer is taken as
    # a decision at its threshold, on the side of mid-supply it reached. More than one means a
    # slicer too slow to decide and fails the run.
    result = {"unsettled": 0}
    for slicer in SLICERS:
        unsettled = values["unresolved_%s" % slicer]
        if unsettled not in (0.0, 1.0):
            raise ngspice.SimulationError("%g decisions of the %s slicer were not settled when read"
                                          % (unsettled, slicer))
        result["unsettled"] += int(unsettled)
        decisions = [values["decision_%s_%d" % (slicer, index)] for index in range(len(units))]
        if any(decision not in (0.0, 1.0) for decision in decisions):
            raise ngspice.SimulationError("%s slicer printed a decision that is not 0 or 1" % slicer)
        replay = iter(int(decision) for decision in decisions)
        offset, memory, tests = search(lambda level, prime: next(replay))
        for index, (_, level, _, _) in enumerate(tests):
            printed_level = values["test_%s_%d" % (slicer, index)] * 1e3
            if abs(level - printed_level) > 1e-3:
                raise ngspice.SimulationError("%s slicer tested %.4f mV where the search sets %.4f mV"
                                              % (slicer, printed_level, level))
        ends = [values["x_%s_1" % slicer] * 1e3, values["x_%s_0" % slicer] * 1e3]
        if abs((ends[0] + ends[1]) / 2 - offset) > 1e-3 or abs(ends[0] - ends[1] - memory) > 1e-3:
            raise ngspice.SimulationError("%s slicer ended at %.4f and %.4f mV, not where the search ends"
                                          % (slicer, ends[0], ends[1]))
        if max(abs(end) for end in ends) >= RANGE_MV - FINE_MOVES[-1]:
            raise ngspice.SimulationError("%s slicer threshold at the edge of the +-%.2f mV search range"
                                          % (slicer, RANGE_MV))
        result[slicer] = offset * 1e-3
        result[slicer + "_memory"] = memory * 1e-3
    for index, (track, _, prime) in enumerate(units):
        if track != "c" and abs(values["bit_rise_%d" % index] - prime) > 0.2:
            raise ngspice.SimulationError("rise slicer read %.2f of VDDQ in the bit cycle of unit %d, not bit %d"
                                          % (values["bit_rise_%d" % index], index, prime))
    return result


def measure(corner, folder, header=None, name="offset", cells=None):
    path = deck(corner, folder, header, name, cells)
    log, cpu = ngspice.run(path, folder, timeout=1200)
    return read_offsets(log), cpu


def nominal_offset(corner, folder):
    """Offset of each slicer in volts from a run without mismatch: {"rise": v, "fall": v}.

    Without mismatch the extracted sampler's parallel fingers are exact as one device each.
    """
    header = Path(folder, "offset_nominal_header.spice")
    header.write_text(header_without_mismatch(Path(corner.header).read_text()))
    text, _, _ = fingers.merge(Path(corner.netlist).read_text(), "sampler")
    cells = Path(folder, "offset_nominal_cells.spice")
    cells.write_text(text)
    offsets, _ = measure(corner, folder, header, "offset_nominal", cells)
    return {"rise": offsets["rise"], "fall": offsets["fall"]}


def main():
    started = time.process_time()
    corner = ngspice.Corner()
    offsets, cpu = measure(corner, corner.directory)
    print("offset_mv = %.3f" % (offsets["rise"] * 1e3))
    print("offset_fall_mv = %.3f" % (offsets["fall"] * 1e3))
    print("memory_mv = %.3f" % (offsets["rise_memory"] * 1e3))
    print("memory_fall_mv = %.3f" % (offsets["fall_memory"] * 1e3))
    print("resolution_mv = %.3f" % FINE_MOVES[-1])
    print("unsettled_reads = %d" % offsets["unsettled"])
    print("cpu_s = %.2f" % cpu)
    print("bench_cpu_s = %.2f" % (time.process_time() - started + cpu))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, KeyError, ValueError, OSError) as error:
        print("offset failed: %s" % error, file=sys.stderr)
        sys.exit(1)
