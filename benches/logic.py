#!/usr/bin/env python3
"""Logic bench: byte_ctrl in Icarus with its ZQ and Vref loops closed around the model, and the
gearboxes end to end.

The tables that the testbench reads (comparator decisions, word errors per Vref code, the
PRBS7 word period) are written by this script in the same run, from model/zq_loop.py, an
eye window per setting and model/bits.py.
"""

import csv
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import icarus  # noqa: E402
from model import zq_loop  # noqa: E402

NOMINAL_UNIT_OHM = 240.0 * 38  # binary leg with 240 ohm at code 38, as the tt leg sweep
FINGER_ERROR = (0.010, -0.010, 0.020, -0.020, 0.010, -0.015)
VREF_CODES = 128
HALTED = 7
TRAFFIC = 6
GEARBOX_PHASES = 16

# far-pad eye at VDDQ = 1.2 V, scaled with VDDQ; short eye is its 0.95 V swing less 30 % crosstalk
EYES = {
    "long": {"centre": 1.04, "width": 0.27},
    "short": {"centre": 0.73, "width": 0.65},
}


# model parameter sets

def leg_table(scale, finger_error=FINGER_ERROR, unit_ohm=NOMINAL_UNIT_OHM):
    """Leg resistance per code with binary fingers; scale > 1 is a weaker leg."""
    conductance = [2 ** bit * (1 + error) / (unit_ohm * scale) for bit, error in enumerate(finger_error)]
    table = [math.inf]
    for code in range(1, 64):
        table.append(1 / sum(conductance[bit] for bit in range(6) if code >> bit & 1))
    return table


def plain_table(unit_ohm):
    return [math.inf] + [unit_ohm / code for code in range(1, 64)]


def dac_level(code, vddq):
    return vddq * (0.2 + 0.8 * code / (VREF_CODES - 1))


def eye_errors(setting, vddq, width_scale=1.0, centre_shift=0.0):
    """Bit errors per word at each Vref code, from an eye window ratiometric to VDDQ.

    Inside the window a code has no error; outside it, one error plus one for every DAC
    step beyond the edge, up to all 16 bits.
    """
    eye = EYES[setting]
    centre = eye["centre"] * vddq / 1.2 + centre_shift
    half = eye["width"] * width_scale * vddq / 1.2 / 2
    step = dac_level(1, vddq) - dac_level(0, vddq)
    errors = []
    for code in range(VREF_CODES):
        beyond = abs(dac_level(code, vddq) - centre) - half
        errors.append(0 if beyond < 0 else min(16, 1 + int(beyond / step)))
    return errors, centre


def nearest_vref(level, vddq):
    return min(range(VREF_CODES), key=lambda code: abs(dac_level(code, vddq) - level))


def ideal_pd(pd_ohm, vddq, trip_v):
    """Code whose pull-down puts zq nearest the comparator trip point."""
    target = vddq / 2 + trip_v
    return min(range(1, 64), key=lambda code: abs(zq_loop.divider(vddq, 240.0, pd_ohm[code]) - target))


def ideal_pu(pu_ohm, pd_ohm, pd_code, vddq, trip_v):
    target = vddq / 2 + trip_v
    return min(range(1, 64), key=lambda code: abs(zq_loop.divider(vddq, pu_ohm[code], pd_ohm[pd_code]) - target))


# results

class Book:
    def __init__(self, folder):
        self.checks = 0
        self.failures = []
        self.rows = []
        self.folder = folder

    def check(self, case, name, passed, detail=""):
        self.checks += 1
        if not passed:
            self.failures.append("%s: %s %s" % (case, name, detail))

    def trace(self, case, result):
        for step in result.get("trace", {}).get("zq", result.get("steps", [])):
            self.rows.append([case, "zq", step["phase"], step["pd_code"], step["pu_code"], "",
                              step["result"], "", step["cycle"]])
        for step in result.get("trace", {}).get("vref", []):
            self.rows.append([case, "vref", "", "", "", step["code"],
                              "pass" if step["errors"] == 0 else "fail", step["errors"], step["cycle"]])

    def write_trace(self):
        with open(self.folder / "training_trace.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["case", "kind", "phase", "pd_code", "pu_code", "vref_code", "result",
                             "errors", "cycle"])
            writer.writerows(self.rows)


# cases

