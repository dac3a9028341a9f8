#!/usr/bin/env python3
"""Leg impedance against trim code, and V/I at the pad levels, for one corner."""

import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import ngspice  # noqa: E402

TARGET_OHM = 240.0
CODES = range(64)
BITS = 6

# pad levels as fractions of VDDQ (far-pad levels at 1.2 V, ratiometric)
PULLUP_LEVELS = {
    "calibration": 0.5,
    "long_low": 0.88 / 1.2,
    "long_centre": 1.04 / 1.2,
    "long_high": 1.0 - 0.005 / 1.2,
    "short_low": 0.25 / 1.2,
    "short_centre": 0.73 / 1.2,
}
PULLDOWN_LEVELS = {
    "calibration": 0.5,
    "short_low": 0.2 / 1.2,
    "near_zero": 0.005 / 1.2,
}


def bits(code):
    """Code bits MSB first, as supply net names."""
    return ngspice.code_nets(code, BITS)


def code_lines(name, code, pulldown):
    """Kit cells driving the active side's code and the idle side's zero; returns (text, pu nets, pd nets)."""
    pu_code, pd_code = (0, code) if pulldown else (code, 0)
    pu_text, pu = ngspice.code_drivers("%s_puc" % name, pu_code, BITS)
    pd_text, pd = ngspice.code_drivers("%s_pdc" % name, pd_code, BITS)
    return pu_text + pd_text, pu, pd


def leg_pair(name, code, pulldown, pad):
    """A predriver driving one drv_leg, with the pad at node `pad`, and its code drivers."""
    data = "vss" if pulldown else "vdd"
    drivers, pu, pd = code_lines(name, code, pulldown)
    gates_up = " ".join("%s_pu%d" % (name, k) for k in range(BITS - 1, -1, -1))
    gates_down = " ".join("%s_pd%d" % (name, k) for k in range(BITS - 1, -1, -1))
    return drivers + ("X%s_pre %s vdd %s %s %s %s vdd vss predriver\n"
                      "X%s_leg %s %s %s vddq vss drv_leg\n"
                      % (name, data, pu, pd, gates_up, gates_down, name, pad, gates_up, gates_down))


def supplies(vdd):
    return "VDD vdd 0 %.6g\nVDDQ vddq 0 %.6g\nVSS vss 0 0\n" % (vdd, vdd)


def includes(corner):
    """The corner's models and cells, and the kit cells that drive the codes."""
    return corner.includes() + '.include "%s"\n' % ngspice.STDCELLS


def sweep_deck(corner):
    """Each finger alone, and all off, for both sides, with every pad held at VDDQ/2.

    One predriver per side runs at code 63 and each leg instance takes one finger's
    gate from it, with the other gates at their off rail. That keeps the deck small.
    """
    lines = ["* leg impedance against trim code\n", includes(corner), supplies(corner.vdd),
             "VMID mid 0 %.6g\n" % (corner.vdd / 2)]
    for side, pulldown in (("pd", True), ("pu", False)):
        up = ["%s_pug%d" % (side, k) for k in range(BITS - 1, -1, -1)]
        down = ["%s_pdg%d" % (side, k) for k in range(BITS - 1, -1, -1)]
        data = "vss" if pulldown else "vdd"
        drivers, pu, pd = code_lines(side, (1 << BITS) - 1, pulldown)
        lines.append(drivers)
        lines.append("X%s_pre %s vdd %s %s %s %s vdd vss predriver\n"
                     % (side, data, pu, pd, " ".join(up), " ".join(down)))
        for name, finger in [(side + "_off", None)] + [("%s_f%d" % (side, k), k) for k in range(BITS)]:
            gates_up = ["vdd"] * BITS
            gates_down = ["vss"] * BITS
            if finger is not None:
                position = BITS - 1 - finger
                if pulldown:
                    gates_down[position] = down[position]
                else:
                    gates_up[position] = up[position]
            lines.append("V%s %s_pad mid 0\n" % (name, name))
            lines.append("X%s_leg %s_pad %s %s vddq vss drv_leg\n"
                         % (name, name, " ".join(gates_up), " ".join(gates_down)))
    lines.append(".control\nop\n")
    for side in ("pd", "pu"):
        lines.append("print i(v%s_off)\n" % side)
        for k in range(BITS):
            lines.append("print i(v%s_f%d)\n" % (side, k))
    lines.append(".endc\n.end\n")
    return "".join(lines)


def resistances(log, vdd, side):
    """V/I of every code at VDDQ/2; code 0 is open (inf).

    The pad is held by a source, so the fingers are independent and the current
    of a code is the off-state current plus the added current of each finger on.
    """
    names = ["i(v%s_off)" % side] + ["i(v%s_f%d)" % (side, k) for k in range(BITS)]
    currents = [abs(value) for value in ngspice.printed(log, names).values()]
    off, fingers = currents[0], [current - currents[0] for current in currents[1:]]
    for k, current in enumerate(fingers):
        if not current > 0:
            raise ngspice.SimulationError("%s finger %d adds no current" % (side, k))
    for k in range(1, BITS):
        if not 1.5 < fingers[k] / fingers[k - 1] < 2.5:
            raise ngspice.SimulationError("%s finger %d is not twice finger %d" % (side, k, k - 1))
    table = [math.inf]
    for code in CODES[1:]:
        current = off + sum(fingers[k] for k in range(BITS) if code >> k & 1)
        table.append(vdd / 2 / current)
    return table


