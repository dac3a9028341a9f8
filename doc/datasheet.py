#!/usr/bin/env python3
"""Datasheet of the byte slice, written from the reports of the last signoff runs."""

import argparse
import csv
import datetime
import json
import math
import re
import shutil
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import icarus, tx_stimulus  # noqa: E402

CONFIGS = ("virefbyte", "sampler")
LANE_CORNERS = ("tt", "ss", "ff")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
ODT_SETTINGS = {5: "long", 1: "short"}
REGISTER_ADDRESSES = {"CTRL": 0x00, "CODES": 0x04, "STATUS": 0x08, "ZQCTRL": 0x0C, "ERRCNT": 0x10,
                      "ZQSTAT": 0x30, "TRIM": 0x34, "DESKEW0": 0x38, "DESKEW1": 0x3C, "CENTRE0": 0x40,
                      "CENTRE1": 0x44, "TIMING": 0x48, "SCAN": 0x4C, "POINT": 0x50}
LANE_MODES = {"write": "lane", "read": "read"}
TRIM_CODES = 256
DESKEW_CODES = 32
TRANSFER_COLUMNS = {
    "strobe_trim": (["code", "rise_ps", "fall_ps", "mean_ps"], "mean_ps", TRIM_CODES),
    "deskew": (["code", "delay_ps", "delay_rise_ps", "delay_fall_ps", "step_ps", "skew_rise_ps",
                "skew_fall_ps", "duty_ck_out_pct", "duty_ckb_out_pct"], "delay_ps", DESKEW_CODES),
}
MODEL_ABOUT = re.compile(r"\((model|model estimate)\)\s*$")
UNITS = (("_pj_per_bit", "pJ/bit"), ("_pct", "%"), ("_mv", "mV"), ("_ps", "ps"), ("_ns", "ns"),
         ("_ui", "UI"), ("_ohm", "ohm"), ("_um2", "um2"), ("_ff", "fF"), ("_pj", "pJ"),
         ("_ua", "uA"), ("_ma", "mA"), ("_uw", "uW"), ("_mw", "mW"), ("_v", "V"), ("_s", "s"))


class DatasheetError(Exception):
    pass


# numbers

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError("%s: %r is not a number" % (where, text)) from None
    if not math.isfinite(value):
        raise DatasheetError("%s: %r is not a finite number" % (where, text))
    return value


def fmt(value):
    """Four significant digits at most, whole numbers as they are, never an exponent."""
    if value == int(value) and abs(value) < 1e9:
        return "%d" % value
    if abs(value) >= 1000:
        return "%.0f" % value
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return ("%.*f" % (digits, value)).rstrip("0").rstrip(".")


def signed(value):
    return ("+" if value > 0 else "") + fmt(value)


def unit_of(name):
    for suffix, unit in UNITS:
        if name.endswith(suffix):
            return unit
    return ""


# configuration

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError("configuration %s is missing" % path) from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError("configuration %s does not parse: %s" % (path, error)) from None


def read_config(path):
    """The configuration with its included limits: corners, rows, benches, drawn cells and faults."""
    path = Path(path)
    text = read_toml(path)
    merged = dict(text)
    includes = text.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        limits = read_toml(ROOT / include)
        for key, value in limits.items():
            if isinstance(value, list) and isinstance(merged.get(key), list):
                merged[key] = value + merged[key]
            elif key in merged and isinstance(value, dict):
                merged[key] = {**value, **merged[key]}
            else:
                merged.setdefault(key, value)
    library = merged.get("library", {})
    config = {
        "name": merged.get("name", path.stem),
        "path": path,
        "kind": merged.get("kind"),
        "corners": [corner["name"] for corner in merged.get("corner", [])],
        "specs": merged.get("spec", []),
        "cells": list(library.get("cells", [])),
        "benches": {},
        "drawn": set(),
        "faults": merged.get("fault", []),
    }
    if "layout" in library:
        config["drawn"].update(config["cells"])
    for cell in merged.get("cell", []):
        if "layout" in cell:
            config["drawn"].add(cell["name"])
    for bench in merged.get("bench", []):
        # an analog configuration's deck simulates the cells of its library
        default = config["cells"] if config["kind"] == "analog" else []
        config["benches"][bench["name"]] = {"cells": list(bench.get("cell", default)),
                                            "no_corners": bench.get("no_corners")}
    if not config["specs"]:
        raise DatasheetError("configuration %s holds no [[spec]] row" % path)
    if not config["corners"]:
        raise DatasheetError("configuration %s names no corner" % path)
    return config


def bench_of(spec):
    return spec["figure"].split(".", 1)[0]


# Benches with no cells either run the RTL in Icarus or, these, time a routed layout.
ROUTED_BENCHES = {"flow": "routed layout, extracted parasitics"}


def source(spec, config):
    """(kind, label): where a row's figure comes from, by its about text and its bench's cells.

    kind is model, extracted, schematic, routed or rtl, or None when the bench is not in the configuration.
    """
    if MODEL_ABOUT.search(spec.get("about", "")):
        return "model", "model"
    bench = config["benches"].get(bench_of(spec))
    if bench is None:
        return None, "no bench yet"
    cells = bench["cells"]
    if bench_of(spec) in ROUTED_BENCHES:
        return "routed", ROUTED_BENCHES[bench_of(spec)]
    if not cells:
        return "rtl", "RTL"
    drawn = sorted(cell for cell in cells if cell in config["drawn"])
    if not drawn:
        return "schematic", "schematic"
    if len(drawn) == len(cells):
        return "extracted", "extracted"
    return "extracted", "schematic, %s extracted" % ", ".join(drawn)


def row_corners(spec, config):
    bench = config["benches"].get(bench_of(spec))
    if bench is not None and bench["no_corners"]:
        return "once, no corner"
    return ", ".join(spec.get("corners", config["corners"]))


# reports

def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError("report %s is missing" % path) from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError("report %s does not parse: %s" % (path, error)) from None
    for key in ("version", "name", "verdict", "figures", "checks"):
        if key not in report:
            raise DatasheetError("report %s has no %s" % (path, key))
    for check in ("spec", "faults"):
        if check not in report["checks"] or "items" not in report["checks"][check]:
            raise DatasheetError("report %s has no %s check" % (path, check))
    # signoff writes no date into the report, so the file's time stands for it
    written = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    report["written"] = written.strftime("%Y-%m-%d %H:%M UTC")
    report["folder"] = Path(folder)
    return report


def read_values(path, corners):
    """values.csv: row name -> corner -> values, read strictly."""
    path = Path(path)
    where_pattern = re.compile(r"(%s)(, 3sigma of \d+ samples)?" % "|".join(map(re.escape, corners)))
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError("results table %s is missing" % path) from None
    rows = list(csv.reader(lines))
    if not rows or rows[0] != VALUES_HEADER:
        raise DatasheetError("%s: header is not %s" % (path, ",".join(VALUES_HEADER)))
    values = {}
    for line_number, row in enumerate(rows[1:], 2):
        where = "%s line %d" % (path, line_number)
        if len(row) != len(VALUES_HEADER):
            raise DatasheetError("%s: %d fields, not %d" % (where, len(row), len(VALUES_HEADER)))
        name, place, text = row[0], row[1], row[2]
        match = where_pattern.fullmatch(place)
        if not re.fullmatch(r"\w+", name) or not match:
            raise DatasheetError("%s: row %r at %r is not understood" % (where, name, place))
        values.setdefault(name, {}).setdefault(match.group(1), []).append(number(text, where))
    return values


