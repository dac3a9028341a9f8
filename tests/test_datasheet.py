"""Datasheet generator: result rows, the source rule, strict inputs and the parsers."""

import json
import re
import shutil
from pathlib import Path

import pytest

from doc import datasheet
from doc.datasheet import DatasheetError

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def case_config():
    return datasheet.read_config(CASES / "config.toml")


def case_rows(folder=CASES / "run", pending=None):
    config = case_config()
    report = datasheet.read_report(folder)
    values = datasheet.read_values(folder / "spec/values.csv", config["corners"])
    return {row["name"]: row for row in datasheet.result_rows(config, report, values, pending or {})}


def copy_run(tmp_path):
    return Path(shutil.copytree(CASES / "run", tmp_path / "run"))


# known report, known rows

def test_known_row():
    row = case_rows()["eye_height"]
    assert datasheet.result_cells(row) == [
        "eye height at the slicer input, long channel and setting, every corner (extracted slicers)",
        "160 mV or more", "265.7 mV", "ss", "tt 277.4, ss 265.7, ff 283.3", "met",
        "schematic, sampler extracted", "``lane`` (tt, ss, ff)"]


def test_failed_row_is_not_met():
    cells = datasheet.result_cells(case_rows()["vref_step"])
    assert cells[1:6] == ["10 mV or less", "7.888 mV", "ff", "tt 7.505, ss 7.138, ff 7.888", "not met"]


def test_sampled_row_gives_both_ends_at_each_corner():
    cells = datasheet.result_cells(case_rows()["slicer_offset_fall"])
    assert cells[1:5] == ["-35 to 35 mV", "22.53 mV", "ff (3 sigma, 30 samples)",
                          "tt -18.16 to +21.44, ss -18.88 to +18.9, ff -19.48 to +22.53"]


def test_stretch_row_status_comes_from_its_note():
    cells = datasheet.result_cells(case_rows()["timing_margin_stretch"])
    assert cells[2:7] == ["0.419 UI", "ss", "tt 0.455, ss 0.419, ff 0.431", "stretch, met", "model"]


def test_row_without_figure_says_so_and_keeps_its_pending_mark():
    pending = {"virefbyte:spec:flow_route_violations": "flow script not built"}
    cells = datasheet.result_cells(case_rows(pending=pending)["flow_route_violations"])
    assert cells[1:7] == ["0", "not measured", "none", "none", "not measured, pending", "no bench yet"]


def test_no_corner_bench_runs_once():
    cells = datasheet.result_cells(case_rows()["logic_failures"])
    assert cells[2:] == ["0 checks", "tt", "tt 0", "met", "RTL", "``logic`` (once, no corner)"]


# source rule

@pytest.mark.parametrize("figure, about, expected", [
    ("lane.eye_height_mv", "eye height (extracted slicers)", ("extracted", "schematic, sampler extracted")),
    ("offset.offset_fall_mv", "fall slicer offset (transistors)", ("extracted", "extracted")),
    ("vref.step_mv", "largest step (transistors)", ("schematic", "schematic")),
    ("model.xtalk_cost_pct", "crosstalk cost, worst pattern (model)", ("model", "model")),
    ("model.timing_margin_ui", "timing margin, stretch (model estimate)", ("model", "model")),
    ("model.energy_pj_per_bit", "energy per bit, from block benches (transistors)",
     ("extracted", "schematic, sampler extracted")),
    ("logic.failures", "failed checks", ("rtl", "RTL")),
    ("flow.route_violations", "violations", (None, "no bench yet")),
])
def test_source_rule(figure, about, expected):
    assert datasheet.source({"figure": figure, "about": about}, case_config()) == expected


