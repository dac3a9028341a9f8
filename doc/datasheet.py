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
        bench = config["benches"].get(bench_of(spec))
        row = {"name": name, "about": spec.get("about", name), "unit": spec.get("unit", ""),
               "limit": limit_text(spec), "stretch": stretch, "bench": bench_of(spec),
               "corners": row_corners(spec, config), "pending": pending.get("%s:spec:%s" % (config["name"], name)),
               "corner_list": list(spec.get("corners", config["corners"])),
               "once": bool(bench and bench["no_corners"]), "samples": bool(spec.get("samples"))}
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

GENERATED = """\
This datasheet is written by ``doc/datasheet.py`` (``make datasheet``) from the reports of the last
signoff runs (``build/signoff/*/report.json`` and the benches' logs beside them), except under
Recorded runs, which names its runs. The controller's bring-up, calibration, scan, ports and
registers are described in `doc/controller.rst <controller.rst>`_.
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


# recorded runs: text and figures of the runs they name, not rewritten by a run
RECORDED = """\
Recorded runs
-------------

These sections describe the lane and the blocks as they were run, and keep the figures of the runs
they name. They are not rewritten by each run, so the generated tables above hold the figures of
the run this datasheet was written from. Here "this tree" and "the final ``.ci/run``" name the
clean-clone ``.ci/run`` whose byte slice report was written at 2026-12-21 13:52 UTC (3163 s of
wall time, 307.8 CPU-minutes) and the tree it ran. Some tables were kept from earlier clean-clone
runs and were not refreshed with it: the slicer offset rows of the calibration table come from a run
of 2026-12-20 before the sampler was redrawn, and the model bench's tables (crosstalk, margin,
budget and energy) from the clean-clone run with the inductor shunts on 2026-12-21. Where such a
figure differs from a generated table, the generated table holds the later run.

Write lane and block runs
~~~~~~~~~~~~~~~~~~~~~~~~~

Every figure below is from a transistor-level simulation in ngspice, an Icarus run of the
logic, or the model, as its row says. The sampler is drawn, and every bench that holds it simulates its
extracted netlist with the other blocks on their schematics; such figures are marked "sampler
extracted". Unless a row names another command, the figures come from one
``signoff run signoff/virefbyte.toml`` in a clean-clone ``.ci/run``, which runs every bench that a
locked or project row uses at tt, ss and ff.

The lane, long channel and setting, on the package's power delivery (see Power delivery), with
both neighbours and the five other DQs switching in the model's worst pattern, Vref and the strobe
trim trained by ``byte_ctrl`` on the model lane, in its held form (schematic, sampler extracted,
``lane``, from the ``.ci/run`` of this tree on a clean clone):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - PRBS7 errors (``q_rise`` / ``q_fall``)
     - 0 (0 / 0)
     - 0 (0 / 0)
     - 0 (0 / 0)
     - 0
   * - bits compared (bits simulated)
     - 256 (272)
     - 256 (272)
     - 256 (272)
     - 254 or more
   * - eye height at the slicer input
     - 273.2 mV
     - 264.8 mV
     - 277.2 mV
     - 160 mV or more, extracted slicers
   * - eye width at the slicer input
     - 0.943 UI
     - 0.920 UI
     - 0.959 UI
     - 0.55 UI or more, extracted slicers
   * - trained codes from ``byte_ctrl``: Vref (level), trim (delay over code 0)
     - 108 (1.050 V), 118 (625.6 ps)
     - 108 (0.997 V), 97 (576.1 ps)
     - 108 (1.103 V), 145 (677.0 ps)
     -
   * - trim codes passing at the trained Vref, of 256 (model)
     - 248
     - 249
     - 247
     -
   * - sampling instant after the eye centre, ``q_rise`` / ``q_fall``
     - -5.6 / -5.7 ps
     - +5.9 / +5.5 ps
     - -6.1 / -6.3 ps
     - +-20 ps
   * - the same on the model lane, ``q_rise`` / ``q_fall`` (model)
     - -5.8 / -5.5 ps
     - +0.2 / +0.9 ps
     - -2.8 / -2.7 ps
     -
   * - model centre error, the worse slicer
     - -0.2 ps
     - +5.7 ps
     - -3.6 ps
     - +-5 ps
   * - die rail noise, worst peak to peak of VDDQ-VSS and VDD-VSS at either end
     - 30.9 mV
     - 24.0 mV
     - 36.7 mV
     - 60 mV or less
   * - model lane on the same bits, codes, pattern and network: eye height, width (model)
     - 278.2 mV, 0.965 UI
     - 267.8 mV, 0.965 UI
     - 283.2 mV, 0.961 UI
     -
   * - model against transistors: eye height, width
     - 1.83 %, 2.27 %
     - 1.12 %, 4.97 %
     - 2.18 %, 0.29 %
     - 20 % or less
   * - ZQ codes pd / pu
     - 38 / 39
     - 45 / 46
     - 34 / 34
     -
   * - strobe path delay and ``clk_rise`` high time of the block run at the corner, trim at code 0, ideal rails
     - 447.7 ps, 49.50 %
     - 511.6 ps, 52.26 %
     - 403.2 ps, 47.75 %
     - 47 to 53 %
   * - smallest time from a decision to its read, ``q_rise`` / ``q_fall``
     - 806.1 / 808.6 ps
     - 653.8 / 656.8 ps
     - 890.6 / 889.6 ps
     -
   * - MOS devices, accepted (rejected) time points, Newton iterations a point
     - 955, 25923 (4875), 3.65
     - 955, 23132 (3668), 3.60
     - 955, 28487 (5877), 3.71
     -
   * - MOS device evaluations a bit
     - 394,155
     - 339,099
     - 447,597
     - 450,000 or less
   * - bench CPU time, of which the lane's ngspice run (side figure, moves with the load)
     - 1869 s, 1522 s
     - 1670 s, 1308 s
     - 2041 s, 1675 s
     -

The lane before the power delivery, on ideal rails with PRBS7 neighbours and no other DQs, read
277.4, 265.7 and 283.3 mV and 0.949, 0.911 and 0.961 UI, so the eye moved by -4.0, -1.0 and
-5.8 mV. The
model puts the eye on the network 1.7 to 2.0 mV below the eye on ideal rails in one and the same
pattern (see Power delivery).

Calibration, comparators and logic:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - Source (run)
   * - driver pull-down, five legs, worst V/I over the pad levels
     - 45.43 ohm
     - 44.72 ohm
     - 46.14 ohm
     - 43.2 to 52.8 ohm
     - schematic (``zq``)
   * - driver pull-up and long ODT, five legs
     - 45.31 ohm
     - 45.73 ohm
     - 45.79 ohm
     - 43.2 to 52.8 ohm
     - schematic (``zq``)
   * - short ODT, one leg
     - 226.5 ohm
     - 228.6 ohm
     - 228.9 ohm
     - 216 to 264 ohm
     - schematic (``zq``)
   * - ZQ codes pd/pu with the trip point +5 / -5 mV
     - 38/40, 39/40
     - 44/46, 46/46
     - 33/34, 34/34
     -
     - logic on the model (``zq``)
   * - ``zq_comp`` trip error, mean +-3 sigma of 30 samples
     - -3.0 to +2.9 mV
     - -3.3 to +3.2 mV
     - -3.4 to +3.3 mV
     - +-5 mV
     - schematic (``zq_comp``)
   * - ``zq_comp`` decision at 1 mV, slowest sample
     - 2.80 ns
     - 3.85 ns
     - 1.96 ns
     -
     - schematic (``zq_comp``)
   * - slicer offset, rise, mean +-3 sigma of 30 samples
     - -15.4 to +22.9 mV
     - -17.5 to +21.1 mV
     - -17.4 to +24.8 mV
     - +-35 mV
     - sampler extracted (``offset``)
   * - slicer offset, fall, mean +-3 sigma of 30 samples
     - -18.2 to +21.4 mV
     - -18.9 to +18.9 mV
     - -19.5 to +22.5 mV
     - +-35 mV
     - sampler extracted (``offset``)
   * - slicer offset sigma, rise / fall
     - 6.4 / 6.6 mV
     - 6.4 / 6.3 mV
     - 7.0 / 7.0 mV
     -
     - sampler extracted (``offset``)
   * - slicer memory (threshold after a high decision less after a low one), mean and worst, rise / fall
     - 0.4, 1.0 / -0.1, -0.5 mV
     - -3.3, -6.5 / -2.7, -7.0 mV
     - 1.1, 2.0 / -0.4, -1.0 mV
     -
     - sampler extracted (``offset``)
   * - unsettled reads in the offset search, of 30 samples
     - 0
     - 1
     - 0
     - one a slicer and run
     - sampler extracted (``offset``)
   * - logic bench: checks, failures, open ZQ flagged
     - 544, 0, 1
     -
     -
     - 50 or more, 0, 1
     - Icarus with the model (``signoff sim signoff/virefbyte.toml logic --corner tt``)
   * - reset test on ``byte_logic``: unknown output bits of those checked; samples with the strobe lanes equal
     - 0 of 156; 0 of 127
     -
     -
     - 0
     - Icarus (``signoff sim signoff/virefbyte.toml reset --corner tt``)

