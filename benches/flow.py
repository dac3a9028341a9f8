#!/usr/bin/env python3
"""OpenROAD flow of the byte logic: routing violations, slack at both corners, size and run time."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
LOG_DIR = Path("logs/ihp-sg13g2/byte_logic/base")
ROUTE_LOG = LOG_DIR / "5_2_route.log"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TIME_LINE = re.compile(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                       r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?) ")


class FlowError(RuntimeError):
    pass


# reports

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError("missing report %s" % path)
    text = path.read_text()
    if not text.strip():
        raise FlowError("empty report %s" % path)
    return text


def report_value(text, key):
    """The number on the one line 'KEY VALUE' of a corner report."""
    found = [line.split() for line in text.splitlines() if line.split()[:1] == [key]]
    if len(found) != 1:
        raise FlowError("%s appears %d times in the corner report, not once" % (key, len(found)))
    fields = found[0]
    if len(fields) != 2 or not re.fullmatch(NUMBER, fields[1]):
        raise FlowError("unparsed line %r" % " ".join(fields))
    return float(fields[1])


def group_slacks(text, kind):
    """Slack of the worst path in each path group, from the 'KIND SLACK ENDPOINT' lines."""
    slacks = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != [kind]:
            continue
        if len(fields) != 3 or not re.fullmatch(NUMBER, fields[1]):
            raise FlowError("unparsed line %r" % line)
        slacks.append(float(fields[1]))
    if not slacks:
        raise FlowError("the corner report gives no %s slack" % kind)
    return slacks


def corner_figures(text, corner):
    names = [line.split()[1:] for line in text.splitlines() if line.split()[:1] == ["corner"]]
    if names != [[corner]]:
        raise FlowError("the report is not of the %s corner alone: %s" % (corner, names))
    figures = {key: report_value(text, key) for key in ("cells", "core_area_um2", "cell_area_um2")}
    figures["setup_slack_ns"] = worst(group_slacks(text, "setup"))
    figures["hold_slack_ns"] = worst(group_slacks(text, "hold"))
    return figures


def route_violations(text):
    """Violations after the last iteration of the detailed router."""
    counts = re.findall(r"Number of violations = (\S+)", text)
    if not counts:
        raise FlowError("the routing log gives no violation count")
    if not re.fullmatch(r"\d+\.?", counts[-1]):
        raise FlowError("unparsed violation count %r" % counts[-1])
    return int(counts[-1].rstrip("."))


def stage_time(text):
    """Wall and CPU seconds from the one time line that /usr/bin/time leaves in a stage log."""
    lines = [line for line in text.splitlines() if line.startswith("Elapsed time:")]
    if len(lines) != 1:
        raise FlowError("%d time lines in a stage log, not one" % len(lines))
    found = TIME_LINE.match(lines[0])
    if not found:
        raise FlowError("unparsed time line %r" % lines[0])
    hours, minutes, seconds, user, system = found.groups()
    wall = 3600 * int(hours or 0) + 60 * int(minutes) + float(seconds)
    return wall, float(user) + float(system)


def stage_times(work):
    """{stage: (wall, cpu)} for the flow's stage logs, then the corner sessions."""
    work = Path(work)
    logs = sorted((work / LOG_DIR).glob("*.log"))
    if not logs:
        raise FlowError("no stage logs in %s" % (work / LOG_DIR))
    logs += [work / ("timing_%s.time" % corner) for corner in CORNERS]
    times = {}
    for log in logs:
        try:
            times[log.stem] = stage_time(read_report(log))
        except FlowError as error:
            raise FlowError("%s: %s" % (log.name, error))
    return times


def worst(values):
    values = list(values)
    if not values:
        raise FlowError("no slack to take the worst of")
    return min(values)


def utilisation(cell_area, core_area):
    if core_area <= 0 or cell_area <= 0 or cell_area > core_area:
        raise FlowError("cell area %g in core area %g" % (cell_area, core_area))
    return cell_area / core_area


# run

def run_flow(work):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    result = subprocess.run(["bash", str(RUN), str(work)], cwd=ROOT)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode:
        raise FlowError("flow/run.sh ended with status %d" % result.returncode)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return wall, cpu


def figures(work):
    work = Path(work)
    corners = {corner: corner_figures(read_report(work / ("timing_%s.rpt" % corner)), corner)
               for corner in CORNERS}
    sizes = {(values["cells"], values["core_area_um2"], values["cell_area_um2"])
             for values in corners.values()}
    if len(sizes) != 1:
        raise FlowError("the corner sessions read different layouts: %s" % sorted(sizes))
    cells, core_area, cell_area = sizes.pop()
    result = {"route_violations": route_violations(read_report(work / ROUTE_LOG))}
    for corner in CORNERS:
        result["setup_slack_%s_ns" % corner] = corners[corner]["setup_slack_ns"]
        result["hold_slack_%s_ns" % corner] = corners[corner]["hold_slack_ns"]
    result["cells"] = int(cells)
    result["core_area_um2"] = core_area
    result["utilisation_pct"] = 100 * utilisation(cell_area, core_area)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="flow folder (default: $SIGNOFF_DIR/orfs)")
    args = parser.parse_args(argv)
    if args.work:
        work = Path(args.work)
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    else:
        raise SystemExit("SIGNOFF_DIR is not set: run this bench through signoff, or give --work")
    if not os.environ.get("FLOW_HOME"):
        raise SystemExit("FLOW_HOME is not set")
    try:
        wall, cpu = run_flow(work)
        result = figures(work)
        times = stage_times(work)
    except FlowError as error:
        print("flow: %s" % error, file=sys.stderr)
        return 1
    for key in ("route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
                "setup_slack_fast_ns", "hold_slack_fast_ns", "cells"):
        print("%s = %s" % (key, result[key]))
    print("core_area_um2 = %.1f" % result["core_area_um2"])
    print("utilisation_pct = %.1f" % result["utilisation_pct"])
    print("flow_wall_s = %.0f" % wall)
    print("flow_cpu_s = %.0f" % cpu)
    for stage, (_, stage_cpu) in times.items():
        print("stage_%s_cpu_s = %.0f" % (stage, stage_cpu))
    print("stages_cpu_s = %.0f" % sum(stage_cpu for _, stage_cpu in times.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
