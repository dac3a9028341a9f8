#!/usr/bin/env python3
"""Strobe path bench: DQS pads to the sampler clocks at 800 MHz."""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import fingers, legs, ngspice  # noqa: E402

PERIOD = 1.25e-9
EDGE = 80e-12
SOURCE_OHM = 130
# The run starts from its operating point, so the first edge comes half a period after SETTLE.
# The slow drift that WARMUP waits out follows the edges, not time.
SETTLE = 0.0
MEASURED = 5
WARMUP = 3
MAX_STEP = 10e-12
SAMPLERS = 8
IN_LEVEL = 1.04
VREF_LEVEL = 1.0

# The ODT predrivers only hold the DQS pads' leg gates, so rx_term_held stands for them. The trim
# stays whole: held at code 0 it moved both delays by 0.36 ps at tt.
PARENTS = ["rx_term_held", "strobe_tree", "strobe_path"]


def strobe_source(name, node, stop, inverted):
    """POD bench driver: 0 to vddq steps with 80 ps ramps behind 130 ohm, near a 48 ohm driver plus the long line's 91 ohm."""
    level = [1, 0] if inverted else [0, 1]
    points = ["0 {%d*vdd}" % level[0]]
    half = PERIOD / 2
    index = round(SETTLE / half) + 1
    while index * half < stop:
        start = index * half - EDGE / 2
        before, after = level[(index - 1) % 2], level[index % 2]
        points.append("%.4e {%d*vdd} %.4e {%d*vdd}" % (start, before, start + EDGE, after))
        index += 1
    return "\n".join([
        "v%s %s_src 0 pwl(%s)" % (name, name, " ".join(points)),
        "r%s %s_src %s %d" % (name, name, node, SOURCE_OHM),
    ])


def samplers():
    lines = ["vin_level in_level 0 %.3f" % IN_LEVEL,
             "vref_level vref_level 0 %.3f" % VREF_LEVEL,
             "rvref vref_level vref 200"]
    for index in range(SAMPLERS):
        lines.append("rin%d in_level in%d 100" % (index, index))
        lines.append("xs%d in%d vref ck_p ck_n q_rise%d q_fall%d vdd vss sampler"
                     % (index, index, index, index))
    return "\n".join(lines)


def measures(first, vdd):
    """One measure per edge: pad crossing to the slicer clock, stage by stage, over MEASURED periods."""
    half = "%.4f" % (vdd / 2)
    lines = [
        "let pad = v(dqs_t) - v(dqs_c)",
        "let core = v(xpath.core_t) - v(xpath.core_c)",
        "let receiver = v(xpath.rx_p) - v(xpath.rx_n)",
        "let strobe = v(ck_p) - v(ck_n)",
        "let clock_rise = v(xs0.clk_rise)",
        "let clock_fall = v(xs0.clk_fall)",
    ]
    for k in range(MEASURED):
        rise = first + k * PERIOD
        fall = rise + PERIOD / 2
        window = "td=%.4e" % (rise - EDGE)
        window_fall = "td=%.4e" % (fall - EDGE)
        # The clock rises 0.4 to 0.55 ns after the pad at trim code 0, and at ss the previous
        # high phase can end just after the pad edge, so the fall that ends this high phase
        # is looked for from a quarter period on.
        window_high = "td=%.4e" % (rise + PERIOD / 4)
        lines += [
            "meas tran delay_rise%d trig pad val=0 rise=1 %s targ clock_rise val=%s rise=1 %s"
            % (k, window, half, window),
            "meas tran delay_fall%d trig pad val=0 fall=1 %s targ clock_fall val=%s rise=1 %s"
            % (k, window_fall, half, window_fall),
            "meas tran high%d trig clock_rise val=%s rise=1 %s targ clock_rise val=%s fall=1 %s"
            % (k, half, window, half, window_high),
            "meas tran period%d trig clock_rise val=%s rise=1 %s targ clock_rise val=%s rise=2 %s"
            % (k, half, window, half, window),
            "meas tran strobe_high%d trig strobe val=0 rise=1 %s targ strobe val=0 fall=1 %s"
            % (k, window, window),
            "meas tran receiver%d trig core val=0 rise=1 %s targ receiver val=0 rise=1 %s"
            % (k, window, window),
            "meas tran buffer%d trig receiver val=0 rise=1 %s targ strobe val=0 rise=1 %s"
            % (k, window, window),
            "meas tran clock%d trig strobe val=0 rise=1 %s targ clock_rise val=%s rise=1 %s"
            % (k, window, half, window),
        ]
    start = first - EDGE
    stop = start + MEASURED * PERIOD
    lines += [
        "meas tran ck_high max v(ck_p) from=%.4e to=%.4e" % (start, stop),
        "meas tran ck_low min v(ck_p) from=%.4e to=%.4e" % (start, stop),
        "meas tran path_current avg i(vdd_path) from=%.4e to=%.4e" % (start, stop),
    ]
    return "\n".join(lines)


