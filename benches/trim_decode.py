#!/usr/bin/env python3
"""Strobe trim decoder: every control net at every code against the tap and weight rule."""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import ngspice, strobe_trim  # noqa: E402

CODES = strobe_trim.CODES
BITS = strobe_trim.BITS
CONTROLS = sorted(strobe_trim.decoder_levels(0))

def deck(corner, folder):
    """A DC sweep of the trim's decoder over its codes, every decoder device from the netlist.

    The control nets drive only gates in the signal path, so the decoder alone sets their levels.
    """
    _, decoder, nets = strobe_trim.cut_subckts(Path(corner.netlist).read_text())
    text = [
        "* strobe trim decode, corner %s" % corner.name,
        corner.includes(),
        decoder,
        "vdd_supply vdd 0 %.4f" % corner.vdd,
        "vss_tie vss 0 0",
    ] + strobe_trim.code_sweep(range(CODES), corner.vdd)
    text += [
        "xdecoder %s %s vdd vss strobe_trim_decoder"
        % (" ".join("code%d" % bit for bit in reversed(range(BITS))), " ".join("cut_" + net for net in nets)),
        ".control",
        "dc vindex 0 %d 1" % (CODES - 1),
        "wrdata decode.txt v(code) %s" % " ".join("v(xdecoder.%s)" % net for net in CONTROLS),
        ".endc",
        ".end",
    ]
    path = Path(folder, "decode.sp")
    path.write_text("\n".join(text) + "\n")
    return path


def read_levels(path):
    """{code: {net: volts}} from the sweep's table; every code once, in order, every level a number."""
    table = ngspice.read_table(path, len(CONTROLS) + 1)
    codes = numpy.rint(table[1]).astype(int)
    if list(codes) != list(range(CODES)):
        raise ngspice.SimulationError("the decode sweep read codes %s, not 0 to %d" % (codes[:8], CODES - 1))
    levels = numpy.array(table[2:]).T
    if not numpy.all(numpy.isfinite(levels)):
        raise ngspice.SimulationError("a control level is not a number")
    return {int(code): dict(zip(CONTROLS, row)) for code, row in zip(codes, levels)}


def decode_errors(levels, vdd):
    """Control nets on the wrong side of half the supply, against strobe_trim.decoder_levels.

    Returns the count, the codes that hold one, and the smallest distance of any level from
    half the supply on its right side (negative when a net is wrong).
    """
    errors, codes, margin = 0, [], None
    for code in range(CODES):
        if code not in levels:
            raise ValueError("no levels for code %d" % code)
        rule = strobe_trim.decoder_levels(code)
        wrong = False
        for net, expected in rule.items():
            if net not in levels[code]:
                raise ValueError("no level for %s at code %d" % (net, code))
            distance = levels[code][net] - vdd / 2
            if expected != strobe_trim.HELD_HIGH:
                distance = -distance
            margin = distance if margin is None else min(margin, distance)
            if distance <= 0:
                errors += 1
                wrong = True
        if wrong:
            codes.append(code)
    return errors, codes, margin


def main():
    corner = ngspice.Corner()
    path = deck(corner, corner.directory)
    _, cpu = ngspice.run(path, corner.directory)
    levels = read_levels(Path(corner.directory, "decode.txt"))
    errors, codes, margin = decode_errors(levels, corner.vdd)
    print("codes_checked = %d" % len(levels))
    print("controls_checked = %d" % len(CONTROLS))
    print("decode_errors = %d" % errors)
    print("decode_error_codes = %d" % len(codes))
    print("decode_margin_v = %.4f" % margin)
    if codes:
        print("note: first codes with a control net on the wrong side: %s" % " ".join(map(str, codes[:8])))
    print("cpu_s = %.1f" % cpu)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError) as error:
        print("trim decode failed: %s" % error, file=sys.stderr)
        sys.exit(1)