STRETCH_NOTE = re.compile(r"stretch row (\w+), ([^:]+): (.*)")
ITEM_WHERE = re.compile(r"\) at ([^;]+)")


def result_rows(config, report, values, pending):
    """One row a [[spec]]: limit, worst and its corner, status, source and the values per corner."""
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    notes = {}
    for note in report["checks"]["spec"].get("notes", []):
        match = STRETCH_NOTE.fullmatch(note)
        if match:
            notes[match.group(1)] = {"name": match.group(1), "state": match.group(2), "text": match.group(3)}
    rows = []
    for spec in config["specs"]:
        name = spec["name"]
        stretch = bool(spec.get("stretch"))
        item = notes.get(name) if stretch else items.get(name)
        if item is None:
            raise DatasheetError("report %s has no result for row %s"
                                 % (report["folder"] / "report.json", name))
        worst = report["figures"].get("spec." + name)
        row = {"name": name, "about": spec.get("about", name), "unit": spec.get("unit", ""),
               "limit": limit_text(spec), "stretch": stretch, "bench": bench_of(spec),
               "corners": row_corners(spec, config), "pending": pending.get("%s:spec:%s" % (config["name"], name))}
        row["source_kind"], row["source"] = source(spec, config)
        if worst is None:
            row.update(worst=None, where=None, per_corner=None, status="not measured")
        else:
            where = ITEM_WHERE.search(item["text"])
            if not where:
                raise DatasheetError("report %s: row %s gives no corner for its figure: %r"
                                     % (report["folder"] / "report.json", name, item["text"]))
            if name not in values:
                raise DatasheetError("%s has no values for row %s"
                                     % (report["folder"] / "spec/values.csv", name))
            row.update(worst=number(worst, "figure spec." + name), where=where.group(1).strip(),
                       per_corner=values[name])
            passed = item["state"].startswith("met") if stretch else item["status"] == "pass"
            row["status"] = "met" if passed else "not met"
        rows.append(row)
    return rows


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    unit = (" " + spec["unit"]) if spec.get("unit") else ""
    if {low, high} - {None} == {1} and re.fullmatch(r" [a-z]+s", unit):
        unit = unit[:-1]
    if low is not None and high is not None:
        return fmt(low) + unit if low == high else "%s to %s%s" % (fmt(low), fmt(high), unit)
    if low is not None:
        return "%s%s or more" % (fmt(low), unit)
    if high is not None:
        return "%s%s or less" % (fmt(high), unit)
    raise DatasheetError("row %s has no limit" % spec["name"])


def per_corner_text(per_corner, corners):
    parts = []
    for corner in corners:
        found = per_corner.get(corner)
        if not found:
            continue
        if len(found) == 1:
            parts.append("%s %s" % (corner, fmt(found[0])))
        else:
            parts.append("%s %s to %s" % (corner, signed(min(found)), signed(max(found))))
    return ", ".join(parts)


def read_pending(path):
    pending = {}
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError("pending list %s is missing" % path) from None
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError("%s: %s has no reason" % (path, key))
        pending[key] = reason.strip()
    return pending


# bench printouts

def read_printout(path):
    """A bench's command.log: name = value lines and notes, nothing else."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError("bench printout %s is missing" % path) from None
    figures = {}
    for line_number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("note:"):
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise DatasheetError("%s line %d is not understood: %r" % (path, line_number, line))
        if match.group(1) in figures:
            raise DatasheetError("%s prints %s twice" % (path, match.group(1)))
        figures[match.group(1)] = number(match.group(2), "%s line %d" % (path, line_number))
    return Printout(path, figures)


class Printout(dict):
    def __init__(self, path, figures):
        super().__init__(figures)
        self.path = path

    def __getitem__(self, name):
        if name not in self:
            raise DatasheetError("%s prints no %s" % (self.path, name))
        return super().__getitem__(name)


def printouts(report, bench, corners):
    return {corner: read_printout(report["folder"] / "spec" / bench / corner / "command.log") for corner in corners}


def lane_setting(printout):
    legs = int(printout["odt_legs"])
    if legs not in ODT_SETTINGS:
        raise DatasheetError("%s: odt_legs %d is neither setting" % (printout.path, legs))
    return ODT_SETTINGS[legs]


def read_word_errors(path):
    """The model lane's Vref scan that the lane hands to training: 128 hex words of bit errors."""
    path = Path(path)
    try:
        lines = path.read_text().split()
    except FileNotFoundError:
        raise DatasheetError("Vref scan %s is missing" % path) from None
    if len(lines) != 128 or not all(re.fullmatch(r"[0-9a-f]{2}", line) for line in lines):
        raise DatasheetError("%s is not 128 two-digit hex codes" % path)
    values = [int(line, 16) for line in lines]
    if max(values) > 16:
        raise DatasheetError("%s holds more than 16 errors in a word" % path)
    return values


def read_training(path):
    path = Path(path)
    try:
        record = icarus.parse(path.read_text())
    except FileNotFoundError:
        raise DatasheetError("training run %s is missing" % path) from None
    except icarus.IcarusError as error:
        raise DatasheetError("%s: %s" % (path, error)) from None
    if record["end"] is None or not record["vref_steps"] or "vref_code" not in record["results"]:
        raise DatasheetError("%s holds no finished Vref training" % path)
    return record


def timing_sweep(record, path, codes=TRIM_CODES):
    """Errors at each trim code of the timing training in a parsed training log, and the trained code."""
    steps = record["timing_steps"]
    if [step["code"] for step in steps] != list(range(codes)):
        raise DatasheetError("%s holds no timing sweep over trim codes 0 to %d" % (path, codes - 1))
    trained = record["results"].get("trim_code")
    if trained is None or record["results"].get("timing_error", 1):
        raise DatasheetError("%s holds no trained trim code" % path)
    return [step["errors"] for step in steps], trained


def read_transfer(path, header, column, codes):
    """A trim bench's transfer.csv: the delay in one column (ps) at codes 0, 1 and on."""
    path = Path(path)
    try:
        rows = list(csv.reader(path.read_text().splitlines()))
    except FileNotFoundError:
        raise DatasheetError("transfer curve %s is missing" % path) from None
    if not rows or rows[0] != header:
        raise DatasheetError("%s: header is not %s" % (path, ",".join(header)))
    delays = []
    for line_number, row in enumerate(rows[1:], 2):
        where = "%s line %d" % (path, line_number)
        if len(row) != len(header):
            raise DatasheetError("%s: %d fields, not %d" % (where, len(row), len(header)))
        if row[0] != str(len(delays)):
            raise DatasheetError("%s: code %r, %d expected" % (where, row[0], len(delays)))
        delays.append(number(row[header.index(column)], where))
    if len(delays) != codes:
        raise DatasheetError("%s holds %d codes, not %d" % (path, len(delays), codes))
    return delays


