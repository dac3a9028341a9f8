#!/usr/bin/env python3
"""Transmit clock deskew: delay against code, steps, duty, skew, supply current and sensitivity."""

import csv
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import ngspice, tx_stimulus  # noqa: E402
from model import bits as bitstream  # noqa: E402

BITS = 5
CODES = 1 << BITS
PERIOD = tx_stimulus.clock_period
HALF = PERIOD / 2
EDGE = tx_stimulus.EDGE
PREFIX = "dsk"

# tx_out puts 20 um of wire on each of ck800 and ck800b
WIRE = 4e-15
SUPPLY_STEP = 0.02

# Every setting runs for two periods and the second is measured. The code and the deskew's
# supply move this long before a rising source edge, after the last falling output edge has
# settled, and the current window closes just ahead of that move.
PERIODS_PER_SETTING = 2
CHANGE_LEAD = 150e-12
WINDOW_LEAD = 200e-12

FIRST_RISE = tx_stimulus.FIRST_CK400_RISE + tx_stimulus.CK800_LAG

# A 10 ps step limit gave the same steps as 5 ps within 0.04 ps at ss, in half the CPU time.
TIME_STEP = 10e-12
NODES = ("ck", "ckb", "ck_out", "ckb_out")


class DeskewError(ngspice.SimulationError):
    pass


# schedule

def settings(vdd):
    """(code, deskew supply) for each setting in order: warm-up, the sweep, then the supply steps.

    The warm-up runs at the last code, because a switched-off capacitor leaves a node that only
    leakage defines, and the operating point failed with all of them open.
    """
    sweep = [(code, vdd) for code in range(CODES)]
    steps = [(code, vdd + sign * SUPPLY_STEP) for code in (CODES - 1, 0) for sign in (1, -1)]
    return [(CODES - 1, vdd)] + sweep + steps


def rise_time(period):
    """Rising ck800 source edge that opens a period, as serializer_drive places it."""
    return FIRST_RISE + period * PERIOD


def measured_rise(index):
    return rise_time(PERIODS_PER_SETTING * index + PERIODS_PER_SETTING - 1)


def change_time(index):
    return rise_time(PERIODS_PER_SETTING * index) - CHANGE_LEAD