def test_flow_rows_come_from_the_routed_layout(tmp_path):
    text = (CASES / "config.toml").read_text() + (
        '\n[[bench]]\nname = "flow"\ncommand = "python3 benches/flow.py"\nno_corners = "own corners"\n')
    path = tmp_path / "config.toml"
    path.write_text(text)
    config = datasheet.read_config(path)
    spec = {"figure": "flow.setup_slack_slow_ns", "about": "worst setup slack, slow corner, 5 % derate"}
    assert datasheet.source(spec, config) == ("routed", "routed layout, extracted parasitics")
    assert datasheet.source({"figure": "logic.failures", "about": "failed checks"}, config) == ("rtl", "RTL")


def test_model_word_inside_about_is_not_a_model_row():
    spec = {"figure": "lane.model_eye_height_error_pct", "about": "model against transistors, eye height"}
    assert datasheet.source(spec, case_config())[0] == "extracted"


def test_source_follows_the_configuration_not_the_bench_name(tmp_path):
    text = (CASES / "config.toml").read_text().replace('[[cell]]\nname = "sampler"\nlayout = "build/gds/sampler.gds"\n', "")
    path = tmp_path / "config.toml"
    path.write_text(text)
    config = datasheet.read_config(path)
    assert datasheet.source({"figure": "lane.eye_height_mv", "about": "eye"}, config) == ("schematic", "schematic")


def test_analog_deck_simulates_its_drawn_library():
    config = datasheet.read_config(CASES / "analog.toml")
    assert datasheet.source(config["specs"][0], config) == ("extracted", "extracted")


# missing and garbled inputs

def test_missing_report_fails(tmp_path):
    with pytest.raises(DatasheetError, match="report .* is missing"):
        datasheet.read_report(tmp_path)


def test_garbled_report_fails(tmp_path):
    (tmp_path / "report.json").write_text('{"version": "1.6c", "name": ')
    with pytest.raises(DatasheetError, match="does not parse"):
        datasheet.read_report(tmp_path)


def test_report_without_spec_check_fails(tmp_path):
    report = json.loads((CASES / "run/report.json").read_text())
    del report["checks"]["spec"]
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="no spec check"):
        datasheet.read_report(tmp_path)


def test_row_missing_from_report_fails(tmp_path):
    run = copy_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "eye_height"]
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="no result for row eye_height"):
        case_rows(run)


def test_figure_without_values_fails(tmp_path):
    run = copy_run(tmp_path)
    values = run / "spec/values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True)
                              if not line.startswith("eye_height")))
    with pytest.raises(DatasheetError, match="no values for row eye_height"):
        case_rows(run)


@pytest.mark.parametrize("line, message", [
    ("eye_height,tt,27x.4,mV,schematic", "not a number"),
    ("eye_height,tt,nan,mV,schematic", "not a finite number"),
    ("eye_height,tt,277.4,mV", "4 fields"),
    ("eye_height,tx,277.4,mV,schematic", "not understood"),
    ("eye height,tt,277.4,mV,schematic", "not understood"),
])
def test_garbled_values_fail(tmp_path, line, message):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n%s\n" % line)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(path, ["tt", "ss", "ff"])


def test_values_with_another_header_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value,where,unit,netlist\neye_height,277.4,tt,mV,schematic\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(path, ["tt"])


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="is missing"):
        datasheet.read_values(tmp_path / "values.csv", ["tt"])


def test_missing_bench_figure_fails():
    printout = datasheet.read_printout(CASES / "run/spec/lane/tt/command.log")
    assert printout["strobe_delay_fall_ps"] == 173.0
    with pytest.raises(DatasheetError, match="prints no strobe_delay_ps"):
        printout["strobe_delay_ps"]


def test_garbled_printout_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("eye_height_mv = 277.4\neye height 0.9\n")
    with pytest.raises(DatasheetError, match="line 2 is not understood"):
        datasheet.read_printout(path)


def test_printout_with_a_figure_twice_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("errors = 0\nerrors = 1\n")
    with pytest.raises(DatasheetError, match="twice"):
        datasheet.read_printout(path)