def nearest_code(table, target=TARGET_OHM):
    """Code whose resistance is nearest the target; the lower code wins a tie."""
    finite = [(abs(ohm - target), code) for code, ohm in enumerate(table) if math.isfinite(ohm)]
    if not finite:
        raise ValueError("no code with a finite resistance")
    return min(finite)[1]


def leg_sweep(corner, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "leg_sweep.sp"
    deck.write_text(sweep_deck(corner))
    log, _ = ngspice.run(deck, folder)
    pd_table = resistances(log, corner.vdd, "pd")
    pu_table = resistances(log, corner.vdd, "pu")
    pd_code = nearest_code(pd_table)
    pu_code = nearest_code(pu_table)
    return {"pd_code": pd_code, "pu_code": pu_code,
            "pd_table": pd_table, "pu_table": pu_table,
            "pd_ohm": pd_table[pd_code], "pu_ohm": pu_table[pu_code]}


def linearity_deck(corner, codes, step=0.01):
    vdd = corner.vdd
    return "".join([
        "* leg V/I at the pad levels\n", includes(corner), supplies(vdd),
        "VLPD lpd_pad 0 0\nVLPU lpu_pad 0 0\n",
        leg_pair("lpd", codes["pd_code"], True, "lpd_pad"),
        leg_pair("lpu", codes["pu_code"], False, "lpu_pad"),
        ".control\n",
        "dc VLPD 0 %.6g %.6g\nwrdata leg_pd.txt i(VLPD)\n" % (vdd, step),
        "dc VLPU 0 %.6g %.6g\nwrdata leg_pu.txt i(VLPU)\n" % (vdd, step),
        ".endc\n.end\n"])


def level_resistances(pad, current, vdd, levels, pulldown):
    """V/I across the leg at each level (fraction of VDDQ), from a pad sweep."""
    pad = numpy.asarray(pad, dtype=float)
    current = numpy.abs(numpy.asarray(current, dtype=float))
    if pad.ndim != 1 or pad.size < 2 or pad.shape != current.shape or numpy.any(numpy.diff(pad) <= 0):
        raise ngspice.SimulationError("pad sweep is empty or out of order")
    result = {}
    for level, fraction in levels.items():
        voltage = fraction * vdd
        if not pad[0] <= voltage <= pad[-1]:
            raise ngspice.SimulationError("level %s at %.3f V is outside the sweep" % (level, voltage))
        across = voltage if pulldown else vdd - voltage
        flowing = numpy.interp(voltage, pad, current)
        if not flowing > 0:
            raise ngspice.SimulationError("leg draws no current at %s" % level)
        result[level] = across / flowing
    return result


def linearity(corner, folder, codes):
    """V/I of the pull-down and pull-up leg at each pad level, at the given codes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "leg_linearity.sp"
    deck.write_text(linearity_deck(corner, codes))
    ngspice.run(deck, folder)
    result = {}
    for tag, levels in (("pd", PULLDOWN_LEVELS), ("pu", PULLUP_LEVELS)):
        pad, current = ngspice.read_table(folder / ("leg_%s.txt" % tag), 1)
        result[tag] = level_resistances(pad, current, corner.vdd, levels, tag == "pd")
    return result


def main():
    corner = ngspice.Corner()
    sweep = leg_sweep(corner, corner.directory)
    for name in ("pd_code", "pu_code"):
        print("%s = %d" % (name, sweep[name]))
    for name in ("pd_ohm", "pu_ohm"):
        print("%s = %.2f" % (name, sweep[name]))
    print("pd_ohm_code63 = %.2f" % sweep["pd_table"][63])
    print("pu_ohm_code63 = %.2f" % sweep["pu_table"][63])

    # The sweep adds finger currents; the linearity deck runs the chosen codes whole,
    # so its calibration level must give the same resistance.
    table = linearity(corner, corner.directory, sweep)
    for tag in ("pd", "pu"):
        direct = table[tag]["calibration"]
        if abs(direct / sweep[tag + "_ohm"] - 1) > 0.01:
            raise ngspice.SimulationError("%s leg: %.2f ohm at code %d whole, %.2f ohm from the fingers"
                                          % (tag, direct, sweep[tag + "_code"], sweep[tag + "_ohm"]))
    for tag in ("pd", "pu"):
        for level, ohm in table[tag].items():
            print("%s_%s_ohm = %.2f" % (tag, level, ohm))
        values = list(table[tag].values())
        print("%s_min_ohm = %.2f" % (tag, min(values)))
        print("%s_max_ohm = %.2f" % (tag, max(values)))


if __name__ == "__main__":
    main()
