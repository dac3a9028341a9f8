"""Block results at one corner, as the model takes them."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import decap, energy, ngspice, legs, offset, strobe, strobe_trim, tx, tx_stimulus, vref as vref_bench  # noqa: E402
from model import supply as network  # noqa: E402

SETTINGS = ("long", "short")
BIAS_FRACTIONS = (0.2, 0.5, 0.75, 0.9, 1.0)
AC_FREQUENCY = 800e6
ODT_NETS = {"long": "vdd vdd", "short": "vdd vss"}


def pad_load_deck(corner, codes, strong_code):
    """Pad capacitance of the bare pad, the driver in both states and the ODT, and the ODT's V/I.

    Every pad has its own AC source on a common bias, so one AC run per bias gives them all,
    and one sweep of the bias gives every ODT's V/I. The ODT keeps its predrivers, whose output
    resistance sits behind the legs' gate-drain capacitance: held gates read 1.8 fF more at tt.
    """
    vdd = corner.vdd
    instances = [
        "xesd esd_pad esd_core vddq vss pad_esd",
        tx.driver_instance("drvlow", "vss", codes, "drvlow_pad").strip(),
        tx.driver_instance("drvhigh", "vdd", codes, "drvhigh_pad").strip(),
    ]
    odt = {}
    for setting in SETTINGS:
        for tag, code in ((setting, codes["pu_code"]), (setting + "_strong", strong_code)):
            odt[tag] = "odt_%s" % tag
            instances.append("x%s %s_pad %s_core %s %s vdd vddq vss rx_term"
                             % (odt[tag], odt[tag], odt[tag], ODT_NETS[setting],
                                ngspice.code_nets(code, 6)))
    names = ["esd", "drvlow", "drvhigh"] + list(odt.values())
    lines = ["* pad load and ODT, corner %s" % corner.name, corner.includes(),
             '.include "%s"' % (ngspice.ROOT / "circuits" / "rx_term.spice"),
             tx.supplies().strip()]
    lines += instances
    lines.append("vbias bias 0 dc %.4f" % (vdd / 2))
    lines += ["v%s %s_pad bias dc 0 ac 1" % (name, name) for name in names]
    lines.append(".control")
    for index, fraction in enumerate(BIAS_FRACTIONS):
        lines.append("alter vbias dc = %.6g" % (fraction * vdd))
        lines.append("ac lin 1 %g %g" % (AC_FREQUENCY, AC_FREQUENCY))
        for name in names:
            lines.append("let cap_%s_%d = -imag(i(v%s)) / (2 * pi * %g)" % (name, index, name, AC_FREQUENCY))
            lines.append("print cap_%s_%d" % (name, index))
    lines.append("dc vbias 0 %.6g %.6g" % (vdd, tx.IV_STEP))
    for tag, name in odt.items():
        lines.append("wrdata %s_iv.txt i(v%s)" % (name, name))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names, odt


def pad_load(corner, folder, codes, strong_code):
    folder = Path(folder)
    text, names, odt = pad_load_deck(corner, codes, strong_code)
    deck = folder / "pad_load.sp"
    deck.write_text(text)
    log, _ = ngspice.run(deck, folder)
    keys = ["cap_%s_%d" % (name, index) for name in names for index in range(len(BIAS_FRACTIONS))]
    values = ngspice.printed(log, keys)
    capacitance = {name: [values["cap_%s_%d" % (name, index)] for index in range(len(BIAS_FRACTIONS))]
                   for name in names}
    for name, series in capacitance.items():
        if not all(0 < value < 5e-12 for value in series):
            raise ngspice.SimulationError("pad capacitance of %s out of range: %s" % (name, series))
    result = {
        "bias_v": [fraction * corner.vdd for fraction in BIAS_FRACTIONS],
        "esd_farad": capacitance["esd"],
        "driver_farad": [(low + high) / 2 for low, high in
                         zip(capacitance["drvlow"], capacitance["drvhigh"])],
        "odt_farad": {setting: capacitance[odt[setting]] for setting in SETTINGS},
    }
    odt_iv = {}
    for tag, name in odt.items():
        pad, current = ngspice.read_table(folder / ("%s_iv.txt" % name), 1)
        # a pull-up pushes current into the source's positive node, which ngspice reads positive
        odt_iv[tag] = {"pad_v": pad.tolist(), "current_a": current.tolist()}
        middle = numpy.interp(corner.vdd / 2, pad, current)
        if not middle > 0:
            raise ngspice.SimulationError("ODT %s sources no current at VDDQ/2" % tag)
    return result, odt_iv


def slicer_offset(corner, folder):
    values = offset.nominal_offset(corner, folder)
    return {"rise": float(values["rise"]), "fall": float(values["fall"])}


# block runs at once within one bench
WORKERS = 3


def part(folder, name):
    """A subfolder of the block runs, made if needed."""
    path = Path(folder, name)
    path.mkdir(parents=True, exist_ok=True)
    return path


# the strobe trim's curve for the model: every eighth code and the last, interpolated between
TRIM_CURVE_CODES = list(range(0, 256, 8)) + [255]


def measure(corner, folder, setting="long", choose_codes=None, supply_currents=False, supply_sensitivity=False,
            trim_curve=False):
    """Run the block benches at the corner and return what the model takes (SI units).

    Keys: corner, vdd, setting; pd_code, pu_code, pd_table, pu_table (leg sweep);
    tx (pad edges, clock-to-pad and levels of the tx_dq bench); driver_iv (nominal
    codes, and "pd_weak" with the pull-down one code weak); odt_iv per setting, and
    "<setting>_strong" one code strong; pad (capacitance against bias of the bare pad,
    the driver and the ODT); slicer_offset_v (rise, fall); strobe (delay of both
    edges and clk_rise duty); vref_levels_v (128 codes). choose_codes, given the
    leg sweep, returns the codes to measure the driver and ODT at (default: the
    nearest to 240 ohm). supply_currents adds the decap and the blocks' supply
    currents for the package network (key supply), and supply_sensitivity also the
    delays' change with VDD, which only the model bench prints. trim_curve adds the strobe
    trim's delay at TRIM_CURVE_CODES (key trim: codes, rise_s, fall_s). Raises SimulationError
    when a simulation fails or a result is out of range.
    """
    if setting not in SETTINGS:
        raise ValueError("setting must be long or short, not %r" % (setting,))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Independent runs go on at the same time, each in its own folder, because every run
    # writes its own .spiceinit and decks. The codes decide what the second group measures.
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        first = {
            "levels": pool.submit(vref_bench.levels, corner, part(folder, "vref")),
            "offset": pool.submit(slicer_offset, corner, part(folder, "offset")),
        }
        if supply_currents or supply_sensitivity:
            first["decap"] = pool.submit(decap.measure, corner, part(folder, "decap"))
        if trim_curve:
            first["trim"] = pool.submit(strobe_trim.measure, corner, part(folder, "trim"), TRIM_CURVE_CODES, False)
        sweep = legs.leg_sweep(corner, folder)
        codes = {"pd_code": sweep["pd_code"], "pu_code": sweep["pu_code"]}
        if choose_codes is not None:
            codes = choose_codes(sweep)
        if not (1 < codes["pd_code"] and codes["pu_code"] < 63):
            raise ngspice.SimulationError("codes %s leave no room for a one-code calibration error" % codes)
        weak = {"pd_code": codes["pd_code"] - 1, "pu_code": codes["pu_code"]}

        second = {
            "edges": pool.submit(tx.transient, corner, part(folder, "tx"), codes),
            "nominal": pool.submit(tx.output_iv, corner, part(folder, "iv_nominal"), codes, "nominal"),
            "pd_weak": pool.submit(tx.output_iv, corner, part(folder, "iv_weak"), weak, "pd_weak"),
            "pad": pool.submit(pad_load, corner, part(folder, "pad"), codes, codes["pu_code"] + 1),
            "strobe": pool.submit(strobe.measure, corner, part(folder, "strobe"), codes["pu_code"]),
        }
        if supply_currents or supply_sensitivity:
            second["supply"] = pool.submit(energy.supply_currents, corner, part(folder, "supply"), codes,
                                           sensitivity=supply_sensitivity)
        done = {name: job.result() for name, job in {**first, **second}.items()}

    edges = done["edges"]
    if edges["errors"]:
        raise ngspice.SimulationError("tx bench read %d bits wrong at the pad" % edges["errors"])
    edges["clock_to_pad_assumed_s"] = tx_stimulus.CLOCK_TO_PAD
    edges["far_ohm"] = tx.FAR_OHM
    edges["far_farad"] = tx.FAR_CAP

    driver_iv = {"nominal": done["nominal"], "pd_weak": done["pd_weak"]}
    for iv in driver_iv.values():
        tx.check_iv(iv, corner.vdd)
    pad, odt_iv = done["pad"]

    figures = done["strobe"]
    strobe_figures = {"delay_rise_s": figures["delay_rise_ps"] * 1e-12,
                      "delay_fall_s": figures["delay_fall_ps"] * 1e-12,
                      "duty_pct": figures["duty_pct"]}

    levels = done["levels"]
    if len(levels) != vref_bench.CODES or not all(math.isfinite(level) for level in levels):
        raise ngspice.SimulationError("Vref sweep gave %d levels" % len(levels))

    result = {
        "corner": corner.name,
        "vdd": corner.vdd,
        "setting": setting,
        "pd_code": codes["pd_code"],
        "pu_code": codes["pu_code"],
        "pd_table": list(sweep["pd_table"]),
        "pu_table": list(sweep["pu_table"]),
        "tx": edges,
        "driver_iv": driver_iv,
        "odt_iv": odt_iv,
        "pad": pad,
        "slicer_offset_v": done["offset"],
        "strobe": strobe_figures,
        "vref_levels_v": list(levels),
    }
    if trim_curve:
        curve = done["trim"]
        result["trim"] = {"codes": [int(code) for code in curve["codes"]], "rise_s": list(curve["rise"]),
                          "fall_s": list(curve["fall"])}
    if supply_currents or supply_sensitivity:
        figures_of_decap = done["decap"]
        runs = done["supply"]
        result["supply"] = {"currents": runs["currents"], "decap": network.decap_from_figures(figures_of_decap),
                            "decap_figures": figures_of_decap, "cpu_s": runs["cpu_s"]}
        if "sensitivity" in runs:
            result["supply"]["sensitivity"] = runs["sensitivity"]
    return result
