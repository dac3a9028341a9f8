#!/usr/bin/env python3
"""Reset test of byte_logic in Icarus: output bits that are unknown with the analog inputs at X, and
samples at which the strobe's two lanes carry the same bit."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import icarus  # noqa: E402


def unknown_outputs(folder):
    folder = Path(folder)
    executable = icarus.build(folder, "tb_reset")
    record = icarus.simulate(executable, folder, [], "reset")
    if record["end"] is None or record["outputs"] is None:
        raise icarus.IcarusError("the reset testbench printed no output count")
    outputs = record["outputs"]
    if outputs["checked"] < 1 or outputs["samples"] < 1:
        raise icarus.IcarusError("the reset testbench checked nothing")
    if len(record["unknown_bits"]) != outputs["unknown"]:
        raise icarus.IcarusError("unknown bits listed %d, counted %d"
                                 % (len(record["unknown_bits"]), outputs["unknown"]))
    strobe = record["strobe"]
    if strobe is None or strobe["samples"] != outputs["samples"]:
        raise icarus.IcarusError("the reset testbench did not compare the strobe lanes at every sample")
    outputs["strobe_equal"] = strobe["equal"]
    return outputs


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise SystemExit("SIGNOFF_DIR is not set: run this bench through signoff")
    outputs = unknown_outputs(directory)
    print("samples = %d" % outputs["samples"])
    print("unknown_outputs = %d" % outputs["unknown"])
    print("outputs_checked = %d" % outputs["checked"])
    print("strobe_lanes_equal = %d" % outputs["strobe_equal"])
    # no row holds the strobe lanes, so a failure ends the bench
    if outputs["strobe_equal"]:
        raise SystemExit("the strobe lanes carried the same bit at %d of %d samples"
                         % (outputs["strobe_equal"], outputs["samples"]))


if __name__ == "__main__":
    main()