def _level_points(values, low, high):
    """PWL points that hold values[i] from change_time(i) on, with EDGE-long ramps."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            moment = change_time(index)
            points += [(moment - EDGE / 2, values[index - 1]), (moment + EDGE / 2, values[index])]
    for _, value in points:
        if not low <= value <= high:
            raise DeskewError("level %.4g V lies outside %.4g to %.4g V" % (value, low, high))
    return points


def _pwl(name, node, points):
    pairs = ["%.5fn %.6g" % (when * 1e9, value) for when, value in points]
    rows = [" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return "\n".join(["v%s %s 0 pwl(" % (name, node)] + ["+ " + row for row in rows] + ["+ )"])


def deck_text(corner, plan):
    periods = PERIODS_PER_SETTING * len(plan)
    words = -(-periods // 2) - 1
    clocks, _ = tx_stimulus.serializer_drive(PREFIX, [0] * (tx_stimulus.WORD_BITS * words),
                                             {"ck800": "ck", "ck800b": "ckb"}, keys=("ck800", "ck800b"))
    stop = rise_time(periods) + HALF
    lines = ["* deskew code sweep, corner %s" % corner.name, corner.includes().strip(),
             '.include "%s"' % ngspice.STDCELLS,
             "vdd_supply vdd 0 {vdd}", "vss_tie vss 0 0",
             _pwl("dut", "vdd_dut", _level_points([supply for _, supply in plan], 0, 2 * corner.vdd)),
             clocks.strip()]

    # code bits through inv_1, as a register's output stage drives them
    for bit in reversed(range(BITS)):
        levels = [0.0 if (code >> bit) & 1 else corner.vdd for code, _ in plan]
        lines += [_pwl("code%d" % bit, "code%d_b" % bit, _level_points(levels, 0, corner.vdd)),
                  "xcode%d code%d code%d_b vdd vss sg13g2_inv_1" % (bit, bit, bit)]

    lines += ["xdut ck ckb code4 code3 code2 code1 code0 ck_out ckb_out vdd_dut vss deskew",
              "* one last-stage mux sending alternate bits, and its clock wires",
              "xload vdd vss ck_out ckb_out load_q vdd vss ser_mux2",
              "cwire_ck ck_out vss %g" % WIRE,
              "cwire_ckb ckb_out vss %g" % WIRE,
              ".control",
              "save %s i(vdut)" % " ".join("v(%s)" % node for node in NODES),
              "tran 1p %.5e 0 %g" % (stop, TIME_STEP),
              "wrdata deskew.dat %s i(vdut)" % " ".join("v(%s)" % node for node in NODES),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# waveforms

def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise DeskewError("missing waveform table %s" % path)
    try:
        columns = ngspice.read_table(path, len(NODES) + 1)
    except (ValueError, ngspice.SimulationError) as error:
        raise DeskewError("%s: %s" % (path, error)) from error
    time_axis = columns[0]
    waves = {}
    for name, values in zip(NODES + ("current",), columns[1:]):
        try:
            time_axis, waves[name] = bitstream.waveform(time_axis, values)
        except ValueError as error:
            raise DeskewError("%s, %s: %s" % (path, name, error)) from error
    return time_axis, waves


def single_crossing(time_axis, voltage, level, direction, start, end):
    """The one crossing of level in direction between start and end; none or several is an error."""
    if not time_axis[0] <= start < end <= time_axis[-1]:
        raise DeskewError("window %.1f to %.1f ps lies outside the waveform" % (start * 1e12, end * 1e12))
    inside = (time_axis > start) & (time_axis < end)
    times = numpy.concatenate([[start], time_axis[inside], [end]])
    values = numpy.interp(times, time_axis, voltage)
    found = bitstream.crossings(times, values, level, direction)
    if found.size != 1:
        raise DeskewError("%d %s crossings of %.3f V between %.1f and %.1f ps, not one"
                          % (found.size, direction, level, start * 1e12, end * 1e12))
    return float(found[0])


def period_timing(time_axis, waves, source_rise, middle):
    """Delays, skews and duties of the period whose rising ck source edge is at source_rise.

    Delays run from the differential crossing of ck and ckb to that of ck_out and ckb_out.
    Each skew is ck_out's mid-swing crossing less ckb_out's opposite crossing on the same edge.
    """
    source = waves["ck"] - waves["ckb"]
    output = waves["ck_out"] - waves["ckb_out"]
    opening = single_crossing(time_axis, source, 0.0, "rise", source_rise - HALF / 2, source_rise + HALF / 2)
    closing = single_crossing(time_axis, source, 0.0, "fall", opening, opening + HALF + HALF / 2)
    edges = {}
    for name, start, direction in (("rise", opening, "rise"), ("fall", closing, "fall")):
        other = "fall" if direction == "rise" else "rise"
        edges[name] = {
            "input": start,
            "output": single_crossing(time_axis, output, 0.0, direction, start, start + HALF),
            "ck_out": single_crossing(time_axis, waves["ck_out"], middle, direction, start, start + HALF),
            "ckb_out": single_crossing(time_axis, waves["ckb_out"], middle, other, start, start + HALF),
        }
    rise, fall = edges["rise"], edges["fall"]
    result = {
        "delay_rise": rise["output"] - rise["input"],
        "delay_fall": fall["output"] - fall["input"],
        "skew_rise": rise["ck_out"] - rise["ckb_out"],
        "skew_fall": fall["ck_out"] - fall["ckb_out"],
        "duty_ck_out": (fall["ck_out"] - rise["ck_out"]) / PERIOD,
        "duty_ckb_out": 1 - (fall["ckb_out"] - rise["ckb_out"]) / PERIOD,
    }
    result["delay"] = (result["delay_rise"] + result["delay_fall"]) / 2
    return result


def average_current(time_axis, branch, start, end):
    """Mean current that a source delivers over a window, from its ngspice branch current."""
    if not time_axis[0] <= start < end <= time_axis[-1]:
        raise DeskewError("current window %.1f to %.1f ps lies outside the waveform"
                          % (start * 1e12, end * 1e12))
    inside = (time_axis > start) & (time_axis < end)
    times = numpy.concatenate([[start], time_axis[inside], [end]])
    values = numpy.interp(times, time_axis, branch)
    charge = numpy.sum((values[1:] + values[:-1]) / 2 * numpy.diff(times))
    current = -charge / (end - start)
    if not current > 0:
        raise DeskewError("the supply delivers %.4g A, not a positive current" % current)
    return float(current)


# figures

def _finite_list(values, name, count=None):
    values = [float(value) for value in values]
    if count is not None and len(values) != count:
        raise DeskewError("%d %s, not %d" % (len(values), name, count))
    if not values or not all(numpy.isfinite(values)):
        raise DeskewError("%s hold a value that is not a number" % name)
    return values


def transfer(delays):
    """Range, largest and smallest step of the delays of codes 0 to 31, in seconds."""
    delays = _finite_list(delays, "delays", CODES)
    steps = numpy.diff(delays)
    return {"range": delays[-1] - delays[0], "step": float(steps.max()), "least_step": float(steps.min()),
            "steps": [float(step) for step in steps]}


def worst_magnitude(values):
    """The value of largest magnitude, sign kept."""
    values = _finite_list(values, "values")
    return max(values, key=abs)


def duty_change(rows):
    """Largest move of either output's duty away from its own duty at code 0, as a fraction."""
    rows = list(rows)
    if len(rows) != CODES:
        raise DeskewError("%d codes of duty, not %d" % (len(rows), CODES))
    moves = []
    for key in ("duty_ck_out", "duty_ckb_out"):
        duties = _finite_list([row[key] for row in rows], key)
        moves += [duty - duties[0] for duty in duties]
    return worst_magnitude(moves)


