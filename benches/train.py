#!/usr/bin/env python3
"""Training on the model: Vref and the strobe trim trained by byte_ctrl in Icarus around the model lane
at this corner, for the write and the read launch, and with TRAIN_SCAN=1 the two-dimensional scan."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import blocks, icarus, lane, ngspice, plots  # noqa: E402
from model import bits as bitstream, lane_model  # noqa: E402

SCAN_VREF_STEP = 2
SCAN_TRIM_STEP = 4
SCAN_WORDS = 4


def main():
    corner = ngspice.Corner()
    folder = corner.directory
    setting = channel_name = "long"
    choose, tables = lane.logic_codes(corner, folder)
    results = blocks.measure(corner, Path(folder, "blocks"), setting, choose, supply_currents=True,
                             trim_curve=True)
    shifts = lane_model.trim_shifts(results)
    delays = (shifts[0] + shifts[1]) / 2
    print("trim_range_ps = %.1f" % ((delays[-1] - delays[0]) * 1e12))

    for mode, run in lane.MODES.items():
        data = bitstream.prbs7(run["bits"])
        pattern = lane_model.worst_pattern(results, data, setting, channel_name)
        table = lane_model.timing_word_errors(results, data, pattern["neighbours"], run["launch"], setting,
                                              channel_name, others=pattern["others"], supply=True)
        training = icarus.run_training(Path(folder, "training_" + mode), tables["pd"], tables["pu"], table,
                                       setting)
        trained = lane_model.trained_offsets(results, data, pattern["neighbours"], run["launch"],
                                             training["trim_code"], setting, channel_name,
                                             others=pattern["others"], supply=True, skip=run["skip"])
        print("%s_launch_offset_ps = %.1f" % (mode, run["launch"] * 1e12))
        print("%s_vref_code = %d" % (mode, training["vref_code"]))
        print("%s_trim_code = %d" % (mode, training["trim_code"]))
        print("%s_timing_error = %d" % (mode, training["timing_error"]))
        print("%s_trim_delay_ps = %.1f" % (mode, delays[training["trim_code"]] * 1e12))
        for name in ("rise", "fall"):
            print("%s_model_sample_%s_offset_ps = %.1f" % (mode, name, trained[name] * 1e12))
        zones = [code for code, row in enumerate(table) if row[training["vref_code"]] > 0]
        print("%s_failing_codes = %d" % (mode, len(zones)))

        if os.environ.get("TRAIN_SCAN") == "1":
            counts = icarus.run_scan(Path(folder, "scan_" + mode), tables["pd"], tables["pu"], table, setting,
                                     SCAN_VREF_STEP, SCAN_TRIM_STEP, SCAN_WORDS)
            print("%s_scan_points = %d" % (mode, len(counts)))
            print("%s_scan_open_points = %d" % (mode, sum(1 for count in counts.values() if count == 0)))
            plots.scan_plot(Path(folder, "scan_%s.png" % mode), counts, delays, results["vref_levels_v"],
                            "%s launch, two-dimensional scan read back from byte_ctrl, %s, model lane"
                            % (mode, corner.name), (training["trim_code"], training["vref_code"]))
    print("bench_cpu_s = %.1f" % ngspice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, icarus.IcarusError, ValueError) as error:
        print("train failed: %s" % error, file=sys.stderr)
        sys.exit(1)
