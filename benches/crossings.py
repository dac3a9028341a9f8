#!/usr/bin/env python3
"""Crossed corners: each block's shortest bench where the locked corners do not reach."""

import argparse
import glob
import math
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/virefbyte.toml")
OUT = Path("build/crossings")

STROBE_SPREAD = 0.15
DUTY_PCT = (45.0, 55.0)
LEG_OHM = (216.0, 264.0)
LEG_TARGET_OHM = 240.0
CODE_RANGE = (0, 63)
ZQ_TRIP_MV = 5.0
ZQ_CYCLE_NS = 10.0
SLICER_OFFSET_MV = 35.0


class Crossing:
    """A locked corner moved in temperature or supply (at), or with its passives flipped."""

    def __init__(self, name, corner, about, at=None, passives=None):
        self.name = name
        self.corner = corner
        self.about = about
        self.at = dict(at or {})
        self.passives = passives

    @property
    def process_cross(self):
        return self.passives is not None


REFERENCE = Crossing("tt", "tt", "tt, 27 C, 1.2 V (reference)")

CROSSINGS = [
    Crossing("ss_cold", "ss", "ss, -40 C, 1.14 V, passives wcs", at={"temp": -40}),
    Crossing("ff_hot_low", "ff", "ff, 125 C, 1.14 V, passives bcs", at={"temp": 125, "vdd": 1.14}),
    Crossing("ff_res_wcs", "ff", "MOS ff, res and cap wcs, -40 C, 1.26 V", passives="wcs"),
    Crossing("ss_res_bcs", "ss", "MOS ss, res and cap bcs, 125 C, 1.14 V", passives="bcs"),
]


# benches and the blocks each one covers
BENCHES = {
    "vref": "vref_dac",
    "legs": "predriver, drv_leg, pad_esd",
    "strobe": "cml_bias, strobe_rx, strobe_buf, sampler clock converter",
    "tx": "ser_mux2",
    "zq_comp": "zq_comp",
    "offset": "sampler",
}

# figures shown in the table
SHOWN = {
    "vref": ["low_v", "high_v", "step_mv"],
    "legs": ["pd_code", "pu_code", "pd_ohm_code63", "pu_ohm_code63",
             "pd_min_ohm", "pd_max_ohm", "pu_min_ohm", "pu_max_ohm"],
    "strobe": ["delay_rise_ps", "delay_fall_ps", "duty_pct", "swing_mv", "current_ma"],
    "tx": ["errors", "bits_compared", "clock_to_pad_ps", "pad_rise_ps", "pad_fall_ps", "edge_spread_ps"],
    "zq_comp": ["trip_error_mv", "polarity", "decision_ns"],
    "offset": ["offset_mv", "offset_fall_mv", "memory_mv", "memory_fall_mv"],
}


class CrossingError(RuntimeError):
    pass


# Reading a run

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
ROW = re.compile(r"^row (\S+), ([^:]*):\s*(.*)$")


def bench_figures(text):
    """Every 'name = number' line of a bench's output; a value that is not a finite number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise CrossingError("figure %s is not a number: %r" % (name, value)) from None
        if not math.isfinite(number):
            raise CrossingError("figure %s is %s" % (name, value))
        figures[name] = number
    if not figures:
        raise CrossingError("the bench printed no figure")
    return figures


def row_verdicts(text):
    """Rows that signoff judged in one sim run, as {row: True if met}; a row it could not judge fails."""
    verdicts = {}
    for line in text.splitlines():
        match = ROW.match(line.strip())
        if not match:
            continue
        name, status = match.group(1), match.group(2)
        if status.startswith("met"):
            verdicts[name] = True
        elif status.startswith("missed"):
            verdicts[name] = False
        else:
            raise CrossingError("row %s: %s" % (name, match.group(3) or status))
    return verdicts


# Criteria of each block

def strobe_misses(figures, reference):
    """Delay of both edges within +-15 % of tt, and clk_rise duty within 50 +- 5 %."""
    misses = []
    for name in ("delay_rise_ps", "delay_fall_ps"):
        typical = reference[name]
        if not typical > 0:
            raise CrossingError("tt %s is %g" % (name, typical))
        change = figures[name] / typical - 1
        if abs(change) > STROBE_SPREAD:
            misses.append("%s %+.1f %% from tt" % (name, 100 * change))
    low, high = DUTY_PCT
    if not low <= figures["duty_pct"] <= high:
        misses.append("duty_pct %.1f outside %g..%g" % (figures["duty_pct"], low, high))
    return misses


def legs_misses(figures):
    """A code for 240 ohm inside the trim range on both sides, and V/I within 10 % over the levels."""
    misses = []
    first, last = CODE_RANGE
    for side in ("pd", "pu"):
        code = figures["%s_code" % side]
        if not first < code <= last:
            misses.append("%s_code %d outside %d..%d" % (side, code, first + 1, last))
        strongest = figures["%s_ohm_code%d" % (side, last)]
        if strongest > LEG_TARGET_OHM:
            misses.append("%s code %d gives %.1f ohm, above %g" % (side, last, strongest, LEG_TARGET_OHM))
        low, high = LEG_OHM
        for end in ("min", "max"):
            ohm = figures["%s_%s_ohm" % (side, end)]
            if not low <= ohm <= high:
                misses.append("%s_%s_ohm %.1f outside %g..%g" % (side, end, ohm, low, high))
    return misses


def tx_misses(figures):
    """Every bit read back right at the pad."""
    misses = []
    if figures["bits_compared"] < 1:
        misses.append("no bit compared")
    if figures["errors"] != 0:
        misses.append("%d bit errors" % figures["errors"])
    return misses


def zq_comp_misses(figures):
    """Polarity +1, trip error without mismatch inside the ZQ model's +-5 mV, decision within the clock's high cycle."""
    misses = []
    if figures["polarity"] != 1:
        misses.append("polarity %d" % figures["polarity"])
    if abs(figures["trip_error_mv"]) > ZQ_TRIP_MV:
        misses.append("trip_error_mv %.2f beyond +-%g" % (figures["trip_error_mv"], ZQ_TRIP_MV))
    if not 0 < figures["decision_ns"] < ZQ_CYCLE_NS:
        misses.append("decision_ns %.2f outside one %g ns cycle" % (figures["decision_ns"], ZQ_CYCLE_NS))
    return misses


def offset_misses(figures):
    """Offset of both slicers without mismatch inside the specification's +-35 mV."""
    return ["%s %.2f beyond +-%g" % (name, figures[name], SLICER_OFFSET_MV)
            for name in ("offset_mv", "offset_fall_mv") if abs(figures[name]) > SLICER_OFFSET_MV]