def supply_sensitivity(pairs, step=SUPPLY_STEP):
    """Largest delay change a volt over (delay at vdd + step, delay at vdd - step) pairs."""
    pairs = list(pairs)
    if not pairs or not step > 0:
        raise DeskewError("no supply pairs or no step")
    slopes = []
    for high, low in pairs:
        high, low = _finite_list([high, low], "supply delays")
        slopes.append((high - low) / (2 * step))
    return worst_magnitude(slopes)


def figures(time_axis, waves, vdd):
    missing = [name for name in NODES + ("current",) if name not in waves]
    if missing:
        raise DeskewError("no waveform for %s" % ", ".join(missing))
    plan = settings(vdd)
    middle = vdd / 2
    timing = [period_timing(time_axis, waves, measured_rise(index), middle) for index in range(len(plan))]
    sweep = timing[1:CODES + 1]
    shape = transfer([row["delay"] for row in sweep])

    currents = {}
    for code in (0, CODES - 1):
        index = 1 + code
        start = measured_rise(index) - WINDOW_LEAD
        currents[code] = average_current(time_axis, waves["current"], start, start + PERIOD)

    pairs = [(timing[CODES + 1]["delay"], timing[CODES + 2]["delay"]),
             (timing[CODES + 3]["delay"], timing[CODES + 4]["delay"])]
    skews = [row[key] for row in sweep for key in ("skew_rise", "skew_fall")]
    return {
        "range_ps": shape["range"] * 1e12,
        "step_ps": shape["step"] * 1e12,
        "least_step_ps": shape["least_step"] * 1e12,
        "duty_change_pct": abs(duty_change(sweep)) * 100,
        "skew_ps": abs(worst_magnitude(skews)) * 1e12,
        "current_ua": max(currents.values()) * 1e6,
        "current_code0_ua": currents[0] * 1e6,
        "current_code31_ua": currents[CODES - 1] * 1e6,
        "supply_ps_per_mv": abs(supply_sensitivity(pairs)) * 1e12 * 1e-3,
        "delay_code0_ps": sweep[0]["delay"] * 1e12,
        "delay_code31_ps": sweep[-1]["delay"] * 1e12,
    }, sweep, shape["steps"]


def write_transfer(path, sweep, steps):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "delay_ps", "delay_rise_ps", "delay_fall_ps", "step_ps",
                         "skew_rise_ps", "skew_fall_ps", "duty_ck_out_pct", "duty_ckb_out_pct"])
        for code, row in enumerate(sweep):
            step = "%.3f" % (steps[code - 1] * 1e12) if code else ""
            writer.writerow([code, "%.3f" % (row["delay"] * 1e12), "%.3f" % (row["delay_rise"] * 1e12),
                             "%.3f" % (row["delay_fall"] * 1e12), step,
                             "%.3f" % (row["skew_rise"] * 1e12), "%.3f" % (row["skew_fall"] * 1e12),
                             "%.3f" % (row["duty_ck_out"] * 100), "%.3f" % (row["duty_ckb_out"] * 100)])


def count_devices(corner, folder):
    """MOS devices of one deskew, through its netlist."""
    probe = Path(folder) / "deskew_count.sp"
    probe.write_text('* deskew device count\n.include "%s"\n'
                     "xdut ck ckb c4 c3 c2 c1 c0 ck_out ckb_out vdd vss deskew\n.end\n" % corner.netlist)
    return ngspice.mos_devices(probe)


def main():
    corner = ngspice.Corner()
    folder = Path(corner.directory)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deskew.sp"
    deck.write_text(deck_text(corner, settings(corner.vdd)))
    table = folder / "deskew.dat"
    if table.exists():
        table.unlink()
    ngspice.run(deck, folder, timeout=1200)
    time_axis, waves = read_waves(table)
    result, sweep, steps = figures(time_axis, waves, corner.vdd)
    write_transfer(folder / "transfer.csv", sweep, steps)
    result["mos_devices"] = count_devices(corner, folder)
    result["bench_cpu_s"] = ngspice.cpu_seconds()
    for name in ("range_ps", "step_ps", "least_step_ps", "duty_change_pct", "skew_ps", "current_ua",
                 "current_code0_ua", "current_code31_ua", "supply_ps_per_mv", "delay_code0_ps",
                 "delay_code31_ps"):
        print("%s = %.4f" % (name, result[name]))
    print("mos_devices = %d" % result["mos_devices"])
    print("bench_cpu_s = %.1f" % result["bench_cpu_s"])


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print("deskew: %s" % error, file=sys.stderr)
        sys.exit(1)
