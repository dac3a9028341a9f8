#!/usr/bin/env python3
"""Logic bench: byte_ctrl in Icarus with its ZQ, Vref and strobe delay loops closed around the
model, and the gearboxes end to end.

The tables that the testbench reads (comparator decisions, word errors per trim and Vref code,
the PRBS7 word period) are written by this script in the same run, from model/zq_loop.py, an
eye window per setting, synthetic two-dimensional eyes and model/bits.py.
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
SEND = 3
GEARBOX_PHASES = 16
PAUSE_WORDS = 50
DRIFT_INTERVAL = 1000
DRIFT_HOLD = 2000
# leg strength against the bring-up's as the die cools: 8 % over the run, the last step 5 %
DRIFT_SCALES = (0.99, 0.98, 0.97, 0.92)

# Failing zones up the trim, at about 4.8 ps a code: a quarter-period launch puts them near 310
# and 940 ps, an edge-aligned one near 430 and 1055 ps. ZONE_CODES is a 0.1 UI zone.
WRITE_ZONES = (65, 196)
READ_ZONES = (90, 210)
ZONE_CODES = 13
TRIM_CODES = 256
EYE_HALF_HEIGHT = {"long": 18, "short": 30}
DQ_SKEW = (0, 3, -2, 5, -4, 1, 2, -3)
SCAN_SKEW = (0, 9, -6, 14, -11, 3, 6, -8)
SCAN_STEPS = (9, 7, 4)  # Vref step, trim step, words a point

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


def diamond_eye(zones, vref_centre, half_height, zone_codes=ZONE_CODES):
    """Bit errors per word at (trim code, Vref code), 256 rows of 128.

    Failing zones are centred on zones[0] plus whole multiples of the UI, zones[1] - zones[0],
    and zone_codes wide at the Vref centre. Between them each UI passes in a diamond that
    narrows to a point half_height Vref codes above and below the centre. Outside it a word
    takes one error, and one more for every 1/16 of the diamond's size beyond its edge.
    """
    first, second = zones
    period = second - first
    if period <= zone_codes:
        raise ValueError("zones %s are closer than a zone's width" % (zones,))
    half_width = (period - zone_codes) / 2
    table = []
    for trim in range(TRIM_CODES):
        eye = first + period / 2 + period * math.floor((trim - first) / period)
        row = []
        for code in range(VREF_CODES):
            distance = abs(trim - eye) / half_width + abs(code - vref_centre) / half_height
            row.append(0 if distance < 1 else min(16, 1 + int((distance - 1) * 16)))
        table.append(row)
    return table


def dq_failing(table, vref_code, skew=(0,) * 8):
    """Per DQ, whether each trim code fails at this Vref code, as the lane model skews it."""
    return [[table[min(TRIM_CODES - 1, max(0, trim - offset))][vref_code] > 0 for trim in range(TRIM_CODES)]
            for offset in skew]


def runs(failing):
    return sum(1 for code, fails in enumerate(failing) if fails and (code == 0 or not failing[code - 1]))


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
            self.rows.append([case, "zq", step["phase"], step["pd_code"], step["pu_code"], "", "",
                              step["result"], "", step["cycle"]])
        for step in result.get("trace", {}).get("vref", []):
            self.rows.append([case, "vref", "", "", "", step["code"], "",
                              "pass" if step["errors"] == 0 else "fail", step["errors"], step["cycle"]])
        for step in result.get("trace", {}).get("timing", []):
            self.rows.append([case, "timing", "", "", "", result["vref_code"], step["code"],
                              "pass" if step["errors"] == 0 else "fail", step["errors"], step["cycle"]])

    def write_trace(self):
        with open(self.folder / "training_trace.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["case", "kind", "phase", "pd_code", "pu_code", "vref_code", "trim_code",
                             "result", "errors", "cycle"])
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
    check_pass(book, name, result)
    return {"pd_ohm": pd_ohm[result["pd_code"]], "pu_ohm": pu_ohm[result["pu_code"]],
            "vref_error_codes": result["vref_code"] - vref_best}


def check_pass(book, name, result):
    """Training ends with one error-free checking pass at the code it chose."""
    passes = result["trace"]["check"]
    book.check(name, "checking_pass", len(passes) == 1 and passes[0]["code"] == result["vref_code"]
               and passes[0]["errors"] == 0, str(passes))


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
    """Transmitter role: ZQ, then PRBS7 in the model's bit order and strobe, no training; the
    codes, for the cases that disturb this bring-up."""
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
    return result["pd_code"], result["pu_code"]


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


def vref_hole(book, folder, name, hole, expected):
    """Window 22..107 with one failing code inside: the hole is bridged and never chosen."""
    vddq = 1.2
    pd_ohm = leg_table(1.0)
    errors = [0 if 22 <= code <= 107 and code != hole else 4 for code in range(VREF_CODES)]
    result = icarus.run_training(folder / name, zq_loop.pulldown_compare(pd_ohm, vddq),
                                 zq_loop.pullup_compare(pd_ohm, pd_ohm, vddq), errors, "short")
    book.trace(name, result)
    book.check(name, "train_done", result["train_done"] == 1 and result["train_error"] == 0)
    book.check(name, "vref_code", result["vref_code"] == expected == icarus.ideal_window(errors),
               "%d against %d" % (result["vref_code"], expected))
    book.check(name, "hole_failed", [step["errors"] > 0 for step in result["trace"]["vref"]][hole])
    book.check(name, "prbs_clean", result["errcnt"] == [0] * 8, str(result["errcnt"]))
    check_pass(book, name, result)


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


def pullup_access(book, folder, name, reference):
    """A CODES write or a start while the bring-up searches the pull-up code (transmitter)."""
    vddq = 1.2
    pd_ohm = leg_table(1.0)
    pu_ohm = leg_table(1.0)
    record = icarus.run_case(folder / name, name, zq_loop.pulldown_compare(pd_ohm, vddq),
                             zq_loop.pullup_compare(pu_ohm, pd_ohm, vddq))
    results = record["results"]
    steps = record["zq_steps"]
    book.trace(name, {"steps": steps})
    codes = (results["pd_code"], results["pu_code"])
    book.check(name, "in_pullup_search", results["access_phase"] == 1)
    book.check(name, "zq_done", results["zq_done"] == 1 and results["zq_error"] == 0)
    book.check(name, "codes", codes == reference, "%d/%d against %d/%d" % (*codes, *reference))
    book.check(name, "zq_leg_codes", (results["zq_pd_code"], results["zq_pu_code"]) == reference)
    book.check(name, "sending", results["state"] == SEND)
    after = [step for step in steps if step["cycle"] > results["access_cycle"] + 4]
    if name == "override":
        # the written pd 10 and vref 93 stay on the live port, never in the search
        book.check(name, "vref_written", results["vref_code"] == 93)
        book.check(name, "replica_at_found_code",
                   all(step["pd_code"] == reference[0] for step in after if step["phase"] == "pu"))
        book.check(name, "written_code_unused", all(step["pd_code"] != 10 for step in steps))
    else:
        book.check(name, "restart_pulldown_first", bool(after) and after[0]["phase"] == "pd"
                   and after[0]["pd_code"] == 32, str(after[:1]))
        book.check(name, "whole_pulldown_again", sum(1 for step in after if step["phase"] == "pd") >= 8)


def partner_pause(book, folder):
    """The partner's strobe stops for 50 words in traffic: only those words count."""
    name = "partner_pause"
    vddq = 1.2
    pd_ohm = leg_table(1.0)
    errors, _ = eye_errors("long", vddq)
    record = icarus.run_case(folder / name, "pause", zq_loop.pulldown_compare(pd_ohm, vddq),
                             zq_loop.pullup_compare(pd_ohm, pd_ohm, vddq), errors, "long",
                             options={"pause": PAUSE_WORDS})
    results = record["results"]
    book.check(name, "train_done", results["train_done"] == 1 and results["state"] == TRAFFIC)
    words = [results.get("error_words%d" % lane) for lane in range(8)]
    counts = [results.get("errcnt%d" % lane) for lane in range(8)]
    book.check(name, "only_pause_words", words == [PAUSE_WORDS] * 8, str(words))
    book.check(name, "errcnt_of_pause", all(count is not None and PAUSE_WORDS <= count <= 17 * PAUSE_WORDS
                                            for count in counts), str(counts))
    book.check(name, "relocked", results.get("locked_after") == 0xFF)
    return counts