def test_missing_printout_fails(tmp_path):
    with pytest.raises(DatasheetError, match="is missing"):
        datasheet.read_printout(tmp_path / "command.log")


@pytest.mark.parametrize("text", ["00\n" * 127, "00\n" * 127 + "1g\n", "00\n" * 127 + "11\n"])
def test_garbled_vref_scan_fails(tmp_path, text):
    path = tmp_path / "vref_long.mem"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_word_errors(path)


def test_vref_scan_reads_hex():
    path = CASES / "vref_scan.mem"
    errors = datasheet.read_word_errors(path)
    assert errors[:3] == [13, 13, 5] and errors[3:126] == [0] * 123 and errors[126:] == [2, 16]


def test_training_run_without_end_fails(tmp_path):
    path = tmp_path / "training_long.log"
    path.write_text("vref_step 0 2008 375\nvref_step 1 0 417\nresult vref_code 1\n")
    with pytest.raises(DatasheetError, match="no finished Vref training"):
        datasheet.read_training(path)


def test_whole_run_missing_fails_with_one_line(tmp_path, capsys):
    status = datasheet.main(["--build", str(tmp_path), "--output", str(tmp_path / "datasheet.rst"),
                             "--figures", str(tmp_path / "figures")])
    message = capsys.readouterr().err
    assert status == 1
    assert message.count("\n") == 1 and message.startswith("datasheet: report ")
    assert not (tmp_path / "datasheet.rst").exists()


# numbers

@pytest.mark.parametrize("value, text", [(0.0, "0"), (0.55, "0.55"), (173.0, "173"), (24.836154, "24.84"),
                                         (-3.4376, "-3.438"), (0.2523, "0.2523"), (24066.0, "24066"),
                                         (1160.4, "1160"), (0.00123, "0.00123")])
def test_fmt(value, text):
    assert datasheet.fmt(value) == text


def test_limit_text():
    assert datasheet.limit_text({"name": "a", "min": 43.2, "max": 52.8, "unit": "ohm"}) == "43.2 to 52.8 ohm"
    assert datasheet.limit_text({"name": "a", "min": 0, "max": 0, "unit": ""}) == "0"
    assert datasheet.limit_text({"name": "a", "max": 0.3, "unit": "V"}) == "0.3 V or less"
    with pytest.raises(DatasheetError):
        datasheet.limit_text({"name": "a", "unit": "V"})


# ports and registers

def test_compress_runs_both_ways():
    names = ["pu_g5", "pu_g4", "pu_g3", "pu_g2", "pu_g1", "pu_g0", "d0", "d1", "ck", "code0", "code1", "code2"]
    assert datasheet.compress(names) == ["pu_g[5:0]", "d0", "d1", "ck", "code[0:2]"]


def test_ports_with_groups_and_widths():
    ports = datasheet.read_ports(CASES / "ports.sv", "small_top")
    assert ports == [
        ("clk", "input", "1", "general"), ("rst_n", "input", "1", "general"),
        ("paddr", "input", "8", "register port"), ("pwdata", "input", "32", "register port"),
        ("prdata", "output", "32", "register port"),
        ("code", "output", "[DEPTH-1:0]", "analog controls"),
        ("zq_out", "input", "1", "analog controls"), ("spare_in", "input", "1", "analog controls")]


def test_module_without_ports_fails(tmp_path):
    path = tmp_path / "empty.sv"
    path.write_text("module empty ();\nendmodule\n")
    with pytest.raises(DatasheetError, match="no ports"):
        datasheet.read_ports(path, "empty")


def test_missing_module_fails():
    with pytest.raises(DatasheetError, match="no module"):
        datasheet.read_ports(CASES / "ports.sv", "byte_ctrl")


def test_subcircuits_of_the_tree():
    found = datasheet.read_subcircuits(datasheet.ROOT / "circuits")
    assert found["sampler"][0] == ["in", "vref", "ck_p", "ck_n", "q_rise", "q_fall", "vdd", "vss"]
    assert found["strobe_path"][0][4:7] == ["odt_long", "pu_code5", "pu_code4"]
    assert not found["zq_comp"][1].endswith(".")