The model (``model``, block runs at the corner with the sampler extracted, the rest model). Eyes
and the crosstalk cost are read at the lane's sampling instant, 124 to 266 ps before the phase where
the eye opens most. The figure at that best phase follows in parentheses.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - crosstalk cost of eye height, short channel and setting, worst aggressor pattern (best phase)
     - 1.44 % (0.19 %)
     - 0.32 % (0.21 %)
     - 1.45 % (0.16 %)
     - 30 % or less
   * - peak-distortion eye, short: quiet, worst pattern
     - 914.4, 901.2 mV
     - 880.8, 878.0 mV
     - 935.2, 921.6 mV
     -
   * - peak-distortion eye, long, worst pattern (best phase)
     - 283.5 mV (301.3)
     - 271.9 mV (282.0)
     - 280.8 mV (312.2)
     -
   * - die rail noise in the worst pattern for the eye, and in every pattern
     - 41.4, 45.9 mV
     - 32.1, 36.1 mV
     - 49.2, 55.1 mV
     - 60 mV or less
   * - model lane eye on ideal rails / on the network, worst pattern
     - 284.0 / 282.4 mV
     - 271.2 / 269.4 mV
     - 287.3 / 285.4 mV
     - plan: 30 mV apart at most
   * - voltage budget, long: eye after ISI, crosstalk, calibration error at both ends and rail noise
     - 275.0 mV
     - 264.3 mV
     - 271.0 mV
     -
   * - long eye with the near pull-down one code weak and the far ODT one code strong (DR6)
     - 279.0 mV, 0.963 UI
     - 264.8 mV, 0.956 UI
     - 282.4 mV, 0.972 UI
     -
   * - delay against VDD: strobe path, transmit clock to pad
     - -0.145, -0.572 ps/mV
     - -0.272, -1.046 ps/mV
     - -0.107, -0.360 ps/mV
     -
   * - supply-induced jitter, deterministic in the timing margin
     - 24.5 ps
     - 35.1 ps
     - 18.5 ps
     -
   * - timing margin at BER 1e-12, long (stretch)
     - 0.435 UI
     - 0.318 UI
     - 0.363 UI
     - 0.2 UI or more
   * - slicer margin: half the budget eye less the nominal offset, the 35 mV offset bound and half a Vref step
     - 97.5 mV
     - 92.1 mV
     - 95.3 mV
     -
   * - BER estimate at the sampling point with that offset, log10
     - -608
     - -538
     - -591
     -
   * - driver pad edges 20-80 %, rise / fall
     - 53.6 / 45.3 ps
     - 69.9 / 54.3 ps
     - 41.7 / 42.3 ps
     -
   * - driver pad capacitance (pad, ESD and five legs)
     - 844 fF
     - 841 fF
     - 858 fF
     -
   * - line impedance at 800 MHz
     - 79.1 ohm at -31.2 degrees (67.7 - j41.1 ohm)
     -
     -
     -
   * - energy per bit, short setting, DQ path and one eighth of the strobe path (transistors, sampler extracted, see Energy runs)
     - 5.346 pJ
     - 4.750 pJ
     - 6.032 pJ
     - 10 pJ or less at tt (stretch 6)