def recurrence_failures(word):
    """Failures of b[n] = b[n-7] ^ b[n-6] within a 16-bit word (bit 0 first), as prbs7_check counts."""
    bit = [word >> index & 1 for index in range(16)]
    return sum(bit[n] ^ bit[n - 7] ^ bit[n - 6] for n in range(7, 16))


def seed_errors(word):
    """Errors that a checker reseeded on this word counts before it locks on the next two clean
    words: its recurrence failures, one if constant, and one for the next word when the word
    made a (wrong) candidate seed."""
    constant = word in (0x0000, 0xFFFF)
    seed = sum((word >> (15 - index) & 1) << index for index in range(7))
    return recurrence_failures(word) + constant + (not constant and seed != 0)


def reseed(book, folder):
    """An ERRCNT write on every lane reseeds it, on a seed word with one bit flipped."""
    name = "errcnt_reseed"
    vddq = 1.2
    pd_ohm = leg_table(1.0)
    errors, _ = eye_errors("long", vddq)
    record = icarus.run_case(folder / name, "reseed", zq_loop.pulldown_compare(pd_ohm, vddq),
                             zq_loop.pullup_compare(pd_ohm, pd_ohm, vddq), errors, "long")
    results = record["results"]
    book.check(name, "train_done", results["train_done"] == 1 and results["state"] == TRAFFIC)
    book.check(name, "locked_before", results.get("locked_before") == 0xFF)
    book.check(name, "write_reseeds", results.get("dropped") == 0xFF, str(results.get("dropped")))
    book.check(name, "relocked_in_three_words", results.get("relocked") == 0xFF, str(results.get("relocked")))
    book.check(name, "locked_after", results.get("locked_after") == 0xFF)
    for lane in range(8):
        word = results.get("seed_word%d" % lane)
        count = results.get("errcnt%d" % lane)
        expected = None if word is None else seed_errors(word)
        book.check(name, "seed_flip_lane%d" % lane, count is not None and count == expected,
                   "ERRCNT %s against %s" % (count, expected))


