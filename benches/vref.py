#!/usr/bin/env python3
"""Vref DAC levels: an operating point for every code at the signoff corner."""

import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import ngspice  # noqa: E402

CODES = 128
BITS = 7

# full-scale code steps for the settling run, each held long enough for ten time constants at ss
SETTLE_STEPS = ((0, CODES - 1), (CODES - 1, 0))
SETTLE_START = 100e-9
SETTLE_HOLD = 2e-6
SETTLE_EDGE = 0.1e-9

# VDDQ ripple into vref at the strobe frequency, at the reset code
RIPPLE_HZ = 800e6
RIPPLE_CODE = 106


def code_levels(code, vdd):
    """Voltage on each code pin for one code, keyed by bit number."""
    if not 0 <= code < CODES:
        raise ValueError("code %d outside 0..%d" % (code, CODES - 1))
    return {bit: vdd if (code >> bit) & 1 else 0.0 for bit in range(BITS)}


def deck_text(corner):
    # Code pins are plain supply ties, as in the lane. Each code gets its own operating
    # point after the ties are altered, so no behavioural source is needed.
    lines = [
        "* vref_dac code sweep, corner %s" % corner.name,
        corner.includes(),
        "vvddq vddq 0 %g ac 1" % corner.vdd,
    ]
    for bit in reversed(range(BITS)):
        lines.append("vcode%d code%d 0 0" % (bit, bit))
    lines.append("xdac %s vref vddq 0 vref_dac" % " ".join("code%d" % bit for bit in reversed(range(BITS))))

    lines += ["", ".control"]
    for code in range(CODES):
        for bit, level in sorted(code_levels(code, corner.vdd).items(), reverse=True):
            lines.append("alter vcode%d dc = %g" % (bit, level))
        lines.append("op")
        lines.append("let level_%03d = v(vref)" % code)
        lines.append("let supply_%03d = -i(vvddq)" % code)
        lines.append("print level_%03d supply_%03d" % (code, code))

    # ripple on vddq with the codes held
    for bit, level in sorted(code_levels(RIPPLE_CODE, corner.vdd).items(), reverse=True):
        lines.append("alter vcode%d dc = %g" % (bit, level))
    lines.append("ac lin 1 %g %g" % (RIPPLE_HZ, RIPPLE_HZ))
    lines.append("let ripple_gain = mag(v(vref))")
    lines.append("print ripple_gain")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_times():
    """Time of each code change in the settling run."""
    return [SETTLE_START + index * SETTLE_HOLD for index in range(len(SETTLE_STEPS))]


