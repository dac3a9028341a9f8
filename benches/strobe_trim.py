#!/usr/bin/env python3
"""Strobe trim bench: delay of every code between strobe_rx and strobe_buf."""

import csv
import re
import sys
import threading
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import ngspice  # noqa: E402

PERIOD = 1.25e-9
EDGE = 80e-12
CODES = 256
BITS = 8

# DQS at the far pad in the long setting swings from about 0.75 VDDQ to VDDQ
LOW_FRACTION = 0.75

SAMPLERS = 8
SAMPLER_LOAD = 9.4e-15
RX_WIRE = 20e-15

# first strobe edge, first code slot, and the static slots of the supply and held runs
FIRST_EDGE = 1.0e-9
WARMUP = 2.5e-9
STATIC_SLOT = 3 * PERIOD
SWEEP_STEP = 20e-12
FINE_STEP = 10e-12
CODE_RAMP = 20e-12

# A code change waits this long after the last output edge of the code before it. Only a code's
# last source period is measured. A code that moves eight or more interpolator units or a mux
# pair gets two periods, because the changed gate load on the mux outputs takes about a period
# to settle. So does a code whose output comes more than a period after its source edge, because
# with one period its measured fall edge would have entered the trim under the code before it.
# Other codes get one.
GUARD = 100e-12
LONG_HOLD = 2
LONG_CHANGE_BITS = 3

# typical step, to pick the launching edge between two measured codes
NOMINAL_STEP = 5e-12

SUPPLY_DELTA = 0.05
ANCHOR_CODES = (0, 128, 255)

# The sweep runs in parts at once when it spans more than PART_PERIODS source periods. A part
# starts WARM_CODES codes early and drops them: a fresh start reads its first two codes up to
# 1.2 ps off, and the following ones up to 0.25 ps high, fading over about 40 codes as the
# 30 ns filters of the tail bias settle.
PART_PERIODS = 200
WARM_CODES = 3

# a cut net moves at a code change when its level changes by more than this
LEVEL_STEP = 1e-3

PARTS = ["cml_bias", "strobe_rx", "strobe_buf", "strobe_trim"]
TRIM_FILE = ngspice.ROOT / "circuits" / "strobe_trim.spice"


# stimulus

def source_edges(stop):
    """Times of the DQS source's differential crossings, rising first."""
    count = int((stop - FIRST_EDGE) / (PERIOD / 2)) + 2
    return [FIRST_EDGE + index * PERIOD / 2 for index in range(count)]


def strobe_sources(stop, vddq):
    high, low = vddq, LOW_FRACTION * vddq
    true_points, comp_points = ["0 %.4f" % low], ["0 %.4f" % high]
    for index, edge in enumerate(source_edges(stop)):
        before, after = (low, high) if index % 2 == 0 else (high, low)
        true_points.append("%.5e %.4f %.5e %.4f" % (edge - EDGE / 2, before, edge + EDGE / 2, after))
        comp_points.append("%.5e %.4f %.5e %.4f" % (edge - EDGE / 2, after, edge + EDGE / 2, before))
    return ["vdqs_t dqs_t 0 pwl(%s)" % " ".join(true_points),
            "vdqs_c dqs_c 0 pwl(%s)" % " ".join(comp_points)]


def code_sources(schedule, vdd):
    """One PWL source a code line from (change time, code) pairs, the first at time 0."""
    lines = []
    for bit in reversed(range(BITS)):
        points = []
        level = None
        for when, code in schedule:
            new = vdd if (code >> bit) & 1 else 0.0
            if level is None:
                points.append("0 %.4f" % new)
            elif new != level:
                points.append("%.8e %.4f %.8e %.4f" % (when, level, when + CODE_RAMP, new))
            level = new
        lines.append("vcode%d code%d 0 pwl(%s)" % (bit, bit, " ".join(points)))
    return lines