The model takes each slicer's nominal offset from a run without mismatch and its random part as
the 35 mV bound that the offset rows hold at 3 sigma. The BER estimate and the timing margin assume
2.0 mV rms of Gaussian noise (slicer noise and the far pad's kT/C) and 2.0 ps rms of random
jitter (transmit clocks and strobe path together); neither is simulated, because ngspice's
devices are silent in transient. The rail noise is not in those figures: it enters the voltage
budget as the eye's drop on the network, and the timing margin as deterministic jitter, the delay
change per millivolt of the strobe path and of the transmit clock to pad, each times the VDD
noise of its own die. The
timing margin is the distance from each slicer's sampling instant to the nearer 1e-12 wall of the
bathtub, less half the driver's rise-to-fall skew and half the supply jitter; it holds no
allowance for the slicer's aperture. A 272-bit run proves no
low error rate, so the rate is an estimate.

Block benches:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - Source (run)
   * - Vref DAC lowest / highest level
     - 0.240 / 1.193 V
     - 0.228 / 1.133 V
     - 0.252 / 1.252 V
     - 0.30 V or less / 1.12 V or more
     - schematic (``vref``)
   * - Vref DAC largest step
     - 7.51 mV
     - 7.14 mV
     - 7.89 mV
     - 10 mV or less
     - schematic (``vref``)
   * - strobe path, pad to slicer clock, both edges
     - 447.8 ps
     - 511.6 ps (+14.3 %)
     - 403.3 ps (-9.9 %)
     - plan: +-15 %
     - schematic, sampler extracted, trim at code 0, ideal rails (the strobe block run of each ``lane`` in the final ``.ci/run``)
   * - of which the sampler's converter, ``ck_p``/``ck_n`` crossing to ``clk_rise``
     - 148.6 ps
     - 185.1 ps
     - 128.8 ps
     -
     - schematic, sampler extracted, trim at code 0, ideal rails (the strobe block run of each ``lane`` in the final ``.ci/run``)
   * - ``clk_rise`` high time
     - 49.50 %
     - 52.26 %
     - 47.75 %
     - plan: 50 +- 2 %; project row 47 to 53 %
     - schematic, sampler extracted, trim at code 0, ideal rails (the strobe block run of each ``lane`` in the final ``.ci/run``)
   * - falling-edge bits: fall slicer's clock against half a period after the rise slicer's
     - +0.20 ps
     - +0.03 ps
     - +0.16 ps
     - plan: 25 ps
     - schematic, sampler extracted, trim at code 0, ideal rails (the strobe block run of each ``lane`` in the final ``.ci/run``)
   * - CML strobe swing, strobe path current (trim included)
     - 343 mV, 3.85 mA
     - 251 mV, 3.26 mA
     - 404 mV, 4.56 mA
     -
     - schematic, sampler extracted, trim at code 0, ideal rails (the strobe block run of each ``lane`` in the final ``.ci/run``)
   * - leg codes pd / pu (nearest 240 ohm at VDDQ/2)
     - 38 / 38
     - 44 / 45
     - 33 / 33
     -
     - schematic (``make legs``)
   * - pull-down leg V/I, min to max over pad levels
     - 233.1 to 237.8 ohm
     - 233.7 to 242.2 ohm
     - 237.7 to 241.0 ohm
     - 216 to 264 ohm
     - schematic (``make legs``)
   * - pull-up (ODT) leg V/I, min to max over pad levels
     - 238.3 to 245.5 ohm
     - 233.7 to 245.6 ohm
     - 235.9 to 239.9 ohm
     - 216 to 264 ohm
     - schematic (``make legs``)
   * - channel loss at 800 MHz
     - 0.240 dB/mm
     -
     -
     - 0.24 dB/mm
     - model (``tests/test_channel.py``)

The ``strobe``, ``legs``, ``tx`` and ``ser_timing`` benches carry no row, so ``signoff run`` does not run
them. The strobe rows come from the same strobe deck that each lane runs among its block runs, in
the final ``.ci/run``; the leg rows from ``make legs`` at each corner on the same circuits.

The lane sends 272 bits of PRBS7 from 16-bit words through the serializer, the five-leg driver,
the 25 mm coupled channel and the receive pad into the two slicers, with both neighbours switching
their own PRBS7 as 48 ohm bench drivers whose far-end ODT follows the setting. The first 16 bits are
start-up and are not compared. At each corner the lane first runs the block benches (leg sweep,
driver edges, pad load, slicer offset, strobe path, Vref DAC and the nominal ``zq_comp`` trip point),
builds the model from them, runs ``byte_ctrl`` in Icarus with its ZQ loop on the comparator model and
its Vref and timing training on the model lane, and then runs the transistor lane at the codes the
logic found. The strobe is launched a quarter strobe period after the data, less the typical
strobe path delay through the extracted sampler with the trim at code 0 (457.6 ps, ``make strobe
CORNER=tt``), which is a launch offset of -145.1 ps. The lane prints the strobe delay it measures
at its own corner beside that constant, so a stale constant shows.
The model's bit-by-bit lane runs on the same bits, codes and Vref, and the two agreement rows
compare its eye with the transistor eye.

Each decision is read where the receive gearbox captures it. A slicer holds its decision for a
whole strobe period, so the gearbox takes it on the next strobe edge of its own direction, just
before the slicer decides again. The rise slicer fires as ``ck_p - ck_n`` rises through zero at the
sampler's ports, and ``q_rise`` is read 75 ps (flop setup and clock skew) before the next rising
crossing, so about 1175 ps after the firing edge. The fall slicer is read the same way on the
falling crossings. The lane prints the smallest time from a decision crossing mid-swing to its
read. The sampling instants
still come from the slicers' own clocks (``clk_rise``, ``clk_fall`` inside the sampler), whose
names the extracted netlist keeps.

The channel model gives 0.240 dB/mm at 800 MHz from one stated cross-section (model,
``tests/test_channel.py``). Holding 50 ohm, 6.5 ps/mm and the loss exact puts the DC resistance at
3.66 ohm/mm, so the long line is 91 ohm at DC and its far-pad levels at tt are 0.89 V and 1.20 V.

The channel loss and the lane eyes are under Figures.

Held form
~~~~~~~~~

The lane runs in a held form, in which the parts that never switch during a run are replaced by
the levels they hold. Every block the signal or the strobe passes through stays as drawn.

.. list-table::
   :header-rows: 1

   * - Part
     - Full form
     - Held form
   * - ODT predrivers of the DQ and both DQS pads
     - two a pad of 62 MOS each, 372 MOS
     - gates of the ODT legs on sources at the levels the predrivers drive (``circuits/rx_term_held.spice``)
   * - first serializer stage of both strobe transmitters, with its clock and data buffers
     - 168 MOS
     - ``even`` and ``odd`` tied to the constant levels of the 1010 pattern, last stage driven (``tx_out``)
   * - local ``pu_code`` inverter pairs of every transmitter
     - 24 MOS each
     - sources at the levels the pairs drive (``lane.held_code_buffers``)
   * - near and far ``pu_code`` lines
     - six kit inverters each
     - tied, because in the held form they only set the held pairs and ODT gates
   * - strobe trim's decoder, mux selects and interpolator weights
     - 195 MOS in the trim
     - the trim at its trained code, static controls tied to their levels and parallel units merged (``strobe_trim_held``, 95 MOS)
   * - ODT legs, rppd bodies, pads, last serializer stage, predrivers and legs of every transmitter
     - unchanged
     - unchanged
   * - MOS devices in the lane on ideal rails, before the power delivery
     - 1157
     - 617
   * - MOS devices in the lane on the power delivery (extracted sampler), before the strobe trim
     - 1821
     - 977
   * - the same with the strobe trim, the victim's held code pairs and tied near ``pu_code`` lines
     - not counted
     - 1038
   * - the extracted sampler's parallel fingers
     - 162 MOS
     - one device a group of fingers that share every net and size, with ``m`` (``benches/fingers.py``), 79 MOS
   * - the same with the sampler's fingers merged
     - not counted
     - 955

``rx_term_held.spice`` defines ``rx_term`` under the same name and ports, so ``rx_dq`` and
``strobe_path`` take it as they are, and the lane includes it in place of ``rx_term.spice``. The
``zq``, ``strobe``, ``legs`` and block benches keep the full ``rx_term``. ``make lane FORM=full`` runs
every device. Both forms were run on the same tree and codes from decks that the lane writes
(schematic). At tt the two ran side by side; the other runs shared the machine with other work,
so only the tt times compare.

.. list-table::
   :header-rows: 1

   * - Figure, full form / held form
     - tt
     - ss
     - ff
   * - PRBS7 errors in 256 bits
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - eye height
     - 277.27 / 277.73 mV
     - 265.63 / 265.88 mV
     - 279.57 / 279.78 mV
   * - eye width
     - 0.9490 / 0.9495 UI
     - 0.9199 / 0.9200 UI
     - 0.9597 / 0.9604 UI
   * - sampling instant after the eye centre, ``q_rise``
     - +2.81 / +2.76 ps
     - +48.14 / +48.12 ps
     - -26.69 / -26.87 ps
   * - sampling instant after the eye centre, ``q_fall``
     - +2.64 / +2.62 ps
     - +48.07 / +48.11 ps
     - -26.78 / -26.91 ps
   * - smallest time from a decision to its read, ``q_rise`` / ``q_fall``
     - 262.4 / 262.5, 262.6 / 262.3 ps
     - 142.5 / 141.8, 143.6 / 143.9 ps
     - 333.5 / 333.4, 333.1 / 333.2 ps
   * - accepted (rejected) time points
     - 25341 (3901) / 24055 (3902)
     - 23815 (3660) / 22509 (3775)
     - 28103 (4947) / 26920 (5034)
   * - Newton iterations a point
     - 4.00 / 4.06
     - 3.96 / 4.02
     - 4.06 / 4.10
   * - share of the time in device evaluation
     - 88.8 / 87.0 %
     - 89.0 / 86.8 %
     - 89.2 / 86.8 %
   * - ngspice transient time
     - 1264 / 706 s
     - 1569 / 597 s
     - 1816 / 975 s

With the extracted sampler the held form holds 705 MOS devices, because the extraction gives
each finger of the sampler's 80 devices its own instance (160). In the ``.ci/run`` of this tree it
took 937 to 1160 s (3.45 to 4.26 s a bit), 931 to 1105 s and 947 to 1141 s in two later runs, and
961 to 1221 s (3.53 to 4.49 s a bit) in the run beside the OpenROAD flow. On the same day the
full form took 1264 to 1816 s here (table above), against 680 to 970 s in the two earlier
``.ci/run`` runs. Run side by side with one thread each, a 40 ns cut of the tt deck took 204 s with
the extracted sampler and 185 s with its schematic, so the extraction costs about 11 %. Because
seconds move that much with the machine's load, the lane's cost is now held as a count, MOS device
evaluations a bit (devices times accepted and rejected points times Newton iterations a point,
over the bits simulated), at 450,000 at most. Before the strobe trim the lane on the power
delivery read 342,521 to 434,740 with 977 devices. The held trim adds 95 devices, and holding the
victim's ``pu_code`` pairs and the near ``pu_code`` lines takes 36 away, which left 1038 and 368,021
to 486,078 evaluations a bit, over the limit at ff. Merging the extracted sampler's parallel
fingers with ``m`` (``benches/fingers.py``) takes 83 devices away and leaves 955. The merge is exact in
the kit's PSP wrapper: on a 40 ns cut of the ff deck the slicer clocks moved by at most 0.22 ps and
the decisions by 0.69 ps. The lane now reads 339,099 to 447,597 evaluations a bit (table in Results).

Power delivery
~~~~~~~~~~~~~~

Each end of the link sits on its own die rails (VDD, VDDQ, VSS), reached from the package through
bumps. The two chiplets share one package, so they share its VSS plane, which is also the
reference conductor of every line, and each end has its own VDDQ and VDD planes. The POD return
current of a low bit therefore flows from the far end's VDDQ through the ODT, the line and the
near end's pull-down into the near die's VSS, and back through both ends' VSS bumps and the plane.
``model/supply.py`` holds the network and writes it as a SPICE subcircuit, as ``model/channel.py``
does the lines.

.. list-table::
   :header-rows: 1

   * - Item, per byte end
     - Value
   * - bumps
     - 4 VDDQ, 4 VSS and 2 VDD, each 100 pH and 20 mohm with its via
   * - package VDDQ and VDD planes to the board supply
     - 200 pH and 50 mohm a rail
   * - package VSS plane to board ground
     - 200 pH and 50 mohm at each end, one plane shared by both ends
   * - package decap
     - 10 nF from each supply plane to the VSS plane, 100 pH ESL, 5 mohm
   * - on-die decap (``decap``)
     - 2.2 nF from VDDQ to VSS and 2.2 nF from VDD to VSS, each behind about 0.25 ohm
   * - across each package inductance
     - 100 ohm, for the solver: it ties the die to the board at femtosecond steps and adds 10 mohm to a plane at 800 MHz (see the design notes)

The ``decap`` block is a thin-oxide PMOS array with its gate on VSS (1 um fingers, about
7.5 fF/um2 with its resistor), behind an rppd array of about 0.25 ohm that damps the rail against
the loop of bumps and package decap (about 130 pH). The PMOS leaks 5.5 to 7 times less than an
NMOS of the same area. A rail resonates near 350 MHz with a peak of 0.36 ohm, away from the 800
MHz strobe. Both rails take about 0.57 mm2 an end (an estimate from the drawn sizes). At 1.1 nF
a rail, eight DQs and the strobe switching in phase rang the near die's VDD 65 mV peak to peak at
ff in the model, so each rail carries twice the 1 nF floor. ``vref_dac`` splits its 4 pF 3:1
between VDDQ and VSS, so a fast move of the far die's VDDQ reaches Vref at 0.73 of its size, as it
reaches the far pad's high level. ``tx_out`` and ``rx_term`` buffer each ``pu_code`` bit with a local
inverter pair, because the predrivers' code devices couple every finger edge into their gates.

.. list-table::
   :header-rows: 1

   * - Figure (``decap``, schematic)
     - tt
     - ss
     - ff
     - Limit
   * - capacitance at 800 MHz, VDDQ-VSS and VDD-VSS each
     - 2.240 nF
     - 2.146 nF
     - 2.321 nF
     - 1 nF or more
   * - series resistance at 800 MHz, each
     - 0.246 ohm
     - 0.272 ohm
     - 0.223 ohm
     - 0.2 to 0.3 ohm
   * - leakage, both rails of one end
     - 30.1 uA
     - 11.5 uA
     - 68.9 uA
     -
   * - resonance with the 130 pH loop, peak impedance
     - 349 MHz, 0.351 ohm
     - 378 MHz, 0.352 ohm
     - 328 MHz, 0.355 ohm
     -
   * - Vref's share of a fast VDDQ move at 800 MHz (``vref``)
     - 0.733
     - 0.734
     - 0.731
     -
   * - code lines' largest excursion past a rail (``tx``)
     - 69.2 mV
     - 61.7 mV
     - 70.8 mV
     - 100 mV or less

The lane puts both ends on this network with their decap. The victim DQ and the strobe pair are on
transistors as before. The five other DQs are one transmitter into a line of a fifth of the
impedance with five far-end ODTs, which is exact for five lanes that send the same bits. ngspice
passes an outer m down in place of an inner one, so this transmitter is a copy of ``tx_dq``,
``tx_out`` and ``rx_term`` that the lane writes with every leaf's m, capacitor and resistor scaled by
five. The two neighbours stay 48 ohm drivers, now a pull-up and a pull-down conductance between the
near die's VDDQ and VSS with their ODT on the far die's VDDQ. Each of their edges also draws, from
the near die's VDD, a pulse with the charge and peak that the transistor transmitter's predrivers
draw at an edge of that direction (1.0 pC rising and 2.0 pC falling). The code lines come from
kit inverters (``sg13g2_inv_1``) on the near die's rails. The aggressors' bits are the pattern that
the model lane finds worst for the victim's eye, with rail noise and crosstalk together, among 15
candidates (neighbours as PRBS7, equal to the victim or inverted, each with the five others equal,
inverted, PRBS7 or held low or high). At every corner the worst has the neighbours and the five
others all sending the victim's bits inverted.
The lane prints ``supply_noise_mv``, the worst peak to peak of VDDQ-VSS and VDD-VSS at either die
over the compared bits.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - die rail noise during the lane, worst of both ends (transistors)
     - 30.9 mV
     - 24.0 mV
     - 36.7 mV
     - 60 mV or less
   * - eye height, width on the network (transistors)
     - 273.2 mV, 0.943 UI
     - 264.8 mV, 0.920 UI
     - 277.2 mV, 0.959 UI
     - 160 mV, 0.55 UI
   * - neighbour's VDD pulse at an edge, rising / falling: charge, peak
     - 0.99 / 2.01 pC, 6.5 / 18.5 mA
     - 0.97 / 1.98 pC, 4.5 / 13.4 mA
     - 0.99 / 1.98 pC, 9.5 / 24.2 mA
     -
   * - MOS device evaluations a bit (955 MOS devices)
     - 394,155
     - 339,099
     - 447,597
     - 450,000 or less

All figures in this table come from the ``lane`` bench of the final ``.ci/run``. The model reads more
rail noise in the same pattern (41.4, 32.1 and 49.2 mV). It adds up linear current templates of
every transmitter and carries the other seven samplers' supply current, which the lane leaves
out. The difference was not split further.

The model bench measures one transmitter driving the 25 mm line into a far ODT, with each end and
the line's reference on their own sources, for its supply current at a rising and a falling edge,
its static current and its clock ripple, and one sampler with the strobe path for the receive
side's current. It adds these up for the byte (eight DQs and the strobe pair at the near end, eight
ODTs, eight samplers and the strobe path at the far end), feeds them into the network with the
measured decap, and reads the die rails. The victim's slicer input then moves against Vref: the
driver follows the near die's rails, the ODT and Vref follow the far die's VDDQ, and the lines
return on the package VSS plane. The same runs at VDD +-50 mV give the delays' supply
sensitivity, which times the VDD noise enters the timing margin as deterministic jitter.

