#!/usr/bin/env python3
"""Setup and hold of the serializer's first-stage latches against the ck400 edge that closes them."""

import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import ngspice, tx_stimulus  # noqa: E402
from model import bits as bitstream  # noqa: E402

HALF_PERIOD = tx_stimulus.clock_period
UI = tx_stimulus.UI
EDGE = tx_stimulus.EDGE
STEPS = 12
PUSH_OUT = 0.10
GLITCH = 0.10

# One ck400 period runs before the tested one, so that both latches hold a bit they were
# clocked with rather than the operating point's guess. With the guess in latch 0, a data
# edge at the opening edge left the clock-to-output delay 9 ps shorter than a later one.
PRELOAD_EDGE = 0.3e-9
OPENING_EDGE = PRELOAD_EDGE + HALF_PERIOD
RISE_EDGE = OPENING_EDGE + HALF_PERIOD
FALL_EDGE = RISE_EDGE + HALF_PERIOD
NEXT_EDGE = FALL_EDGE + HALF_PERIOD
CLOSING = {"rise": RISE_EDGE, "fall": FALL_EDGE}
SETTLE = 0.2e-9
TIME_STEP = 4e-12

# Brackets in source time: setup is the data edge's lead on the closing edge, hold its lag.
# The setup pass end is the gearbox's own half period, so its run gives the reference delays.
BRACKETS = {"setup": (HALF_PERIOD, -0.4e-9), "hold": (0.6e-9, -0.6e-9)}

CLOCK_CELL = "sg13g2_buf_4"
# Yosys maps the gearbox flops that launch d0 to d3 to drive-1 cells (make cells), so the data
# gets the slower edge of a drive-1 buffer.
DATA_CELL = "sg13g2_buf_1"

MUXES = {"even": ("d0", "d2"), "odd": ("d1", "d3")}
LATCHES = ("rise", "fall")
KINDS = ("setup", "hold")

# Each first stage takes one latch and kind, the even mux sending a 1 and the odd mux a 0.
POLARITIES = (("even", 1), ("odd", 0))
# Each latch gets its own deck, and the two decks run side by side.
WORKERS = 2

Case = namedtuple("Case", "mux latch kind bit")
CASES = [Case(mux, latch, kind, bit) for latch in LATCHES for kind in KINDS for mux, bit in POLARITIES]


class TimingError(ngspice.SimulationError):
    pass


# first stage and its load

def _subckt_body(text, name):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise TimingError("no single .subckt %s" % name)
    body = []
    for line in lines[starts[0] + 1:]:
        if line.split()[:1] == [".ends"]:
            return body
        body.append(line)
    raise TimingError(".subckt %s has no .ends" % name)


def _section(body, first, last, name):
    labels = [line.strip() for line in body]
    if first not in labels or last not in labels:
        raise TimingError("%s lacks the sections '%s' and '%s'" % (name, first, last))
    return body[labels.index(first) + 1:labels.index(last)]


def first_stage(text):
    """tx_dq's first stage with tx_out's last-stage mux as its load, as one subcircuit.

    The lines come from tx_dq.spice itself, so a change of the muxes' wiring or wire
    estimates reaches this bench. The predrivers behind the last stage do not load the
    first stage and are left out to keep the deck small.
    """
    stage = _section(_subckt_body(text, "tx_dq"), "* serializer first stage", "* last stage to the pad",
                     "tx_dq")
    load = _section(_subckt_body(text, "tx_out"), "* serializer last stage", "* predrivers and legs",
                    "tx_out")
    devices = [line for line in stage + load if line.strip() and not line.lstrip().startswith("*")]
    if not any(line.split()[:1] == ["Xmux_even"] for line in devices) or \
            not any(line.split()[:1] == ["Xmux_out"] for line in devices):
        raise TimingError("tx_dq's first stage or tx_out's last stage is missing")
    return "\n".join([".subckt ser_first_stage d0 d1 d2 d3 ck400 ck400b ck800 ck800b even odd vdd vss"]
                     + devices + [".ends ser_first_stage"]) + "\n"


# stimulus

def _points(initial, changes):
    return tx_stimulus.pwl_points(sorted(changes), initial)


def _source(name, node, points, cell):
    pairs = " ".join("%.5fn %s" % (when * 1e9, "{vdd}" if level else "0") for when, level in points)
    return ("v%s %s_pwl vss pwl(%s)\nx%s_buf %s %s_pwl vdd vss %s"
            % (name, name, pairs, name, node, name, cell))


