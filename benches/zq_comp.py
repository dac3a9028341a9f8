#!/usr/bin/env python3
"""ZQ comparator trip point against VDDQ/2, one corner and one mismatch sample."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import ngspice  # noqa: E402

# search
WINDOW = 0.02
STEPS = 8
PRESET = 0.06
OVERDRIVE = 1e-3

# ZQ pin: 240 ohm to VDDQ against a 240 ohm leg, and the pad
SOURCE_OHM = 120
PAD_FARAD = 200e-15

# logic timing: 100 MHz, 16 cycles to settle after a code change, clock high one cycle
CYCLE = 10e-9
SETTLE_CYCLES = 16
EDGE = 100e-12
FIRST_EDGE = 1e-9
STEP_AT = 12e-9
SECOND_EDGE = STEP_AT + SETTLE_CYCLES * CYCLE
READ_EARLY = 0.9 * CYCLE
READ_LATE = 2.9 * CYCLE
# A search compare runs at most SEARCH_STEP a step; the default, a fiftieth of the run, took 7 to
# 12 % more time points for the same decisions.
SEARCH_STEP = 1e-9
SETTLE_STEP = 4e-9

# sync flop D pin (1.5 fF in the kit's Liberty) and about 50 um of wire
OUTPUT_LOAD = 11.5e-15
CLOCK_WIRE = 10e-15


def clock_source(vdd):
    """One-cycle clock pulses from a kit buffer, the first for a search compare or a preset."""
    points = ["0 0"]
    for edge in (FIRST_EDGE, SECOND_EDGE):
        for start, before, after in ((edge, 0, vdd), (edge + CYCLE, vdd, 0)):
            points.append("%.4e %g %.4e %g" % (start - EDGE / 2, before, start + EDGE / 2, after))
    return "\n".join([
        "vclk_src clk_src 0 pwl(%s)" % " ".join(points),
        "xclk_buf clk clk_src vddq vss sg13g2_buf_1",
        "cclk_wire clk vss %g" % CLOCK_WIRE,
    ])


def compare(name, preset, level, vmid):
    """Control lines of one trial.

    Without a preset the ZQ pin sits at the level from the operating point, the first
    clock pulse compares, and out is read before precharge. With one, the first pulse
    compares the preset, the pin steps to the level and settles for 16 cycles, and the
    second pulse compares; out is read before precharge and again late in it.
    """
    lines = ["* %s" % name, "let level = %s" % level,
             "let preset = %s" % ("level" if preset is None else preset),
             "let pts[1] = preset",
             "let pts[3] = preset",
             "let pts[5] = level",
             "alter @vzq_src[pwl] = pts"]
    if preset is None:
        lines += [
            "tran %.4e %.4e 0 %.4e" % (SEARCH_STEP, FIRST_EDGE + READ_EARLY + SEARCH_STEP, SEARCH_STEP),
            "meas tran out find v(out) at=%.6e" % (FIRST_EDGE + READ_EARLY),
            "let %s_level = level" % name,
            "let %s_out = out" % name,
            "print %s_level %s_out" % (name, name),
            "let up = 0",
            "if %s_out > %.6f" % (name, vmid),
        ]
    else:
        lines += [
            "tran %.4e %.4e" % (SETTLE_STEP, SECOND_EDGE + READ_LATE + SEARCH_STEP),
            "meas tran early find v(out) at=%.6e" % (SECOND_EDGE + READ_EARLY),
            "meas tran late find v(out) at=%.6e" % (SECOND_EDGE + READ_LATE),
            "let %s_level = level" % name,
            "let %s_out = early" % name,
            "let %s_late = late" % name,
            "print %s_level %s_out %s_late" % (name, name, name),
            "let up = 0",
            "if %s_late > %.6f" % (name, vmid),
        ]
    return "\n".join(lines + ["let up = 1", "end"])


def deck_text(corner, window=WINDOW, steps=STEPS):
    vmid = corner.vdd / 2
    lines = [
        "* zq_comp trip point, corner %s" % corner.name,
        corner.includes(),
        '.include "%s"' % ngspice.STDCELLS,
        "",
        "vvddq vddq 0 %g" % corner.vdd,
        "vvss vss 0 0",
        "",
        "* ZQ pin behind its source resistance, with the pad",
        "vzq_src zq_src 0 pwl(0 %g %.4e %g %.4e %g)" % (vmid, STEP_AT, vmid, STEP_AT + EDGE, vmid),
        "rzq_src zq_src zq %g" % SOURCE_OHM,
        "czq_pad zq vss %g" % PAD_FARAD,
        "",
        clock_source(corner.vdd),
        "",
        "* At reltol=1e-4 the decision near the trip point still moved by up to 0.7 mV",
        "* with the time step; at these it agrees with reltol=1e-6 to one search step.",
        ".option reltol=3e-5 vntol=1e-8",
        "xdut zq clk out vddq vss zq_comp",
        "cout_load out vss %g" % OUTPUT_LOAD,
        "",
        "* The last compare left out low; the preset compares set it where a trial needs it.",
        ".ic v(xdut.q)=0 v(xdut.qb)=%g" % corner.vdd,
        "",
        ".control",
        "set numdgt=10",
        "",
        "* Vectors made before the first analysis live in the constant plot, so they",
        "* keep their values from one transient to the next.",
        "let pts = vector(6)",
        "let pts[2] = %.4e" % STEP_AT,
        "let pts[4] = %.4e" % (STEP_AT + EDGE),
        "let low = %.6f" % (vmid - window),
        "let high = %.6f" % (vmid + window),
        "let level = 0",
        "let preset = 0",
        "let up = 0",
        "let out_low = 0",
        "let polarity = 0",
        "let trip = 0",
        "",
        compare("bound_low", None, "low", vmid),
        "let out_low = up",
        compare("bound_high", None, "high", vmid),
        "let polarity = up - out_low",
        "print polarity",
        "",
        "* binary search",
        "if polarity <> 0",
    ]
    for step in range(steps):
        lines += [
            compare("search%02d" % step, None, "(low + high) / 2", vmid),
            "if polarity < 0",
            "let up = 1 - up",
            "end",
            "if up > 0.5",
            "let high = level",
            "else",
            "let low = level",
            "end",
        ]
    lines += [
        "",
        "* decision time at the overdrive, out rising and falling, after a step and 16 cycles",
        "let trip = (low + high) / 2",
        compare("rise", "trip - %g * polarity" % PRESET, "trip + %g * polarity" % OVERDRIVE, vmid),
        "meas tran rise_delay trig v(clk) val=%.6f rise=2 targ v(out) val=%.6f rise=1 td=%.4e"
        % (vmid, vmid, SECOND_EDGE - CYCLE),
        compare("fall", "trip + %g * polarity" % PRESET, "trip - %g * polarity" % OVERDRIVE, vmid),
        "meas tran fall_delay trig v(clk) val=%.6f rise=2 targ v(out) val=%.6f fall=1 td=%.4e"
        % (vmid, vmid, SECOND_EDGE - CYCLE),
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def trials(log):
    """Every trial the deck printed: name to (level, out readings)."""
    found = {}
    for match in re.finditer(r"^\s*(\w+)_level\s*=", log, re.MULTILINE):
        name = match.group(1)
        rest = log[match.start():]
        names = ["%s_level" % name, "%s_out" % name]
        if re.search(r"^\s*%s_late\s*=" % name, rest, re.MULTILINE):
            names.append("%s_late" % name)
        values = ngspice.printed(rest, names)
        found[name] = (values[names[0]], [values[key] for key in names[1:]])
    return found


def decision(readings, vdd, name="trial"):
    """Logic level of out after a compare; every reading, before and during precharge, must agree."""
    if not readings:
        raise ngspice.SimulationError("%s: no reading of out" % name)
    for value in readings:
        if not -0.1 * vdd < value < 1.1 * vdd:
            raise ngspice.SimulationError("%s: out at %.4g V is outside the rails" % (name, value))
        if abs(value - vdd / 2) < 0.25 * vdd:
            raise ngspice.SimulationError("%s: out sits between the rails at %.3f V" % (name, value))
    levels = {value > vdd / 2 for value in readings}
    if len(levels) > 1:
        raise ngspice.SimulationError("%s: out does not hold through precharge (%s V)"
                                      % (name, ", ".join("%.3f" % value for value in readings)))
    return int(levels.pop())


def polarity(low_out, high_out):
    """+1 when out is high above the trip point, -1 when below, 0 when it never changes side."""
    return int(high_out) - int(low_out)


def trip_point(results, sign):
    """Trip point from (level, out) pairs: midway between the closest levels on either side.

    Every level that reads 'above' (out high for sign +1, low for -1) must lie above
    every level that reads 'below'.
    """
    if sign not in (1, -1):
        raise ngspice.SimulationError("comparator never changes side in the window")
    above = [level for level, out in results if (out == 1) == (sign == 1)]
    below = [level for level, out in results if (out == 1) != (sign == 1)]
    if not above or not below:
        raise ngspice.SimulationError("no trial on one side of the trip point")
    if min(above) <= max(below):
        raise ngspice.SimulationError("decisions are not monotonic: above at %.6f V, below at %.6f V"
                                      % (min(above), max(below)))
    return (min(above) + max(below)) / 2, min(above) - max(below)


def figures(log, vdd, steps=STEPS, window=WINDOW):
    """Trip point, polarity and decision time from one trip deck's log."""
    found = {name: (level, decision(readings, vdd, name)) for name, (level, readings) in trials(log).items()}
    for name in ("bound_low", "bound_high"):
        if name not in found:
            raise ngspice.SimulationError("deck printed no %s trial" % name)
    sign = polarity(found["bound_low"][1], found["bound_high"][1])
    if sign == 0:
        return {"polarity": 0, "stuck": found["bound_low"][1], "vmid": vdd / 2}
    search = ["search%02d" % step for step in range(steps)]
    missing = [name for name in search + ["rise", "fall"] if name not in found]
    if missing:
        raise ngspice.SimulationError("deck printed no %s trial" % ", ".join(missing))
    trip, bracket = trip_point([found[name] for name in ["bound_low", "bound_high"] + search], sign)
    if bracket > 2 * window / 2 ** steps * 1.01:
        raise ngspice.SimulationError("search ended %.3g V wide" % bracket)
    if found["rise"][1] != 1 or found["fall"][1] != 0:
        raise ngspice.SimulationError("out does not follow a %g mV overdrive on both sides"
                                      % (OVERDRIVE * 1e3))
    delays = ngspice.printed(log, ["rise_delay", "fall_delay"])
    for name, value in delays.items():
        if not 0 < value < CYCLE:
            raise ngspice.SimulationError("%s of %.4g s is outside one clock cycle" % (name, value))
    return {"polarity": sign, "trip_v": trip, "vmid": vdd / 2, "bracket_v": bracket,
            "rise_delay_s": delays["rise_delay"], "fall_delay_s": delays["fall_delay"]}


def measure(corner, folder, window=WINDOW, steps=STEPS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "zq_comp_trip.sp"
    deck.write_text(deck_text(corner, window, steps))
    log, cpu = ngspice.run(deck, folder)
    result = figures(log, corner.vdd, steps, window)
    result["cpu_s"] = cpu
    return result


def main():
    corner = ngspice.Corner()
    result = measure(corner, corner.directory)
    if result["polarity"] == 0:
        raise ngspice.SimulationError("out stays %s over VDDQ/2 +- %g mV"
                                      % ("high" if result["stuck"] else "low", WINDOW * 1e3))
    print("trip_error_mv = %.4f" % ((result["trip_v"] - result["vmid"]) * 1e3))
    print("polarity = %d" % result["polarity"])
    print("decision_ns = %.4f" % (max(result["rise_delay_s"], result["fall_delay_s"]) * 1e9))
    print("rise_decision_ns = %.4f" % (result["rise_delay_s"] * 1e9))
    print("fall_decision_ns = %.4f" % (result["fall_delay_s"] * 1e9))
    print("cpu_s = %.2f" % result["cpu_s"])


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print("zq_comp: %s" % error, file=sys.stderr)
        sys.exit(1)