.. list-table::
   :header-rows: 1

   * - Figure (``model``, model from block runs on the schematic, sampler extracted)
     - tt
     - ss
     - ff
     - Limit
   * - rail noise in the worst pattern for the eye: near VDDQ / near VDD / far VDDQ / far VDD
     - 39.3 / 41.4 / 15.5 / 6.1 mV
     - 30.7 / 32.1 / 15.6 / 5.8 mV
     - 45.8 / 49.2 / 15.6 / 6.9 mV
     - 60 mV or less
   * - rail noise in any of the 15 patterns
     - 45.9 mV
     - 36.1 mV
     - 55.1 mV
     -
   * - one transmitter's peak current at a rising edge, VDDQ / VDD
     - 14.7 / 6.5 mA
     - 11.1 / 4.5 mA
     - 18.5 / 9.4 mA
     -
   * - one transmitter's peak current at a falling edge, VDDQ / VDD
     - 1.1 / 17.9 mA
     - 0.9 / 13.0 mA
     - 1.1 / 23.7 mA
     -
   * - receive side's VDD current: sampler, strobe path
     - 0.88, 3.85 mA
     - 0.80, 3.26 mA
     - 0.95, 4.56 mA
     -
   * - eye of the model lane on ideal rails / on the network
     - 284.0 / 282.4 mV
     - 271.2 / 269.4 mV
     - 287.3 / 285.4 mV
     - plan: 30 mV apart at most
   * - supply jitter in the timing margin
     - 24.5 ps
     - 35.1 ps
     - 18.5 ps
     -

The strobe path slows by 0.11 to 0.27 ps for every millivolt VDD falls, most of it in the
sampler's converter (0.09 to 0.26 ps/mV) and the rest in the strobe trim, and the transmitter's clock to pad by 0.36 to 1.05 ps/mV, which includes the
bench's clock and data buffers that stand for the clock drivers. The decap's leakage adds 0.006 pJ
a bit at tt (0.014 pJ at ff) to the energy.

Strobe trim, deskew and the read lane
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The strobe reaches the slicers through ``strobe_rx``, ``strobe_trim``, ``strobe_buf`` and the tree. The
trim is eight CML stages with rppd loads and a MIM capacitor on each tap, which give nine taps
150 to 190 ps apart (R times C, so the spacing moves about as the rest of the CML path does). An
even-tap and an odd-tap mux feed an interpolator whose two sides take binary-weighted currents from
the five fine bits, so code 32c + f delays by tap c plus f/32 of the way to tap c + 1. The fine
weights reverse on odd c (g = f XOR c0), which keeps the code monotonic across the taps. Every tail
keeps its gate on vbn, and NMOS switches with CMOS gate levels steer its current to one side, so
the total current and vbn do not move with the code. The stage tails and the switched tails sit on
two filtered copies of vbn.

Each transmit lane trims its 800 MHz clock pair with ``deskew``: four inverters a phase, the first
two each loaded by a 5-bit binary bank of NMOS inversion capacitors whose source and drain are
driven by a local code inverter, one bank on each edge's polarity so that the rise and fall changes
cancel. A cross-coupled pair keeps ``ck_out`` and ``ckb_out`` complementary. Software sets the deskew
codes from the receiver's ``CENTRE`` registers. A code change draws charge from a clock node, so the
deskew codes must change only while the lane is idle. The lanes leave the deskew out, because the
data and the strobe transmitters would run it at one code, which adds the same delay to both.

The write launch stays as the specification defines it: the strobe leaves a quarter strobe period
after the data, less the typical strobe path delay with the trim at code 0 (457.6 ps at tt,
``make strobe``), which is a launch offset of -145.1 ps, so the strobe leaves before the data.
Code 0 then samples near the eye centre at tt, the failing zones sit about half a UI and one and a
half UI up the trim, and training centres about one UI up. The read launch is edge-aligned (offset
0), as a memory device sends it.

Each lane trains on the model, as the byte does in the field. The lane bench measures the blocks
at its corner, the trim's delay at every eighth code and the last (interpolated between), and the
model lane's errors per 16-bit word at every trim code and Vref code. ``byte_ctrl`` in Icarus trains
ZQ, Vref and then the trim on that table, and the transistor lane runs at the codes it found, with
the trim held at its code (``strobe_trim_held``, from ``benches.strobe_trim.held_subckt``). A decision
is compared with the bit whose eye holds its sampling instant, as the self-seeding checkers take
it, and the sampling instant is the slicer's own clock edge against the transistor eye's centre.

