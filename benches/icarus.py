"""byte_ctrl in Icarus: tables for the testbench, compile, run and a strict reading of its printout."""

import re
import subprocess
from pathlib import Path

from model import bits

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
MODELS = [ROOT / "benches/sv" / name for name in
          ("apb_host.sv", "zq_model.sv", "partner_model.sv", "lane_model.sv")]
SETTINGS = {"long": 0, "short": 1}
CYCLES = 60000
TRIM_CODES = 256
VREF_CODES = 128
MAX_TEMPERATURES = 16  # zq_model's TEMPERATURES


class IcarusError(RuntimeError):
    pass


# tables

def _bits(values, count, name):
    values = list(values)
    if len(values) != count:
        raise IcarusError("%s needs %d entries, got %d" % (name, count, len(values)))
    for value in values:
        if isinstance(value, bool) or value not in (0, 1):
            raise IcarusError("%s holds %r, not 0 or 1" % (name, value))
    return [int(value) for value in values]


def word_errors(values, name="vref_word_errors"):
    """128 whole numbers of bit errors per 16-bit word, 0 to 16."""
    values = list(values)
    if len(values) != 128:
        raise IcarusError("%s needs 128 codes, got %d" % (name, len(values)))
    result = []
    for value in values:
        if isinstance(value, bool) or int(value) != value or not 0 <= value <= 16:
            raise IcarusError("%s holds %r, not 0 to 16 errors" % (name, value))
        result.append(int(value))
    return result


def timing_table(values, name="timing table"):
    """Bit errors per word at (trim code, Vref code): 256 rows of 128, or one row of 128 numbers
    that holds at every trim code."""
    values = list(values)
    if len(values) == VREF_CODES and not any(hasattr(value, "__len__") for value in values):
        row = word_errors(values, name)
        return [list(row) for _ in range(TRIM_CODES)]
    if len(values) != TRIM_CODES:
        raise IcarusError("%s needs 128 Vref codes or 256 trim rows, got %d entries" % (name, len(values)))
    return [word_errors(row, "%s trim %d" % (name, trim)) for trim, row in enumerate(values)]


def trim_skew(values):
    """Per-DQ trim offsets in codes, whole numbers within the trim range."""
    values = [0] * 8 if values is None else list(values)
    if len(values) != 8:
        raise IcarusError("trim skew needs 8 DQs, got %d" % len(values))
    for value in values:
        if isinstance(value, bool) or int(value) != value or not -255 <= value <= 255:
            raise IcarusError("trim skew holds %r, not a whole number of codes within 255" % (value,))
    return [int(value) for value in values]


def _pu_bits(pu_compare, name):
    rows = list(pu_compare)
    if len(rows) != 64:
        raise IcarusError("%s needs 64 rows, got %d" % (name, len(rows)))
    pu_bits = []
    for index, row in enumerate(rows):
        pu_bits += _bits(row, 64, "%s[%d]" % (name, index))
    return pu_bits