def step_toward(live, target):
    return live + (target > live) - (target < live)


def zq_drift(book, folder):
    """Background ZQ during traffic while the legs drift 8 %, a CODES write in a running search,
    then an open ZQ pin: the live codes follow a step an update, and no error is counted."""
    name = "zq_drift"
    vddq = 1.2
    scales = (1.0,) + DRIFT_SCALES
    tables = [(leg_table(scale), leg_table(scale)) for scale in scales]
    compares = [(zq_loop.pulldown_compare(pd, vddq), zq_loop.pullup_compare(pu, pd, vddq)) for pd, pu in tables]
    nominal = leg_table(1.0)
    compares.append((zq_loop.pulldown_compare(nominal, vddq, zq_ohm=math.inf),
                     zq_loop.pullup_compare(nominal, nominal, vddq)))
    errors, _ = eye_errors("long", vddq)
    record = icarus.run_case(folder / name, "drift", *compares[0], errors, "long", drift=compares[1:],
                             options={"interval": DRIFT_INTERVAL, "hold": DRIFT_HOLD})
    results = record["results"]
    book.trace(name, {"steps": record["zq_steps"]})
    book.check(name, "train_done", results["train_done"] == 1 and results["state"] == TRAFFIC)
    book.check(name, "interval_written", results.get("interval") == DRIFT_INTERVAL)
    counts = [results.get("errcnt%d" % lane) for lane in range(8)]
    book.check(name, "no_error_counted", counts == [0] * 8, str(counts))

    live = record["live"]
    updates = record["updates"]
    steps = {temperature: cycle for cycle, temperature in record["temperatures"]}
    open_from = steps.get(len(scales))
    ends = [steps.get(index + 1, results.get("temperature_end")) for index in range(len(scales) + 1)]
    book.check(name, "temperatures", sorted(steps) == list(range(1, len(scales) + 1)) and None not in ends)
    if not live or not updates or None in ends or open_from is None:
        book.check(name, "trace", False, "no live codes, updates or temperature steps")
        return None

    def live_at(cycle):
        codes = None
        for entry in live:
            if entry["cycle"] <= cycle:
                codes = (entry["pd_code"], entry["pu_code"])
        return codes

    # one step toward the new result at every update, and no other change but the CODES write
    update_cycles = {update["cycle"] for update in updates}
    book.check(name, "one_step_an_update", all(
        live_at(update["cycle"]) == (step_toward(update["pd_code"], update["zq_pd_code"]),
                                     step_toward(update["pu_code"], update["zq_pu_code"]))
        for update in updates))
    others = [entry for entry in live[1:] if entry["cycle"] not in update_cycles]
    written = (results.get("written_pd"), results.get("written_pu"))
    book.check(name, "only_the_write_between_updates", len(others) == 1
               and (others[0]["pd_code"], others[0]["pu_code"]) == written, str(others))
    book.check(name, "gap_of_two_or_more", any(abs(update["pd_code"] - update["zq_pd_code"]) >= 2
                                               or abs(update["pu_code"] - update["zq_pu_code"]) >= 2
                                               for update in updates))

    # at the end of every hold the live codes sit on the result for that temperature
    for index in range(1, len(tables)):
        pd_ohm, pu_ohm = tables[index]
        hold = [update for update in updates if steps[index] < update["cycle"] <= ends[index]]
        codes = live_at(ends[index])
        if not hold:
            book.check(name, "updates_t%d" % index, False, "no update in the hold")
            continue
        target = (hold[-1]["zq_pd_code"], hold[-1]["zq_pu_code"])
        book.check(name, "followed_t%d" % index, codes == target, "%s against %s" % (codes, target))
        pd_best = ideal_pd(pd_ohm, vddq, 0.0)
        pu_best = ideal_pu(pu_ohm, pd_ohm, target[0], vddq, 0.0)
        book.check(name, "result_t%d" % index, abs(target[0] - pd_best) <= 1 and abs(target[1] - pu_best) <= 1,
                   "%s against %d/%d" % (target, pd_best, pu_best))
    first, last = live[0], live_at(ends[len(scales) - 1])
    book.check(name, "codes_moved", first["pd_code"] - last[0] >= 3, "%s to %s" % (first, last))

    # every zq_interval cycles while the searches stand
    launches = record["launches"]
    book.check(name, "launches", len(launches) >= 2 * len(DRIFT_SCALES) + 2, str(len(launches)))
    spacing = [later - earlier for earlier, later in zip(launches, launches[1:]) if later < open_from]
    book.check(name, "interval_kept", bool(spacing) and set(spacing) == {DRIFT_INTERVAL}, str(spacing))

    # open pin: searches fail, no code moves, the failures are counted
    failures = record["update_failures"]
    book.check(name, "open_pin_failed", len(failures) >= 1 and all(cycle > open_from for cycle in failures))
    book.check(name, "open_pin_no_update", all(update["cycle"] < open_from + 2 * DRIFT_INTERVAL
                                               for update in updates))
    book.check(name, "open_pin_codes_held", all(entry["cycle"] < open_from + 2 * DRIFT_INTERVAL for entry in live))
    book.check(name, "counters", results.get("updates") == len(updates) and results.get("failures") == len(failures),
               "%s/%s against %d/%d" % (results.get("updates"), results.get("failures"), len(updates), len(failures)))
    book.check(name, "steps_early_free", not record["early"])

    # worst leg error of the live codes at the temperature of the moment, over the 1 % steps
    ramp_end = steps[len(scales) - 1]
    changes = sorted({entry["cycle"] for entry in live} | set(steps.values()))
    worst = 0.0
    for cycle in (change for change in changes if change < ramp_end):
        index = max([0] + [temperature for temperature, start in steps.items() if start <= cycle])
        pd_ohm, pu_ohm = tables[index]
        codes = live_at(cycle)
        worst = max(worst, abs(pd_ohm[codes[0]] / 240.0 - 1), abs(pu_ohm[codes[1]] / 240.0 - 1))
    return {"updates": len(updates), "failures": len(failures), "worst_pct": 100 * worst,
            "moved": first["pd_code"] - last[0]}