def cut_sources(schedule, nets, levels):
    """One PWL source a cut net, at the decoder's level for each code of the schedule."""
    lines = []
    for index, net in enumerate(nets):
        points = []
        level = None
        for when, code in schedule:
            new = levels[code][index]
            if level is None:
                points.append("0 %.6f" % new)
            elif abs(new - level) <= LEVEL_STEP:
                new = level
            else:
                points.append("%.8e %.6f %.8e %.6f" % (when, level, when + CODE_RAMP, new))
            level = new
        lines.append("vcut_%s cut_%s 0 pwl(%s)" % (net, net, " ".join(points)))
    return lines


def deck(corner, folder, name, schedule, stop, vdd, step, trim="strobe_trim", trim_text=None, cut=None):
    """A run of the trim as it sits, codes changing at the schedule's times.

    With cut, a (nets, levels) pair from decoder_run, the trim runs in its cut form.
    """
    text = [
        "* strobe trim, corner %s, %s" % (corner.name, name),
        corner.includes(),
        '.include "%s"' % (ngspice.ROOT / "circuits" / "strobe_tree.spice"),
    ]
    if trim_text:
        text.append(trim_text)
    text += [
        "",
        "* supplies, the trim on its own source to read its current",
        "vdd_supply vdd 0 %.4f" % vdd,
        "vdd_trim vdd_trim 0 %.4f" % vdd,
        "vss_tie vss 0 0",
        "",
        "* DQS at the far pad levels of the long setting",
    ]
    text += strobe_sources(stop, corner.vdd)
    text += [
        "",
        "xbias vdd vbn vdd vss cml_bias",
        "xrx dqs_t dqs_c vdd vbn rx_p rx_n vdd vss strobe_rx",
        "cw_rx_p rx_p vss %g" % RX_WIRE,
        "cw_rx_n rx_n vss %g" % RX_WIRE,
    ]
    code_nets = " ".join("code%d" % bit for bit in reversed(range(BITS)))
    if trim == "strobe_trim":
        text += code_sources(schedule, vdd)
        text.append("xtrim rx_p rx_n %s vbn trim_p trim_n vdd_trim vss strobe_trim" % code_nets)
    elif cut is not None:
        nets, levels = cut
        text += code_sources(schedule, vdd)
        text += cut_sources(schedule, nets, levels)
        text.append("xtrim rx_p rx_n %s %s vbn trim_p trim_n vdd_trim vss %s"
                    % (code_nets, " ".join("cut_" + net for net in nets), trim))
    else:
        text.append("xtrim rx_p rx_n vbn trim_p trim_n vdd_trim vss %s" % trim)
    text += [
        "xbuf trim_p trim_n vbn buf_p buf_n vdd vss strobe_buf",
        "xtree buf_p buf_n ck_p ck_n vss strobe_tree",
        "* eight sampler clock inputs",
        "cck_p ck_p vss %g" % (SAMPLERS * SAMPLER_LOAD),
        "cck_n ck_n vss %g" % (SAMPLERS * SAMPLER_LOAD),
        "",
        "* KLU reads the same steps as the default solver at less CPU",
        ".option klu",
        ".control",
        "tran %.4e %.5e 0 %.4e" % (step, stop, step),
        "let trim_in = v(rx_p) - v(rx_n)",
        "let trim_out = v(trim_p) - v(trim_n)",
        "let trim_current = -i(vdd_trim)",
        "wrdata %s.txt trim_in trim_out trim_current" % name,
        ".endc",
        ".end",
    ]
    path = Path(folder, name + ".sp")
    path.write_text("\n".join(text) + "\n")
    return path


# measurement