def test_no_subcircuit_fails(tmp_path):
    (tmp_path / "empty.spice").write_text("* empty: nothing here\n")
    with pytest.raises(DatasheetError, match="no .subckt"):
        datasheet.read_subcircuits(tmp_path)


def test_addresses_of_the_tree_match():
    datasheet.check_addresses(datasheet.ROOT / "rtl/byte_ctrl.sv")


def test_moved_register_fails(tmp_path):
    path = tmp_path / "byte_ctrl.sv"
    path.write_text((datasheet.ROOT / "rtl/byte_ctrl.sv").read_text().replace("ADDR_STATUS = 8'h08", "ADDR_STATUS = 8'h0C"))
    with pytest.raises(DatasheetError, match="STATUS at 0x0c"):
        datasheet.check_addresses(path)


def test_fault_description_of_the_tree():
    text = datasheet.fault_description("tests/faults/zq_comp_inputs_swapped.patch")
    assert text.startswith("the ZQ comparator's inputs are swapped")


@pytest.mark.parametrize("order", [(-18.2, 21.4), (21.4, -18.2)])
def test_sampled_ends_in_either_order(order):
    assert datasheet.per_corner_text({"tt": list(order)}, ["tt", "ss"]) == "tt -18.2 to +21.4"


def test_limit_of_one_takes_a_singular_unit():
    assert datasheet.limit_text({"name": "a", "min": 1, "unit": "outputs"}) == "1 output or more"
    assert datasheet.limit_text({"name": "a", "min": 50, "unit": "checks"}) == "50 checks or more"


# strobe timing

def read_lane():
    return datasheet.read_printout(CASES / "run/spec/read/tt/command.log")


def test_timing_rows_of_the_read_lane():
    rows = datasheet.timing_rows({"tt": read_lane()}, ["tt"], "schematic, sampler extracted", "schematic")
    assert rows[0] == ["trained trim code (of passing codes)", "92 (117)", "Icarus on the model lane"]
    assert rows[1] == ["trim delay over code 0 at that code (ps)", "437.4", "schematic, the lane's trim run"]
    assert rows[2][1:] == ["-3.2 / +1.9", "schematic, sampler extracted"]
    assert rows[3][1:] == ["-1 / +2.5", "model"]
    assert rows[4][1] == "-2.2"
    assert rows[5][1] == "181.3 / 182"