def bring_up(book, folder, name, pd_scale, pu_scale, trip_v, vddq, setting, width_scale, centre_shift):
    pd_ohm = leg_table(pd_scale)
    pu_ohm = leg_table(pu_scale)
    errors, centre = eye_errors(setting, vddq, width_scale, centre_shift)
    result = icarus.run_training(folder / name, zq_loop.pulldown_compare(pd_ohm, vddq, trip_v),
                                 zq_loop.pullup_compare(pu_ohm, pd_ohm, vddq, trip_v), errors, setting)
    book.trace(name, result)

    pd_best = ideal_pd(pd_ohm, vddq, trip_v)
    pu_best = ideal_pu(pu_ohm, pd_ohm, result["pd_code"], vddq, trip_v)
    vref_best = nearest_vref(centre, vddq)
    book.check(name, "zq_done", result["zq_done"] == 1 and result["zq_error"] == 0)
    book.check(name, "pd_code", abs(result["pd_code"] - pd_best) <= 1,
               "%d against %d" % (result["pd_code"], pd_best))
    book.check(name, "pu_code", abs(result["pu_code"] - pu_best) <= 1,
               "%d against %d" % (result["pu_code"], pu_best))
    book.check(name, "train_done", result["train_done"] == 1 and result["train_error"] == 0)
    book.check(name, "vref_code", abs(result["vref_code"] - vref_best) <= 2,
               "%d against window centre %d" % (result["vref_code"], vref_best))
    book.check(name, "vref_passes", errors[result["vref_code"]] == 0)
    book.check(name, "prbs_clean", result["errcnt"] == [0] * 8, str(result["errcnt"]))
    book.check(name, "sweep_complete", [step["code"] for step in result["trace"]["vref"]] == list(range(128)))
    return {"pd_ohm": pd_ohm[result["pd_code"]], "pu_ohm": pu_ohm[result["pu_code"]],
            "vref_error_codes": result["vref_code"] - vref_best}


def zq_failure(book, folder, name, pd_compare, pu_compare, phase):
    """A calibration that can't succeed: time-out in the given phase, zq_error, nothing after."""
    errors, _ = eye_errors("long", 1.2)
    result = icarus.run_training(folder / name, pd_compare, pu_compare, errors, "long")
    book.trace(name, result)
    flagged = (result["zq_error"] == 1 and result["zq_done"] == 0 and result["timeout_phase"] == phase
               and result["state"] == HALTED)
    book.check(name, "zq_error", result["zq_error"] == 1 and result["zq_done"] == 0,
               "zq_done %d zq_error %d" % (result["zq_done"], result["zq_error"]))
    book.check(name, "timeout_phase", result["timeout_phase"] == phase,
               "%d, expected %d" % (result["timeout_phase"], phase))
    book.check(name, "no_training", result["train_done"] == 0 and not result["trace"]["vref"])
    book.check(name, "retried", sum(1 for step in result["trace"]["zq"] if step["phase"] == ("pd", "pu")[phase - 1]) > 16)
    return int(flagged)


def zq_edge(book, folder, name, pd_unit, pu_unit, expected):
    vddq = 1.2
    pd_ohm = plain_table(pd_unit)
    pu_ohm = plain_table(pu_unit)
    result = icarus.run_zq(folder / name, zq_loop.pulldown_compare(pd_ohm, vddq),
                           zq_loop.pullup_compare(pu_ohm, pd_ohm, vddq))
    book.trace(name, result)
    book.check(name, "zq_done", result["zq_done"] == 1 and result["zq_error"] == 0)
    book.check(name, "codes", (result["pd_code"], result["pu_code"]) == expected,
               "%d/%d against %d/%d" % (result["pd_code"], result["pu_code"], *expected))
    return result


def transmitter(book, folder):
    """Transmitter role: ZQ, then PRBS7 in the model's bit order and strobe, no training."""
    vddq = 1.2
    pd_ohm = leg_table(1.0)
    pu_ohm = leg_table(1.0)
    name = "transmitter"
    result = icarus.run_zq(folder / name, zq_loop.pulldown_compare(pd_ohm, vddq),
                           zq_loop.pullup_compare(pu_ohm, pd_ohm, vddq))
    book.trace(name, result)
    book.check(name, "zq_done", result["zq_done"] == 1 and result["zq_error"] == 0)
    book.check(name, "sending", result["state"] == 3)
    lanes = result["tx"]
    book.check(name, "lanes", sorted(lanes) == list(range(8)) and all(len(words) == 40 for words in lanes.values()))
    for lane, words in sorted(lanes.items()):
        book.check(name, "prbs7_order_lane%d" % lane, icarus.words_in_order(words))
    starts = {words[0] for words in lanes.values()}
    book.check(name, "lanes_differ", len(starts) == 8)