def check_transfer(delays, printout):
    """The curve's end codes must be those the bench printed, so a stale or shuffled file shows."""
    for code_number in (0, len(delays) - 1):
        printed = printout["delay_code%d_ps" % code_number]
        if abs(printed - delays[code_number]) > 0.01:
            raise DatasheetError("%s prints %s ps at code %d, its transfer curve %s ps"
                                 % (printout.path, fmt(printed), code_number, fmt(delays[code_number])))


def transfer_curves(report, bench, corners):
    header, column, codes = TRANSFER_COLUMNS[bench]
    curves = {}
    for corner in corners:
        folder = report["folder"] / "spec" / bench / corner
        curves[corner] = read_transfer(folder / "transfer.csv", header, column, codes)
        check_transfer(curves[corner], read_printout(folder / "command.log"))
    return curves


def lane_runs(lanes, launches):
    """Setting and channel of the write and read lanes, which must agree, after checking each launch (s)."""
    found = set()
    for mode, printouts_of_mode in lanes.items():
        for printout in printouts_of_mode.values():
            if abs(printout["launch_offset_ps"] - launches[mode] * 1e12) > 0.05:
                raise DatasheetError("%s: launch offset %s ps, %s ps expected for the %s lane"
                                     % (printout.path, fmt(printout["launch_offset_ps"]),
                                        fmt(round(launches[mode] * 1e13) / 10), mode))
            found.add((lane_setting(printout), printout["channel_mm"]))
    if len(found) != 1:
        raise DatasheetError("the lanes ran different settings or channels")
    return found.pop()


def timing_rows(lane, corners, lane_source, trim_source):
    """Strobe timing of one lane per corner: trained code, instants against the eye centre, the model's."""
    def pair(rise, fall, form=signed):
        return ["%s / %s" % (form(lane[corner][rise]), form(lane[corner][fall])) for corner in corners]

    return [
        ["trained trim code (of passing codes)"]
        + ["%d (%d)" % (lane[corner]["trim_code"], lane[corner]["trim_passing_codes"]) for corner in corners]
        + ["Icarus on the model lane"],
        ["trim delay over code 0 at that code (ps)"] + [fmt(lane[corner]["trim_delay_ps"]) for corner in corners]
        + [trim_source + ", the lane's trim run"],
        ["sampling instant after the eye centre, q_rise / q_fall (ps)"]
        + pair("sample_rise_offset_ps", "sample_fall_offset_ps") + [lane_source],
        ["the same in the model (ps)"] + pair("model_sample_rise_offset_ps", "model_sample_fall_offset_ps")
        + ["model"],
        ["model's eye centre error, worst slicer (ps)"] + [signed(lane[corner]["model_centre_error_ps"])
                                                           for corner in corners] + ["model against " + lane_source],
        ["strobe path, DQS pad to clk_rise / clk_fall, trim at code 0 (ps)"]
        + pair("strobe_delay_ps", "strobe_delay_fall_ps", fmt) + [lane_source + ", block runs"],
    ]


def scan_figures(figures, corners):
    """Figure blocks of the committed two-dimensional scans, and a sentence for each that is missing."""
    blocks, missing = [], []
    for mode in LANE_MODES:
        for corner in corners:
            name = "scan_%s_%s.png" % (mode, corner)
            if not (Path(figures) / name).is_file():
                missing.append(name)
                continue
            blocks.append(figure_block(name, (
                "Two-dimensional eye as byte_ctrl reads it back through ``SCAN`` and ``POINT``, %s launch, "
                "%s: DQ words with errors at each Vref and trim point, the trained codes marked (Icarus on "
                "the model lane, made by ``make scan CORNER=%s``).") % (mode, corner, corner)))
    if missing:
        blocks.append("The scan figures %s are missing from the figures folder. ``make scan CORNER=...`` makes "
                      "both figures of its corner.\n" % ", ".join(code(name) for name in missing))
    return blocks


# ports and registers

def compress(names):
    """pu_g5 pu_g4 ... pu_g0 as pu_g[5:0]; runs of three or more consecutive indices."""
    out, index = [], 0
    while index < len(names):
        match = re.fullmatch(r"(.*?)(\d+)", names[index])
        end = index + 1
        if match:
            prefix, first = match.group(1), int(match.group(2))
            for step in (-1, 1):
                end = index + 1
                while end < len(names) and names[end] == "%s%d" % (prefix, first + step * (end - index)):
                    end += 1
                if end - index >= 3:
                    break
        if match and end - index >= 3:
            last = int(re.fullmatch(r".*?(\d+)", names[end - 1]).group(1))
            out.append("%s[%d:%d]" % (prefix, first, last))
            index = end
        else:
            out.append(names[index])
            index += 1
    return out