def test_timing_rows_need_every_figure(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("".join(line for line in (CASES / "run/spec/read/tt/command.log").read_text().splitlines(True)
                            if not line.startswith("model_centre_error_ps")))
    with pytest.raises(DatasheetError, match="prints no model_centre_error_ps"):
        datasheet.timing_rows({"tt": datasheet.read_printout(path)}, ["tt"], "schematic", "schematic")


def test_lanes_agree_on_setting_and_launch():
    lanes = {"write": {"tt": datasheet.read_printout(CASES / "run/spec/lane/tt/command.log")},
             "read": {"tt": read_lane()}}
    assert datasheet.lane_runs(lanes, {"write": 139.7e-12, "read": 0.0}) == ("long", 25)
    with pytest.raises(DatasheetError, match="launch offset 0 ps, 139.7 ps expected for the read lane"):
        datasheet.lane_runs(lanes, {"write": 139.7e-12, "read": 139.7e-12})


def test_timing_sweep_of_a_training_log():
    path = CASES / "run/spec/lane/tt/training/training_long.log"
    record = datasheet.read_training(path)
    assert datasheet.timing_sweep(record, path, codes=4) == ([12, 0, 0, 7], 2)


@pytest.mark.parametrize("change, message", [
    (("timing_step 3 7 04 586\n", ""), "no timing sweep"),
    (("timing_step 1 0 00 502\ntiming_step 2", "timing_step 2 0 00 502\ntiming_step 1"), "no timing sweep"),
    (("result timing_error 0", "result timing_error 1"), "no trained trim code"),
    (("result trim_code 2\n", ""), "no trained trim code"),
])
def test_broken_timing_sweep_fails(tmp_path, change, message):
    path = tmp_path / "training_long.log"
    path.write_text((CASES / "run/spec/lane/tt/training/training_long.log").read_text().replace(*change))
    with pytest.raises(DatasheetError, match=message):
        datasheet.timing_sweep(datasheet.read_training(path), path, codes=4)


def test_garbled_timing_step_fails(tmp_path):
    path = tmp_path / "training_long.log"
    path.write_text((CASES / "run/spec/lane/tt/training/training_long.log").read_text().replace(" 04 ", " 4 "))
    with pytest.raises(DatasheetError, match="not understood"):
        datasheet.read_training(path)


# trim transfer curves

def small_transfers(monkeypatch):
    columns = dict(datasheet.TRANSFER_COLUMNS)
    columns["strobe_trim"] = columns["strobe_trim"][:2] + (4,)
    columns["deskew"] = columns["deskew"][:2] + (3,)
    monkeypatch.setattr(datasheet, "TRANSFER_COLUMNS", columns)


def test_transfer_curves_of_the_run(monkeypatch):
    small_transfers(monkeypatch)
    report = {"folder": CASES / "run"}
    assert datasheet.transfer_curves(report, "strobe_trim", ["tt"]) == {"tt": [101.6, 106.5, 111.3, 116.2]}
    assert datasheet.transfer_curves(report, "deskew", ["tt"]) == {"tt": [138.971, 141.39, 143.699]}


def test_transfer_with_a_code_missing_fails(tmp_path):
    header, column, _ = datasheet.TRANSFER_COLUMNS["strobe_trim"]
    with pytest.raises(DatasheetError, match="holds 4 codes, not 256"):
        datasheet.read_transfer(CASES / "run/spec/strobe_trim/tt/transfer.csv", header, column, 256)
    path = tmp_path / "transfer.csv"
    path.write_text("".join(line for line in (CASES / "run/spec/strobe_trim/tt/transfer.csv").read_text()
                            .splitlines(True) if not line.startswith("2,")))
    with pytest.raises(DatasheetError, match="code '3', 2 expected"):
        datasheet.read_transfer(path, header, column, 4)


@pytest.mark.parametrize("text, message", [
    ("code,fall_ps,rise_ps,mean_ps\n0,1,1,1\n", "header"),
    ("code,rise_ps,fall_ps,mean_ps\n0,1,1\n", "3 fields"),
    ("code,rise_ps,fall_ps,mean_ps\n0,1,1,x\n", "not a number"),
])
def test_garbled_transfer_fails(tmp_path, text, message):
    path = tmp_path / "transfer.csv"
    path.write_text(text)
    header, column, _ = datasheet.TRANSFER_COLUMNS["strobe_trim"]
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_transfer(path, header, column, 1)


def test_missing_transfer_fails(tmp_path):
    with pytest.raises(DatasheetError, match="is missing"):
        datasheet.read_transfer(tmp_path / "transfer.csv", ["code"], "code", 1)


def test_transfer_must_match_its_printout(tmp_path, monkeypatch):
    small_transfers(monkeypatch)
    run = copy_run(tmp_path)
    curve = run / "spec/strobe_trim/tt/transfer.csv"
    # the rise column where the mean belongs
    curve.write_text(curve.read_text().replace("0,101.200,102.000,101.600", "0,101.200,102.000,101.200"))
    with pytest.raises(DatasheetError, match="101.6 ps at code 0, its transfer curve 101.2 ps"):
        datasheet.transfer_curves({"folder": run}, "strobe_trim", ["tt"])
    (run / "spec/deskew/tt/command.log").write_text("delay_code0_ps = 138.9705\n")
    with pytest.raises(DatasheetError, match="prints no delay_code2_ps"):
        datasheet.transfer_curves({"folder": run}, "deskew", ["tt"])


# figures

PNG = b"\x89PNG"


def test_transfer_plot(tmp_path):
    path = tmp_path / "trim_transfer.png"
    datasheet.plot_transfer(path, {"strobe_trim": {"tt": [101.6, 106.5, 111.3]}, "deskew": {"tt": [139.0, 141.4]}},
                            {"strobe_trim": "schematic", "deskew": "schematic"})
    assert path.read_bytes()[:4] == PNG
    with pytest.raises(DatasheetError, match="two codes or more"):
        datasheet.plot_transfer(tmp_path / "bad.png", {"deskew": {"tt": [139.0]}}, {"deskew": "schematic"})


def test_timing_training_plot(tmp_path):
    path = tmp_path / "timing_training.png"
    datasheet.plot_timing_training(path, {"write": {"tt": ([12, 0, 0, 7], 2)}}, "long")
    assert path.read_bytes()[:4] == PNG
    with pytest.raises(DatasheetError, match="trained trim code 4 at tt is outside the sweep"):
        datasheet.plot_timing_training(tmp_path / "bad.png", {"write": {"tt": ([12, 0, 0, 7], 4)}}, "long")


def test_scan_figures_name_the_missing_ones(tmp_path):
    (tmp_path / "scan_read_ss.png").write_bytes(PNG)
    blocks = datasheet.scan_figures(tmp_path, ["tt", "ss"])
    assert len(blocks) == 2
    assert blocks[0].startswith(".. figure:: figures/scan_read_ss.png")
    assert "read launch, ss" in blocks[0] and "made by ``make scan CORNER=ss``" in blocks[0]
    assert ("``scan_write_tt.png``, ``scan_write_ss.png``, ``scan_read_tt.png`` are missing" in blocks[1])


# new registers

def test_numbered_register_follows_its_stem(tmp_path):
    path = tmp_path / "byte_ctrl.sv"
    text, count = re.subn(r"(ADDR_CENTRE\s*=\s*8'h)40", r"\g<1>3C", (datasheet.ROOT / "rtl/byte_ctrl.sv").read_text())
    assert count == 1
    path.write_text(text)
    with pytest.raises(DatasheetError, match="CENTRE0 at 0x3c, the datasheet at 0x40"):
        datasheet.check_addresses(path)


def test_own_localparam_of_a_numbered_register_wins(tmp_path):
    path = tmp_path / "byte_ctrl.sv"
    path.write_text((datasheet.ROOT / "rtl/byte_ctrl.sv").read_text()
                    + "localparam logic [7:0] ADDR_DESKEW1 = 8'h40;\n")
    with pytest.raises(DatasheetError, match="DESKEW1 at 0x40, the datasheet at 0x3c"):
        datasheet.check_addresses(path)


def test_register_without_localparam_fails(tmp_path):
    path = tmp_path / "byte_ctrl.sv"
    text, count = re.subn(r"ADDR_POINT\b", "ADDR_PT", (datasheet.ROOT / "rtl/byte_ctrl.sv").read_text())
    assert count >= 1
    path.write_text(text)
    with pytest.raises(DatasheetError, match="no localparam ADDR_POINT"):
        datasheet.check_addresses(path)


def test_every_register_row_has_an_address():
    registers = {row[0].split()[0] for row in datasheet.REGISTERS}
    assert registers == set(datasheet.REGISTER_ADDRESSES)
    assert datasheet.field_name("deskew_code k") == "``deskew_code`` k"


# README results table

CASE_LABELS = [("eye_height", "eye height, write lane"), ("vref_step", "Vref DAC largest step"),
               ("xtalk_cost", "crosstalk cost"), ("timing_margin_stretch", "timing margin"),
               ("logic_failures", "failed checks"), ("flow_route_violations", "routing violations"),
               ("slicer_offset_fall", "fall slicer offset")]

CASE_TABLE = """\
Written by `make datasheet` from `signoff run signoff/virefbyte.toml` (OPEN, written 2026-12-21 13:52 UTC).

| Figure | tt | ss | ff | Limit | Source | Run, bench |
|---|---|---|---|---|---|---|
| eye height, write lane | 277.4 mV | 265.7 mV | 283.3 mV | 160 mV or more | schematic, sampler extracted | virefbyte, `lane` |
| Vref DAC largest step (not met) | 7.505 mV | 7.138 mV | 7.888 mV | 10 mV or less | schematic | virefbyte, `vref` |
| crosstalk cost | 0.19 % | 0.21 % | 0.16 % | 30 % or less | model | virefbyte, `model` |
| timing margin (stretch) | 0.455 UI | 0.419 UI | 0.431 UI | 0.2 UI or more | model | virefbyte, `model` |
| failed checks | 0 checks | one run | one run | 0 checks | RTL | virefbyte, `logic` |
| routing violations (not measured, on `signoff/pending`) | not measured | not measured | not measured | 0 | no bench yet | virefbyte, `flow` |
| fall slicer offset | -18.16 to +21.44 mV | -18.88 to +18.9 mV | -19.48 to +22.53 mV | -35 to 35 mV | extracted | virefbyte, `offset` |
"""

PENDING = {"virefbyte:spec:flow_route_violations": "flow script not built"}


def case_table(folder=None, labels=CASE_LABELS):
    folder = folder or CASES / "run"
    config = case_config()
    report = datasheet.read_report(folder)
    report["written"] = "2026-12-21 13:52 UTC"
    values = datasheet.read_values(folder / "spec/values.csv", config["corners"])
    rows = datasheet.result_rows(config, report, values, PENDING)
    return datasheet.readme_table({"virefbyte": rows}, {"virefbyte": report}, labels)


def edit_values(tmp_path, change):
    run = copy_run(tmp_path)
    path = run / "spec/values.csv"
    path.write_text(change(path.read_text()))
    return run


def test_readme_table_of_a_known_run():
    assert case_table() == CASE_TABLE


def test_readme_table_agrees_with_the_datasheet_rows():
    rows = case_rows(pending=PENDING)
    lines = {line.split(" | ")[0].lstrip("| ").split(" (")[0]: line.strip("|").split(" | ")
             for line in CASE_TABLE.splitlines()[4:]}
    for name, label in CASE_LABELS:
        cells = datasheet.result_cells(rows[name])
        readme = [cell.strip() for cell in lines[label]]
        assert readme[4:6] == [cells[1], cells[6]]
        if rows[name]["worst"] is not None and not rows[name]["samples"]:
            for part in cells[4].split(", "):
                corner, value = part.split(" ")
                unit = (" " + rows[name]["unit"]) if rows[name]["unit"] else ""
                assert readme[1 + datasheet.LANE_CORNERS.index(corner)] == value + unit


def test_readme_row_missing_from_the_report_fails(tmp_path):
    run = copy_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "vref_step"]
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="no result for row vref_step"):
        case_table(run)