def stream_fault(book, folder, name, stream, errors):
    vddq = 1.2
    pd_ohm = leg_table(1.0)
    result = icarus.run_training(folder / name, zq_loop.pulldown_compare(pd_ohm, vddq),
                                 zq_loop.pullup_compare(pd_ohm, pd_ohm, vddq), errors, "long", stream)
    book.trace(name, result)
    book.check(name, "zq_done", result["zq_done"] == 1)
    book.check(name, "train_error", result["train_error"] == 1 and result["train_done"] == 0)
    book.check(name, "every_code_fails", len(result["trace"]["vref"]) == 128
               and all(step["errors"] > 0 for step in result["trace"]["vref"]))


def all_pass(book, folder):
    vddq = 1.2
    pd_ohm = leg_table(1.0)
    name = "short_all_codes_pass"
    result = icarus.run_training(folder / name, zq_loop.pulldown_compare(pd_ohm, vddq),
                                 zq_loop.pullup_compare(pd_ohm, pd_ohm, vddq), [0] * 128, "short")
    book.trace(name, result)
    book.check(name, "train_done", result["train_done"] == 1 and result["train_error"] == 0)
    book.check(name, "mid_window", result["vref_code"] == 63, "vref_code %d" % result["vref_code"])
    book.check(name, "prbs_clean", result["errcnt"] == [0] * 8)


def registers(book, folder):
    name = "registers"
    errors, _ = eye_errors("long", 1.2)
    pd_ohm = leg_table(1.0)
    icarus.write_tables(folder / name, zq_loop.pulldown_compare(pd_ohm, 1.2),
                        zq_loop.pullup_compare(pd_ohm, pd_ohm, 1.2), errors, errors)
    executable = icarus.build(folder / name, "tb_byte")
    record = icarus.healthy(icarus.simulate(executable, folder / name, ["tables=.", "case=regs"], "regs"), ())
    book.check(name, "checks_ran", len(record["checks"]) >= 12, "%d" % len(record["checks"]))
    for check, passed in record["checks"]:
        book.check(name, check, passed == 1)


def link(book, folder):
    """Two instances: staggered starts, training in short, a change to long, retraining."""
    name = "link"
    vddq = 1.2
    pd_ohm = leg_table(1.0)
    pu_ohm = leg_table(1.05)
    long_errors, long_centre = eye_errors("long", vddq)
    short_errors, short_centre = eye_errors("short", vddq)
    icarus.write_tables(folder / name, zq_loop.pulldown_compare(pd_ohm, vddq),
                        zq_loop.pullup_compare(pu_ohm, pd_ohm, vddq), long_errors, short_errors)
    executable = icarus.build(folder / name, "tb_link")
    record = icarus.healthy(icarus.simulate(executable, folder / name, ["tables=."], "link"), ())
    results = record["results"]
    for flag in ("right_waiting", "right_zq_done_first", "right_vref_untouched", "left_zq_done",
                 "left_sending", "right_still_waiting", "short_train_done", "left_traffic",
                 "change_clears_train_done", "long_train_done", "left_untrained"):
        book.check(name, flag, results.get(flag) == 1, str(results.get(flag)))
    book.check(name, "left_silent_before_start", results.get("left_idle_strobe") == 0)
    for flag in ("short_train_error", "long_train_error", "short_errcnt", "long_errcnt"):
        book.check(name, flag, results.get(flag) == 0, str(results.get(flag)))
    short_code = results.get("short_vref_code", -99)
    long_code = results.get("long_vref_code", -99)
    book.check(name, "short_vref_code", abs(short_code - nearest_vref(short_centre, vddq)) <= 2, str(short_code))
    book.check(name, "long_vref_code", abs(long_code - nearest_vref(long_centre, vddq)) <= 2, str(long_code))
    # the short code must fail in the long setting, so a clean count proves the retraining
    book.check(name, "stale_code_fails_long", results.get("stale_code_errors", 0) > 0
               and long_errors[short_code] > 0)
    for lane, words in sorted(record["tx"].items()):
        book.check(name, "prbs7_order_lane%d" % lane, icarus.words_in_order(words))
    return results


