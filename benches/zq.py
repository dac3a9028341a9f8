#!/usr/bin/env python3
"""ZQ calibration at one corner, judged on the legs at the codes that the logic finds."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import icarus, legs, ngspice, zq_comp  # noqa: E402
from model import zq_loop  # noqa: E402

# The zq_comp row bounds the trip error at 5 mV (3 sigma); this bench has no mismatch, so it
# searches with the nominal trip point moved by that bound on each side.
TRIP_BOUND_V = 5e-3
SEARCHES = {"plus": TRIP_BOUND_V, "minus": -TRIP_BOUND_V}

# wider than the zq_comp bench, so a large nominal error still shows as a number
COMPARATOR_WINDOW = 0.16
COMPARATOR_STEPS = 11

DRIVER_LEGS = 5
TARGETS = {
    "driver_pulldown_ohm": 240.0 / DRIVER_LEGS,
    "driver_pullup_ohm": 240.0 / DRIVER_LEGS,
    "odt_long_ohm": 240.0 / DRIVER_LEGS,
    "odt_short_ohm": 240.0,
}
SWEEP_STEP = 0.01


def comparator_model(result):
    """Trip error (V) and polarity for the model; a comparator that never changes side is stuck."""
    if result["polarity"] == 0:
        return (-math.inf if result["stuck"] else math.inf), 1
    return result["trip_v"] - result["vmid"], result["polarity"]


def comparator_tables(sweep, vddq, trip_v, polarity):
    """The model comparator's decisions at every code of both phases, from the leg sweep."""
    pd_compare = zq_loop.pulldown_compare(sweep["pd_table"], vddq, trip_v, polarity)
    pu_compare = zq_loop.pullup_compare(sweep["pu_table"], sweep["pd_table"], vddq, trip_v, polarity)
    return pd_compare, pu_compare


def search(folder, sweep, vddq, trip_v, polarity):
    """zq_cal in Icarus around the model's decisions with this trip error."""
    return icarus.run_zq(folder, *comparator_tables(sweep, vddq, trip_v, polarity))


def stage(name, code, pulldown, pad, legs_count, sweep="0"):
    """Predriver and drv_leg pairs on one pad, the pad's ESD, its ammeter from the sweep node and the code drivers."""
    data = "vss" if pulldown else "vdd"
    drivers, pu, pd = legs.code_lines(name, code, pulldown)
    gates_up = " ".join("%s_pu%d" % (name, k) for k in range(legs.BITS - 1, -1, -1))
    gates_down = " ".join("%s_pd%d" % (name, k) for k in range(legs.BITS - 1, -1, -1))
    multiplier = " m=%d" % legs_count if legs_count > 1 else ""
    return drivers + ("V%s %s %s 0\n"
                      "X%s_pre %s vdd %s %s %s %s vdd vss predriver%s\n"
                      "X%s_leg %s %s %s vddq vss drv_leg%s\n"
                      "X%s_esd %s %s_core vddq vss pad_esd\n"
                      % (name, pad, sweep, name, data, pu, pd, gates_up, gates_down, multiplier,
                         name, pad, gates_up, gates_down, multiplier, name, pad, name))


def termination(name, code, long_setting, pad, sweep="0"):
    """rx_term on one pad in the long or short setting, its code from kit cells, and its ammeter from the sweep node."""
    drivers, nets = ngspice.code_drivers("%s_puc" % name, code, legs.BITS)
    return drivers + ("V%s %s %s 0\n"
                      "X%s_term %s %s_core vdd %s %s vdd vddq vss rx_term\n"
                      % (name, pad, sweep, name, pad, name, "vdd" if long_setting else "vss", nets))


# name, pull-down, legs, figures; the ODT is judged on rx_term itself, in each setting
STAGES = (
    ("dpd", True, DRIVER_LEGS, ("driver_pulldown_ohm",)),
    ("dpu", False, DRIVER_LEGS, ("driver_pullup_ohm",)),
)
TERMINATIONS = (
    ("odt_long", True, ("odt_long_ohm",)),
    ("odt_short", False, ("odt_short_ohm",)),
)


def judge_deck(corner, pd_code, pu_code):
    """One DC sweep of every pad: the five-leg driver both ways, and rx_term in both settings, at the codes.

    The stages are independent, so each pad hangs on its own ammeter from one swept node, and a
    sweep point evaluates the deck once for all of them.
    """
    lines = ["* legs at the calibrated codes\n", legs.includes(corner),
             '.include "%s"\n' % (ngspice.ROOT / "circuits" / "rx_term.spice"), legs.supplies(corner.vdd),
             "VSWEEP sweep 0 0\n"]
    for name, pulldown, count, _ in STAGES:
        lines.append(stage(name, pd_code if pulldown else pu_code, pulldown, name + "_pad", count, "sweep"))
    for name, long_setting, _ in TERMINATIONS:
        lines.append(termination(name, pu_code, long_setting, name + "_pad", "sweep"))
    lines.append(".control\n")
    lines.append("dc VSWEEP 0 %.6g %.6g\n" % (corner.vdd, SWEEP_STEP))
    for name in [stage[0] for stage in STAGES] + [term[0] for term in TERMINATIONS]:
        lines.append("wrdata %s.txt i(V%s)\n" % (name, name))
    lines.append(".endc\n.end\n")
    return "".join(lines)