def read_subcircuits(folder):
    """Every .subckt in the folder: name -> (ports, one-line description, file)."""
    found = {}
    for path in sorted(Path(folder).glob("*.spice")):
        lines = path.read_text().splitlines()
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] = (joined[-1][0] + " " + line[1:], joined[-1][1])
            else:
                joined.append((line, len(joined)))
        for position, (line, _) in enumerate(joined):
            tokens = line.split(";")[0].split()
            if not tokens or tokens[0].lower() != ".subckt":
                continue
            if len(tokens) < 3:
                raise DatasheetError("%s: .subckt line without ports: %r" % (path, line))
            name = tokens[1]
            ports = [token for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
            description = subcircuit_description(joined, position, path.stem)
            if description is None:
                raise DatasheetError("%s: no '* %s: ...' line above .subckt %s" % (path, path.stem, name))
            if name in found:
                if found[name][0] != ports:
                    raise DatasheetError("%s defines %s with other ports than %s" % (path, name, found[name][2]))
                continue
            found[name] = (ports, description, path.name)
    if not found:
        raise DatasheetError("no .subckt line in %s" % folder)
    return found


def subcircuit_description(joined, position, stem):
    """First sentence of the '* NAME: text' comment block right above a .subckt."""
    block = []
    index = position - 1
    while index >= 0 and joined[index][0].startswith("*"):
        block.insert(0, joined[index][0].lstrip("*").strip())
        index -= 1
    for start, line in enumerate(block):
        match = re.match(r"(\w+): (.*)", line)
        if not match:
            continue
        text = match.group(2).strip()
        for following in block[start + 1:]:
            if re.search(r"\.( |$)", text) or not following[:1].islower():
                break
            text += " " + following
        return re.split(r"(?<=[a-z0-9)])\.( |$)", text)[0].rstrip(".")
    return None


def rtl_top(folder):
    folder = Path(folder)
    for stem in ("byte_logic", "byte_ctrl"):
        if (folder / (stem + ".sv")).is_file():
            return stem, folder / (stem + ".sv")
    raise DatasheetError("neither rtl/byte_logic.sv nor rtl/byte_ctrl.sv exists")


def read_ports(path, module):
    """ANSI port list of a module: (name, direction, width, group), the group from comment blocks."""
    # a line that held only a block comment (a lint waiver) is not a blank line between groups
    text = re.sub(r"/\*.*?\*/", "\x00", Path(path).read_text(), flags=re.S)
    header = re.search(r"\bmodule\s+%s\b" % re.escape(module), text)
    if not header:
        raise DatasheetError("%s has no module %s" % (path, module))
    position = header.end()
    rest = text[position:].lstrip()
    if rest.startswith("#"):
        rest = rest[balanced(rest, rest.index("(")):].lstrip()
    if not rest.startswith("("):
        raise DatasheetError("%s: no port list after module %s" % (path, module))
    body = rest[1:balanced(rest, 0) - 1]
    ports, group, blank = [], "general", True
    declaration = re.compile(r"(input|output|inout)\s+(?:(?:logic|wire|reg|var|bit)\s+)?(?:signed\s+)?"
                             r"(\[[^\]]+\])?\s*(\w+(?:\s*,\s*\w+)*)\s*,?")
    for line in body.splitlines():
        stripped = line.replace("\x00", "").strip()
        if not stripped and "\x00" in line:
            continue
        if not stripped:
            blank = True
            continue
        if stripped.startswith("//"):
            if blank:
                group = stripped[2:].strip()
            blank = False
            continue
        blank = False
        match = declaration.fullmatch(stripped.split("//")[0].strip())
        if not match:
            raise DatasheetError("%s: port line not understood: %r" % (path, stripped))
        for name in re.split(r"\s*,\s*", match.group(3)):
            ports.append((name, match.group(1), width(match.group(2)), group))
    if not ports:
        raise DatasheetError("%s: module %s has no ports" % (path, module))
    return ports


def balanced(text, start):
    """Index just past the parenthesis that closes the one at start."""
    depth = 0
    for index in range(start, len(text)):
        depth += {"(": 1, ")": -1}.get(text[index], 0)
        if depth == 0:
            return index + 1
    raise DatasheetError("unbalanced parentheses in a module header")


def width(bits):
    if not bits:
        return "1"
    match = re.fullmatch(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]", bits)
    return str(abs(int(match.group(1)) - int(match.group(2))) + 1) if match else bits


def check_addresses(path):
    """Every register's address against the ADDR_ localparams of byte_ctrl.

    A numbered register (DESKEW1) may have its own localparam or sit 4 bytes a number above
    the localparam of its stem (ADDR_DESKEW), as byte_ctrl decodes the pairs.
    """
    text = Path(path).read_text()
    found = {}
    for name, value in re.findall(r"localparam\s+(?:logic\s*\[[^\]]+\]\s*)?(ADDR_\w+)\s*=\s*\d*'h([0-9a-fA-F]+)",
                                  text):
        found[name] = int(value, 16)
    for register, address in REGISTER_ADDRESSES.items():
        numbered = re.fullmatch(r"(\w+?)(\d)", register)
        if "ADDR_" + register in found:
            decoded = found["ADDR_" + register]
        elif numbered and "ADDR_" + numbered.group(1) in found:
            decoded = found["ADDR_" + numbered.group(1)] + 4 * int(numbered.group(2))
        else:
            raise DatasheetError("%s has no localparam ADDR_%s for %s" % (path, register, register))
        if decoded != address:
            raise DatasheetError("%s puts %s at 0x%02x, the datasheet at 0x%02x"
                                 % (path, register, decoded, address))


# figures

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot as plot

    return plot


def plot_vref_scan(path, scans, trained, setting):
    plot = pyplot()
    figure, axes = plot.subplots(figsize=(6.4, 4.0), dpi=100)
    styles = zip(("o", "s", "^"), ("tab:blue", "tab:orange", "tab:green"))
    for (corner, errors), (marker, colour) in zip(scans.items(), styles):
        axes.plot(range(len(errors)), errors, marker=marker, markersize=2.5, linewidth=0.8, color=colour,
                  label="%s, trained code %d" % (corner, trained[corner]))
        axes.axvline(trained[corner], color=colour, linewidth=0.8, linestyle="--")
    axes.set_xlabel("Vref code")
    axes.set_ylabel("most bit errors in a 16-bit word")
    axes.set_title("Vref scan on the model lane, %s setting, %s (model)" % (setting, ", ".join(scans)),
                   fontsize=10)
    axes.set_xlim(0, 127)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plot.close(figure)


def plot_training(path, traces, setting):
    plot = pyplot()
    figure, (codes, errors) = plot.subplots(2, 1, figsize=(6.4, 4.0), dpi=100, sharex=True)
    for corner, record in traces.items():
        steps = record["vref_steps"]
        cycles = [step["cycle"] for step in steps] + [record["end"]]
        stepped = [step["code"] for step in steps] + [record["results"]["vref_code"]]
        codes.step(cycles, stepped, where="post", linewidth=0.9,
                   label="%s, centred on %d" % (corner, record["results"]["vref_code"]))
        errors.plot([step["cycle"] for step in steps], [step["errors"] for step in steps],
                    linewidth=0.9, label=corner)
    codes.set_ylabel("Vref code")
    codes.set_title("Vref training in byte_ctrl, %s setting, %s (Icarus on the model lane)"
                    % (setting, ", ".join(traces)), fontsize=10)
    errors.set_ylabel("errors counted")
    errors.set_xlabel("cycle of the 100 MHz clock")
    for axes in (codes, errors):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plot.close(figure)


def plot_transfer(path, curves, sources):
    """curves: bench (strobe_trim, deskew) -> corner -> delay at each code (ps); sources: bench -> label."""
    plot = pyplot()
    figure, panels = plot.subplots(1, len(curves), figsize=(4.0 * len(curves), 3.6), dpi=100, squeeze=False)
    styles = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
    for axes, (bench, corners) in zip(panels[0], curves.items()):
        if not corners or any(len(delays) < 2 for delays in corners.values()):
            raise DatasheetError("the %s transfer curve needs two codes or more at each corner" % bench)
        for corner, delays in corners.items():
            axes.plot(range(len(delays)), delays, linewidth=0.9, color=styles.get(corner),
                      label="%s, %s to %s ps" % (corner, fmt(delays[0]), fmt(delays[-1])))
        axes.set_xlabel("code")
        axes.set_ylabel("delay (ps)")
        axes.set_title("%s, %s (%s)" % (bench, ", ".join(corners), sources[bench]), fontsize=9)
        axes.set_xlim(0, max(len(delays) for delays in corners.values()) - 1)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plot.close(figure)


def plot_timing_training(path, sweeps, setting):
    """sweeps: mode -> corner -> (errors at each trim code, trained code)."""
    plot = pyplot()
    figure, panels = plot.subplots(len(sweeps), 1, figsize=(6.4, 2.2 + 1.8 * len(sweeps)), dpi=100,
                                   sharex=True, squeeze=False)
    styles = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
    for axes, (mode, corners) in zip(panels[:, 0], sweeps.items()):
        for corner, (errors, trained) in corners.items():
            if not 0 <= trained < len(errors):
                raise DatasheetError("trained trim code %d at %s is outside the sweep" % (trained, corner))
            axes.plot(range(len(errors)), errors, linewidth=0.9, color=styles.get(corner),
                      label="%s, trained code %d" % (corner, trained))
            axes.axvline(trained, color=styles.get(corner), linewidth=0.8, linestyle="--")
        axes.set_ylabel("errors counted")
        axes.set_title("Timing training in byte_ctrl, %s launch, %s setting (Icarus, model lane)"
                       % (mode, setting), fontsize=9)
        axes.set_xlim(0, TRIM_CODES - 1)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    panels[-1, 0].set_xlabel("trim code")
    figure.tight_layout()
    figure.savefig(path)
    plot.close(figure)


# document

def table(header, rows, widths=None):
    for row in rows:
        for cell in row:
            if not str(cell).strip():
                raise DatasheetError("empty cell in the table headed %s" % ", ".join(header))
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: %s" % " ".join(map(str, widths)))
    lines.append("")
    for row in [header] + list(rows):
        for index, cell in enumerate(row):
            lines.append("   %s %s" % ("* -" if index == 0 else "  -", cell))
    return "\n".join(lines) + "\n"


def heading(text, mark):
    return "%s\n%s\n" % (text, mark * len(text))


def figure_block(name, caption):
    return ".. figure:: figures/%s\n\n   %s\n" % (name, caption)


def code(text):
    return "``%s``" % text


def field_name(name):
    """A register field, its lane index k left outside the literal."""
    if name.endswith(" k"):
        return code(name[:-2]) + " k"
    return code(name)


DESCRIPTION = """\
virefbyte is one data byte of a DDR-style parallel link between two chiplets on an organic
package: eight DQ lanes and a differential strobe (DQS) at 1.6 Gb/s per pin, built in IHP SG13G2
1.2 V CMOS. The same macro sits at both ends of the link. It drives through five pseudo-open-drain
legs of 240 ohm each and terminates with the same pull-up legs, so one macro reaches a neighbour
5 mm away with one leg of ODT (short setting, 240 ohm) and a chiplet 25 mm away with all five
(long setting, 48 ohm).

Each DQ is serialized from four 400 Mb/s streams by two stages of half-rate muxes and received by
two StrongARM slicers that sample the pad directly on both edges of the 800 MHz strobe, against a
Vref from a 7-bit rppd ladder. The strobe is received and buffered by resistor-loaded CML stages,
so its delay follows R times C rather than MOS mobility. An 8-bit CML delay (strobe_trim) sits
between the strobe receiver and the buffer, and each transmit lane has a 5-bit clock deskew.

The 100 MHz controller calibrates the legs against an external 240 ohm resistor (ZQ), trains
Vref by sweeping all 128 codes with PRBS7 traffic and centring the widest error-free window, then
trains the strobe delay by sweeping all 256 trim codes and centring the byte between two failing
zones. It then counts PRBS7 errors on each DQ, and on demand scans the eye over Vref and trim codes.
Every wait has a time-out that ends in an error flag.
"""

KEY_FIGURES = [
    ("data rate", "1.6 Gb/s per pin, eight DQ and one DQS pair"),
    ("strobe", "800 MHz differential, data sampled on both edges (half rate)"),
    ("supply", "1.2 V +-5 % (VDD and VDDQ)"),
    ("junction temperature", "-40 to 125 C"),
    ("process", "IHP SG13G2, 1.2 V MOS"),
    ("channels", "50 ohm fine-line organic routing, 0.24 dB/mm at 800 MHz, 5 mm and 25 mm"),
    ("driver", "five 240 ohm POD legs (48 ohm), 6-bit trim each side"),
    ("ODT", "48 ohm (long setting) or 240 ohm (short setting), pull-up to VDDQ"),
    ("strobe timing", "8-bit strobe delay trained by the logic, 5-bit transmit deskew per lane"),
    ("logic clock", "100 MHz, APB-like register port"),
]

REGISTERS = [
    ("CTRL", "setting", "0", "RW", "0",
     "0 long, 1 short; a change sends a receiver back to Vref and timing training"),
    ("CTRL", "odt_en", "1", "RW", "0", "ODT enable"),
    ("CTRL", "start", "2", "W", "0", "1 starts bring-up and clears STATUS and ERRCNT; reads 0"),
    ("CTRL", "prbs_en", "3", "RW", "0", "PRBS7 traffic after bring-up"),
    ("CTRL", "role", "4", "RW", "0", "1 transmitter: no training, sends PRBS7 and strobe after ZQ until release"),
    ("CTRL", "partner_sending", "5", "RW", "0", "a receiver may start training"),
    ("CTRL", "release", "6", "RW", "0", "a transmitter leaves its forced send state"),
    ("CODES", "pd_code", "5:0", "RW", "38",
     "live pull-down code; a write overrides it until the bring-up result or the next background step"),
    ("CODES", "pu_code", "13:8", "RW", "38", "live pull-up code, as pd_code"),
    ("CODES", "vref_code", "22:16", "RW", "106", "Vref DAC code"),
    ("STATUS", "zq_done, zq_error, train_done, train_error", "3:0", "R", "0",
     "flags, bit 0 first; train_error also when the checking pass after Vref training sees an error"),
    ("STATUS", "timeout_phase", "6:4", "R", "0",
     "0 none, 1 ZQ pull-down, 2 ZQ pull-up, 3 partner wait, 4 Vref training, 5 timing training"),
    ("STATUS", "state", "10:8", "R", "0",
     "0 idle, 1 ZQ pull-down, 2 ZQ pull-up, 3 send, 4 wait for partner, 5 train (Vref, then timing), "
     "6 traffic, 7 halted"),
    ("STATUS", "timing_done, timing_error", "12, 13", "R", "0",
     "timing training found its window and passed its check, or it did not and trim_code holds the code "
     "traffic runs on"),
    ("STATUS", "scan_busy, scan_done", "14, 15", "R", "0",
     "a scan runs; the last scan ended with every point read, until the next scan or start"),
    ("ZQCTRL", "zq_interval", "19:0", "RW", "100000",
     "clk cycles between background ZQ searches; 0 turns the background update off"),
    ("ERRCNT k", "count", "15:0", "R, a write clears and reseeds", "0",
     "bit errors on DQ k plus one per constant word, saturating"),
    ("ZQSTAT", "zq_pd_code", "5:0", "R", "38", "ZQ leg code: the last result, or the code under test"),
    ("ZQSTAT", "zq_pu_code", "13:8", "R", "38", "replica pull-up code"),
    ("ZQSTAT", "updates", "23:16", "R", "0", "background searches that stood, saturating; start clears it"),
    ("ZQSTAT", "failures", "31:24", "R", "0",
     "background searches with no crossing in 2048 cycles, saturating; start clears it"),
    ("TRIM", "trim_code", "7:0", "RW", "0",
     "strobe delay code; a write overrides it until the next timing training, and a scan restores it"),
    ("DESKEW0", "deskew_code k", "8k+4:8k", "RW", "16",
     "k = 0 to 3: deskew code of the partner lane of DQ k, on port bits 5k+4:5k"),
    ("DESKEW1", "deskew_code k", "8k-28:8k-32", "RW", "16", "k = 4 to 7: as in DESKEW0"),
    ("CENTRE0", "centre k", "8k+7:8k", "R", "0",
     "k = 0 to 3: window centre of DQ k from the last timing training, 0 without a window"),
    ("CENTRE1", "centre k", "8k-25:8k-32", "R", "0", "k = 4 to 7: as in CENTRE0"),
    ("TIMING", "no_window", "7:0", "R", "0xFF", "bit k set: DQ k had fewer than two failing zones of its own"),
    ("TIMING", "zones", "11:8", "R", "0", "failing zones of the byte in the last sweep, saturating at 15"),
    ("TIMING", "width", "23:16", "R", "0", "codes in the byte's chosen window, 0 without one"),
    ("SCAN", "vref_step", "6:0", "RW", "8", "Vref codes between scan points; 0 counts as 1"),
    ("SCAN", "trim_step", "15:8", "RW", "8", "trim codes between scan points; 0 counts as 1"),
    ("SCAN", "words", "23:16", "RW", "32", "words counted at each point; 0 counts as 1"),
    ("SCAN", "start", "24", "W", "0", "1 starts a scan with the fields of this write; reads 0"),
    ("POINT", "count", "15:0", "R", "0", "DQ words with one or more errors at the point, over the eight DQs"),
    ("POINT", "trim_code, vref_code", "23:16, 30:24", "R", "0", "codes of the point"),
    ("POINT", "valid", "31", "R, a read clears", "0", "a result waits; reading it lets the scan go on"),
]


def fault_description(patch):
    """The sentence after 'deliberate test bug ...:' in a patch's opening lines."""
    path = ROOT / patch
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError("fault patch %s is missing" % path) from None
    opening = []
    for line in lines:
        if line.startswith(("---", "diff ", "@@", "Index:")):
            break
        opening.append(line.lstrip("#").strip())
    text = " ".join(part for part in opening if part)
    match = re.search(r"deliberate test bug[^:]*: (.*?\.)(\s|$)", text, flags=re.I)
    if not match:
        raise DatasheetError("%s does not open with a deliberate test bug sentence" % path)
    return match.group(1).rstrip(".")


def write_datasheet(build, output, figures):
    build, output, figures = Path(build), Path(output), Path(figures)
    pending = read_pending(ROOT / "signoff/pending")
    configs = {name: read_config(ROOT / "signoff" / (name + ".toml")) for name in CONFIGS}
    reports = {name: read_report(build / name) for name in CONFIGS}
    results = {}
    for name in CONFIGS:
        values = read_values(reports[name]["folder"] / "spec/values.csv", configs[name]["corners"])
        results[name] = result_rows(configs[name], reports[name], values, pending)

    # lane and model printouts
    lanes = {mode: printouts(reports["virefbyte"], bench, LANE_CORNERS) for mode, bench in LANE_MODES.items()}
    lane = lanes["write"]
    model = printouts(reports["virefbyte"], "model", LANE_CORNERS)
    setting, channel_mm = lane_runs(lanes, {"write": tx_stimulus.LAUNCH_OFFSET, "read": 0.0})
    lane_sources = {mode: source({"figure": bench + ".eye_height_mv", "about": ""}, configs["virefbyte"])[1]
                    for mode, bench in LANE_MODES.items()}
    lane_source = lane_sources["write"]
    curves = {bench: transfer_curves(reports["virefbyte"], bench, LANE_CORNERS) for bench in TRANSFER_COLUMNS}
    trim_sources = {bench: source({"figure": bench + ".range_ps", "about": ""}, configs["virefbyte"])[1]
                    for bench in TRANSFER_COLUMNS}

    # figures
    figures.mkdir(parents=True, exist_ok=True)
    for made in ("channel_loss.png", "sampler_layout.png"):
        if not (figures / made).is_file():
            raise DatasheetError("%s is missing (make %s)"
                                 % (figures / made, "figures" if made == "channel_loss.png" else "layout-figure"))
    for mode, bench in LANE_MODES.items():
        prefix = "eye" if mode == "write" else "read_eye"
        for corner in LANE_CORNERS:
            eye = reports["virefbyte"]["folder"] / "spec" / bench / corner / "eye.png"
            if not eye.is_file():
                raise DatasheetError("%s lane eye %s is missing" % (mode, eye))
            shutil.copyfile(eye, figures / ("%s_%s_%s.png" % (prefix, corner, setting)))
    sweeps, traces = {}, {}
    for mode, bench in LANE_MODES.items():
        sweeps[mode] = {}
        for corner in LANE_CORNERS:
            log = reports["virefbyte"]["folder"] / "spec" / bench / corner / "training" / ("training_%s.log" % setting)
            record = read_training(log)
            sweeps[mode][corner] = timing_sweep(record, log)
            printed = lanes[mode][corner]
            for name, found in (("vref_code", record["results"]["vref_code"]), ("trim_code", sweeps[mode][corner][1])):
                if found != printed[name]:
                    raise DatasheetError("%s prints %s %d, its training run %d"
                                         % (printed.path, name, printed[name], found))
            if mode == "write":
                traces[corner] = record
    training = {corner: reports["virefbyte"]["folder"] / "spec/lane" / corner / "training" for corner in LANE_CORNERS}
    scans = {corner: read_word_errors(training[corner] / ("vref_%s.mem" % setting)) for corner in LANE_CORNERS}
    trained = {corner: traces[corner]["results"]["vref_code"] for corner in LANE_CORNERS}
    plot_vref_scan(figures / "vref_scan.png", scans, trained, setting)
    plot_training(figures / "vref_training.png", traces, setting)
    plot_timing_training(figures / "timing_training.png", sweeps, setting)
    plot_transfer(figures / "trim_transfer.png", curves, trim_sources)

    # ports and registers
    subcircuits = read_subcircuits(ROOT / "circuits")
    top, top_path = rtl_top(ROOT / "rtl")
    ports = read_ports(top_path, top)
    check_addresses(ROOT / "rtl/byte_ctrl.sv")

    text = []
    add = text.append
    add(header_comment(configs, reports))
    add(heading("virefbyte data byte slice", "="))

    add(heading("Design", "-"))
    add(DESCRIPTION)
    add(table(["Characteristic", "Value"], KEY_FIGURES, [30, 70]))
    add("These are the design's targets from its specification. Measured figures follow under Results.\n")

    add(heading("Ports", "-"))
    add(heading("Analog blocks", "~"))
    leaves = configs["virefbyte"]["cells"]
    drawn = configs["virefbyte"]["drawn"]
    missing = [cell for cell in leaves if cell not in subcircuits]
    if missing:
        raise DatasheetError("no .subckt for %s in circuits/" % ", ".join(missing))
    add(("Each leaf block is one subcircuit in ``circuits/``. %s %s drawn, and every bench that "
                "holds it simulates its extracted netlist.\n"
                % (" and ".join(code(cell) for cell in sorted(drawn)), "is" if len(drawn) == 1 else "are")))
    add(table(["Block", "Function", "Ports"],
              [(code(cell) + (" (drawn)" if cell in drawn else ""), subcircuits[cell][1],
                code(" ".join(compress(subcircuits[cell][0])))) for cell in leaves], [18, 37, 45]))
    parents = [name for name in subcircuits if name not in leaves]
    add("The parent netlists are included by the benches and are not listed in sign-off.\n")
    add(table(["Netlist", "Function", "Ports"],
              [(code(name), subcircuits[name][1], code(" ".join(compress(subcircuits[name][0]))))
               for name in parents], [18, 37, 45]))

    add(heading("Logic", "~"))
    add("The top of the logic is %s (``rtl/%s``), clocked at 100 MHz.\n" % (code(top), top_path.name))
    add(table(["Port", "Direction", "Width", "Group"],
              [(code(name), direction, bits, group) for name, direction, bits, group in ports], [22, 12, 10, 56]))

    add(heading("Registers", "-"))
    add("Registers are 32 bits wide on the APB-like port. ERRCNT k sits at 0x10 + 4k for DQ k (0 to 7). "
        "The addresses below are checked against the localparams of ``rtl/byte_ctrl.sv``.\n")
    register_rows = []
    for register, field, bits, access, reset, meaning in REGISTERS:
        base = REGISTER_ADDRESSES[register.split()[0]]
        address = "0x%02X" % base + (" + 4k" if register.startswith("ERRCNT") else "")
        fields = ", ".join(field_name(name) for name in field.split(", "))
        register_rows.append((address, register, fields, bits, access, reset, meaning))
    add(table(["Address", "Register", "Field", "Bits", "Access", "Reset", "Meaning"], register_rows,
              [9, 10, 16, 7, 9, 6, 43]))
    add("After a ZQ time-out the live codes keep their earlier values, and ``ZQSTAT`` holds the last "
        "codes tried.\n")

    add(heading("Strobe timing", "-"))
    launch = round(tx_stimulus.LAUNCH_OFFSET * 1e13) / 10
    add(("In the write direction the strobe leaves the transmitter %s ps %s the data (launch offset %s ps). "
         "The offset is a quarter of the strobe period (%s ps) less the typical delay of the strobe path from "
         "the DQS pad to the slicer clock with the trim at code 0 (%s ps at tt), and it is fixed at design "
         "time in ``benches/tx_stimulus.py`` (``LAUNCH_OFFSET``, ``STROBE_DELAY_TT``). The receiver then trains "
         "``strobe_trim``, which adds delay over its code 0, and centres the byte between two failing zones "
         "one UI apart. In the read direction the partner launches the strobe edge-aligned with the data "
         "(launch offset 0), as a memory device does, and the same training finds the centre.\n")
        % (fmt(abs(launch)), "after" if launch >= 0 else "ahead of", fmt(launch),
           fmt(tx_stimulus.clock_period / 4 * 1e12), fmt(round(tx_stimulus.STROBE_DELAY_TT * 1e13) / 10)))
    add("Both lane benches train Vref and the trim with ``byte_ctrl`` in Icarus on the model lane and then "
        "run the transistor lane at the trained codes. The sampling instants are the slicers' own clock "
        "edges against the centre of the transistor eye. The model's instants come from the model lane at "
        "the same trim code, and the centre error is the larger of the two differences.\n")
    assumed = tx_stimulus.STROBE_DELAY_TT * 1e12
    write_rows = timing_rows(lane, LANE_CORNERS, lane_sources["write"], trim_sources["strobe_trim"]) + [
        ["strobe path change from the assumed %s ps" % fmt(round(assumed * 10) / 10)]
        + ["%s %%" % signed(round((lane[c]["strobe_delay_ps"] / assumed - 1) * 1000) / 10) for c in LANE_CORNERS]
        + [lane_sources["write"] + ", block runs"]]
    read_rows = timing_rows(lanes["read"], LANE_CORNERS, lane_sources["read"], trim_sources["strobe_trim"])
    for mode, rows in (("write", write_rows), ("read", read_rows)):
        add("%s lane (``%s`` bench, launch offset %s ps):\n"
            % (mode.capitalize(), LANE_MODES[mode], fmt(launch if mode == "write" else 0)))
        add(table(["Figure"] + list(LANE_CORNERS) + ["Source"], rows, [38, 14, 14, 14, 20]))
    add("The transfer curves of ``strobe_trim`` and ``deskew`` and the training sweeps are under Figures.\n")

    add(heading("Results", "-"))
    add(("Every figure in this datasheet comes from %s, unless its caption names a make target. "
         "The tables hold every row of both configurations with its limit. *Worst* is the figure that "
         "sign-off judged and *Corner* where it fell. Rows with samples give mean +-3 sigma of the "
         "fixed-seed mismatch samples at each corner. *Source* says what was simulated: the model, the "
         "blocks' schematics, the extracted sampler with the other blocks on their schematics, the RTL "
         "in Icarus, or the logic's routed layout with extracted parasitics. Stretch rows gate nothing.\n")
        % " and ".join("``signoff run signoff/%s.toml`` (%s, written %s)"
                       % (name, reports[name]["verdict"], reports[name]["written"]) for name in CONFIGS))
    bits = {}
    for mode in LANE_MODES:
        found = {int(lanes[mode][corner]["bits_simulated"]) for corner in LANE_CORNERS}
        if len(found) != 1:
            raise DatasheetError("the %s lane simulated different bit counts at its corners" % mode)
        bits[mode] = found.pop()
    add(("The write lane simulates %d bits of PRBS7 at each corner and the read lane %d, and each compares "
         "those after start-up. A run this short proves no low error rate, so the timing margin at 1e-12 is "
         "a model estimate. It assumes %s mV rms of Gaussian noise and %s ps rms of random jitter, because "
         "ngspice's devices are silent in transient.\n")
        % (bits["write"], bits["read"], fmt(model["tt"]["noise_mv_rms"]), fmt(model["tt"]["jitter_ps_rms"])))
    for name in CONFIGS:
        add(heading("%s (``signoff run signoff/%s.toml``, %s)" % (name, name, reports[name]["written"]), "~"))
        add("Verdict %s, report version %s.\n" % (reports[name]["verdict"], reports[name]["version"]))
        add(table(["Row", "Limit", "Worst", "Corner", "Per corner", "Status", "Source", "Bench (corners)"],
                  [result_cells(row) for row in results[name]], [26, 9, 8, 9, 18, 9, 9, 12]))
    add(sampler_layout_text(reports["sampler"]))

    add(heading("Short setting crosstalk", "-"))
    add(("The short setting terminates with one leg, so far-end crosstalk from the two neighbours is "
         "largest there. The model bench runs peak-distortion analysis on the 5 mm channel at each corner "
         "with the block figures of that corner (model):\n"))
    add(table(["Figure (model)"] + list(LANE_CORNERS), [
        ["crosstalk cost of eye height, worst aggressor pattern"]
        + ["%s %%" % fmt(model[c]["xtalk_cost_pct"]) for c in LANE_CORNERS],
        ["eye height, neighbours quiet (mV)"] + [fmt(model[c]["pda_short_quiet_eye_mv"]) for c in LANE_CORNERS],
        ["eye height, worst aggressor pattern (mV)"] + [fmt(model[c]["pda_short_worst_eye_mv"]) for c in LANE_CORNERS],
        ["eye height, neighbours in phase / opposed (mV)"]
        + ["%s / %s" % (fmt(model[c]["pda_short_even_eye_mv"]), fmt(model[c]["pda_short_odd_eye_mv"]))
           for c in LANE_CORNERS],
    ], [52, 16, 16, 16]))

    add(heading("Energy", "-"))
    energy = sorted({name for printout in model.values() for name in printout if name.startswith("energy_")},
                    key=lambda name: (name != "energy_pj_per_bit", name))
    if energy:
        energy_source = source({"figure": "model.energy_pj_per_bit", "about": ""}, configs["virefbyte"])[1]
        add("Energy per bit in the short setting and its shares, as the model bench sums them from block runs "
            "at each corner (%s):\n" % energy_source)
        add(table(["Figure (model bench)"] + list(LANE_CORNERS),
                  [[figure_name(name)] + [fmt(model[c][name]) if name in model[c] else "not printed"
                                          for c in LANE_CORNERS] for name in energy],
                  [52, 16, 16, 16]))
    else:
        reason = pending.get("virefbyte:spec:energy_short", "the model bench prints no energy figure")
        add("The energy rows are open in this run. Their entry in ``signoff/pending`` reads \"%s\".\n"
            % reason)

    add(heading("Logic implementation", "-"))
    if "flow" in configs["virefbyte"]["benches"]:
        flow = read_printout(reports["virefbyte"]["folder"] / "spec/flow/tt/command.log")
        for spec in configs["virefbyte"]["specs"]:
            if bench_of(spec) == "flow":
                flow[spec["figure"].split(".", 1)[1]]
        add("Figures of the stock OpenROAD flow on the logic, as its bench prints them:\n")
        add(table(["Figure (flow)", "Value"], [[figure_name(name), fmt(value)] for name, value in flow.items()],
                  [60, 40]))
    else:
        reason = pending.get("flow", "the flow bench is not in the configuration")
        add("The OpenROAD flow is not part of this run. Its entry in ``signoff/pending`` reads \"%s\".\n"
            % reason)

    add(heading("Figures", "-"))
    add(figure_block("channel_loss.png", "Channel loss of the 50 ohm line against frequency (model, "
                     "``make figures``)."))
    for corner in LANE_CORNERS:
        add(figure_block("eye_%s_%s.png" % (corner, setting),
                         "Lane eye at the slicer input at %s, %s mm channel, %s setting, both neighbours "
                         "switching (%s, ``lane`` bench)." % (corner, fmt(channel_mm), setting, lane_source)))
    for corner in LANE_CORNERS:
        add(figure_block("read_eye_%s_%s.png" % (corner, setting),
                         "Read lane eye at the slicer input at %s, strobe launched edge-aligned and delayed by the "
                         "trained trim, %s mm channel, %s setting, both neighbours switching (%s, ``read`` bench)."
                         % (corner, fmt(channel_mm), setting, lane_sources["read"])))
    add(figure_block("trim_transfer.png",
                     "Delay against code of ``strobe_trim`` (left, strobe receiver output to trim output, mean of "
                     "both edges) and of ``deskew`` (right) at %s (%s, ``strobe_trim`` bench; %s, ``deskew`` "
                     "bench)." % (", ".join(LANE_CORNERS), trim_sources["strobe_trim"], trim_sources["deskew"])))
    add(figure_block("vref_scan.png",
                     "Vref scan on the model lane at each corner: the most bit errors in one 16-bit word "
                     "against the Vref code, at the trim code where Vref training runs (0 after reset). The "
                     "lane hands this scan to the training run (model, ``lane`` bench)."))
    add(figure_block("vref_training.png",
                     "Vref training in ``byte_ctrl`` at each corner: the code that ``vref_train`` sets and the "
                     "errors it counts over all eight DQs at each code, from the lane's Icarus run on the "
                     "model lane. The last step is the centred code."))
    add(figure_block("timing_training.png",
                     "Timing training in ``byte_ctrl`` at each corner, write launch (top) and read launch (bottom): "
                     "the errors counted over all eight DQs at each trim code, from the Icarus runs of the "
                     "``lane`` and ``read`` benches on the model lane. The dashed line is the trained code."))
    for block in scan_figures(figures, LANE_CORNERS):
        add(block)
    add(figure_block("sampler_layout.png", "Sampler layout (``make layout-figure``)."))

    add(heading("Planted faults", "-"))
    add("Each fault is a patch that sign-off applies to a copy of the tree. It must make its row fail.\n")
    add(table(["Fault", "What it breaks", "Aimed at", "Caught", "Seen"], fault_rows(configs, reports),
              [16, 38, 14, 7, 25]))

    add(heading("Open items", "-"))
    add("``signoff/pending`` lists every row not met and every part not built yet, with its reason:\n")
    add(table(["Item", "Reason"], [[code(key), reason] for key, reason in pending.items()], [25, 75]))

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(text))
    return output


