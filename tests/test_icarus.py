"""byte_ctrl through Icarus: tables, strict printout reading and short known-answer runs."""

import math

import pytest

from benches import icarus, reset
from model import bits, zq_loop

VDDQ = 1.2


def legs(unit_ohm=9120.0):
    return [math.inf] + [unit_ohm / code for code in range(1, 64)]


def tables(pd_unit=9120.0, pu_unit=9120.0 * 1.1, zq_ohm=240.0):
    pd = legs(pd_unit)
    return (zq_loop.pulldown_compare(pd, VDDQ, zq_ohm=zq_ohm),
            zq_loop.pullup_compare(legs(pu_unit), pd, VDDQ))


def window(low, high, outside=4):
    return [0 if low <= code <= high else outside for code in range(128)]


def holes(low, high, *failing):
    return [4 if code in failing else count for code, count in enumerate(window(low, high))]


# printout

def test_parse_reads_records():
    text = ("zq_step dut 0 32 38 1 28\nvref_step 5 0 400\nresult pd_code 38\n"
            "check codes_readback 1\ntx 0 0 4000\ntx 0 1 3040\nend 500\n")
    record = icarus.parse(text)
    assert record["zq_steps"] == [{"instance": "dut", "phase": "pd", "pd_code": 32, "pu_code": 38,
                                   "result": 1, "cycle": 28}]
    assert record["vref_steps"] == [{"code": 5, "errors": 0, "cycle": 400}]
    assert record["results"] == {"pd_code": 38}
    assert record["checks"] == [("codes_readback", 1)]
    assert record["tx"] == {0: [0x4000, 0x3040]}
    assert record["end"] == 500


def test_parse_reads_background_and_reset_records():
    text = ("vref_check 64 0 5711\nlive 5782 39 40\nupdate 8076 38 39 39 40\nupdate_failed 18802\n"
            "launch 6754\ntemperature 5783 1\nstrobe 111 0\nend 9\n")
    record = icarus.parse(text)
    assert record["vref_checks"] == [{"code": 64, "errors": 0, "cycle": 5711}]
    assert record["live"] == [{"cycle": 5782, "pd_code": 39, "pu_code": 40}]
    # ZQ leg result first, then the live codes before the step
    assert record["updates"] == [{"cycle": 8076, "zq_pd_code": 38, "zq_pu_code": 39, "pd_code": 39,
                                  "pu_code": 40}]
    assert record["update_failures"] == [18802]
    assert record["launches"] == [6754]
    assert record["temperatures"] == [(5783, 1)]
    assert record["strobe"] == {"samples": 111, "equal": 0}


@pytest.mark.parametrize("text", [
    "result pd_code 38\nsomething else\nend 1\n",
    "result pd_code\nend 1\n",
    "zq_step dut 2 32 38 1 28\nend 1\n",
    "tx 0 1 4000\nend 1\n",
    "result pd_code 38\nresult pd_code 39\nend 1\n",
    "error no +tables folder\n",
    "update 8076 38 39 39\nend 1\n",
    "live 5782 39\nend 1\n",
    "strobe 111\nend 1\n",
    "timing_step 12 0 1 400\nend 1\n",
    "timing_step 12 0 zz 400\nend 1\n",
    "timing_check 130 0\nend 1\n",
    "scan_point 9 7\nend 1\n",
    "scan_point 9 7 32\nscan_point 9 7 32\nend 1\n",
    "scan_point 128 7 32\nend 1\n",
    "scan_point 9 256 32\nend 1\n",
])
def test_parse_rejects_garbled(text):
    with pytest.raises(icarus.IcarusError):
        icarus.parse(text)


def test_parse_reads_timing_and_scan_records():
    text = ("timing_step 65 34 81 7123\ntiming_check 130 0 16549\nscan_point 9 14 12\n"
            "scan_point 0 7 0\nend 9\n")
    record = icarus.parse(text)
    # the failing mask is hex: DQ 0 and DQ 7
    assert record["timing_steps"] == [{"code": 65, "errors": 34, "failing": 0x81, "cycle": 7123}]
    assert record["timing_checks"] == [{"code": 130, "errors": 0, "cycle": 16549}]
    # Vref code first, then trim code
    assert record["scan"] == {(9, 14): 12, (0, 7): 0}