The strobe trim and the deskew (schematic, ``strobe_trim`` and ``deskew``, from the same ``.ci/run``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - ``strobe_trim`` range, code 255 less code 0
     - 1360.6 ps
     - 1511.5 ps
     - 1194.5 ps
     - 1100 ps or more
   * - ``strobe_trim`` largest / smallest step
     - 6.47 / 4.13 ps
     - 7.59 / 4.31 ps
     - 5.45 / 3.22 ps
     - 8 ps or less / 0.5 ps or more
   * - ``strobe_trim`` duty change, supply sensitivity
     - 0.235 %, 0.126 ps/mV
     - 0.374 %, 0.104 ps/mV
     - 0.134 %, 0.148 ps/mV
     - 0.5 % / 0.2 ps/mV or less
   * - ``strobe_trim`` current, delay at code 0 / 255
     - 1.56 mA, 203.5 / 1564.1 ps
     - 1.32 mA, 219.2 / 1730.6 ps
     - 1.86 mA, 187.8 / 1382.3 ps
     - 3 mA or less
   * - ``deskew`` range
     - 90.9 ps
     - 120.2 ps
     - 71.5 ps
     - 60 ps or more
   * - ``deskew`` largest / smallest step
     - 3.03 / 2.87 ps
     - 3.96 / 3.78 ps
     - 2.42 / 2.22 ps
     - 5 ps or less / 0.3 ps or more
   * - ``deskew`` duty change, output crossing skew
     - 0.19 %, 6.5 ps
     - 0.28 %, 8.2 ps
     - 0.13 %, 4.4 ps
     - 1 % or less
   * - ``deskew`` delay at code 0, current, supply sensitivity
     - 191.0 ps, 554 uA, 0.30 ps/mV
     - 270.1 ps, 503 uA, 0.42 ps/mV
     - 139.0 ps, 619 uA, 0.21 ps/mV
     -
   * - bench CPU time, ``strobe_trim`` / ``deskew``
     - 308 / 41 s
     - 352 / 41 s
     - 305 / 39 s
     -

The read lane, edge-aligned launch, long channel and setting, on the package's power delivery, trained as the write lane (schematic, sampler extracted, ``read``, same run):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - PRBS7 errors (``q_rise`` / ``q_fall``)
     - 0 (0 / 0)
     - 0 (0 / 0)
     - 0 (0 / 0)
     - 0
   * - bits compared (bits simulated)
     - 127 (136)
     - 127 (136)
     - 127 (136)
     - 127 or more
   * - eye height at the slicer input
     - 274.6 mV
     - 266.0 mV
     - 278.8 mV
     - 160 mV or more, extracted slicers
   * - eye width at the slicer input
     - 0.943 UI
     - 0.919 UI
     - 0.960 UI
     - 0.55 UI or more, extracted slicers
   * - trained codes from ``byte_ctrl``: Vref (level), trim (delay over code 0)
     - 108 (1.050 V), 90 (482.5 ps)
     - 108 (0.997 V), 73 (435.0 ps)
     - 108 (1.103 V), 114 (532.0 ps)
     -
   * - trim codes passing at the trained Vref, of 256 (model)
     - 248
     - 248
     - 247
     -
   * - sampling instant after the eye centre, ``q_rise`` / ``q_fall``
     - -6.5 / -6.0 ps
     - +7.1 / +6.7 ps
     - -4.9 / -5.1 ps
     - +-20 ps
   * - the same on the model lane, ``q_rise`` / ``q_fall`` (model)
     - -4.2 / -3.9 ps
     - +3.8 / +4.7 ps
     - -2.7 / -2.5 ps
     -
   * - model centre error, the worse slicer
     - -2.4 ps
     - +3.3 ps
     - -2.6 ps
     - +-5 ps
   * - die rail noise, worst peak to peak of VDDQ-VSS and VDD-VSS at either end
     - 29.9 mV
     - 24.4 mV
     - 36.5 mV
     -
   * - model lane on the same bits, codes, pattern and network: eye height, width (model)
     - 278.2 mV, 0.965 UI
     - 267.8 mV, 0.965 UI
     - 283.3 mV, 0.961 UI
     -
   * - model against transistors: eye height, width
     - 1.32 %, 2.32 %
     - 0.65 %, 5.09 %
     - 1.62 %, 0.16 %
     -
   * - ZQ codes pd / pu
     - 38 / 39
     - 45 / 46
     - 34 / 34
     -
   * - strobe path delay and ``clk_rise`` high time of the block run at the corner, trim at code 0, ideal rails
     - 447.7 ps, 49.50 %
     - 511.6 ps, 52.26 %
     - 403.2 ps, 47.75 %
     -
   * - smallest time from a decision to its read, ``q_rise`` / ``q_fall``
     - 808.5 / 812.1 ps
     - 663.4 / 666.7 ps
     - 891.0 / 891.5 ps
     -
   * - MOS devices, accepted (rejected) time points, Newton iterations a point
     - 955, 12010 (2412), 3.62
     - 955, 10496 (1932), 3.62
     - 955, 13651 (2956), 3.59
     -
   * - MOS device evaluations a bit
     - 366,418
     - 315,894
     - 418,838
     -
   * - bench CPU time, of which the lane's ngspice run (side figure, moves with the load)
     - 1025 s, 695 s
     - 1001 s, 646 s
     - 1214 s, 858 s
     -

The write lane's table is under Write lane and block runs. The model centre error is the transistor lane's sampling
instant less the model lane's, each against its own eye centre, at the code the logic found on the
model. It misses its 5 ps at ss on the write lane (+5.7 ps, and +8.3 ps before the clock drivers'
NMOS went to 1.75 um). The trace in ``doc/design_notes.rst``
(Strobe trim) finds two errors that partly cancel: the sampler's converter slows by up to 22.5 ps
on the smaller strobe swing of the trim's later taps, which the trim curve read at the trim's
output does not hold, and an error of 11 to 14 ps the other way in the model's eye centre or
strobe arrival, not yet found.

The two-dimensional eye as ``byte_ctrl`` reads it back through ``SCAN`` and ``POINT``, Vref code against trim code on the model lane at tt, ss and ff, 4 words a point (``make scan``, model; the cross marks the trained codes), is under Figures.


Sampler layout and decision
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sampler (both slicers, their output latches and the CML-to-CMOS strobe converter with its
bias) is the one drawn block. ``make layout`` runs ``layout/sampler.py``, a klayout.db script that
places the kit's ``SG13_dev`` PCells at hand-chosen coordinates and writes ``build/gds/sampler.gds``.
One half (clock driver, slicer and output latch) is drawn once as the fall side and mirrored for
the rise side, so ``in`` and ``vref`` reach both slicers by equal routes. The input pairs and the
NMOS latch pairs are interdigitated, the slicers are symmetric about their own axes, the slicer
outputs cross the latch row on Metal4, and the strobe amplifiers and bias sit below the two halves.
A vss guard ring and tap rails hold the substrate, and NWell taps go to vdd. Every bench that lists
the sampler, the lane at every corner included, simulates the netlist that signoff extracts from
this GDS (capacitance only).

``signoff run signoff/sampler.toml`` judges the cell alone: DRC in the kit's deck, LVS (Magic and
netgen), extraction, and the locked clock-to-q row from the ``decision`` deck
(``benches/decision.sp``). That deck drives ``ck_p`` and ``ck_n`` from ``strobe_buf`` and ``cml_bias`` with
the strobe tree (``circuits/strobe_tree.spice``, shared with ``strobe_path``) and seven other
samplers' clock load at 9.4 fF each, holds the input 10 mV above and below a vref at the long
setting's eye centre (0.87 VDD) in the bit pattern 1100, so both slicers decide both ways every
period, and loads each output with a kit flop's D pin and 4 fF of wire. It prints the
worst of eight decisions, from the ``ck_p - ck_n`` crossing to the output at mid-supply.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - Source (run)
   * - DRC errors, kit deck
     - 0
     -
     -
     - 0
     - extracted (``signoff run signoff/sampler.toml``)
   * - LVS
     - 80 devices and 8 ports match
     -
     -
     - match
     - extracted (same run)
   * - area
     - 877.7 um2 (about 18.4 x 47.7 um)
     -
     -
     -
     - layout (same run)
   * - wiring capacitance
     - 117.5 fF
     -
     -
     -
     - extracted (same run)
   * - decision, ``ck_p``/``ck_n`` crossing to ``q_rise``/``q_fall``, 10 mV
     - 377.3 ps
     - 515.9 ps
     - 289.7 ps
     - 550 ps or less
     - extracted (same run)
   * - the same on the schematic
     - 360.7 ps
     - 477.8 ps
     - 284.6 ps
     -
     - schematic (``signoff sim signoff/sampler.toml decision --schematic``)
   * - slicer outputs apart from 10 to 100 mV at 1 uV input, time constant
     - 43 ps
     - 67 ps
     -
     -
     - extracted (``decision`` deck at 1 uV)

The wiring adds 5 to 38 ps to the decision. About 8 fF sits on each slicer output (``sa_on``,
``sa_op``), 2 fF of it between the two, and is the largest part of that. The planted layout fault
(``tests/faults/sampler_floating_input.patch``) drops the gate contact and via of one half of each
input device, which LVS catches (42 NMOS against 40).

Short setting lane
~~~~~~~~~~~~~~~~~~

``make lane CHANNEL=short SETTING=short CORNER=tt`` runs the same lane on the 5 mm channel with one
ODT leg (240 ohm) at the far end of the victim and of both neighbours. On transistors (schematic
with the sampler extracted, one run of this tree, held form) it is error-free in 256 compared
bits, with an eye of 900.2 mV and 0.948 UI at the slicer input, sampling instants 4.9 and 5.0 ps
before the eye centre, and at least 238.2 ps from a decision to its read. The logic found codes
38/39 and Vref code 65 (0.728 V), with 121 of 128 codes passing on the model lane, and the far pad
swings from 0.257 to 1.200 V. The model lane on the same bits gives 908.9 mV and 0.975 UI (0.96 %
and 2.91 % from the transistors), and 911.1 mV with the neighbours quiet, so crosstalk from both
switching neighbours costs 0.24 % of the eye height (model). The DQs of a byte switch together, so
the far-end crosstalk (about 18.6 mV a neighbour in the short setting, model) lands on the
victim's edges and not at the sampling point. The run took 857 CPU seconds in ngspice (3.15 s a
bit) beside two other runs on the machine.

