#!/usr/bin/env python3
"""Vref DAC levels: an operating point for every code at the signoff corner."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import ngspice  # noqa: E402

CODES = 128
BITS = 7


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
        "vvddq vddq 0 %g" % corner.vdd,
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
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(corner, folder):
    """Vref level and vddq current for every code, from one ngspice run."""
    deck = Path(folder, "vref_sweep.sp")
    deck.write_text(deck_text(corner))
    log, _ = ngspice.run(deck, folder)
    names = ["level_%03d" % code for code in range(CODES)] + ["supply_%03d" % code for code in range(CODES)]
    values = ngspice.printed(log, names)
    levels = [values["level_%03d" % code] for code in range(CODES)]
    supplies = [values["supply_%03d" % code] for code in range(CODES)]
    return levels, supplies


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
    levels, supplies = sweep(corner, corner.directory)
    for name, value in figures(levels, supplies).items():
        print("%s = %s" % (name, value if isinstance(value, int) else "%.4f" % value))


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