def test_healthy_rejects_timeout_unknown_and_missing_end():
    base = "result pd_code 38\n"
    for text in (base + "timeout 60000\nend 60000\n", base + "xout 17\nend 90\n", base,
                 base + "zq_early dut 40\nend 90\n", base + "zq_step dut 0 3 3 x 20\nend 90\n"):
        with pytest.raises(icarus.IcarusError):
            icarus.healthy(icarus.parse(text), ("pd_code",))
    with pytest.raises(icarus.IcarusError):
        icarus.healthy(icarus.parse("end 3\n"), ("pd_code",))
    assert icarus.healthy(icarus.parse(base + "end 3\n"), ("pd_code",))["results"]["pd_code"] == 38


# tables

def test_tables_rejected(tmp_path):
    pd, pu = tables()
    with pytest.raises(icarus.IcarusError):
        icarus.write_tables(tmp_path, pd[:63], pu)
    with pytest.raises(icarus.IcarusError):
        icarus.write_tables(tmp_path, [2] + pd[1:], pu)
    with pytest.raises(icarus.IcarusError):
        icarus.write_tables(tmp_path, pd, pu[:63])
    with pytest.raises(icarus.IcarusError):
        icarus.write_tables(tmp_path, pd, pu, long_errors=[17] * 128)
    with pytest.raises(icarus.IcarusError):
        icarus.write_tables(tmp_path, pd, pu, short_errors=[0.5] * 128)
    with pytest.raises(icarus.IcarusError):
        icarus.run_training(tmp_path, pd, pu, [0] * 127, "long")
    with pytest.raises(icarus.IcarusError):
        icarus.run_training(tmp_path, pd, pu, [0] * 128, "medium")


def test_timing_table_accepts_a_row_or_a_grid():
    row = window(30, 51)
    grid = icarus.timing_table(row)
    assert len(grid) == 256 and all(line == row for line in grid)
    table = [[trim % 17] * 128 for trim in range(256)]
    assert icarus.timing_table(table) == table
    for bad in ([0] * 127, [[0] * 128] * 255, [[0] * 127] * 256, [[17] * 128] * 256,
                [[0] * 128] * 255 + [[0.5] * 128], []):
        with pytest.raises(icarus.IcarusError):
            icarus.timing_table(bad)


def test_timing_files_hold_trim_rows(tmp_path):
    pd, pu = tables()
    long_table = [[(trim + code) % 17 for code in range(128)] for trim in range(256)]
    icarus.write_tables(tmp_path, pd, pu, long_table, window(30, 51), skew=(0, 3, -2, 5, -4, 1, 2, -3),
                        vref_row=7)
    lines = (tmp_path / "timing_long.mem").read_text().split()
    assert len(lines) == 256 * 128
    # address trim * 128 + vref
    assert int(lines[3 * 128 + 5], 16) == 8 and int(lines[5 * 128 + 3], 16) == 8
    assert int(lines[200 * 128 + 100], 16) == 300 % 17
    short = (tmp_path / "timing_short.mem").read_text().split()
    assert short[:128] == short[255 * 128:] == ["%02x" % value for value in window(30, 51)]
    # the Vref row at the trim code that Vref training runs at
    assert [int(value, 16) for value in (tmp_path / "vref_long.mem").read_text().split()] == long_table[7]
    # skew in 16-bit two's complement
    assert (tmp_path / "trim_skew.mem").read_text().split() == [
        "0000", "0003", "fffe", "0005", "fffc", "0001", "0002", "fffd"]
    for skew in ((0,) * 7, (0,) * 7 + (0.5,), (0,) * 7 + (256,), (0,) * 7 + (True,)):
        with pytest.raises(icarus.IcarusError):
            icarus.write_tables(tmp_path, pd, pu, skew=skew)
    with pytest.raises(icarus.IcarusError):
        icarus.write_tables(tmp_path, pd, pu, vref_row=256)