def level_table(pad, current, vdd, pulldown):
    """V/I at every pad level of both settings and at VDDQ/2; a leg that is off reads infinite."""
    levels = legs.PULLDOWN_LEVELS if pulldown else legs.PULLUP_LEVELS
    try:
        return legs.level_resistances(pad, current, vdd, levels, pulldown)
    except ngspice.SimulationError as error:
        if "draws no current" not in str(error):
            raise
        return {level: math.inf for level in levels}


def worst(values, target):
    """The value farthest from the target in relative terms; the first of equals."""
    values = list(values)
    if not values:
        raise ValueError("no value to judge")
    for value in values:
        if math.isnan(value) or value <= 0:
            raise ValueError("%r is not a resistance" % (value,))
    return max(values, key=lambda value: abs(value / target - 1))


def judge(corner, folder, pd_code, pu_code):
    """The four figures at one code set, each the worst over its pad levels."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "zq_legs.sp"
    deck.write_text(judge_deck(corner, pd_code, pu_code))
    ngspice.run(deck, folder)
    figures = {}
    sweeps = [(name, pulldown, names) for name, pulldown, _, names in STAGES]
    sweeps += [(name, False, names) for name, _, names in TERMINATIONS]
    for name, pulldown, names in sweeps:
        pad, current = ngspice.read_table(folder / ("%s.txt" % name), 1)
        table = level_table(pad, current, corner.vdd, pulldown)
        for figure in names:
            figures[figure] = worst(table.values(), TARGETS[figure])
    return figures


def open_flagged(result):
    """1 when a calibration against an open ZQ pin ended as it must: zq_error set, zq_done clear."""
    for name in ("zq_error", "zq_done"):
        if result.get(name) not in (0, 1):
            raise ValueError("the open-pin search gave %s = %r" % (name, result.get(name)))
    return int(result["zq_error"] == 1 and result["zq_done"] == 0)


def open_search(folder, sweep, vddq, trip_v, polarity):
    """zq_cal in Icarus with the ZQ pin open: zq sits at 0 V, below the trip point at every code."""
    pd_compare = zq_loop.pulldown_compare(sweep["pd_table"], vddq, trip_v, polarity, zq_ohm=math.inf)
    _, pu_compare = comparator_tables(sweep, vddq, trip_v, polarity)
    return icarus.run_zq(folder, pd_compare, pu_compare)


def printable(value):
    """A leg that draws no current at all prints as 1e12 ohm, so its row fails as a number."""
    return value if math.isfinite(value) else 1e12


def main():
    corner = ngspice.Corner()
    folder = corner.directory
    started = ngspice.cpu_seconds()

    # leg tables and the comparator, on transistors at the corner
    sweep = legs.leg_sweep(corner, folder / "legs")
    comparator = zq_comp.measure(corner, folder / "comparator", COMPARATOR_WINDOW, COMPARATOR_STEPS)
    nominal, polarity = comparator_model(comparator)

    # the logic around the model, then the legs at the codes it leaves
    results = {}
    for tag, shift in SEARCHES.items():
        found = search(folder / ("icarus_" + tag), sweep, corner.vdd, nominal + shift, polarity)
        found["figures"] = judge(corner, folder / ("legs_" + tag), found["pd_code"], found["pu_code"])
        results[tag] = found

    opened = open_search(folder / "icarus_open", sweep, corner.vdd, nominal, polarity)

    for figure, target in TARGETS.items():
        value = worst([results[tag]["figures"][figure] for tag in SEARCHES], target)
        print("%s = %.3f" % (figure, printable(value)))
    print("comparator_trip_error_mv = %.3f" % (printable(nominal) * 1e3))
    print("comparator_polarity = %d" % polarity)
    for tag in SEARCHES:
        found = results[tag]
        for name in ("pd_code", "pu_code", "zq_done", "zq_error"):
            print("%s_%s = %d" % (name, tag, found[name]))
        for figure in TARGETS:
            print("%s_%s = %.3f" % (figure, tag, printable(found["figures"][figure])))
    print("open_zq_flagged = %d" % open_flagged(opened))
    print("open_zq_pd_code = %d" % opened["pd_code"])
    print("sweep_pd_code = %d" % sweep["pd_code"])
    print("sweep_pu_code = %d" % sweep["pu_code"])
    print("cpu_s = %.1f" % (ngspice.cpu_seconds() - started))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, icarus.IcarusError, ValueError) as error:
        print("zq: %s" % error, file=sys.stderr)
        sys.exit(1)