def check_timing(book, name, result, table, skew=(0,) * 8, kept=0):
    """Timing training against the table at the trained Vref: the byte's code, each DQ's centre,
    the flags, the swept failing pattern and the checking pass."""
    vref_code = result["vref_code"]
    failing = dq_failing(table, vref_code, skew)
    byte = [any(lane[trim] for lane in failing) for trim in range(TRIM_CODES)]
    expected = icarus.ideal_trim(byte)
    centres = [icarus.ideal_trim(lane) for lane in failing]
    trace = result["trace"]["timing"]
    book.check(name, "train_done", result["train_done"] == 1 and result["train_error"] == 0
               and result["state"] == TRAFFIC)
    book.check(name, "timing_sweep", [step["code"] for step in trace] == list(range(TRIM_CODES)))
    book.check(name, "failing_pattern", [step["failing"] for step in trace]
               == [sum(failing[lane][trim] << lane for lane in range(8)) for trim in range(TRIM_CODES)])
    book.check(name, "zones", result["zones"] == min(15, runs(byte)), "%d against %d" % (result["zones"], runs(byte)))
    if expected is None:
        book.check(name, "timing_error", result["timing_error"] == 1 and result["timing_done"] == 0)
        book.check(name, "code_kept", result["trim_code"] == kept, "%d against %d" % (result["trim_code"], kept))
    else:
        book.check(name, "timing_done", result["timing_done"] == 1 and result["timing_error"] == 0)
        book.check(name, "trim_code", result["trim_code"] == expected,
                   "%d against %d" % (result["trim_code"], expected))
    book.check(name, "dq_centres", result["centres"] == [0 if centre is None else centre for centre in centres],
               "%s against %s" % (result["centres"], centres))
    book.check(name, "no_window", result["no_window"] == sum((centre is None) << lane
                                                            for lane, centre in enumerate(centres)))
    passes = result["trace"]["timing_check"]
    book.check(name, "timing_checking_pass", len(passes) == 1 and passes[0]["code"] == result["trim_code"]
               and passes[0]["errors"] == 0, str(passes))
    book.check(name, "prbs_clean", result["errcnt"] == [0] * 8, str(result["errcnt"]))
    return expected