def header_comment(configs, reports):
    runs = ", ".join("%s %s (report version %s, written %s)"
                     % (name, reports[name]["verdict"], reports[name]["version"], reports[name]["written"])
                     for name in configs)
    return (".. Generated by doc/datasheet.py (make datasheet); do not edit.\n"
            ".. Run: %s.\n" % runs)


def sentence(text):
    return text[0].upper() + text[1:].rstrip(".")


def figure_name(name):
    unit = unit_of(name)
    return "%s (%s)" % (code(name), unit) if unit else code(name)


def result_cells(row):
    unit = (" " + row["unit"]) if row["unit"] else ""
    status = row["status"]
    if row["stretch"]:
        status = "stretch, " + status
    if row["pending"]:
        status += ", pending"
    if row["worst"] is None:
        worst, where, per_corner = "not measured", "none", "none"
    else:
        worst = fmt(row["worst"]) + unit
        where = re.sub(r", 3sigma of (\d+) samples", r" (3 sigma, \1 samples)", row["where"])
        per_corner = per_corner_text(row["per_corner"], LANE_CORNERS + tuple(
            corner for corner in row["per_corner"] if corner not in LANE_CORNERS))
    return [row["about"], row["limit"], worst, where, per_corner, status, row["source"],
            "%s (%s)" % (code(row["bench"]), row["corners"])]