def test_readme_row_without_a_label_shows_its_about_text_last():
    lines = case_table(labels=[entry for entry in CASE_LABELS if entry[0] != "xtalk_cost"]).splitlines()
    assert lines[-1].startswith("| crosstalk cost of eye height, short channel and setting, worst aggressor "
                                "pattern (model) | 0.19 % | 0.21 % | 0.16 % |")
    assert len(lines) == len(CASE_TABLE.splitlines())


def test_readme_label_of_no_row_is_left_out():
    assert case_table(labels=CASE_LABELS + [("eye_width", "eye width")]) == CASE_TABLE


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_readme_corner_missing_fails(tmp_path, corner):
    run = edit_values(tmp_path, lambda text: "".join(
        line for line in text.splitlines(True) if not line.startswith("vref_step,%s," % corner)))
    with pytest.raises(DatasheetError, match="row vref_step has no value at %s" % corner):
        case_table(run)


def test_readme_sampled_row_with_one_end_fails(tmp_path):
    run = edit_values(tmp_path, lambda text: text.replace(
        'slicer_offset_fall,"ss, 3sigma of 30 samples",18.900535474008674,mV,schematic\n', ""))
    with pytest.raises(DatasheetError, match="slicer_offset_fall holds 1 values at ss, not the two 3-sigma ends"):
        case_table(run)