def timing_case(book, folder, name, zones, setting="long", skew=(0,) * 8, kept=None):
    """Bring-up on a diamond eye per UI; zones None is a table with no failing zone."""
    vddq = 1.2
    pd_ohm = leg_table(1.0)
    centre = nearest_vref(EYES[setting]["centre"], vddq)
    if zones is None:
        table = [eye_errors(setting, vddq)[0]] * TRIM_CODES
    else:
        table = diamond_eye(zones, centre, EYE_HALF_HEIGHT[setting])
    result = icarus.run_training(folder / name, zq_loop.pulldown_compare(pd_ohm, vddq),
                                 zq_loop.pullup_compare(pd_ohm, pd_ohm, vddq), table, setting,
                                 skew=skew, trim=kept)
    book.trace(name, result)
    book.check(name, "vref_code", abs(result["vref_code"] - centre) <= 1,
               "%d against %d" % (result["vref_code"], centre))
    expected = check_timing(book, name, result, table, skew, 0 if kept is None else kept)
    if zones is not None and expected is not None and skew == (0,) * 8:
        # the diamond's zones are centred on the given codes at the Vref centre
        middle = (zones[0] + zones[1]) / 2
        book.check(name, "mid_window", abs(result["trim_code"] - middle) <= 1,
                   "%d against %.1f" % (result["trim_code"], middle))
    return result


def timing_skew(book, folder):
    """Each DQ's own window follows its planted skew."""
    name = "timing_dq_skew"
    result = timing_case(book, folder, name, WRITE_ZONES, skew=DQ_SKEW)
    centres = result["centres"]
    book.check(name, "centres_follow_skew", [centre - centres[0] for centre in centres]
               == [offset - DQ_SKEW[0] for offset in DQ_SKEW], str(centres))
    return centres