def deck(corner, folder, pu_code, trim_code=0):
    first = SETTLE + WARMUP * PERIOD + PERIOD / 2
    stop = first + (MEASURED + 1) * PERIOD
    text = [
        "* strobe path, corner %s" % corner.name,
        fingers.includes(corner, folder),
        '.include "%s"' % ngspice.STDCELLS,
    ]
    text += ['.include "%s"' % (ngspice.ROOT / "circuits" / (parent + ".spice")) for parent in PARENTS]
    text += [
        "",
        "* supplies, the strobe path on its own vdd to read its current",
        "vdd_supply vdd 0 {vdd}",
        "vdd_path vdd_strobe 0 {vdd}",
        "vddq_supply vddq 0 {vdd}",
        "vss_tie vss 0 0",
        "",
        "* The path is enabled from the operating point on, so the bias starts settled",
        "* and the strobe needs only a short warm-up.",
        "xen_buf en vdd vdd vss sg13g2_buf_4",
        "",
        "* DQS bench drivers",
        strobe_source("dqs_t", "dqs_t", stop, False),
        strobe_source("dqs_c", "dqs_c", stop, True),
        "",
        "xpath dqs_t dqs_c en vdd vdd %s %s ck_p ck_n vdd_strobe vddq vss strobe_path"
        % (ngspice.code_nets(pu_code, 6), ngspice.code_nets(trim_code, 8)),
        "",
        "* eight samplers on the strobe tree",
        samplers(),
        "",
        ".option method=gear",
        ".control",
        "tran %.4e %.4e 0 %.4e" % (MAX_STEP, stop, MAX_STEP),
        measures(first, corner.vdd),
        ".endc",
        ".end",
    ]
    path = Path(folder, "strobe.sp")
    path.write_text("\n".join(text) + "\n")
    return path


def spread(values):
    return max(values) - min(values)


def measure(corner, folder, pu_code, trim_code=0):
    """Strobe path figures at this corner: delays, duty and skew (ps or %), means and spreads over the periods."""
    log, cpu = ngspice.run(deck(corner, folder, pu_code, trim_code), folder, timeout=3000)
    return figures_from(log, cpu)


def figures_from(log, cpu):
    """The figures of measure() from the printout of a strobe deck."""
    names = []
    for k in range(MEASURED):
        names += ["%s%d" % (kind, k) for kind in
                  ("delay_rise", "delay_fall", "high", "strobe_high", "period", "receiver", "buffer",
                   "clock")]
    names += ["ck_high", "ck_low", "path_current"]
    values = ngspice.printed(log, names)

    def series(kind, scale=1e12):
        return [values["%s%d" % (kind, k)] * scale for k in range(MEASURED)]

    rise = series("delay_rise")
    fall = series("delay_fall")
    duty = [100 * high / period for high, period in zip(series("high"), series("period"))]
    strobe_duty = [100 * high / PERIOD for high in series("strobe_high", 1)]
    skew = [late - early for late, early in zip(fall, rise)]
    figures = {}
    for name, values_of in (("delay_rise_ps", rise), ("delay_fall_ps", fall), ("duty_pct", duty),
                            ("strobe_duty_pct", strobe_duty), ("edge_skew_ps", skew),
                            ("receiver_ps", series("receiver")), ("buffer_ps", series("buffer")),
                            ("clock_ps", series("clock"))):
        figures[name] = sum(values_of) / len(values_of)
        figures[name + "_spread"] = spread(values_of)
    figures["period_ps"] = sum(series("period")) / MEASURED
    figures["swing_mv"] = (values["ck_high"] - values["ck_low"]) * 1e3
    figures["ck_high_v"] = values["ck_high"]
    figures["current_ma"] = -values["path_current"] * 1e3
    figures["periods_measured"] = MEASURED
    figures["cpu_s"] = cpu
    return figures


def main():
    started = time.process_time()
    corner = ngspice.Corner()
    folder = corner.directory

    # ODT code at this corner, from the leg sweep that stands in for ZQ
    sweep = legs.leg_sweep(corner, folder)
    pu_code = sweep["pu_code"]
    print("pu_code = %d" % pu_code)

    figures = measure(corner, folder, pu_code)
    for name in ("delay_rise_ps", "delay_fall_ps", "duty_pct", "strobe_duty_pct", "edge_skew_ps",
                 "receiver_ps", "buffer_ps", "clock_ps"):
        print("%s = %.2f" % (name, figures[name]))
        print("%s_spread = %.2f" % (name, figures[name + "_spread"]))
    print("period_ps = %.2f" % figures["period_ps"])
    print("swing_mv = %.1f" % figures["swing_mv"])
    print("ck_high_v = %.4f" % figures["ck_high_v"])
    print("current_ma = %.3f" % figures["current_ma"])
    print("periods_measured = %d" % figures["periods_measured"])
    print("cpu_s = %.1f" % figures["cpu_s"])
    print("bench_cpu_s = %.1f" % (time.process_time() - started + figures["cpu_s"]))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, KeyError, ValueError) as error:
        print("strobe failed: %s" % error, file=sys.stderr)
        sys.exit(1)