OWN_MISSES = {"legs": legs_misses, "tx": tx_misses, "zq_comp": zq_comp_misses, "offset": offset_misses}


def misses(bench, figures, rows, reference=None):
    """What keeps a block from working at a crossing; an empty list means it works."""
    missed = ["row %s missed" % name for name, met in sorted(rows.items()) if not met]
    try:
        if bench == "strobe":
            if reference is None:
                raise CrossingError("strobe needs its tt run as the reference")
            missed += strobe_misses(figures, reference)
        elif bench in OWN_MISSES:
            missed += OWN_MISSES[bench](figures)
        elif not rows:
            raise CrossingError("bench %s has no row and no criterion here" % bench)
    except KeyError as error:
        raise CrossingError("bench %s printed no %s" % (bench, error.args[0])) from None
    return missed


# Throw-away configuration for a process cross

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"%s"' % value.replace("\\", "\\\\").replace('"', '\\"')
    if isinstance(value, list):
        return "[%s]" % ", ".join(toml_value(item) for item in value)
    if isinstance(value, dict):
        return "{%s}" % ", ".join("%s = %s" % (key, toml_value(item)) for key, item in value.items())
    raise TypeError("no TOML form for %r" % (value,))


def toml_table(header, table):
    lines = [header]
    lines += ["%s = %s" % (key, toml_value(value)) for key, value in table.items()]
    return "\n".join(lines) + "\n"


def crossed_corner(limits, crossing):
    """The locked corner with resistors and capacitors moved to the other side."""
    for corner in limits.get("corner", []):
        if corner["name"] == crossing.corner:
            moved = dict(corner)
            moved["name"] = crossing.name
            moved["res"] = crossing.passives
            moved["cap"] = crossing.passives
            return moved
    raise CrossingError("no locked corner %s" % crossing.corner)


def bench_rows(rows, bench, corner):
    """Rows judged on this bench at the locked corner, with their corner list taken off."""
    kept = []
    for row in rows:
        if row.get("stretch") or not row["figure"].startswith(bench + "."):
            continue
        if "corners" in row and corner not in row["corners"]:
            continue
        kept.append({key: value for key, value in row.items() if key not in ("corners", "reason")})
    return kept


def crossed_config(config, limits, crossing, bench):
    """Text of a configuration holding one crossed corner and one bench, with that bench's rows."""
    entries = [entry for entry in config.get("bench", []) if entry["name"] == bench]
    if len(entries) != 1:
        raise CrossingError("the configuration has %d benches named %s" % (len(entries), bench))
    parts = [toml_table("", {"kind": limits["kind"], "kit": limits["kit"],
                             "name": "crossings-%s-%s" % (crossing.name, bench)})]
    if "models" in limits:
        parts.append(toml_table("[models]", limits["models"]))
    parts.append(toml_table("[[corner]]", crossed_corner(limits, crossing)))
    parts.append(toml_table("[library]", config["library"]))
    for cell in config.get("cell", []):
        parts.append(toml_table("[[cell]]", cell))
    if "spice" in config:
        parts.append(toml_table("[spice]", config["spice"]))
    parts.append(toml_table("[[bench]]", entries[0]))
    rows = limits.get("spec", []) + config.get("spec", [])
    for row in bench_rows(rows, bench, crossing.corner):
        parts.append(toml_table("[[spec]]", row))
    return "\n".join(part.lstrip("\n") for part in parts)


# Runs