def timing_change(book, folder):
    """A setting change retrains Vref and timing, to the other setting's codes."""
    name = "timing_setting_change"
    vddq = 1.2
    pd_ohm = leg_table(1.0)
    centres = {setting: nearest_vref(EYES[setting]["centre"], vddq) for setting in EYES}
    tables = {"long": diamond_eye(WRITE_ZONES, centres["long"], EYE_HALF_HEIGHT["long"]),
              "short": diamond_eye((80, 205), centres["short"], EYE_HALF_HEIGHT["short"])}
    record = icarus.run_case(folder / name, "change", zq_loop.pulldown_compare(pd_ohm, vddq),
                             zq_loop.pullup_compare(pd_ohm, pd_ohm, vddq), tables["long"], "long",
                             short_errors=tables["short"])
    results = record["results"]
    result = icarus.training_result(record)
    book.trace(name, result)
    first_vref = results.get("first_vref_code", -1)
    first_trim = results.get("first_trim_code", -1)
    long_trim = icarus.ideal_trim([any(lane[trim] for lane in dq_failing(tables["long"], first_vref))
                                   for trim in range(TRIM_CODES)]) if first_vref >= 0 else None
    book.check(name, "first_vref_code", abs(first_vref - centres["long"]) <= 1, str(first_vref))
    book.check(name, "first_trim_code", first_trim == long_trim and results.get("first_timing_done") == 1,
               "%d against %s" % (first_trim, long_trim))
    book.check(name, "change_clears_flags", results.get("cleared") == 1)
    book.check(name, "two_vref_sweeps", [step["code"] for step in result["trace"]["vref"]] == list(range(128)) * 2)
    timing = result["trace"]["timing"]
    book.check(name, "two_timing_sweeps", [step["code"] for step in timing] == list(range(TRIM_CODES)) * 2)
    book.check(name, "vref_code", abs(result["vref_code"] - centres["short"]) <= 1,
               "%d against %d" % (result["vref_code"], centres["short"]))
    book.check(name, "new_codes", result["vref_code"] != first_vref and result["trim_code"] != first_trim)
    # the second sweep and its checking pass stand for the short setting
    result["trace"]["timing"] = timing[TRIM_CODES:]
    result["trace"]["timing_check"] = result["trace"]["timing_check"][1:]
    check_timing(book, name, result, tables["short"])


def timing_scan(book, folder):
    """A whole scan read back through the register port; each point counts the DQ words with
    errors, so a point holds words times the DQs that fail there."""
    name = "eye_scan"
    vddq = 1.2
    pd_ohm = leg_table(1.0)
    centre = nearest_vref(EYES["long"]["centre"], vddq)
    table = diamond_eye(WRITE_ZONES, centre, EYE_HALF_HEIGHT["long"])
    vref_step, trim_step, words = SCAN_STEPS
    scan = icarus.run_scan(folder / name, zq_loop.pulldown_compare(pd_ohm, vddq),
                           zq_loop.pullup_compare(pd_ohm, pd_ohm, vddq), table, "long",
                           vref_step, trim_step, words, skew=SCAN_SKEW)
    record = icarus.parse((folder / name / "scan_long.log").read_text())
    results = record["results"]
    grid = icarus.scan_grid(vref_step, trim_step)
    book.check(name, "every_point_once", sorted(scan) == sorted(grid) and results.get("points") == len(grid),
               "%d of %d" % (len(scan), len(grid)))
    expected = {(vref, trim): words * sum(failing[trim] for failing in dq_failing(table, vref, SCAN_SKEW))
                for vref, trim in grid}
    wrong = [point for point in grid if scan.get(point) != expected[point]]
    book.check(name, "counts_match_table", not wrong,
               "%d points differ, first %s" % (len(wrong), wrong[:1] and (wrong[0], scan.get(wrong[0]), expected[wrong[0]])))
    book.check(name, "partial_points", any(0 < count < 8 * words for count in expected.values()))
    book.check(name, "codes_returned", results.get("vref_code") == results.get("trained_vref_code")
               and results.get("trim_code") == results.get("trained_trim_code"))
    book.check(name, "relocked", results.get("locked_after") == 0xFF)
    counts = [results.get("errcnt%d" % lane) for lane in range(8)]
    book.check(name, "prbs_clean_after", counts == [0] * 8, str(counts))
    book.check(name, "timing_done", results.get("timing_done") == 1)
    return len(scan)