def clock_points():
    """ck400 and ck800 as tx_stimulus phases them, ck400 starting low."""
    ck400 = [(PRELOAD_EDGE, 1), (OPENING_EDGE, 0), (RISE_EDGE, 1), (FALL_EDGE, 0), (NEXT_EDGE, 1)]
    first = RISE_EDGE + tx_stimulus.CK800_LAG - 8 * UI
    ck800 = [(first + index * UI, 1 - index % 2) for index in range(14) if first + index * UI > EDGE]
    return {"ck400": _points(0, ck400), "ck400b": _points(1, [(when, 1 - level) for when, level in ck400]),
            "ck800": _points(1 - ck800[0][1], ck800),
            "ck800b": _points(ck800[0][1], [(when, 1 - level) for when, level in ck800])}


def data_points(case, offset):
    """Both inputs of the mux under test: (points of the latch-0 input, points of the latch-1 input).

    A setup case changes its input from the other bit to `bit` offset before the closing edge,
    with the other latch holding the other bit so that the output has an edge to time. A hold
    case holds `bit` until offset after the closing edge, with the other latch holding `bit` too,
    so the output stays quiet and any disturbance is a glitch.
    """
    bit, other = case.bit, 1 - case.bit
    edge = CLOSING[case.latch]
    if case.kind == "setup":
        tested = _points(other, [(edge - offset, bit)])
        steady = _points(other, [])
    else:
        tested = _points(bit, [(edge + offset, other)])
        steady = _points(bit, [])
    return (tested, steady) if case.latch == "rise" else (steady, tested)


def pair_name(case):
    return "%s_%s" % (case.latch, case.kind)