def crossings(times, values, rising):
    """Zero crossings of a sampled signal in one direction, each placed by a cubic through the four nearest points."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise ngspice.SimulationError("a waveform needs equal time and value columns")
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(values))):
        raise ngspice.SimulationError("the waveform holds a value that is not a number")
    if numpy.any(numpy.diff(times) <= 0):
        raise ngspice.SimulationError("the waveform's time does not rise")
    if rising:
        found = numpy.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    else:
        found = numpy.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    result = []
    for index in found:
        start, end = times[index], times[index + 1]
        linear = start - values[index] * (end - start) / (values[index + 1] - values[index])
        low, high = max(index - 1, 0), min(index + 3, len(times))
        if high - low == 4:
            fit = numpy.polyfit(times[low:high] - start, values[low:high], 3)
            roots = numpy.roots(fit)
            roots = roots[numpy.abs(roots.imag) < 1e-9 * (end - start) + 1e-30].real + start
            roots = roots[(roots >= start) & (roots <= end)]
            if len(roots):
                linear = roots[numpy.argmin(numpy.abs(roots - linear))]
        result.append(linear)
    return numpy.array(result)


def edge_delay(in_edges, out_edges, start, end, expected, near=None):
    """Delay from the input edge that launched the one output edge in [start, end).

    The launching input edge is the one that gives the delay nearest to the expected delay.
    Given near, the window may hold more edges and the one nearest that time is taken.
    """
    inside = out_edges[(out_edges >= start) & (out_edges < end)]
    if near is not None and len(inside) > 1:
        inside = inside[[numpy.argmin(numpy.abs(inside - near))]]
    if len(inside) != 1:
        raise ngspice.SimulationError("%d output edges between %.4g and %.4g s, one expected"
                                      % (len(inside), start, end))
    before = in_edges[in_edges < inside[0]]
    if not len(before):
        raise ngspice.SimulationError("no input edge before the output edge at %.4g s" % inside[0])
    delays = inside[0] - before
    return float(delays[numpy.argmin(numpy.abs(delays - expected))])


def read_run(path):
    table = ngspice.read_table(path, 3)
    return {"time": table[0], "in": table[1], "out": table[2], "current": table[3]}


def figures(codes, rise, fall, current=None, supply=None):
    """Figures of one curve. Delays in seconds, codes rising; the step is per code over any gap."""
    codes = numpy.asarray(codes)
    rise = numpy.asarray(rise, dtype=float)
    fall = numpy.asarray(fall, dtype=float)
    if len(codes) < 2 or rise.shape != codes.shape or fall.shape != codes.shape:
        raise ValueError("a curve needs two or more codes with a rise and a fall delay each")
    if numpy.any(numpy.diff(codes) <= 0):
        raise ValueError("codes must rise")
    if not (numpy.all(numpy.isfinite(rise)) and numpy.all(numpy.isfinite(fall))):
        raise ValueError("a delay is not a number")
    mean = (rise + fall) / 2
    steps = numpy.diff(mean) / numpy.diff(codes)
    duty = (fall - rise) / PERIOD * 100
    result = {
        "range_ps": (mean[-1] - mean[0]) * 1e12,
        "step_ps": float(steps.max()) * 1e12,
        "least_step_ps": float(steps.min()) * 1e12,
        "duty_change_pct": float(numpy.abs(duty).max()),
        "delay_code%d_ps" % codes[0]: mean[0] * 1e12,
        "delay_code%d_ps" % codes[-1]: mean[-1] * 1e12,
    }
    if current is not None:
        result["current_ma"] = float(numpy.max(current)) * 1e3
    if supply is not None:
        result["supply_ps_per_mv"] = supply_sensitivity(*supply)
    return result


def supply_sensitivity(low, high, delta=SUPPLY_DELTA):
    """Worst delay change over the supply step, ps/mV, from per-code delays (s) at VDD - delta and + delta."""
    low = numpy.asarray(low, dtype=float)
    high = numpy.asarray(high, dtype=float)
    if low.shape != high.shape or low.size == 0:
        raise ValueError("supply runs must measure the same codes")
    if not (numpy.all(numpy.isfinite(low)) and numpy.all(numpy.isfinite(high))):
        raise ValueError("a supply run delay is not a number")
    return float(numpy.abs(high - low).max()) * 1e12 / (2 * delta * 1e3)


# runs

def static_delays(run, codes, expected=None):
    """Rise and fall delays of codes held STATIC_SLOT each from WARMUP on, from each slot's last period.

    Also returns each output edge's time after the source edge that launched it, rise and fall.
    Without expected delays the first code is taken under half a period.
    """
    sources = numpy.array(source_edges(run["time"][-1]))
    in_rise, in_fall = crossings(run["time"], run["in"], True), crossings(run["time"], run["in"], False)
    out_rise, out_fall = crossings(run["time"], run["out"], True), crossings(run["time"], run["out"], False)
    delays, offsets = [], []
    previous = None
    for index, code in enumerate(codes):
        end = WARMUP + (index + 1) * STATIC_SLOT
        if expected is not None:
            guess = expected[index]
        elif previous is None:
            guess = PERIOD / 2
        else:
            guess = previous + (code - codes[index - 1]) * NOMINAL_STEP
        pair, launch = [], []
        for parity, in_edges, out_edges in ((0, in_rise, out_rise), (1, in_fall, out_fall)):
            delay = edge_delay(in_edges, out_edges, end - PERIOD, end, guess)
            out = out_edges[(out_edges >= end - PERIOD) & (out_edges < end)][0]
            launched = sources[parity::2]
            launched = launched[launched < out - delay]
            if not len(launched):
                raise ngspice.SimulationError("code %d: no source edge ahead of its input edge" % code)
            pair.append(delay)
            launch.append(out - launched[-1])
        delays.append(pair)
        offsets.append(launch)
        previous = sum(pair) / 2
    delays = numpy.array(delays)
    return delays[:, 0], delays[:, 1], numpy.array(offsets)


def static_run(corner, folder, name, codes, vdd, step=SWEEP_STEP, trim="strobe_trim", trim_text=None):
    stop = WARMUP + len(codes) * STATIC_SLOT
    schedule = [(0.0, codes[0])] + [(WARMUP + index * STATIC_SLOT, code) for index, code in enumerate(codes)][1:]
    path = deck(corner, folder, name, schedule, stop, vdd, step, trim, trim_text)
    log, cpu = ngspice.run(path, folder)
    return read_run(Path(folder, name + ".txt")), cpu


def hold_periods(code, previous, offset=0.0):
    """Source periods that a code is held in the sweep; offset is its output edge after the source edge."""
    if previous is None or (code ^ previous) >> LONG_CHANGE_BITS or offset > PERIOD:
        return LONG_HOLD
    return 1


def sweep_schedule(codes, anchors, anchor_offsets):
    """Change times that hold each code its hold_periods and put its last two output edges in its slot.

    anchor_offsets holds each anchor's output edge times after the source edges that launched
    them, rise and fall. A code is set GUARD after the expected last fall edge of the code
    before, and its slot is the period that ends GUARD after its own last fall edge.
    """
    rise_at = numpy.interp(codes, anchors, anchor_offsets[:, 0])
    fall_at = numpy.interp(codes, anchors, anchor_offsets[:, 1])
    source = FIRST_EDGE + PERIOD * numpy.ceil((WARMUP - FIRST_EDGE) / PERIOD) - PERIOD
    schedule = [(0.0, codes[0])]
    slots = []
    previous = None
    for index, code in enumerate(codes):
        source += hold_periods(code, previous, max(rise_at[index], fall_at[index])) * PERIOD
        previous = code
        expect_rise, expect_fall = source + rise_at[index], source + PERIOD / 2 + fall_at[index]
        end = expect_fall + GUARD
        if index:
            # half a picosecond off the source's 5 ps grid, so no code breakpoint lands on a
            # source breakpoint, which stalls ngspice's step control
            schedule.append(((numpy.floor(slots[-1][1] / 1e-12) + 0.5) * 1e-12, code))
        slots.append((end - PERIOD, end, expect_rise, expect_fall))
    return schedule, slots


def sweep_delays(run, slots, expected):
    in_rise, in_fall = crossings(run["time"], run["in"], True), crossings(run["time"], run["in"], False)
    out_rise, out_fall = crossings(run["time"], run["out"], True), crossings(run["time"], run["out"], False)
    rise, fall, current = [], [], []
    for (start, end, expect_rise, expect_fall), guess in zip(slots, expected):
        rise.append(edge_delay(in_rise, out_rise, start, end, guess, expect_rise))
        fall.append(edge_delay(in_fall, out_fall, start, end, guess, expect_fall))
        window = (run["time"] >= start) & (run["time"] < end)
        current.append(numpy.trapezoid(run["current"][window], run["time"][window]) / numpy.ptp(run["time"][window]))
    return numpy.array(rise), numpy.array(fall), numpy.array(current)


def sweep_parts(codes, anchors, anchor_offsets):
    """The sweep's codes in parts of about equal length, each as (codes, warm), its warm codes first."""
    _, slots = sweep_schedule(codes, anchors, anchor_offsets)
    ends = numpy.array([slot[1] for slot in slots])
    count = max(1, int(numpy.ceil((ends[-1] - WARMUP) / PERIOD / PART_PERIODS)))
    # A part starts on a code one LSB above a code of the middle of a segment, so the step that
    # the fresh start moves is an ordinary one, far from the coarse changes.
    quiet = numpy.array([index for index, code in enumerate(codes) if code % 32 == 17])
    bounds = [0]
    for part in range(1, count):
        bound = int(numpy.searchsorted(ends, ends[0] + (ends[-1] - ends[0]) * part / count))
        if len(quiet):
            bound = int(quiet[numpy.argmin(numpy.abs(quiet - bound))])
        bounds.append(bound)
    bounds.append(len(codes))
    parts = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        warm = min(WARM_CODES, start)
        parts.append((list(codes[start - warm:stop]), warm))
    return parts