def timing_scan_abort(book, folder):
    """A setting change in the middle of a scan ends it with the trained codes back, so a timing
    training that then finds no zone keeps the trained trim code, not the scan's."""
    name = "eye_scan_abort"
    vddq = 1.2
    pd_ohm = leg_table(1.0)
    table = diamond_eye(WRITE_ZONES, nearest_vref(EYES["long"]["centre"], vddq), EYE_HALF_HEIGHT["long"])
    flat, _ = eye_errors("short", vddq)
    vref_step, trim_step, words = SCAN_STEPS
    record = icarus.run_case(folder / name, "scan_abort", zq_loop.pulldown_compare(pd_ohm, vddq),
                             zq_loop.pullup_compare(pd_ohm, pd_ohm, vddq), table, "long",
                             short_errors=flat, options={"vref_step": vref_step, "trim_step": trim_step,
                                                         "words": words})
    results = record["results"]
    trained = results.get("trained_trim_code")
    book.check(name, "scan_moved_trim", results.get("scan_trim_code") == 5 * trim_step != trained,
               "%s during the scan, %s trained" % (results.get("scan_trim_code"), trained))
    book.check(name, "scan_ended", results.get("aborted") == 1 and results.get("point_after_abort") == 0)
    book.check(name, "retrained", results["train_done"] == 1 and results["state"] == TRAFFIC
               and results["timing_error"] == 1 and results["zones"] == 0)
    book.check(name, "trained_code_kept", results["trim_code"] == trained,
               "%d against %s" % (results["trim_code"], trained))
    counts = [results.get("errcnt%d" % lane) for lane in range(8)]
    book.check(name, "prbs_clean", counts == [0] * 8, str(counts))


def registers(book, folder):
    name = "registers"
    errors, _ = eye_errors("long", 1.2)
    pd_ohm = leg_table(1.0)
    icarus.write_tables(folder / name, zq_loop.pulldown_compare(pd_ohm, 1.2),
                        zq_loop.pullup_compare(pd_ohm, pd_ohm, 1.2), errors, errors)
    executable = icarus.build(folder / name, "tb_byte")
    record = icarus.healthy(icarus.simulate(executable, folder / name, ["tables=.", "case=regs"], "regs"), ())
    book.check(name, "checks_ran", len(record["checks"]) >= 17, "%d" % len(record["checks"]))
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

    # Vref window with one failing code, off and on its centre
    vref_hole(book, folder, "vref_hole", 65, 64)
    vref_hole(book, folder, "vref_hole_at_centre", 64, 65)

    reference = transmitter(book, folder)
    pullup_access(book, folder, "override", reference)
    pullup_access(book, folder, "restart", reference)
    pause_counts = partner_pause(book, folder)
    reseed(book, folder)
    drift = zq_drift(book, folder)
    registers(book, folder)
    link(book, folder)
    latency = gearboxes(book, folder)

    # strobe delay training and the eye scan
    write = timing_case(book, folder, "timing_two_zones", WRITE_ZONES)
    timing_case(book, folder, "timing_one_zone", (120, 420), kept=37)
    timing_case(book, folder, "timing_no_zone", None, kept=200)
    timing_change(book, folder)
    read = timing_case(book, folder, "timing_read_launch", READ_ZONES)
    skew_centres = timing_skew(book, folder)
    points = timing_scan(book, folder)
    timing_scan_abort(book, folder)

    book.write_trace()
    for failure in book.failures:
        print("failed %s" % failure)
    print("cases = %d" % (len(sets) + 29))
    if latency:
        print("gearbox_latency_bits_min = %d" % min(latency))
        print("gearbox_latency_bits_max = %d" % max(latency))
    print("worst_pd_ohm_error_pct = %.2f" % max(abs(leg["pd_ohm"] / 240.0 - 1) * 100 for leg in legs))
    print("worst_vref_offset_codes = %d" % max(abs(leg["vref_error_codes"]) for leg in legs))
    if pause_counts and None not in pause_counts:
        print("pause_errcnt_min = %d" % min(pause_counts))
        print("pause_errcnt_max = %d" % max(pause_counts))
    if drift:
        print("drift_updates = %d" % drift["updates"])
        print("drift_open_failures = %d" % drift["failures"])
        print("drift_codes_moved = %d" % drift["moved"])
        print("drift_ramp_worst_leg_error_pct = %.2f" % drift["worst_pct"])
    print("timing_write_trim_code = %d" % write["trim_code"])
    print("timing_read_trim_code = %d" % read["trim_code"])
    print("timing_skew_centre_spread = %d" % (max(skew_centres) - min(skew_centres)))
    print("scan_points = %d" % points)
    print("checks = %d" % book.checks)
    print("failures = %d" % len(book.failures))
    print("open_zq_flagged = %d" % open_zq)


if __name__ == "__main__":
    main()