def test_ideal_trim_and_grid():
    failing = [code in range(59, 72) or code in range(190, 203) for code in range(256)]
    # window 72..189 of 118 codes: the lower of the two middle codes
    assert icarus.ideal_trim(failing) == 130
    # the wider of two bounded windows wins, whichever comes first
    three = [code in (10, 50, 200) for code in range(256)]
    assert icarus.ideal_trim(three) == 125
    assert icarus.ideal_trim([code in (10, 160, 200) for code in range(256)]) == 85
    # windows that touch code 0 or 255 are not bounded by two zones
    assert icarus.ideal_trim([code in range(100, 110) for code in range(256)]) is None
    assert icarus.ideal_trim([False] * 256) is None
    assert icarus.ideal_trim([code == 100 or code == 102 for code in range(256)]) == 101
    with pytest.raises(icarus.IcarusError):
        icarus.ideal_trim([False] * 255)
    grid = icarus.scan_grid(9, 7)
    assert len(grid) == 15 * 37 and len(set(grid)) == len(grid)
    assert grid[:2] == [(0, 0), (0, 7)] and grid[-1] == (126, 252)


def test_drift_tables_follow_temperature_zero(tmp_path):
    pd, pu = tables()
    weak_pd, weak_pu = tables(pd_unit=9120.0 * 1.1)
    icarus.write_tables(tmp_path, pd, pu, drift=[(weak_pd, weak_pu), (pd, pu)])
    pd_bits = (tmp_path / "pd_compare.mem").read_text().split()
    pu_bits = (tmp_path / "pu_compare.mem").read_text().split()
    assert len(pd_bits) == 3 * 64 and len(pu_bits) == 3 * 4096
    assert pd_bits[:64] == ["%d" % bit for bit in pd] == pd_bits[128:]
    assert pd_bits[64:128] == ["%d" % bit for bit in weak_pd]
    # a weaker leg reads weak (comparator high) up to a higher code
    assert pd_bits[64:128].count("1") > pd_bits[:64].count("1")
    with pytest.raises(icarus.IcarusError):
        icarus.write_tables(tmp_path, pd, pu, drift=[(weak_pd,)])
    with pytest.raises(icarus.IcarusError):
        icarus.write_tables(tmp_path, pd, pu, drift=[(weak_pd[:63], weak_pu)])
    with pytest.raises(icarus.IcarusError):
        icarus.write_tables(tmp_path, pd, pu, drift=[(pd, pu)] * icarus.MAX_TEMPERATURES)


def test_run_case_rejects_unknown_case_and_options(tmp_path):
    pd, pu = tables()
    with pytest.raises(icarus.IcarusError):
        icarus.run_case(tmp_path, "warm", pd, pu)
    with pytest.raises(icarus.IcarusError):
        icarus.run_case(tmp_path, "drift", pd, pu, options={"speed": 3})
    with pytest.raises(icarus.IcarusError):
        icarus.run_case(tmp_path, "pause", pd, pu, options={"pause": 0})
    with pytest.raises(icarus.IcarusError):
        icarus.run_case(tmp_path, "pause", pd, pu, options={"pause": 2.5})
    with pytest.raises(icarus.IcarusError):
        icarus.run_case(tmp_path, "train", pd, pu, options={"trim": 256})
    for steps in ((0, 7, 4), (128, 7, 4), (9, 256, 4), (9, 7, 0), (9, 7, 2.5)):
        with pytest.raises(icarus.IcarusError):
            icarus.run_scan(tmp_path, pd, pu, [0] * 128, "long", *steps)