def test_readme_row_with_two_values_at_a_corner_fails(tmp_path):
    run = edit_values(tmp_path, lambda text: text + "xtalk_cost,ff,0.61,%,schematic\n")
    with pytest.raises(DatasheetError, match="xtalk_cost holds 2 values at ff, not one"):
        case_table(run)


def test_readme_row_at_a_corner_it_does_not_run_fails(tmp_path):
    run = edit_values(tmp_path, lambda text: text + "logic_failures,ss,0.0,checks,configured\n")
    with pytest.raises(DatasheetError, match="logic_failures runs once but holds values at tt, ss"):
        case_table(run)


@pytest.mark.parametrize("value, message", [("7.1x", "not a number"), ("inf", "not a finite number"), ("", "not a number")])
def test_readme_garbled_value_fails(tmp_path, value, message):
    run = edit_values(tmp_path, lambda text: text.replace("vref_step,ss,7.138,", "vref_step,ss,%s," % value))
    with pytest.raises(DatasheetError, match=message):
        case_table(run)


def test_readme_garbled_figure_fails(tmp_path):
    run = copy_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report["figures"]["spec.eye_height"] = "265.7 mV"
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="'265.7 mV' is not a number"):
        case_table(run)


def test_readme_table_goes_between_the_markers(tmp_path):
    path = tmp_path / "README.md"
    path.write_text("# top\n\n%s\nold table\n%s\n\n## Set-up\n" % (datasheet.README_BEGIN, datasheet.README_END))
    text = datasheet.readme_with_table(path, "| a |\n")
    assert text == "# top\n\n%s\n| a |\n\n%s\n\n## Set-up\n" % (datasheet.README_BEGIN, datasheet.README_END)
    path.write_text(text)
    assert datasheet.readme_with_table(path, "| a |\n") == text


