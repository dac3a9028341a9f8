"""byte_ctrl through Icarus: tables, strict printout reading and short known-answer runs."""

import math

import pytest

from benches import icarus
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


@pytest.mark.parametrize("text", [
    "result pd_code 38\nsomething else\nend 1\n",
    "result pd_code\nend 1\n",
    "zq_step dut 2 32 38 1 28\nend 1\n",
    "tx 0 1 4000\nend 1\n",
    "result pd_code 38\nresult pd_code 39\nend 1\n",
    "error no +tables folder\n",
])
def test_parse_rejects_garbled(text):
    with pytest.raises(icarus.IcarusError):
        icarus.parse(text)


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
    assert [step["code"] for step in result["trace"]["vref"]] == list(range(128))
    assert all((step["errors"] == 0) == (30 <= step["code"] <= 51) for step in result["trace"]["vref"])


def test_run_training_stuck_stream_fails(tmp_path):
    pd, pu = tables()
    result = icarus.run_training(tmp_path, pd, pu, [0] * 128, "long", stream=1)
    assert (result["train_done"], result["train_error"]) == (0, 1)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    pd, pu = tables()
    with pytest.raises(icarus.IcarusError):
        icarus.run_zq(tmp_path, pd, pu)