def sweep_run(corner, folder, name, codes, warm, anchors, anchor_offsets, anchor_delay, levels):
    """One part of the sweep in the cut form; rise, fall and current of its codes after the warm ones."""
    schedule, slots = sweep_schedule(codes, anchors, anchor_offsets)
    stop = slots[-1][1] + CODE_RAMP
    cut_text, _, nets = cut_subckts()
    path = deck(corner, folder, name, schedule, stop, corner.vdd, SWEEP_STEP, "strobe_trim_cut", cut_text,
                (nets, levels))
    ngspice.run(path, folder)
    expected = numpy.interp(codes, anchors, anchor_delay)
    run = read_run(Path(folder, name + ".txt"))
    rise, fall, current = sweep_delays(run, slots, expected)
    return rise[warm:], fall[warm:], current[warm:], path, len(run["time"])


def run_together(jobs):
    """Runs at once, each a (function, arguments) pair; returns their results in order."""
    results = [None] * len(jobs)
    errors = []

    def work(slot, function, arguments):
        try:
            results[slot] = function(*arguments)
        except Exception as error:  # noqa: BLE001 - handed back to the caller below
            errors.append(error)

    threads = [threading.Thread(target=work, args=(slot, function, arguments))
               for slot, (function, arguments) in enumerate(jobs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise errors[0]
    return results


def measure(corner, folder, codes=None, supply=True):
    """Per-code delays (seconds) and figures of the trim at this corner.

    codes=None sweeps all 256 codes. Without the supply runs the anchors come from one run at
    the corner's VDD, and the figures carry no supply sensitivity.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    codes = list(range(CODES)) if codes is None else sorted(set(codes))
    anchors = list(ANCHOR_CODES)

    # Runs at the same time go in folders of their own, because each writes the .spiceinit
    # that the other's ngspice may be reading.
    def own(name):
        path = folder / name
        path.mkdir(exist_ok=True)
        return path

    # anchors, and the supply sensitivity when asked
    if supply:
        (low, _), (high, _) = run_together([
            (static_run, (corner, own("supply_low"), "supply_low", anchors, corner.vdd - SUPPLY_DELTA)),
            (static_run, (corner, own("supply_high"), "supply_high", anchors, corner.vdd + SUPPLY_DELTA)),
        ])
        low_rise, low_fall, low_offsets = static_delays(low, anchors)
        high_rise, high_fall, high_offsets = static_delays(high, anchors)
        offsets = (low_offsets + high_offsets) / 2
        anchor_delay = (low_rise + low_fall + high_rise + high_fall) / 4
        sensitivity = (numpy.concatenate([low_rise, low_fall]), numpy.concatenate([high_rise, high_fall]))
    else:
        nominal, _ = static_run(corner, folder, "anchors", anchors, corner.vdd)
        nominal_rise, nominal_fall, offsets = static_delays(nominal, anchors)
        anchor_delay = (nominal_rise + nominal_fall) / 2
        sensitivity = None

    # The sweep runs in the cut form, whose inner decoder gates, still between code changes,
    # give way to sources at the levels of a DC sweep of the decoder. At a coarse change the mux
    # then switches up to 190 ps sooner than through those gates, which moves one edge of the
    # new code by up to 0.55 ps at ss: its output left the taps while the mux switched.
    _, levels = decoder_run(corner, folder, codes, corner.vdd)
    parts = sweep_parts(codes, anchors, offsets)
    runs = run_together([
        (sweep_run, (corner, own("sweep%d" % (index + 1)), "sweep%d" % (index + 1), part, warm, anchors, offsets,
                     anchor_delay, levels))
        for index, (part, warm) in enumerate(parts)])
    rise, fall, current = (numpy.concatenate([run[column] for run in runs]) for column in range(3))
    if len(rise) != len(codes):
        raise ngspice.SimulationError("the sweep's parts read %d codes, not %d" % (len(rise), len(codes)))

    result = figures(codes, rise, fall, current, sensitivity)
    result["codes_measured"] = len(codes)
    result["sweep_parts"] = len(parts)
    result["sweep_points"] = sum(run[4] for run in runs)
    return {"codes": numpy.array(codes), "rise": rise, "fall": fall, "mean": (rise + fall) / 2,
            "figures": result, "deck": runs[0][3]}


def write_transfer(path, curve):
    with open(path, "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["code", "rise_ps", "fall_ps", "mean_ps"])
        for code, rise, fall, mean in zip(curve["codes"], curve["rise"], curve["fall"], curve["mean"]):
            writer.writerow([int(code), "%.3f" % (rise * 1e12), "%.3f" % (fall * 1e12), "%.3f" % (mean * 1e12)])


# held form

def decoder_levels(code):
    """Where each control net of the decoder sits at this code: HELD_HIGH or vss."""
    if not 0 <= code < CODES:
        raise ValueError("code %d is outside 0 to %d" % (code, CODES - 1))
    coarse, fine = code >> 5, code & 31
    odd = coarse & 1
    weight = fine ^ (31 if odd else 0)
    levels = {}
    for index in range(4):
        levels["sel_o%d" % index] = index == coarse >> 1
    for index in range(5):
        levels["sel_e%d" % index] = index == (coarse + 1) >> 1
        levels["god%d" % index] = bool((weight >> index) & 1)
        levels["gev%d" % index] = not (weight >> index) & 1
    levels["c0"] = bool(odd)
    levels["c0b"] = not odd
    return {net: HELD_HIGH if high else "vss" for net, high in levels.items()}


CODE_NETS = {"code%d" % bit for bit in range(BITS)}

HELD_HIGH = "vdd"


def _subckt_cards(text, name):
    cards, inside = [], False
    for line in text.splitlines():
        if line.startswith("+") and inside and cards:
            cards[-1] += " " + line[1:]
            continue
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            header = words
        elif words[0].lower() == ".ends" and inside:
            return header, cards
        elif inside:
            cards.append(" ".join(words))
    raise ValueError("no complete subcircuit %s" % name)


def _decoder_nets(header, devices, controls):
    """Nets of the decoder: the code lines and every net that a device ties to them, ports and controls aside."""
    fixed = set(header[2:]) | set(controls) | {"vdd", "vss", "vbn"}
    nets = set(CODE_NETS)
    grown = True
    while grown:
        grown = False
        for words in devices:
            terminals = words[1:5]
            if set(terminals) & nets:
                new = {net for net in terminals if net not in fixed} - nets
                if new:
                    nets |= new
                    grown = True
    return nets


def held_subckt(code, text=None):
    """The trim at one code, decoder removed, controls on their rails, parallel units merged."""
    text = TRIM_FILE.read_text() if text is None else text
    header, cards = _subckt_cards(text, "strobe_trim")
    levels = decoder_levels(code)

    # Decoder devices touch a code line or a decoder net, or drive a control net from a
    # drain or source. Signal devices see control nets only at a gate.
    devices = [card.split() for card in cards if card.split()[0][:2].upper() == "XM"]
    decoder_nets = _decoder_nets(header, devices, levels)
    kept = []
    for card in cards:
        words = card.split()
        if words[0][:2].upper() == "XM":
            terminals = words[1:5]
            driven = [terminals[0], terminals[2]]
            if set(terminals) & decoder_nets or set(driven) & set(levels):
                continue
        kept.append([levels.get(word, word) for word in words])

    # merge parallel units
    merged = []
    for words in kept:
        size = [word for word in words[1:] if "=" in word and not word.startswith("m=")]
        count = next((int(word[2:]) for word in words if word.startswith("m=")), 1)
        key = tuple(word for word in words[1:] if not word.startswith("m="))
        for entry in merged:
            if entry["key"] == key and size:
                entry["m"] += count
                break
        else:
            merged.append({"key": key, "name": words[0], "m": count})
    missing = [net for net in levels if any(net in entry["key"] for entry in merged)]
    if missing:
        raise ValueError("control nets left in the held form: %s" % ", ".join(missing))

    lines = ["* strobe_trim held at code %d" % code,
             ".subckt strobe_trim_held in_p in_n vbn out_p out_n vdd vss"]
    for entry in merged:
        card = "%s %s" % (entry["name"], " ".join(entry["key"]))
        if entry["m"] > 1:
            card += " m=%d" % entry["m"]
        lines.append(card)
    lines.append(".ends strobe_trim_held")
    return "\n".join(lines) + "\n"


def cut_subckts(text=None):
    """The trim cut at its decoder's output stage, and its decoder alone: (cut, decoder, nets).

    The cut form strobe_trim_cut keeps the signal path and the gates that drive the control
    nets, and takes the inputs of those gates (nets) as ports after the code lines. The
    decoder strobe_trim_decoder holds every decoder device, with the same nets as outputs.
    """
    text = TRIM_FILE.read_text() if text is None else text
    header, cards = _subckt_cards(text, "strobe_trim")
    controls = set(decoder_levels(0))
    devices = [card.split() for card in cards if card.split()[0][:2].upper() == "XM"]
    decoder_nets = _decoder_nets(header, devices, controls)
    rails = {"vdd", "vss"}
    decoder = [words for words in devices if set(words[1:5]) & decoder_nets or {words[1], words[3]} & controls]

    # The output stage is every decoder device that a channel joins to a control net, so the
    # cut passes through gates only. The steering switches kick the control nets, and sources
    # in place of the gates that hold them moved the delay by up to 0.5 ps.
    reach = set(controls)
    grown = True
    while grown:
        grown = False
        for words in decoder:
            channel = {words[1], words[3]} - rails - CODE_NETS
            if channel & reach and not channel <= reach:
                reach |= channel
                grown = True
    signal, output, inner = [], [], []
    for card in cards:
        words = card.split()
        if words[0][:2].upper() != "XM" or words not in decoder:
            signal.append(card)
        elif {words[1], words[3]} & reach:
            output.append(card)
        else:
            inner.append(card)

    nets = sorted({card.split()[2] for card in output} - reach - CODE_NETS - rails)
    stray = {word for card in signal for word in card.split()[1:]} & (decoder_nets - CODE_NETS)
    if stray:
        raise ValueError("signal path devices on decoder nets: %s" % ", ".join(sorted(stray)))
    outside = {net for card in output + inner for net in card.split()[1:5]} - decoder_nets - controls - rails
    if outside:
        raise ValueError("decoder devices on nets outside the decoder: %s" % ", ".join(sorted(outside)))

    ports = header[2:]
    split = ports.index("code0") + 1
    cut = ".subckt strobe_trim_cut %s\n%s\n.ends strobe_trim_cut\n" % (
        " ".join(ports[:split] + nets + ports[split:]), "\n".join(signal + output))
    decoder = ".subckt strobe_trim_decoder %s %s vdd vss\n%s\n.ends strobe_trim_decoder\n" % (
        " ".join(port for port in ports if port in CODE_NETS), " ".join(nets), "\n".join(output + inner))
    return cut, decoder, nets


def code_sweep(codes, vdd):
    """Sources that set code7 to code0 to codes[k] while the DC source vindex sits at k.

    The table ends on a repeat of the last code one step on, because a pwl() table whose
    variable repeats has no slope there and the sweep's Newton steps fail at its last code.
    """
    codes = list(codes)
    points = ", ".join("%d, %d" % (index, code) for index, code in enumerate(codes + codes[-1:]))
    lines = ["vindex index 0 0", "bcode code 0 v=pwl(v(index), %s)" % points]
    for bit in range(BITS):
        lines.append("bcode%d code%d 0 v=%.4f*(floor((v(code)+0.5)/%d)-2*floor((v(code)+0.5)/%d))"
                     % (bit, bit, vdd, 1 << bit, 2 << bit))
    return lines


def decoder_run(corner, folder, codes, vdd, name="decoder"):
    """The cut nets' levels (V) at each code, from a DC sweep of the decoder: (nets, {code: levels})."""
    codes = list(codes)
    _, decoder, nets = cut_subckts()
    text = [
        "* strobe trim decoder, corner %s, %s" % (corner.name, name),
        corner.includes(),
        decoder,
        "vdd_supply vdd 0 %.4f" % vdd,
        "vss_tie vss 0 0",
    ] + code_sweep(codes, vdd)
    text += [
        "xdecoder %s %s vdd vss strobe_trim_decoder"
        % (" ".join("code%d" % bit for bit in reversed(range(BITS))), " ".join(nets)),
        ".control",
        "dc vindex 0 %d 1" % (len(codes) - 1),
        "wrdata %s.txt v(code) %s" % (name, " ".join("v(%s)" % net for net in nets)),
        ".endc",
        ".end",
    ]
    path = Path(folder, name + ".sp")
    path.write_text("\n".join(text) + "\n")
    ngspice.run(path, folder)
    table = ngspice.read_table(Path(folder, name + ".txt"), len(nets) + 1)
    read = numpy.rint(table[1]).astype(int)
    if len(read) != len(codes) or list(read) != codes:
        raise ngspice.SimulationError("decoder run read codes %s, not the %d asked for" % (read[:8], len(codes)))
    levels = numpy.array(table[2:]).T
    if not numpy.all(numpy.isfinite(levels)):
        raise ngspice.SimulationError("a decoder level is not a number")
    return nets, {code: tuple(row) for code, row in zip(codes, levels)}


def held_devices(code):
    return sum(1 for line in held_subckt(code).splitlines() if re.search(r"\bsg13_lv_[np]mos\b", line))


def main():
    corner = ngspice.Corner()
    folder = corner.directory
    curve = measure(corner, folder)
    write_transfer(Path(folder, "transfer.csv"), curve)

    result = curve["figures"]
    for name in ("range_ps", "step_ps", "least_step_ps", "duty_change_pct", "supply_ps_per_mv",
                 "current_ma", "delay_code0_ps", "delay_code255_ps"):
        print("%s = %.3f" % (name, result[name]))
    print("codes_measured = %d" % result["codes_measured"])
    print("sweep_parts = %d" % result["sweep_parts"])
    print("sweep_points = %d" % result["sweep_points"])
    print("mos_devices = %d" % ngspice.mos_devices(curve["deck"]))
    trim_deck = Path(folder, "trim_only.sp")
    trim_deck.write_text('.include "%s"\nxtrim %s strobe_trim\n' % (TRIM_FILE, " ".join(["n%d" % index for index in range(15)])))
    print("trim_mos_devices = %d" % ngspice.mos_devices(trim_deck))
    print("held_mos_devices = %d" % max(held_devices(code) for code in (0, 127, 128, 255)))
    print("bench_cpu_s = %.1f" % ngspice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, KeyError, ValueError) as error:
        print("strobe_trim failed: %s" % error, file=sys.stderr)
        sys.exit(1)