def write_tables(folder, pd_compare, pu_compare, long_errors=None, short_errors=None, drift=(),
                 skew=None, vref_row=0):
    """The files that the testbench models read ($readmem format).

    Each error table is one row of 128 Vref codes, the same at every trim code, or 256 rows
    (timing_table). drift holds (pd_compare, pu_compare) for temperatures 1 on; the comparator
    tables of all temperatures go into one file each, temperature 0 first. skew holds each DQ's
    trim offset. vref_long.mem and vref_short.mem keep the row at trim code vref_row, where Vref
    training runs, for the datasheet.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pd_bits = _bits(pd_compare, 64, "pd_compare")
    pu_bits = _pu_bits(pu_compare, "pu_compare")
    drift = list(drift)
    if len(drift) > MAX_TEMPERATURES - 1:
        raise IcarusError("at most %d drift tables, got %d" % (MAX_TEMPERATURES - 1, len(drift)))
    for index, tables in enumerate(drift, 1):
        if len(tables) != 2:
            raise IcarusError("drift table %d needs pd_compare and pu_compare" % index)
        pd_bits += _bits(tables[0], 64, "pd_compare of temperature %d" % index)
        pu_bits += _pu_bits(tables[1], "pu_compare of temperature %d" % index)
    long_errors = timing_table([0] * 128 if long_errors is None else long_errors, "long errors")
    short_errors = timing_table([0] * 128 if short_errors is None else short_errors, "short errors")
    skew = trim_skew(skew)
    if isinstance(vref_row, bool) or vref_row not in range(TRIM_CODES):
        raise IcarusError("vref_row must be a trim code, got %r" % (vref_row,))
    period = bits.words(bits.prbs7(bits.PRBS7_PERIOD * 16))

    (folder / "pd_compare.mem").write_text("".join("%d\n" % value for value in pd_bits))
    (folder / "pu_compare.mem").write_text("".join("%d\n" % value for value in pu_bits))
    for name, table in (("long", long_errors), ("short", short_errors)):
        (folder / ("vref_%s.mem" % name)).write_text("".join("%02x\n" % value for value in table[vref_row]))
        (folder / ("timing_%s.mem" % name)).write_text(
            "".join("%02x\n" % value for row in table for value in row))
    (folder / "trim_skew.mem").write_text("".join("%04x\n" % (value & 0xFFFF) for value in skew))
    (folder / "prbs_words.mem").write_text("".join("%04x\n" % value for value in period))
    return folder


# compile and run

def build(folder, top, sources=()):
    """Compile the RTL, the models and the testbench `top` into folder/top.vvp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = RTL + MODELS + [ROOT / "benches/sv" / (top + ".sv")] + [Path(path) for path in sources]
    if not RTL:
        raise IcarusError("no RTL in %s" % (ROOT / "rtl"))
    for path in files:
        if not path.is_file():
            raise IcarusError("missing source %s" % path)
    executable = folder / (top + ".vvp")
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(executable)]
    command += [str(path) for path in files]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise IcarusError("iverilog is not installed") from error
    (folder / (top + ".compile.log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not executable.is_file():
        raise IcarusError("iverilog failed on %s:\n%s" % (top, (result.stdout + result.stderr)[-2000:]))
    return executable


def simulate(executable, folder, plusargs, log_name="vvp"):
    """Run vvp in folder with the plusargs; the printout, read strictly."""
    folder = Path(folder)
    command = ["vvp", "-n", str(executable)] + ["+%s" % argument for argument in plusargs]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise IcarusError("vvp is not installed") from error
    (folder / (log_name + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise IcarusError("vvp exit %d, see %s" % (result.returncode, folder / (log_name + ".log")))
    if result.stderr.strip():
        raise IcarusError("vvp wrote to stderr: %s" % result.stderr.strip().splitlines()[0])
    return parse(result.stdout)


LINES = {
    "zq_step": re.compile(r"(\w+) ([01]) (\d+) (\d+) ([01xz]) (\d+)"),
    "zq_early": re.compile(r"(\w+) (\d+)"),
    "vref_step": re.compile(r"(\d+) (\d+) (\d+)"),
    "vref_check": re.compile(r"(\d+) (\d+) (\d+)"),
    "timing_step": re.compile(r"(\d+) (\d+) ([0-9a-f]{2}) (\d+)"),
    "timing_check": re.compile(r"(\d+) (\d+) (\d+)"),
    "scan_point": re.compile(r"(\d+) (\d+) (\d+)"),
    "live": re.compile(r"(\d+) (\d+) (\d+)"),
    "update": re.compile(r"(\d+) (\d+) (\d+) (\d+) (\d+)"),
    "update_failed": re.compile(r"(\d+)"),
    "launch": re.compile(r"(\d+)"),
    "temperature": re.compile(r"(\d+) (\d+)"),
    "xout": re.compile(r"(\d+)"),
    "timeout": re.compile(r"(\d+)"),
    "result": re.compile(r"(\w+) (-?\d+)"),
    "check": re.compile(r"(\w+) ([01])"),
    "tx": re.compile(r"(\d+) (\d+) ([0-9a-f]{4})"),
    "outputs": re.compile(r"(\d+) (\d+) (\d+)"),
    "strobe": re.compile(r"(\d+) (\d+)"),
    "unknown_bit": re.compile(r"(\d+)"),
    "nibble": re.compile(r"(\d+) ([0-9a-f])"),
    "rx_word": re.compile(r"([0-7]) (\d+) ([0-9a-f]{4})"),
    "end": re.compile(r"(\d+)"),
}


def parse(text):
    """Every line must be a known record; an error line, a time-out or a missing end raises."""
    record = {"zq_steps": [], "early": [], "vref_steps": [], "vref_checks": [], "timing_steps": [],
              "timing_checks": [], "scan": {}, "live": [],
              "updates": [], "update_failures": [], "launches": [], "temperatures": [],
              "unknown": [], "results": {},
              "checks": [], "tx": {}, "outputs": None, "strobe": None, "unknown_bits": [], "nibbles": [], "rx": {},
              "timeout": None, "end": None}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        key, _, rest = line.strip().partition(" ")
        pattern = LINES.get(key)
        match = pattern.fullmatch(rest) if pattern else None
        if not match:
            raise IcarusError("line %d of the printout is not understood: %r" % (number, line))
        fields = match.groups()
        if key == "zq_step":
            record["zq_steps"].append({
                "instance": fields[0], "phase": "pu" if fields[1] == "1" else "pd",
                "pd_code": int(fields[2]), "pu_code": int(fields[3]),
                "result": int(fields[4]) if fields[4] in "01" else None, "cycle": int(fields[5])})
        elif key == "zq_early":
            record["early"].append((fields[0], int(fields[1])))
        elif key == "vref_step":
            record["vref_steps"].append({"code": int(fields[0]), "errors": int(fields[1]),
                                         "cycle": int(fields[2])})
        elif key == "vref_check":
            record["vref_checks"].append({"code": int(fields[0]), "errors": int(fields[1]),
                                          "cycle": int(fields[2])})
        elif key == "timing_step":
            record["timing_steps"].append({"code": int(fields[0]), "errors": int(fields[1]),
                                           "failing": int(fields[2], 16), "cycle": int(fields[3])})
        elif key == "timing_check":
            record["timing_checks"].append({"code": int(fields[0]), "errors": int(fields[1]),
                                            "cycle": int(fields[2])})
        elif key == "scan_point":
            point = (int(fields[0]), int(fields[1]))
            if point in record["scan"]:
                raise IcarusError("line %d: scan point %s read twice" % (number, point))
            if point[0] >= VREF_CODES or point[1] >= TRIM_CODES:
                raise IcarusError("line %d: scan point %s out of range" % (number, point))
            record["scan"][point] = int(fields[2])
        elif key == "live":
            record["live"].append({"cycle": int(fields[0]), "pd_code": int(fields[1]),
                                   "pu_code": int(fields[2])})
        elif key == "update":
            record["updates"].append({"cycle": int(fields[0]), "zq_pd_code": int(fields[1]),
                                      "zq_pu_code": int(fields[2]), "pd_code": int(fields[3]),
                                      "pu_code": int(fields[4])})
        elif key == "update_failed":
            record["update_failures"].append(int(fields[0]))
        elif key == "launch":
            record["launches"].append(int(fields[0]))
        elif key == "temperature":
            record["temperatures"].append((int(fields[0]), int(fields[1])))
        elif key == "xout":
            record["unknown"].append(int(fields[0]))
        elif key == "timeout":
            record["timeout"] = int(fields[0])
        elif key == "result":
            if fields[0] in record["results"]:
                raise IcarusError("result %s printed twice" % fields[0])
            record["results"][fields[0]] = int(fields[1])
        elif key == "check":
            record["checks"].append((fields[0], int(fields[1])))
        elif key == "tx":
            lane = record["tx"].setdefault(int(fields[0]), [])
            if int(fields[1]) != len(lane):
                raise IcarusError("line %d: transmit word %s of lane %s out of order" % (number, fields[1], fields[0]))
            lane.append(int(fields[2], 16))
        elif key == "nibble":
            if int(fields[0]) != len(record["nibbles"]):
                raise IcarusError("line %d: nibble %s out of order" % (number, fields[0]))
            record["nibbles"].append(int(fields[1], 16))
        elif key == "rx_word":
            lane = record["rx"].setdefault(int(fields[0]), [])
            if int(fields[1]) != len(lane):
                raise IcarusError("line %d: received word %s of DQ %s out of order" % (number, fields[1], fields[0]))
            lane.append(int(fields[2], 16))
        elif key == "outputs":
            record["outputs"] = {"checked": int(fields[0]), "unknown": int(fields[1]), "samples": int(fields[2])}
        elif key == "strobe":
            record["strobe"] = {"samples": int(fields[0]), "equal": int(fields[1])}
        elif key == "unknown_bit":
            record["unknown_bits"].append(int(fields[0]))
        elif key == "end":
            record["end"] = int(fields[0])
    return record


def healthy(record, names):
    """Raise unless the run ended on its own, with no unknown output or early comparator clock."""
    if record["timeout"] is not None:
        raise IcarusError("simulation time-out at cycle %d" % record["timeout"])
    if record["end"] is None:
        raise IcarusError("the testbench did not reach its end")
    if record["unknown"]:
        raise IcarusError("unknown output at cycle %d" % record["unknown"][0])
    if record["early"]:
        raise IcarusError("comparator clocked before the ZQ node settled, cycle %d" % record["early"][0][1])
    if any(step["result"] is None for step in record["zq_steps"]):
        raise IcarusError("comparator decision unknown")
    missing = [name for name in names if name not in record["results"]]
    if missing:
        raise IcarusError("testbench printed no %s" % ", ".join(missing))
    return record


CODE_RESULTS = ("pd_code", "pu_code", "vref_code", "zq_done", "zq_error", "train_done",
                "train_error", "timeout_phase", "state", "cycles")
TIMING_RESULTS = ("trim_code", "timing_done", "timing_error", "no_window", "zones", "width") + tuple(
    "centre%d" % lane for lane in range(8))


# one byte_ctrl

CASES = ("train", "zq", "regs", "override", "restart", "pause", "reseed", "drift", "change", "scan",
         "scan_abort")
OPTIONS = ("pause", "interval", "hold", "cycles", "trim", "vref_step", "trim_step", "words")


def run_case(folder, case, pd_compare, pu_compare, vref_word_errors=None, setting="long", stream=0,
             drift=(), options=None, log_name=None, short_errors=None, skew=None):
    """One case of tb_byte, its whole printout read and checked as healthy.

    vref_word_errors is the error table of both settings unless short_errors gives the short
    one. drift holds the comparator tables of temperatures 1 on, and options the testbench's
    numeric plusargs (pause, interval, hold, cycles, the trim code before training, and the scan's
    steps and words). The printout goes to log_name.log, the case's name by default.
    """
    if case not in CASES:
        raise IcarusError("unknown case %r" % (case,))
    if setting not in SETTINGS:
        raise IcarusError("setting must be long or short, got %r" % (setting,))
    if stream not in (0, 1, 2, 3):
        raise IcarusError("stream must be 0 to 3, got %r" % (stream,))
    folder = Path(folder)
    errors = None if vref_word_errors is None else timing_table(vref_word_errors)
    short = errors if short_errors is None else timing_table(short_errors, "short errors")
    drift = list(drift)
    options = dict(options or {})
    # vvp takes the first of two equal plusargs
    options.setdefault("cycles", CYCLES)
    plusargs = ["tables=.", "case=%s" % case, "setting=%d" % SETTINGS[setting], "stream=%d" % stream,
                "temperatures=%d" % (1 + len(drift))]
    for name, value in sorted(options.items()):
        if name not in OPTIONS:
            raise IcarusError("unknown option %r" % (name,))
        least = 0 if name == "trim" else 1
        if isinstance(value, bool) or int(value) != value or value < least:
            raise IcarusError("option %s must be a whole number of %d or more, got %r" % (name, least, value))
        if name == "trim" and value >= TRIM_CODES:
            raise IcarusError("option trim must be a trim code, got %r" % (value,))
        plusargs.append("%s=%d" % (name, value))
    write_tables(folder, pd_compare, pu_compare, errors, short, drift, skew, options.get("trim", 0))
    executable = build(folder, "tb_byte")
    names = () if case == "regs" else CODE_RESULTS + TIMING_RESULTS
    return healthy(simulate(executable, folder, plusargs, log_name or case), names)


def run_zq(folder, pd_compare, pu_compare):
    """ZQ calibration only (byte_ctrl as transmitter): codes, flags and the search steps."""
    record = run_case(folder, "zq", pd_compare, pu_compare)
    results = record["results"]
    return {"pd_code": results["pd_code"], "pu_code": results["pu_code"],
            "zq_done": results["zq_done"], "zq_error": results["zq_error"],
            "timeout_phase": results["timeout_phase"], "steps": record["zq_steps"],
            "tx": record["tx"], "state": results["state"]}


def run_training(folder, pd_compare, pu_compare, vref_word_errors, setting, stream=0, skew=None, trim=None):
    """Whole bring-up as a receiver with the partner sending: codes, flags and the trace.

    vref_word_errors is one row of 128 Vref codes (the same at every trim code, so timing
    training finds no failing zone and sets timing_error) or 256 rows of it (timing_table).
    stream 1 and 2 hold the received words at 0 and 1, and 3 stops the strobe. skew holds each
    DQ's trim offset, and trim the code written before the start. errcnt holds the counts of
    the first 136 cycles of traffic, as training left the checkers.
    """
    options = {} if trim is None else {"trim": trim}
    # the datasheet reads the trace from training_<setting>.log
    record = run_case(folder, "train", pd_compare, pu_compare, timing_table(vref_word_errors), setting,
                      stream, options=options, log_name="training_%s" % setting, skew=skew)
    return training_result(record)


def training_result(record):
    results = record["results"]
    result = {name: results[name] for name in CODE_RESULTS + TIMING_RESULTS}
    result["centres"] = [results["centre%d" % lane] for lane in range(8)]
    result["errcnt"] = [results.get("errcnt%d" % lane) for lane in range(8)]
    result["trace"] = {"zq": record["zq_steps"], "vref": record["vref_steps"],
                       "check": record["vref_checks"], "timing": record["timing_steps"],
                       "timing_check": record["timing_checks"]}
    return result


def run_scan(folder, pd_compare, pu_compare, table, setting, vref_step, trim_step, words, skew=None):
    """Bring-up as a receiver, then one eye scan read back through the register port:
    {(vref code, trim code): DQ words with errors}. The scan must end with every point read."""
    options = {"vref_step": vref_step, "trim_step": trim_step, "words": words}
    for name, highest in (("vref_step", 127), ("trim_step", 255), ("words", 255)):
        value = options[name]
        if isinstance(value, bool) or int(value) != value or not 1 <= value <= highest:
            raise IcarusError("%s must be 1 to %d, got %r" % (name, highest, value))
    # bring-up, then per point the settling, the words and about 12 cycles of reads
    points = len(scan_grid(vref_step, trim_step))
    options["cycles"] = CYCLES + points * (words + 30)
    record = run_case(folder, "scan", pd_compare, pu_compare, timing_table(table), setting, options=options,
                      log_name="scan_%s" % setting, skew=skew)
    results = record["results"]
    missing = [name for name in ("points", "scan_done", "scan_busy", "point_after") if name not in results]
    if missing:
        raise IcarusError("the scan printed no %s" % ", ".join(missing))
    if not results["train_done"]:
        raise IcarusError("the scan's bring-up did not finish training")
    if results["points"] != len(record["scan"]):
        raise IcarusError("scan points counted %d, printed %d" % (results["points"], len(record["scan"])))
    if results["scan_done"] != 1 or results["scan_busy"] != 0:
        raise IcarusError("the scan did not end: done %d, busy %d" % (results["scan_done"], results["scan_busy"]))
    return record["scan"]


def scan_grid(vref_step, trim_step):
    """The (vref code, trim code) points of a scan, in the order the scan walks them."""
    return [(vref, trim) for vref in range(0, VREF_CODES, vref_step) for trim in range(0, TRIM_CODES, trim_step)]


def ideal_trim(failing):
    """Trim code that timing_train picks from one failing flag per code: the centre (lower of two)
    of the widest passing run between two failing zones, the first of equals; None with fewer
    than two zones."""
    failing = [bool(value) for value in failing]
    if len(failing) != TRIM_CODES:
        raise IcarusError("ideal_trim needs 256 codes, got %d" % len(failing))
    best = None
    last = None
    for code, fails in enumerate(failing):
        if not fails:
            continue
        if last is not None and code - last > 1:
            length = code - last - 1
            if best is None or length > best[1]:
                best = (last + 1, length)
        last = code
    if best is None:
        return None
    return best[0] + (best[1] - 1) // 2


def ideal_window(errors):
    """Vref code that vref_train picks: the centre of the widest run of passing codes (first of
    equals), where a run may bridge one failing code between two passing ones and a second
    such code restarts the run just after the first. A centre on the bridged code moves up one.
    """
    errors = word_errors(errors)
    best = None
    start, hole, pending = None, None, False
    for code, count in enumerate(errors):
        if count == 0:
            if start is None:
                start, hole = code, None
            elif pending:
                if hole is not None:
                    start = hole + 1
                hole = code - 1
            pending = False
            if best is None or code - start + 1 > best[1]:
                best = (start, code - start + 1, hole)
        elif start is not None and not pending:
            pending = True
        else:
            start, hole, pending = None, None, False
    if best is None:
        return None
    first, length, gap = best
    centre = first + (length - 1) // 2
    return centre + 1 if centre == gap else centre


def words_in_order(words, period=None):
    """True when the words follow one another in the model's PRBS7 word period."""
    if period is None:
        period = [int(value) for value in bits.words(bits.prbs7(bits.PRBS7_PERIOD * 16))]
    words = [int(value) for value in words]
    if not words or words[0] not in period:
        return False
    start = period.index(words[0])
    return all(word == period[(start + index) % len(period)] for index, word in enumerate(words))