def sampler_layout_text(report):
    checks = report["checks"]
    rows = []
    for check, label in (("drc", "DRC, kit deck"), ("lvs", "LVS"), ("pex", "extraction, capacitance only")):
        if check not in checks:
            raise DatasheetError("report %s has no %s check" % (report["folder"] / "report.json", check))
        for item in checks[check]["items"]:
            rows.append(["%s (%s)" % (label, code(item["name"])),
                         "%s, %s" % (item["status"], re.sub(r" in \S+$", "", item["text"]))])
    for name, label, unit in (("sampler.area_um2", "area", "um2"), ("sampler.wiring_fF", "wiring capacitance", "fF")):
        if name not in report["figures"]:
            raise DatasheetError("report %s has no figure %s" % (report["folder"] / "report.json", name))
        rows.append([label, "%s %s" % (fmt(number(report["figures"][name], name)), unit)])
    return ("The sampler run also checks the drawn cell:\n\n" + table(["Check", "Result"], rows, [40, 60]))


def fault_rows(configs, reports):
    rows = []
    for name in CONFIGS:
        items = {item["name"]: item for item in reports[name]["checks"]["faults"]["items"]}
        for fault in configs[name]["faults"]:
            key = Path(fault["patch"]).stem
            if key not in items:
                raise DatasheetError("report %s has no result for fault %s"
                                     % (reports[name]["folder"] / "report.json", key))
            item = items[key]
            seen = item["text"].split(";")[0]
            seen = re.sub(r"^caught by [\w:]+: ", "", seen)
            rows.append([code(key), sentence(fault_description(fault["patch"])), code(fault["fails"]),
                         "yes" if item["status"] == "pass" else "no", seen])
    if not rows:
        raise DatasheetError("no [[fault]] in the configurations")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build/signoff"),
                        help="folder holding the signoff runs (default build/signoff)")
    parser.add_argument("--output", default=str(ROOT / "doc/datasheet.rst"))
    parser.add_argument("--figures", default=str(ROOT / "doc/figures"))
    arguments = parser.parse_args(argv)
    try:
        path = write_datasheet(arguments.build, arguments.output, arguments.figures)
    except DatasheetError as error:
        print("datasheet: %s" % error, file=sys.stderr)
        return 1
    print("datasheet: wrote %s" % path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