def test_prbs_table_is_the_model_stream(tmp_path):
    pd, pu = tables()
    icarus.write_tables(tmp_path, pd, pu)
    words = [int(line, 16) for line in (tmp_path / "prbs_words.mem").read_text().split()]
    assert len(words) == 127
    assert list(bits.unwords(words[:2])) == list(bits.prbs7(32))
    # from the seed 0x7F the stream starts 0000001000001100, LSB first
    assert words[0] == 0b0011000001000000


def test_ideal_window_and_order():
    assert icarus.ideal_window(window(88, 123)) == 105
    assert icarus.ideal_window(window(10, 20)) == 15
    assert icarus.ideal_window([0] * 128) == 63
    assert icarus.ideal_window([1] * 128) is None
    # the wider of two windows wins, whichever comes first
    assert icarus.ideal_window([0 if 10 <= code <= 15 or 40 <= code <= 60 else 1 for code in range(128)]) == 50
    assert icarus.ideal_window([0 if 10 <= code <= 30 or 40 <= code <= 45 else 1 for code in range(128)]) == 20
    # one failing code inside a window is bridged, and the centre steps off it
    assert icarus.ideal_window(holes(22, 107, 65)) == 64
    assert icarus.ideal_window(holes(22, 107, 64)) == 65
    assert icarus.ideal_window(holes(22, 107, 23)) == 64
    # two failing codes in a row split the window, the first of equal halves wins
    assert icarus.ideal_window(holes(22, 107, 64, 65)) == 42
    # a second hole restarts the run just after the first: 41..107
    assert icarus.ideal_window(holes(22, 107, 40, 80)) == 74
    assert icarus.ideal_window(holes(22, 107, 80, 40)) == 74
    period = [int(word) for word in bits.words(bits.prbs7(127 * 16))]
    assert icarus.words_in_order(period[5:25])
    assert icarus.words_in_order(period[120:] + period[:10])
    swapped = period[5:25]
    swapped[3], swapped[4] = swapped[4], swapped[3]
    assert not icarus.words_in_order(swapped)
    # the same words with the bit order turned round (MSB sent first)
    assert not icarus.words_in_order([int(f"{word:016b}"[::-1], 2) for word in period[5:25]])
    assert not icarus.words_in_order([])


# runs

def test_run_zq_known_codes(tmp_path):
    pd, pu = tables()
    result = icarus.run_zq(tmp_path, pd, pu)
    # 240 ohm at pull-down code 38; pull-up 10 % weaker crosses between 41 and 42
    assert (result["pd_code"], result["pu_code"]) == (38, 42)
    assert (result["zq_done"], result["zq_error"]) == (1, 0)
    assert result["steps"][0]["pd_code"] == 32
    assert result["steps"][1]["cycle"] - result["steps"][0]["cycle"] == 20
    for lane in range(8):
        assert icarus.words_in_order(result["tx"][lane])


def test_run_zq_open_resistor_times_out(tmp_path):
    pd, pu = tables(zq_ohm=math.inf)
    result = icarus.run_zq(tmp_path, pd, pu)
    assert (result["zq_done"], result["zq_error"], result["timeout_phase"]) == (0, 1, 1)


def test_run_training_centres_window(tmp_path):
    pd, pu = tables()
    result = icarus.run_training(tmp_path, pd, pu, window(30, 51), "short")
    assert result["vref_code"] == 40
    assert (result["train_done"], result["train_error"]) == (1, 0)
    assert result["errcnt"] == [0] * 8
    assert [(step["code"], step["errors"]) for step in result["trace"]["check"]] == [(40, 0)]
    assert [step["code"] for step in result["trace"]["vref"]] == list(range(128))
    assert all((step["errors"] == 0) == (30 <= step["code"] <= 51) for step in result["trace"]["vref"])