@pytest.mark.parametrize("text", [
    "# top\nno markers\n",
    "%s\n%s\n" % (datasheet.README_BEGIN, datasheet.README_BEGIN),
    "%s\ntable\n" % datasheet.README_BEGIN,
    "%s\ntable\n%s\n" % (datasheet.README_END, datasheet.README_BEGIN),
])
def test_readme_without_its_markers_fails(tmp_path, text):
    path = tmp_path / "README.md"
    path.write_text(text)
    with pytest.raises(DatasheetError, match="marker"):
        datasheet.readme_with_table(path, "| a |\n")


def test_readme_of_the_tree_holds_its_markers():
    datasheet.readme_with_table(datasheet.ROOT / "README.md", "| a |\n")


def test_readme_labels_name_rows_of_the_tree():
    names = {spec["name"] for config in datasheet.CONFIGS
             for spec in datasheet.read_config(datasheet.ROOT / "signoff" / (config + ".toml"))["specs"]}
    labelled = [name for name, _ in datasheet.README_ROWS]
    assert len(set(labelled)) == len(labelled)
    assert set(labelled) <= names


@pytest.mark.parametrize("ends", [[-18.16, 21.44], [21.44, -18.16]])
def test_readme_sampled_ends_in_either_order(ends):
    row = {"name": "slicer_offset", "unit": "mV", "samples": True, "per_corner": {"ss": ends}}
    assert datasheet.corner_value(row, "ss") == "-18.16 to +21.44 mV"
