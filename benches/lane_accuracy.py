#!/usr/bin/env python3
"""The held lane against the reference lane at one corner, side by side (make lane-accuracy)."""

import argparse
import re
import sys
from pathlib import Path

import numpy

# what the held form may move against the reference
EYE_HEIGHT_MV = 1.0
EYE_WIDTH_UI = 0.005
INSTANT_MEAN_PS = 1.0
INSTANT_WORST_PS = 3.0

CODES = ("pd_code", "pu_code", "vref_code", "trim_code")
SHOWN = ("errors", "bits_compared", "eye_height_mv", "eye_width_ui", "sample_rise_offset_ps",
         "sample_fall_offset_ps", "supply_noise_mv", "mos_devices", "time_points", "rejected_points",
         "iterations_per_point", "mos_evaluations_per_bit", "cpu_s")
SLICERS = ("rise", "fall")


class AccuracyError(Exception):
    pass


def figures(log):
    """Every 'name = number' line of a bench printout."""
    values = {}
    for line in Path(log).read_text().splitlines():
        match = re.fullmatch(r"\s*([a-z_0-9]+) = ([-+0-9.eE]+)\s*", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in CODES + SHOWN if name not in values]
    if missing:
        raise AccuracyError("%s prints no %s" % (log, ", ".join(missing)))
    return values


def decisions(path):
    """{(slicer, bit): (value, instant, offset from the eye centre, in ps)} from a lane's decisions file."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != ["slicer", "bit", "value", "instant_ps", "offset_ps"]:
        raise AccuracyError("%s has no decision header" % path)
    table = {}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            slicer, bit, value, instant, offset = words[0], int(words[1]), int(words[2]), float(words[3]), \
                float(words[4])
        except (IndexError, ValueError):
            raise AccuracyError("%s:%d: unreadable decision %r" % (path, number, line)) from None
        if slicer not in SLICERS or value not in (0, 1) or len(words) != 5 \
                or not (numpy.isfinite(instant) and numpy.isfinite(offset)):
            raise AccuracyError("%s:%d: unreadable decision %r" % (path, number, line))
        if (slicer, bit) in table:
            raise AccuracyError("%s:%d: bit %d decided twice by the %s slicer" % (path, number, bit, slicer))
        table[(slicer, bit)] = (value, instant, offset)
    if not table:
        raise AccuracyError("%s holds no decision" % path)
    return table


def compare(reference_folder, held_folder):
    """Rows of (figure, reference, held, difference, bound, within) and the overall verdict."""
    reference = figures(Path(reference_folder, "command.log"))
    held = figures(Path(held_folder, "command.log"))
    for code in CODES:
        if reference[code] != held[code]:
            raise AccuracyError("the runs trained to different %s: %g and %g" % (code, reference[code], held[code]))

    rows = []
    for name in SHOWN:
        bound = {"eye_height_mv": EYE_HEIGHT_MV, "eye_width_ui": EYE_WIDTH_UI}.get(name)
        difference = held[name] - reference[name]
        within = None if bound is None else abs(difference) <= bound
        rows.append((name, reference[name], held[name], difference, bound, within))

    old = decisions(Path(reference_folder, "decisions.txt"))
    new = decisions(Path(held_folder, "decisions.txt"))
    if set(old) != set(new):
        raise AccuracyError("the runs compared different bits: %d only in the reference, %d only in the held run"
                            % (len(set(old) - set(new)), len(set(new) - set(old))))
    changed = sum(old[key][0] != new[key][0] for key in old)
    rows.append(("decisions_changed", 0, changed, changed, 0, changed == 0))
    # The bounds hold the sampling instant against the eye centre, which is what the trained
    # rows judge; a delay common to the data and the strobe moves the absolute instants alone.
    for slicer in SLICERS:
        keys = sorted(key for key in old if key[0] == slicer)
        if not keys:
            raise AccuracyError("no decision of the %s slicer" % slicer)
        for column, label, bounded in ((2, "offset", True), (1, "instant", False)):
            shift = numpy.array([new[key][column] - old[key][column] for key in keys])
            worst = float(shift[numpy.argmax(numpy.abs(shift))])
            mean = float(shift.mean())
            rows.append(("%s_%s_mean_shift_ps" % (label, slicer), 0, mean, mean,
                         INSTANT_MEAN_PS if bounded else None, abs(mean) <= INSTANT_MEAN_PS if bounded else None))
            rows.append(("%s_%s_worst_shift_ps" % (label, slicer), 0, worst, worst,
                         INSTANT_WORST_PS if bounded else None, abs(worst) <= INSTANT_WORST_PS if bounded else None))
    return rows, all(row[5] for row in rows if row[5] is not None)


def table(rows):
    lines = ["%-32s %14s %14s %12s %8s  %s" % ("figure", "reference", "held", "difference", "bound", "")]
    for name, old, new, difference, bound, within in rows:
        verdict = "" if within is None else ("within" if within else "OUTSIDE")
        lines.append("%-32s %14.4g %14.4g %+12.4g %8s  %s"
                     % (name, old, new, difference, "" if bound is None else "%g" % bound, verdict))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", help="bench folder of the LANE_FORM=reference run")
    parser.add_argument("held", help="bench folder of the held run")
    arguments = parser.parse_args(argv)
    try:
        rows, within = compare(arguments.reference, arguments.held)
    except (AccuracyError, OSError) as error:
        print("lane accuracy failed: %s" % error, file=sys.stderr)
        return 2
    print("reference: %s\nheld:      %s" % (arguments.reference, arguments.held))
    print(table(rows))
    print("held form %s the reference's bounds" % ("within" if within else "OUTSIDE"))
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