def sim_command(crossing, bench, config_path, out):
    command = ["signoff", "sim", str(config_path), bench, "--corner",
               crossing.name if crossing.process_cross else crossing.corner,
               "--samples", "0", "-j", "1", "--out", str(out)]
    for key, value in crossing.at.items():
        command += ["--at", "%s=%g" % (key, value)]
    return command


def run_case(crossing, bench, config, limits, config_path=CONFIG):
    """One signoff sim of one bench at one crossing: its figures and row verdicts."""
    out = OUT / crossing.name / bench
    if crossing.process_cross:
        config_path = OUT / "configs" / ("%s_%s.toml" % (crossing.name, bench))
        (ROOT / config_path).parent.mkdir(parents=True, exist_ok=True)
        (ROOT / config_path).write_text(crossed_config(config, limits, crossing, bench))
    command = sim_command(crossing, bench, config_path, out)
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (ROOT / OUT / crossing.name).mkdir(parents=True, exist_ok=True)
    (ROOT / OUT / crossing.name / ("%s.sim.log" % bench)).write_text(" ".join(command) + "\n" + result.stdout)
    logs = glob.glob(str(ROOT / out / "spec" / bench / "*" / "command.log"))
    return read_run(result.returncode, result.stdout, logs)


def read_run(returncode, output, logs):
    """Figures and row verdicts of one signoff sim; a bench that failed or printed nothing fails."""
    # signoff exits 1 on a missed row as well, so a bench failure is read from its report
    if "exited with" in output or returncode not in (0, 1):
        raise CrossingError("signoff sim exit %d: %s" % (returncode, output.strip()[-400:]))
    if len(logs) != 1:
        raise CrossingError("expected one command.log, found %d" % len(logs))
    figures = bench_figures(Path(logs[0]).read_text())
    rows = row_verdicts(output)
    if returncode == 1 and all(rows.values()):
        raise CrossingError("signoff sim exit 1 with no missed row: %s" % output.strip()[-400:])
    return figures, rows


# Table

def shown(bench, figures, reference=None):
    text = []
    for name in SHOWN[bench]:
        if name not in figures:
            raise CrossingError("bench %s printed no %s" % (bench, name))
        value = figures[name]
        whole = name.endswith("_code") or name in ("errors", "bits_compared", "polarity")
        entry = "%s %d" % (name, value) if whole else "%s %.4g" % (name, value)
        if bench == "strobe" and reference and name.startswith("delay_"):
            entry += " (%+.1f %%)" % (100 * (value / reference[name] - 1))
        text.append(entry)
    return ", ".join(text)


def table(lines):
    head = ["| Crossing | Bench (blocks) | Figures (schematic, drawn cells extracted) | Works |", "|---|---|---|---|"]
    return "\n".join(head + ["| %s | %s | %s | %s |" % line for line in lines]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", help="comma-separated benches (default: every one that exists)")
    parser.add_argument("--crossing", help="comma-separated crossings (default: all)")
    parser.add_argument("--config", default=str(CONFIG), help="configuration whose locked corners are crossed")
    options = parser.parse_args(argv)

    config_path = Path(options.config)
    config = tomllib.loads((ROOT / config_path).read_text())
    if not isinstance(config.get("include"), str):
        parser.error("%s includes no single limits file" % config_path)
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    configured = {entry["name"] for entry in config.get("bench", [])}
    benches = list(BENCHES) if not options.bench else options.bench.split(",")
    crossings = CROSSINGS if not options.crossing else \
        [crossing for crossing in CROSSINGS if crossing.name in options.crossing.split(",")]
    unknown = [name for name in benches if name not in BENCHES]
    if unknown or not crossings:
        parser.error("unknown bench %s or no crossing chosen" % ",".join(unknown))

    started = time.time()
    lines = []
    failures = 0
    for bench in benches:
        blocks = "%s (%s)" % (bench, BENCHES[bench])
        if not (ROOT / "benches" / ("%s.py" % bench)).is_file() or bench not in configured:
            lines.append(("all", blocks, "not run: benches/%s.py or its [[bench]] entry is missing" % bench,
                          "not run"))
            failures += 1
            continue

        reference = None
        for crossing in [REFERENCE] + crossings:
            print("%s at %s" % (bench, crossing.name), file=sys.stderr, flush=True)
            try:
                figures, rows = run_case(crossing, bench, config, limits, config_path)
                if crossing is REFERENCE:
                    reference = figures
                missed = misses(bench, figures, rows, reference)
                works = "yes" if not missed else "no: " + "; ".join(missed)
                if rows and not missed:
                    works += " (%d rows met)" % len(rows)
                text = shown(bench, figures, reference)
            except CrossingError as error:
                text, works, missed = "run failed", "no: %s" % error, [str(error)]
            failures += bool(missed)
            lines.append((crossing.about, blocks, text, works))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    text = table(lines)
    text += "\ncommand: %s\n" % ("make crossings" if argv is None else
                                  "python3 benches/crossings.py " + " ".join(argv))
    text += "cases not working or not run: %d of %d\n" % (failures, len(lines))
    text += "cpu_s = %.1f\nwall_s = %.1f\n" % (cpu, time.time() - started)
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    (ROOT / OUT / "table.md").write_text(text)
    print(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or None))