def deck_text(corner, subckt, offsets, stop):
    """One first stage for each latch and kind; its even and odd muxes take the two bits.

    offsets maps every case to its data offset in source time.
    """
    lines = ["* ser_mux2 first-stage setup and hold, corner %s" % corner.name, corner.includes().strip(),
             '.include "%s"' % ngspice.STDCELLS, subckt.strip(),
             "vdd_supply vdd 0 {vdd}", "vss_tie vss 0 0"]
    saved = []
    clocks = clock_points()

    # the last stage's clocks load no first-stage node, so one pair of buffers serves every stage
    for key in ("ck800", "ck800b"):
        lines.append(_source(key, key, clocks[key], CLOCK_CELL))
    pairs = {}
    for case in offsets:
        pairs.setdefault(pair_name(case), {})[case.mux] = case
    for name, cases in pairs.items():
        if set(cases) != set(MUXES):
            raise TimingError("stage %s lacks a case for each mux" % name)
        lines.append("* %s" % name)
        inputs = {}
        for mux, case in cases.items():
            first, second = data_points(case, offsets[case])
            inputs[MUXES[mux][0]] = first
            inputs[MUXES[mux][1]] = second
        for key in ("d0", "d1", "d2", "d3"):
            lines.append(_source("%s_%s" % (name, key), "%s_%s" % (name, key), inputs[key], DATA_CELL))
        for key in ("ck400", "ck400b"):
            lines.append(_source("%s_%s" % (name, key), "%s_%s" % (name, key), clocks[key], CLOCK_CELL))
        pins = ["%s_%s" % (name, key) for key in tx_stimulus.INPUTS + ("ck400", "ck400b")]
        lines.append("x%s %s ck800 ck800b %s_even %s_odd vdd vss ser_first_stage"
                     % (name, " ".join(pins), name, name))
        saved += ["%s_%s" % (name, key) for key in ("d0", "d1", "d2", "d3", "ck400", "even", "odd")]
    lines += [".control", "save " + " ".join("v(%s)" % node for node in saved),
              "tran 1p %.4e 0 %gp" % (stop, TIME_STEP * 1e12),
              "wrdata ser_timing.dat " + " ".join("v(%s)" % node for node in saved),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", saved


# waveforms

def read_waves(path, nodes):
    """Time and each node's voltage from a wrdata table; every column must be there and finite."""
    path = Path(path)
    if not path.is_file():
        raise TimingError("missing waveform table %s" % path)
    try:
        columns = ngspice.read_table(path, len(nodes))
    except ValueError as error:
        raise TimingError("%s: %s" % (path, error)) from error
    time_axis = columns[0]
    waves = {}
    for node, values in zip(nodes, columns[1:]):
        try:
            time_axis, waves[node] = bitstream.waveform(time_axis, values)
        except ValueError as error:
            raise TimingError("%s, %s: %s" % (path, node, error)) from error
    return time_axis, waves


def crossing_near(time_axis, voltage, level, direction, expected, window):
    times = bitstream.crossings(time_axis, voltage, level, direction)
    if times.size:
        nearest = float(times[numpy.argmin(numpy.abs(times - expected))])
        if abs(nearest - expected) < window:
            return nearest
    raise TimingError("no %s crossing of %.3f V within %.0f ps of %.0f ps"
                      % (direction, level, window * 1e12, expected * 1e12))


def _window(time_axis, output, start, end):
    if not time_axis[0] <= start < end <= time_axis[-1]:
        raise ValueError("window %.4g to %.4g s lies outside the waveform" % (start, end))
    inside = (time_axis > start) & (time_axis < end)
    times = numpy.concatenate([[start], time_axis[inside], [end]])
    values = numpy.interp(times, time_axis, output)
    return times, values


def output_delay(time_axis, output, edge, end, bit, low, high):
    """Time from the closing edge to the output's last mid-swing crossing before end, or None."""
    times, values = _window(time_axis, output, edge, end)
    middle = (low + high) / 2
    crossings = bitstream.crossings(times, values, middle, "rise" if bit else "fall")
    return float(crossings[-1] - edge) if crossings.size else None


def bit_passes(time_axis, output, edge, end, bit, kind, low, high, reference=None):
    """Whether the mux output carries `bit` from the closing edge at `edge` up to `end`.

    setup: the output must end on the bit's side of mid-swing, and its last crossing must come
    no later than (1 + PUSH_OUT) times the reference clock-to-output delay after the edge.
    hold: the output must stay within GLITCH of the swing from the bit's level throughout.
    """
    time_axis, output = bitstream.waveform(time_axis, output)
    if bit not in (0, 1):
        raise ValueError("bit must be 0 or 1, not %r" % (bit,))
    if not (numpy.isfinite(low) and numpy.isfinite(high) and high > low):
        raise ValueError("output levels %r and %r are not a swing" % (low, high))
    times, values = _window(time_axis, output, edge, end)
    swing = high - low
    middle = (low + high) / 2

    if kind == "hold":
        if bit:
            return bool(values.min() >= high - GLITCH * swing)
        return bool(values.max() <= low + GLITCH * swing)
    if kind != "setup":
        raise ValueError("kind must be 'setup' or 'hold', not %r" % (kind,))
    if reference is None or not numpy.isfinite(reference) or reference <= 0:
        raise ValueError("setup needs a positive reference delay, not %r" % (reference,))

    # the previous bit must still be out at the edge, or there is no edge to time
    if (values[0] >= middle) == bool(bit):
        raise ValueError("output already carries the bit at the closing edge")
    if (values[-1] >= middle) != bool(bit):
        return False
    every = numpy.concatenate([bitstream.crossings(times, values, middle, "rise"),
                               bitstream.crossings(times, values, middle, "fall")])
    return bool(every.max() - edge <= (1 + PUSH_OUT) * reference)


def worst(values):
    """The larger of the per-polarity figures; every one must be a finite number."""
    values = list(values)
    if not values:
        raise ValueError("no figures to take the worst of")
    for value in values:
        if value is None or not numpy.isfinite(value):
            raise ValueError("figure %r is not a number" % (value,))
    return max(values)


# bisection

def halve(bracket, passed):
    """The next (passing, failing) bracket after trying its midpoint."""
    passing, failing = bracket
    middle = (passing + failing) / 2
    return (middle, failing) if passed else (passing, middle)


class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.folder = Path(corner.directory)
        self.subckt = first_stage((ngspice.ROOT / "circuits" / "tx_dq.spice").read_text())
        self.middle = corner.vdd / 2
        self.runs = 0

    def _latch_deck(self, latch, offsets, tag):
        folder = self.folder / latch
        folder.mkdir(parents=True, exist_ok=True)
        stop = CLOSING[latch] + HALF_PERIOD + SETTLE
        text, nodes = deck_text(self.corner, self.subckt, offsets, stop)
        deck = folder / ("ser_timing_%s.sp" % tag)
        deck.write_text(text)
        table = folder / "ser_timing.dat"
        if table.exists():
            table.unlink()
        ngspice.run(deck, folder, timeout=1800)
        return read_waves(table, nodes)

    def simulate(self, offsets, tag):
        """Waveforms of every case, one deck per latch, run side by side."""
        groups = {latch: {case: offset for case, offset in offsets.items() if case.latch == latch}
                  for latch in LATCHES}
        groups = {latch: group for latch, group in groups.items() if group}
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = {latch: pool.submit(self._latch_deck, latch, group, tag) for latch, group in groups.items()}
            results = {latch: future.result() for latch, future in futures.items()}
        self.runs += len(results)
        return results

    def timing(self, time_axis, waves, case):
        """Closing and window-end clock times, and the data edge's time, all at the mux pins."""
        name = pair_name(case)
        clock = waves[name + "_ck400"]
        edge = CLOSING[case.latch]
        closing = crossing_near(time_axis, clock, self.middle, case.latch, edge, HALF_PERIOD / 2)
        end = crossing_near(time_axis, clock, self.middle, "fall" if case.latch == "rise" else "rise",
                            edge + HALF_PERIOD, HALF_PERIOD / 2)
        pin = MUXES[case.mux][0 if case.latch == "rise" else 1]
        return closing, end, waves["%s_%s" % (name, pin)], waves["%s_%s" % (name, case.mux)]

    def data_time(self, time_axis, data, case, offset):
        edge = CLOSING[case.latch]
        if case.kind == "setup":
            source, direction = edge - offset, "rise" if case.bit else "fall"
        else:
            source, direction = edge + offset, "fall" if case.bit else "rise"
        return crossing_near(time_axis, data, self.middle, direction, source, HALF_PERIOD / 2)

    def measure(self, offsets, tag, reference, levels):
        """Pass or fail for every case, with its data-to-clock (setup) or clock-to-data (hold) time."""
        runs = self.simulate(offsets, tag)
        result = {}
        for case, offset in offsets.items():
            time_axis, waves = runs[case.latch]
            closing, end, data, output = self.timing(time_axis, waves, case)
            moment = self.data_time(time_axis, data, case, offset)
            passed = bit_passes(time_axis, output, closing, end, case.bit, case.kind, *levels,
                                reference=reference.get((case.mux, case.latch, case.bit)))
            spacing = closing - moment if case.kind == "setup" else moment - closing
            result[case] = (passed, spacing)
        return result

    def references(self):
        """Clock-to-output delays and output levels with the data at the gearbox's own timing."""
        offsets = {case: BRACKETS[case.kind][0] for case in CASES}
        runs = self.simulate(offsets, "reference")
        levels = {0: [], 1: []}
        for case in CASES:
            if case.kind != "setup":
                continue
            time_axis, waves = runs[case.latch]
            closing, end, _, output = self.timing(time_axis, waves, case)
            levels[case.bit].append(float(numpy.interp(end, time_axis, output)))
        low, high = float(numpy.mean(levels[0])), float(numpy.mean(levels[1]))
        if not high - low > 0.8 * self.corner.vdd:
            raise TimingError("mux output swings %.3f to %.3f V, not rail to rail" % (low, high))
        delays = {}
        for case in CASES:
            if case.kind != "setup":
                continue
            time_axis, waves = runs[case.latch]
            closing, end, _, output = self.timing(time_axis, waves, case)
            delay = output_delay(time_axis, output, closing, end, case.bit, low, high)
            if delay is None or not 0 < delay < HALF_PERIOD / 2:
                raise TimingError("%s: no clock-to-output edge at the gearbox's timing" % (case,))
            delays[(case.mux, case.latch, case.bit)] = delay
        return delays, (low, high)

    def search(self):
        reference, levels = self.references()
        brackets = {case: BRACKETS[case.kind] for case in CASES}

        # both ends of every bracket must decide as named before the halving starts
        ends = {}
        for index, label in enumerate(("passing", "failing")):
            outcome = self.measure({case: brackets[case][index] for case in CASES}, label, reference, levels)
            for case, (passed, spacing) in outcome.items():
                if passed != (index == 0):
                    raise TimingError("%s: the %s end of the bracket %s" % (case, label,
                                                                           "fails" if index == 0 else "passes"))
                if index == 0:
                    ends[case] = spacing

        for step in range(STEPS):
            offsets = {case: sum(brackets[case]) / 2 for case in CASES}
            outcome = self.measure(offsets, "step%02d" % step, reference, levels)
            for case, (passed, spacing) in outcome.items():
                brackets[case] = halve(brackets[case], passed)
                if passed:
                    ends[case] = spacing
        return reference, levels, ends


def figures(reference, ends):
    """Printed figures: each latch's worst setup and hold over both bits and both muxes."""
    result = {}
    for latch in LATCHES:
        for kind in KINDS:
            result["%s_%s_ps" % (kind, latch)] = worst(
                [spacing for case, spacing in ends.items() if case.latch == latch and case.kind == kind]) * 1e12
            for bit in (1, 0):
                result["%s_%s_bit%d_ps" % (kind, latch, bit)] = worst(
                    [spacing for case, spacing in ends.items()
                     if case.latch == latch and case.kind == kind and case.bit == bit]) * 1e12
    for (mux, latch, bit), delay in sorted(reference.items()):
        result["clock_to_%s_%s_edge_bit%d_ps" % (mux, latch, bit)] = delay * 1e12
    return result


def main():
    corner = ngspice.Corner()
    bench = Bench(corner)
    reference, levels, ends = bench.search()
    for name, value in figures(reference, ends).items():
        print("%s = %.1f" % (name, value))
    print("output_low_v = %.4f" % levels[0])
    print("output_high_v = %.4f" % levels[1])
    print("simulations = %d" % bench.runs)
    print("bench_cpu_s = %.1f" % ngspice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print("ser_timing failed: %s" % error, file=sys.stderr)
        sys.exit(1)