def gearboxes(book, folder):
    """tx_gearbox to rx_gearbox through a serializer, a line and slicers, at every phase."""
    name = "gearbox"
    executable = icarus.build(folder / name, "tb_gearbox")
    record = icarus.healthy(icarus.simulate(executable, folder / name, [], name), ())
    results = record["results"]
    phases = record["end"]
    book.check(name, "phases", phases == GEARBOX_PHASES, "%d" % phases)
    book.check(name, "checks_ran", len(record["checks"]) == 13 * GEARBOX_PHASES, "%d" % len(record["checks"]))
    for check, passed in record["checks"]:
        book.check(name, check, passed == 1)
    latency = [results.get("latency_bits_p%d" % phase) for phase in range(GEARBOX_PHASES)]
    book.check(name, "latency_printed", None not in latency)
    compared = [results.get("words_compared_p%d" % phase, 0) for phase in range(GEARBOX_PHASES)]
    book.check(name, "words_compared", min(compared) >= 100, str(compared))
    return [value for value in latency if value is not None]


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise SystemExit("SIGNOFF_DIR is not set: run this bench through signoff")
    folder = Path(directory)
    folder.mkdir(parents=True, exist_ok=True)
    book = Book(folder)

    # bring-up over leg strength, trip error, VDDQ and eye: (pd scale, pu scale, trip, vddq,
    # setting, eye width scale, eye centre shift)
    sets = [
        ("nominal_long", 1.00, 1.00, 0.000, 1.20, "long", 1.0, 0.000),
        ("nominal_short", 1.00, 1.00, 0.000, 1.20, "short", 1.0, 0.000),
        ("strong_legs_long", 0.87, 0.80, 0.005, 1.26, "long", 0.9, 0.025),
        ("weak_legs_long", 1.18, 1.25, -0.005, 1.14, "long", 0.8, -0.025),
        ("strongest_legs_short", 0.60, 0.65, -0.005, 1.26, "short", 0.8, 0.025),
        ("weakest_legs_short", 1.60, 1.50, 0.005, 1.14, "short", 1.0, -0.025),
        ("weak_legs_short", 1.18, 1.10, 0.005, 1.14, "short", 0.9, 0.0),
        ("strong_legs_short", 0.87, 0.95, -0.005, 1.26, "short", 1.0, 0.0),
    ]
    legs = []
    for name, pd_scale, pu_scale, trip_v, vddq, setting, width, shift in sets:
        legs.append(bring_up(book, folder, name, pd_scale, pu_scale, trip_v, vddq, setting, width, shift))

    # calibration that can't succeed
    vddq = 1.2
    nominal = leg_table(1.0)
    healthy_pu = zq_loop.pullup_compare(nominal, nominal, vddq)
    open_zq = zq_failure(book, folder, "zq_open", zq_loop.pulldown_compare(nominal, vddq, zq_ohm=math.inf),
                         healthy_pu, 1)
    zq_failure(book, folder, "zq_short_to_vddq", zq_loop.pulldown_compare(nominal, vddq, zq_ohm=0.0),
               healthy_pu, 1)
    zq_failure(book, folder, "pullup_no_crossing", zq_loop.pulldown_compare(nominal, vddq),
               zq_loop.pullup_compare(leg_table(1.7), nominal, vddq), 2)

    # crossings at the ends of the code range
    zq_edge(book, folder, "crossing_0_1", 200.0, 190.0, (1, 1))
    zq_edge(book, folder, "crossing_62_63", 240.0 * 62.5, 240.0 * 62.5 * 62.5 / 63, (63, 63))

    # receive streams that must not train
    long_errors, _ = eye_errors("long", 1.2)
    stream_fault(book, folder, "strobe_stopped", 3, long_errors)
    stream_fault(book, folder, "stuck_at_0", 1, long_errors)
    stream_fault(book, folder, "stuck_at_1", 2, long_errors)
    stream_fault(book, folder, "no_passing_code", 0, eye_errors("long", 1.2, width_scale=0.0)[0])
    all_pass(book, folder)

    transmitter(book, folder)
    registers(book, folder)
    link(book, folder)
    latency = gearboxes(book, folder)

    book.write_trace()
    for failure in book.failures:
        print("failed %s" % failure)
    print("cases = %d" % (len(sets) + 14))
    if latency:
        print("gearbox_latency_bits_min = %d" % min(latency))
        print("gearbox_latency_bits_max = %d" % max(latency))
    print("worst_pd_ohm_error_pct = %.2f" % max(abs(leg["pd_ohm"] / 240.0 - 1) * 100 for leg in legs))
    print("worst_vref_offset_codes = %d" % max(abs(leg["vref_error_codes"]) for leg in legs))
    print("checks = %d" % book.checks)
    print("failures = %d" % len(book.failures))
    print("open_zq_flagged = %d" % open_zq)


if __name__ == "__main__":
    main()