def settle_deck_text(corner):
    """Code pins stepped between the full-scale codes, vref recorded."""
    lines = [
        "* vref_dac settling after a code change, corner %s" % corner.name,
        corner.includes(),
        "vvddq vddq 0 %g" % corner.vdd,
    ]
    changes = settle_times()
    for bit in reversed(range(BITS)):
        level = code_levels(SETTLE_STEPS[0][0], corner.vdd)[bit]
        points = ["0 %g" % level]
        for when, (_, code) in zip(changes, SETTLE_STEPS):
            new = code_levels(code, corner.vdd)[bit]
            points.append("%.6g %g %.6g %g" % (when, level, when + SETTLE_EDGE, new))
            level = new
        lines.append("vcode%d code%d 0 pwl(%s)" % (bit, bit, " ".join(points)))
    lines.append("xdac %s vref vddq 0 vref_dac" % " ".join("code%d" % bit for bit in reversed(range(BITS))))
    stop = changes[-1] + SETTLE_HOLD
    lines += ["", ".control", "save v(vref)", "tran 1n %.6g" % stop, "wrdata vref_settle.dat v(vref)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settling(time_axis, vref, changes, hold, lsb):
    """Worst time constant (63.2 % of the step) and worst time to within half an LSB.

    Each step is judged over `hold` after its change, and its final level is vref at the
    end of that window.
    """
    time_axis = numpy.asarray(time_axis, dtype=float)
    vref = numpy.asarray(vref, dtype=float)
    if time_axis.ndim != 1 or time_axis.shape != vref.shape or time_axis.size < 2 \
            or not numpy.all(numpy.isfinite(vref)) or numpy.any(numpy.diff(time_axis) < 0):
        raise ngspice.SimulationError("settling record is empty, garbled or out of order")
    if not lsb > 0:
        raise ValueError("an LSB of %r V cannot judge settling" % (lsb,))
    taus, settles = [], []
    for when in changes:
        end = when + hold
        if not (time_axis[0] < when and end <= time_axis[-1] + 1e-12):
            raise ngspice.SimulationError("the record does not hold the step at %.3g s" % when)
        start = float(numpy.interp(when, time_axis, vref))
        final = float(numpy.interp(end, time_axis, vref))
        if abs(final - start) < 4 * lsb:
            raise ngspice.SimulationError("vref moved %.1f mV at the step at %.3g s"
                                          % ((final - start) * 1e3, when))
        window = (time_axis >= when) & (time_axis <= end)
        times, values = time_axis[window], vref[window]
        progress = (values - start) / (final - start)
        reached = numpy.nonzero(progress >= 1 - math.exp(-1))[0]
        taus.append(float(times[reached[0]] - when))
        outside = numpy.nonzero(numpy.abs(values - final) > lsb / 2)[0]
        if outside.size and outside[-1] + 1 >= times.size:
            raise ngspice.SimulationError("vref has not settled %.3g s after the step at %.3g s" % (hold, when))
        settles.append(float(times[outside[-1] + 1] - when) if outside.size else 0.0)
    return {"tau_s": max(taus), "settle_s": max(settles)}


def settle(corner, folder, lsb):
    deck = Path(folder, "vref_settle.sp")
    deck.write_text(settle_deck_text(corner))
    ngspice.run(deck, folder)
    time_axis, vref = ngspice.read_table(Path(folder, "vref_settle.dat"), 1)
    return settling(time_axis, vref, settle_times(), SETTLE_HOLD, lsb)


def sweep(corner, folder):
    """Vref level and vddq current for every code, from one ngspice run."""
    deck = Path(folder, "vref_sweep.sp")
    deck.write_text(deck_text(corner))
    log, _ = ngspice.run(deck, folder)
    names = ["level_%03d" % code for code in range(CODES)] + ["supply_%03d" % code for code in range(CODES)]
    values = ngspice.printed(log, names)
    levels = [values["level_%03d" % code] for code in range(CODES)]
    supplies = [values["supply_%03d" % code] for code in range(CODES)]
    return levels, supplies, ngspice.printed(log, ["ripple_gain"])["ripple_gain"]


def levels(corner, folder):
    return sweep(corner, folder)[0]


def figures(levels, supplies):
    if len(levels) != CODES or len(supplies) != CODES:
        raise ngspice.SimulationError("expected %d codes, got %d levels and %d currents"
                                      % (CODES, len(levels), len(supplies)))
    if not all(math.isfinite(value) for value in list(levels) + list(supplies)):
        raise ngspice.SimulationError("sweep returned a value that is not a number")
    steps = [high - low for low, high in zip(levels, levels[1:])]
    return {
        "low_v": levels[0],
        "high_v": levels[-1],
        "step_mv": max(abs(step) for step in steps) * 1e3,
        "smallest_step_mv": min(steps) * 1e3,
        "monotonic": int(all(step > 0 for step in steps)),
        "current_ua": max(supplies) * 1e6,
    }


def main():
    corner = ngspice.Corner()
    levels, supplies, ripple = sweep(corner, corner.directory)
    results = figures(levels, supplies)
    for name, value in results.items():
        print("%s = %s" % (name, value if isinstance(value, int) else "%.4f" % value))

    # A change of vddq reaches vref through the decap split at once and through the ladder
    # after its time constant; the level itself follows vddq ratiometrically.
    print("vddq_ripple_gain = %.4f" % ripple)
    print("ratio_at_reset_code = %.4f" % (levels[RIPPLE_CODE] / corner.vdd))
    timing = settle(corner, corner.directory, (levels[-1] - levels[0]) / (CODES - 1))
    print("settle_tau_ns = %.1f" % (timing["tau_s"] * 1e9))
    print("settle_half_lsb_ns = %.1f" % (timing["settle_s"] * 1e9))


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