Energy runs
~~~~~~~~~~~

The model bench ends with four supply-charge runs on transistors at its corner, in the short
setting (5 mm channel, one ODT leg at the far end) and at the codes of its own leg sweep. Every
block sits on its own vdd and vddq sources, and the energy of a source is its current integrated
over whole bits after start-up, times its voltage, divided by the bits (``benches/energy.py``,
tests in ``tests/test_energy.py``). The ODT predrivers of the DQ's far pad are simulated, while
the strobe pads hold their ODT leg gates as in the lane's held form, because those predrivers
never switch.

.. list-table::
   :header-rows: 1

   * - Run
     - Blocks
     - Bits counted after 8 of start-up
   * - DQ transmit
     - ``tx_dq`` with its bench clock buffers, the 5 mm line, the far pad with its ODT (``rx_term``)
     - 64, PRBS7 from seed 0x7F
   * - strobe transmit
     - the same sending 1010, far pad in held form
     - 8
   * - receive
     - the DQ's sampler (extracted) and its own ``vref_dac`` at the short setting's code, the far pad waveform behind the line's 50 ohm and a CML strobe from vdd to two thirds of vdd behind strobe_buf's 420 ohm load
     - 32
   * - strobe path
     - ``strobe_path`` (pads, ``cml_bias``, ``strobe_rx``, ``strobe_buf``, tree) with eight samplers' clock inputs at 9.4 fF each, its pads driven behind 50 ohm to the short setting's levels
     - 8

We count the kit buffers that drive ``ck400``, ``ck800`` and their complements, because they stand
for the transmitters' clock drivers. The buffers on the four data inputs stand for the transmit
gearbox, which is not part of the path, so they are printed (``energy_gearbox_drive_pj``) but not
counted. One strobe transmitter is simulated and counted twice, since DQS_c sends the same
pattern one bit later. In the strobe path run the ODT legs draw from the pad sources, so
their current is counted at the far end of the strobe transmit run instead. The sampler's clock
inputs take their charge from ``strobe_buf``, whose current is set by its tail, so the clock
sources of the receive run leave out nothing that the strobe path run does not count. The
kickback current into the far pad is left out.

Energy per bit, short setting (schematic with the sampler extracted, model bench of the final
``.ci/run`` on a clean clone):

.. list-table::
   :header-rows: 1

   * - Share
     - tt
     - ss
     - ff
   * - DQ transmitter: serializer, clock drivers and predrivers (vdd)
     - 0.996 pJ
     - 0.901 pJ
     - 1.089 pJ
   * - DQ transmitter: legs and pad (vddq)
     - 0.586 pJ
     - 0.516 pJ
     - 0.673 pJ
   * - far pad and ODT, which carries the POD DC current (vddq)
     - 1.661 pJ
     - 1.512 pJ
     - 1.854 pJ
   * - sampler (vdd)
     - 0.590 pJ
     - 0.485 pJ
     - 0.690 pJ
   * - ``vref_dac`` (vddq)
     - 0.014 pJ
     - 0.011 pJ
     - 0.017 pJ
   * - one eighth of both strobe transmitters and their far pads, vdd / vddq
     - 0.448 / 0.688 pJ
     - 0.412 / 0.623 pJ
     - 0.483 / 0.764 pJ
   * - one eighth of the strobe path (vdd)
     - 0.359 pJ
     - 0.287 pJ
     - 0.448 pJ
   * - decap leakage of both ends, shared by eight DQs (``decap``, vdd and vddq)
     - 0.006 pJ
     - 0.002 pJ
     - 0.014 pJ
   * - total (``energy_pj_per_bit``), of it vdd / vddq
     - 5.346 pJ, 2.395 / 2.951
     - 4.750 pJ, 2.087 / 2.663
     - 6.032 pJ, 2.716 / 3.316
   * - of which clock drivers, DQ / strobe share
     - 0.124 / 0.031 pJ
     - 0.108 / 0.027 pJ
     - 0.142 / 0.036 pJ

The far pad's vdd (ODT predrivers, enable and code ties) reads 0.000, 0.000 and -0.001 pJ and is
in the total, the last a reverse current of about 1 uA at ff that was not traced. In that run the
whole model bench, with its supply-current runs, took 623.4, 612.6 and 649.9 CPU seconds at tt, ss
and ff beside the lanes and the flow, and runs its block runs three at a time. The strobe path's
share includes the strobe trim, which took it from 0.217 to 0.359 pJ at tt.

The limit is 10 pJ a bit at tt, and the stretch of 6 pJ is met at tt and ss; ff reads 6.032 pJ. The plan
estimated 3.4 pJ. The POD DC current is close to it (1.66 against 1.48 pJ), a little above
because the short ODT leg calibrates to 226.5 ohm at tt and the 64 counted bits hold 36 zeros.
The rest is above the plan for three reasons. The two pads and the line carry about 2.4 pF
rather than the 1 pF assumed (0.84 pF a pad, see the design notes), and the five predrivers
alone were already known at 0.68 pJ against 0.35 pJ. The sampler's CML-to-CMOS converter has
constant-gm tails that draw current all the time, which is the likely reason for 0.58 pJ against
the 0.15 pJ planned for sampler and ladder (the sampler's current was not split further). The
strobe transmitters switch every bit and each strobe line is low half the time, so each
transmitter spends about 4.5 pJ a bit and the two of them add 1.14 pJ a DQ.

The count of 64 bits was checked at tt against a whole PRBS7 period of 127 bits and against two
other seeds (far pad held, same time step). The DQ transmit run gave 3.130 pJ over 127 bits and
3.243, 3.192 and 3.122 pJ over 64 bits from seeds 0x7F, 0x4B and 0x35, so the total moves by at
most 0.11 pJ (2 %). The receive run moved by under 2 % from 32 to 64 bits and between seeds. A
40 ps time step gives the same figures as 10 ps within 0.2 % at 20 % less CPU.

The planted circuit fault ``tests/faults/odt_leg_gates_crossed.patch`` crosses the pull-up and
pull-down gate buses of ODT legs 1 to 4 in ``rx_term``. These legs are disabled in the short
setting, and their predriver then holds the levels that turn every finger on, about 36 ohm to
each rail. By hand the far pad draws 14.2 to 22.1 mA from vddq and the near pull-up another
6.9 mA in a high bit, about 26 mW, so the total should rise by about 14.6 pJ to some 19.8 pJ a
bit. In the faults check of the final ``.ci/run`` the model bench at tt gives 19.120 pJ a bit
(13.93 pJ at the far pad), against the limit of 10. The patch now follows the local code pairs
in ``rx_term``.

Serializer input timing
~~~~~~~~~~~~~~~~~~~~~~~

The flow's output delays on ``d`` come from the setup and hold of the first-stage latches in
``ser_mux2``, found by ``make ser_timing CORNER=tt|ss|ff`` (``signoff sim signoff/virefbyte.toml
ser_timing``, schematic, no row). The bench builds tx_dq's first stage from ``tx_dq.spice`` with the
last-stage mux and wire estimates of ``tx_out`` as its load, drives ck400 and ck400b through
``sg13g2_buf_4`` and the data through ``sg13g2_buf_1``, and clocks both latches once before the
tested period. A setup case passes while the mux output (``even`` or ``odd``) carries the new bit and
its last mid-swing crossing comes no more than 10 % later than at the gearbox's own timing (data
changing 1.25 ns ahead). A hold case passes while the output stays within 10 % of the swing of
the stored bit. Each figure is a 12-step bisection, about 0.4 ps for setup and 0.3 ps for hold,
and is the worse of a 1 (``even``) and a 0 (``odd``). Times are mid-swing crossings at the mux pins,
and a negative hold means that the data may change that long before the closing edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - setup, d0 and d1 before ck400 rising (ps)
     - 202.9
     - 285.3
     - 150.2
   * - hold, d0 and d1 after ck400 rising (ps)
     - -109.0
     - -155.3
     - -82.0
   * - setup, d2 and d3 before ck400 falling (ps)
     - 189.8
     - 264.3
     - 137.9
   * - hold, d2 and d3 after ck400 falling (ps)
     - -93.6
     - -133.4
     - -69.9
   * - clock to ``even``, rising edge, output rising (ps)
     - 73.9
     - 102.8
     - 54.6
   * - clock to ``odd``, rising edge, output falling (ps)
     - 66.1
     - 91.3
     - 46.5
   * - clock to ``even``, falling edge, output rising (ps)
     - 86.8
     - 121.8
     - 64.9
   * - clock to ``odd``, falling edge, output falling (ps)
     - 78.9
     - 110.1
     - 56.6
   * - bench CPU (s)
     - 217
     - 233
     - 266

