#!/usr/bin/env python3
"""Vref DAC levels: a DC sweep over every code at the signoff corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import ngspice  # noqa: E402

CODES = 128
BITS = 7


def deck_text(corner):
    lines = [
        "* vref_dac code sweep, corner %s" % corner.name,
        corner.includes(),
        "vvddq vddq 0 %g" % corner.vdd,
        "vcode code 0 0",
        "xdac %s vref vddq 0 vref_dac" % " ".join("code%d" % bit for bit in reversed(range(BITS))),
    ]

    # Code bits are bench ties at vdd or 0, picked from the swept code value. One DC
    # sweep starts each code from the last solution, where a fresh operating point per
    # code needs gmin stepping and takes about 3 s.
    for bit in range(BITS):
        lines.append("bcode%d code%d 0 v = %g * (floor((v(code) + 0.5) / %d) - 2 * floor((v(code) + 0.5) / %d))"
                     % (bit, bit, corner.vdd, 2 ** bit, 2 ** (bit + 1)))
    lines += ["", ".control", "dc vcode 0 %d 1" % (CODES - 1), "let supply = -i(vvddq)"]
    for code in range(CODES):
        lines.append("let level_%03d = v(vref)[%d]" % (code, code))
        lines.append("let supply_%03d = supply[%d]" % (code, code))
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
        raise ngspice.SimulationError("expected %d codes, got %d" % (CODES, len(levels)))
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