def test_run_training_flat_row_keeps_trim(tmp_path):
    pd, pu = tables()
    result = icarus.run_training(tmp_path, pd, pu, window(30, 51), "short", trim=37)
    # the same row at every trim code: no zone, so the code written before the start stays
    assert (result["timing_done"], result["timing_error"], result["zones"]) == (0, 1, 0)
    assert result["trim_code"] == 37 and result["no_window"] == 0xFF and result["centres"] == [0] * 8
    assert (result["train_done"], result["train_error"], result["state"]) == (1, 0, 6)
    assert [step["code"] for step in result["trace"]["timing"]] == list(range(256))
    assert [(step["code"], step["errors"]) for step in result["trace"]["timing_check"]] == [(37, 0)]


def test_run_training_two_zones_and_skew(tmp_path):
    pd, pu = tables()
    # zones at 20..29 and 140..149 for every Vref code inside 30..51
    table = [[0 if 30 <= code <= 51 and not (20 <= trim <= 29 or 140 <= trim <= 149) else 4
              for code in range(128)] for trim in range(256)]
    result = icarus.run_training(tmp_path, pd, pu, table, "short", skew=(0, 4, 0, 0, 0, 0, -6, 0))
    assert result["vref_code"] == 40
    assert (result["timing_done"], result["timing_error"], result["zones"]) == (1, 0, 2)
    # DQ 1 fails 4 codes later and DQ 6 6 codes earlier: byte window 34..133
    assert result["trim_code"] == 83 and result["width"] == 100
    assert result["centres"] == [84, 88, 84, 84, 84, 84, 78, 84]
    assert result["errcnt"] == [0] * 8
    # DQ 6 alone fails from code 14, DQ 1 alone up to 33
    failing = [step["failing"] for step in result["trace"]["timing"]]
    assert failing[13:15] == [0x00, 0x40] and failing[33:35] == [0x02, 0x00]


def test_run_scan_small_grid(tmp_path):
    pd, pu = tables()
    table = [[0 if 30 <= code <= 51 and trim < 150 else 3 for code in range(128)] for trim in range(256)]
    scan = icarus.run_scan(tmp_path, pd, pu, table, "short", 40, 100, 5, skew=(0,) * 7 + (60,))
    # Vref 0, 40, 80, 120 against trim 0, 100, 200; DQ 7 passes 60 codes further up the trim
    assert sorted(scan) == icarus.scan_grid(40, 100)
    assert scan[(40, 0)] == 0 and scan[(40, 100)] == 0 and scan[(40, 200)] == 35
    assert scan[(0, 0)] == 40 and scan[(80, 100)] == 40
    table[160] = [0] * 128
    scan = icarus.run_scan(tmp_path, pd, pu, table, "short", 40, 160, 5, skew=(0,) * 7 + (60,))
    assert scan[(40, 160)] == 0 and scan[(0, 160)] == 5 and scan[(0, 0)] == 40


def test_run_training_stuck_stream_fails(tmp_path):
    pd, pu = tables()
    result = icarus.run_training(tmp_path, pd, pu, [0] * 128, "long", stream=1)
    assert (result["train_done"], result["train_error"]) == (0, 1)


def test_run_training_bridges_a_hole(tmp_path):
    pd, pu = tables()
    result = icarus.run_training(tmp_path, pd, pu, holes(22, 107, 65), "short")
    assert result["vref_code"] == 64
    assert result["errcnt"] == [0] * 8


def test_reset_keeps_outputs_known_and_strobe_lanes_apart(tmp_path):
    outputs = reset.unknown_outputs(tmp_path)
    assert outputs["unknown"] == 0
    assert outputs["checked"] == 156
    assert outputs["strobe_equal"] == 0
    assert outputs["samples"] > 100


def test_reset_refuses_a_missing_strobe_record(tmp_path, monkeypatch):
    real = icarus.simulate

    def without_strobe(*arguments, **keywords):
        record = real(*arguments, **keywords)
        record["strobe"] = None
        return record

    monkeypatch.setattr(icarus, "simulate", without_strobe)
    with pytest.raises(icarus.IcarusError):
        reset.unknown_outputs(tmp_path)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    pd, pu = tables()
    with pytest.raises(icarus.IcarusError):
        icarus.run_zq(tmp_path, pd, pu)