In every case a 0 needs more setup and allows less hold than a 1. Each run takes 30 ngspice
decks, two at a time.

Flow constraints
~~~~~~~~~~~~~~~~

``make flow`` takes ``byte_logic`` through the kit's stock OpenROAD flow (OpenROAD-flow-scripts,
platform ihp-sg13g2, ``flow/config.mk``) into ``build/flow``, then times the routed layout once per
corner in its own OpenROAD session (``flow/run.sh``, ``flow/corner_timing.tcl``). The ``flow`` bench
runs the same script in its signoff folder and prints the figures below. The flow repairs both
corners (``CORNERS = slow fast``, ``sg13g2_stdcell_slow_1p08V_125C.lib`` and
``sg13g2_stdcell_fast_1p32V_m40C.lib``), with a 5 % derate early and late on cells and nets in the
SDC, a hold margin of 150 ps and a setup margin of 50 ps. The final sessions extract parasitics
with OpenRCX from the platform's one rule set, scaled by 1.11 at slow and 0.89 at fast, read the
SDC with the tree built, and take the worst setup and hold slack over all path groups.

The constraints are in ``flow/byte_logic.sdc``. ``clk`` (10 ns) and ``ck400`` (2.5 ns) come from one
source and are timed as synchronous, and ``dqs`` (1.25 ns) is mesochronous with them. Port budgets
count from the mean clock arrival at the registers: 3 ns in and out for the register port and the
analog controls, 400 ps of setup and 100 ps of hold at the serializer inputs (the first-stage
latch needs 285 ps at ss, ``make ser_timing``), and 550 ps latest and 150 ps earliest for the slicer
decisions. The crossings are bounded with ``set_max_delay -ignore_clock_latency`` and have no hold
check: ``zq_out`` into its synchroniser (2 ns), the Gray pointers into theirs (one dqs period), the
FIFO entries into the read word (2.5 ns), and the reset release into the dqs domain and the ck400
registers (7 ns, removal still checked for ck400). Each exception has its reason beside it.
After the tree is built, ``flow/post_cts.tcl`` reads the SDC again, adds buffers at the ck400 root
until its mean arrival matches that of clk, and repairs timing.

Figures of the ``flow`` bench in the signoff run of this tree (routed layout with extracted
parasitics, 5 % derate, one corner a session):

.. list-table::
   :header-rows: 1

   * - Figure
     - slow (1.08 V, 125 C)
     - fast (1.32 V, -40 C)
     - Limit
   * - violations after detailed routing
     - 0
     -
     - 0
   * - worst setup slack
     - +0.024 ns
     - +0.360 ns
     - 0 or more
   * - worst hold slack
     - +0.086 ns
     - +0.033 ns
     - 0 or more

The block holds 15,046 cells (fill excluded) on 550,503 um2 of core at 47.5 % utilisation, and the
flow bench took 1366 s of wall time and 2,538 CPU seconds on four threads in the signoff run, beside
the lanes. Timing training and the eye scan added about 470 flops, and detailed routing takes
most of the time. Global routing gets less room on Metal2 and Metal3 (0.6) than on Metal4 and
Metal5 (0.2) (``flow/pre_global_route.tcl``), so it repairs the antennas itself and detailed routing
runs once, where two antenna rounds had each routed the design again. The worst setup path at slow
was the receive gearbox's dqs-domain reset into its write enables (recovery), and the worst hold
path at fast the transmit gearbox's phase flop, in the run before the layer split; the paths of
this run were not read.

Crossed corners
~~~~~~~~~~~~~~~

The specification's ranges (1.2 V +-5 %, junction -40 to 125 C) allow crossings that the locked
corners leave out. ``make crossings`` runs each block's shortest bench once, outside CI, at ss with
-40 C, at ff with 125 C and 1.14 V, and with the passives on the other side of the transistors (MOS
ff with res and cap wcs at -40 C and 1.26 V, MOS ss with bcs at 125 C and 1.14 V). The temperature
and supply crosses run through ``signoff sim --at`` on a locked corner, and the process crosses
through a configuration that the script writes under ``build/`` for that run alone. The table is
from one ``make crossings`` of the tree before the strobe trim, the sampler's 1.5x mirror and the
inductor shunts, not rerun since (schematic with the sampler extracted, one run without
mismatch, 1030 CPU seconds). The strobe and sampler rows come from ``python3 benches/crossings.py
--bench strobe`` and ``--bench offset`` (683 CPU seconds), run after the process crosses were made to
carry the drawn sampler as well.

.. list-table::
   :header-rows: 1

   * - Block (bench)
     - ss, -40 C
     - ff, 125 C, 1.14 V
     - MOS ff, passives wcs
     - MOS ss, passives bcs
     - tt for reference
   * - ``vref_dac`` (``vref``): lowest, highest level, largest step
     - 0.228, 1.133 V, 7.13 mV
     - 0.228, 1.133 V, 7.14 mV
     - 0.252, 1.252 V, 7.94 mV
     - 0.228, 1.133 V, 7.14 mV
     - 0.240, 1.192 V, 7.51 mV
   * - legs (``legs``): codes pd/pu, V/I over the pad levels
     - 41/42, 234.2 to 247.8 ohm
     - 37/35, 233.1 to 243.7 ohm
     - 39/39, 236.3 to 240.1 ohm
     - 39/39, 225.9 to 249.2 ohm
     - 38/38, 233.1 to 245.5 ohm
   * - strobe path (``strobe``): delay, ``clk_rise`` high time
     - **212.2 ps (+22.8 %)**, 55.0 %
     - 148.9 ps (-13.9 %), **57.5 %**
     - 185.4 ps (+7.3 %), 51.2 %
     - 174.4 ps (+0.9 %), **60.1 %**
     - 172.8 ps, 54.9 %
   * - ``ser_mux2`` (``tx``): errors in 44 bits, clock to pad
     - 0, 498 ps
     - 0, 349 ps
     - 0, 284 ps
     - 0, 511 ps
     - 0, 376 ps
   * - ``zq_comp`` (``zq_comp``): trip error, decision time
     - -0.08 mV, 3.67 ns
     - -0.08 mV, 2.45 ns
     - -0.08 mV, 1.95 ns
     - -0.08 mV, 3.69 ns
     - -0.08 mV, 2.75 ns
   * - sampler (``offset``): nominal offset rise / fall
     - 0.75 / 0.75 mV
     - 1.50 / 1.75 mV
     - 0.50 / -0.25 mV
     - -1.25 / -0.75 mV
     - 1.75 / 1.75 mV

Every block works at every crossing. With its constant-gm tails the converter now holds the
passive crosses within 7.3 %, but at ss and -40 C the strobe path is 22.8 % slower than at tt. A
constant-gm current falls as mobility rises, which is the likely reason, but the stage delays
were not split at that crossing. On that tree the ``clk_rise`` high time reached 57.5 and 60.1 % at the two
hot, low-supply crossings. The crossings have not been run again since the converter's mirrors and the
clock drivers changed. The zq_comp trip error reads one step of its search below VDDQ/2 at every crossing.
"""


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


def write_datasheet(build, output, figures, readme=ROOT / "README.md"):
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
    add(GENERATED)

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
    lag = round(tx_stimulus.CK800_LAG * 1e13) / 10
    add(("The last stage of ``tx_dq`` holds ``even`` from the rising edge of ck800 and ``odd`` from the "
         "falling edge, so the first stage's outputs, which follow each ck400 edge, must change while ck800 "
         "is low. ck800 must rise %s ps (half a UI plus "
         "%s ps) after each ck400 edge, as in every bench, where each of the four clocks comes through an "
         "``sg13g2_buf_4`` (``CK800_LAG`` in ``benches/tx_stimulus.py``). No other phase is characterised. "
         "With the ck400 edges just after the rising edges of ck800, as a divide-by-two clocked by ck800 "
         "places them, the outputs change while ck800 is high and each pair of bits leaves in reverse "
         "order (d1 before d0, d3 before d2).\n")
        % (fmt(lag), fmt(round(tx_stimulus.FIRST_STAGE_DELAY * 1e13) / 10)))
    add("``en`` of ``strobe_path`` powers the strobe receiver down. Low, it pulls ``vbn`` of ``cml_bias`` "
        "to vss, which turns off the tails of ``strobe_rx``, ``strobe_trim`` and ``strobe_buf`` and stops "
        "the slicer clocks. ``byte_logic`` does not drive it (``strobe_en`` of ``byte_ctrl`` gates only "
        "the strobe that the byte sends), and every bench holds it high. Its wake-up time is not "
        "characterised, so ``en`` must be high before bring-up starts and stay high while the byte trains "
        "or carries traffic.\n")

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
    add(("Every figure in this datasheet outside Recorded runs comes from %s, unless its caption names a "
         "make target. "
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

    add(RECORDED)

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

    # both texts are made before either file is written, so a failure leaves both as they were
    readme_text = readme_with_table(readme, readme_table(results, reports))
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(text))
    Path(readme).write_text(readme_text)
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


# README results table

README_BEGIN = "<!-- results table: written by make datasheet, do not edit -->"
README_END = "<!-- end of the results table -->"

# README label of each row of both configurations, in the README's order
README_ROWS = [
    ("prbs_errors_tt", "PRBS7 errors, write lane, typical corner"),
    ("prbs_errors", "PRBS7 errors, write lane"),
    ("prbs_bits_compared", "bits compared, write lane"),
    ("eye_height", "eye height at the slicer input, write lane"),
    ("eye_width", "eye width at the slicer input, write lane"),
    ("trained_sample_rise", "rise slicer's trained sampling instant after the eye centre, write lane"),
    ("trained_sample_fall", "fall slicer's trained sampling instant after the eye centre, write lane"),
    ("model_trained_centre", "trained instant on transistors less that on the model, write lane"),
    ("model_eye_height_error", "model against transistors, eye height, write lane"),
    ("model_eye_width_error", "model against transistors, eye width, write lane"),
    ("supply_noise", "die rail noise during the write lane, peak to peak"),
    ("lane_evaluations", "MOS device evaluations a bit, write lane"),
    ("read_evaluations", "MOS device evaluations a bit, read lane"),
    ("strobe_clock_duty", "clk_rise high time, strobe path at trim code 0"),
    ("read_errors", "PRBS7 errors, read lane"),
    ("read_bits_compared", "bits compared, read lane"),
    ("read_eye_height", "eye height at the slicer input, read lane"),
    ("read_eye_width", "eye width at the slicer input, read lane"),
    ("read_trained_sample_rise", "rise slicer's trained sampling instant after the eye centre, read lane"),
    ("read_trained_sample_fall", "fall slicer's trained sampling instant after the eye centre, read lane"),
    ("read_model_trained_centre", "trained instant on transistors less that on the model, read lane"),
    ("driver_pulldown_ohm", "driver pull-down, five legs, calibrated"),
    ("driver_pullup_ohm", "driver pull-up, five legs, calibrated"),
    ("odt_long_ohm", "ODT, long setting, calibrated"),
    ("odt_short_ohm", "ODT, short setting, calibrated"),
    ("zq_comp_trip_error", "ZQ comparator trip error, mean +-3 sigma"),
    ("slicer_offset", "rise slicer offset, mean +-3 sigma"),
    ("slicer_offset_fall", "fall slicer offset, mean +-3 sigma"),
    ("clk_to_q", "sampler decision, strobe edge to q_rise and q_fall, 10 mV"),
    ("vref_low", "Vref DAC lowest level"),
    ("vref_high", "Vref DAC highest level"),
    ("vref_step", "Vref DAC largest step"),
    ("strobe_trim_range", "strobe_trim range"),
    ("strobe_trim_step", "strobe_trim largest step"),
    ("strobe_trim_monotonic", "strobe_trim smallest step"),
    ("strobe_trim_decode", "strobe_trim decoder, control nets against the tap and weight rule"),
    ("strobe_trim_duty", "strobe_trim duty change"),
    ("strobe_trim_supply", "strobe_trim supply sensitivity"),
    ("strobe_trim_current", "strobe_trim current"),
    ("deskew_range", "deskew range"),
    ("deskew_step", "deskew largest step"),
    ("deskew_monotonic", "deskew smallest step"),
    ("deskew_duty", "deskew duty change"),
    ("decap_vddq", "decap, VDDQ to VSS at 800 MHz"),
    ("decap_vdd", "decap, VDD to VSS at 800 MHz"),
    ("decap_vddq_esr", "decap series resistance, VDDQ"),
    ("decap_vdd_esr", "decap series resistance, VDD"),
    ("code_line_overshoot", "code lines' excursion past a rail"),
    ("model_supply_noise", "die rail noise in the model's worst pattern"),
    ("xtalk_cost", "crosstalk cost of eye height, short setting"),
    ("timing_margin_stretch", "timing margin at BER 1e-12, long setting"),
    ("energy_short", "energy per bit, short setting"),
    ("energy_short_stretch", "energy per bit, short setting"),
    ("logic_failures", "failed checks, logic bench"),
    ("logic_checks", "checks made, logic bench"),
    ("logic_open_zq_flagged", "open ZQ resistor flagged, logic bench"),
    ("zq_open_flagged", "open ZQ pin flagged, zq bench"),
    ("reset_unknown_outputs", "outputs unknown after reset"),
    ("reset_outputs_checked", "outputs checked by the reset test"),
    ("flow_route_violations", "violations after detailed routing"),
    ("flow_setup_slack_slow", "worst setup slack, slow corner"),
    ("flow_hold_slack_slow", "worst hold slack, slow corner"),
    ("flow_setup_slack_fast", "worst setup slack, fast corner"),
    ("flow_hold_slack_fast", "worst hold slack, fast corner"),
]


def corner_value(row, corner):
    """A row's figure at one corner: one value, or both 3-sigma ends of a sampled row."""
    found = row["per_corner"].get(corner)
    if not found:
        raise DatasheetError("row %s has no value at %s" % (row["name"], corner))
    unit = (" " + row["unit"]) if row["unit"] else ""
    if row["samples"]:
        if len(found) != 2:
            raise DatasheetError("row %s holds %d values at %s, not the two 3-sigma ends"
                                 % (row["name"], len(found), corner))
        return "%s to %s%s" % (signed(min(found)), signed(max(found)), unit)
    if len(found) != 1:
        raise DatasheetError("row %s holds %d values at %s, not one" % (row["name"], len(found), corner))
    return fmt(found[0]) + unit


def readme_cells(row, run):
    label = row["label"]
    marks = (["stretch"] if row["stretch"] else []) + ([] if row["status"] == "met" else [row["status"]])
    if row["pending"]:
        marks.append("on `signoff/pending`")
    if marks:
        label += " (%s)" % ", ".join(marks)
    if row["worst"] is None:
        values = ["not measured"] * len(LANE_CORNERS)
    elif row["once"]:
        if len(row["per_corner"]) != 1:
            raise DatasheetError("row %s runs once but holds values at %s"
                                 % (row["name"], ", ".join(row["per_corner"])))
        values = [corner_value(row, next(iter(row["per_corner"])))] + ["one run"] * (len(LANE_CORNERS) - 1)
    else:
        unknown = sorted(set(row["per_corner"]) - set(row["corner_list"]))
        if unknown:
            raise DatasheetError("row %s holds values at %s, which it does not run"
                                 % (row["name"], ", ".join(unknown)))
        values = [corner_value(row, corner) if corner in row["corner_list"] else "not judged"
                  for corner in LANE_CORNERS]
    return [label] + values + [row["limit"], row["source"], "%s, `%s`" % (run, row["bench"])]


def readme_table(results, reports, labels=None):
    """The README's results table in Markdown: every row of every configuration, one row a figure."""
    labels = README_ROWS if labels is None else labels
    rows = {}
    for name, config_rows in results.items():
        for row in config_rows:
            if row["name"] in rows:
                raise DatasheetError("row %s is in two configurations" % row["name"])
            rows[row["name"]] = (name, row)
    # a row without a label shows its about text, so a new row never stops the datasheet
    known = dict(labels)
    order = [name for name, _ in labels if name in rows] + [name for name in rows if name not in known]
    lines = ["Written by `make datasheet` from %s." % " and ".join(
        "`signoff run signoff/%s.toml` (%s, written %s)" % (name, reports[name]["verdict"], reports[name]["written"])
        for name in results), "",
        "| Figure | %s | Limit | Source | Run, bench |" % " | ".join(LANE_CORNERS),
        "|---|%s---|---|---|" % ("---|" * len(LANE_CORNERS))]
    for name in order:
        config_name, row = rows[name]
        cells = readme_cells(dict(row, label=known.get(name, row["about"])), config_name)
        for cell in cells:
            if not cell.strip() or "|" in cell:
                raise DatasheetError("README cell %r of row %s is empty or holds a bar" % (cell, name))
        lines.append("| %s |" % " | ".join(cells))
    return "\n".join(lines) + "\n"


def readme_with_table(path, table_text):
    """The README's text with the table between its two markers, the rest as it is."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError("README %s is missing" % path) from None
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1:
        raise DatasheetError("%s must hold each results-table marker once" % path)
    head, rest = text.split(README_BEGIN)
    if README_END not in rest:
        raise DatasheetError("%s: the end marker stands before the begin marker" % path)
    # the blank line ends the Markdown table before the end marker
    return head + README_BEGIN + "\n" + table_text + "\n" + README_END + rest.split(README_END)[1]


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
    parser.add_argument("--readme", default=str(ROOT / "README.md"),
                        help="README whose results table is written between its markers")
    arguments = parser.parse_args(argv)
    try:
        path = write_datasheet(arguments.build, arguments.output, arguments.figures, arguments.readme)
    except DatasheetError as error:
        print("datasheet: %s" % error, file=sys.stderr)
        return 1
    print("datasheet: wrote %s and the results table of %s" % (path, arguments.readme))
    return 0


if __name__ == "__main__":
    sys.exit(main())
