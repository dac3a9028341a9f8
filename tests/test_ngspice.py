"""Failure detection and value reading of the ngspice runner."""

import re

import pytest

from benches import ngspice


def fails(text):
    return any(re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
               for pattern in ngspice.FAILURE_PATTERNS)


@pytest.mark.parametrize("line", [
    "Error: measure  tpd  :  failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "tran simulation(s) aborted",
    "Warning: source stepping failed",
    "Error on line 12 : unknown subckt: xdut a b foo",
    "singular matrix: check node net1",
])
def test_failures_are_caught(line):
    assert fails("Circuit: deck\n%s\nNo. of Data Rows : 10\n" % line)


@pytest.mark.parametrize("line", [
    "Warning: singular matrix:  check node n.xdac.xrs4.nr1#i1",
    "Note: Starting dynamic gmin stepping",
    "Warning: Dynamic gmin stepping failed",
    "tpd                 =  2.258921e-11 targ=  3.258921e-11 trig=  1.000000e-11",
])
def test_recovered_runs_pass(line):
    assert not fails("Circuit: deck\n%s\nNo. of Data Rows : 10\n" % line)


def test_printed_reads_each_name():
    log = "low_level = 8.911e-01\nhigh_level = 1.2e+00\ntpd = -2.5e-11 targ=1e-9\n"
    values = ngspice.printed(log, ["high_level", "low_level", "tpd"])
    assert values == {"high_level": 1.2, "low_level": 0.8911, "tpd": -2.5e-11}


def test_printed_fails_on_a_missing_or_garbled_value():
    with pytest.raises(ngspice.SimulationError):
        ngspice.printed("low_level = 0.89\n", ["low_level", "high_level"])
    with pytest.raises(ngspice.SimulationError):
        ngspice.printed("low_level = nan\n", ["low_level"])


def test_corner_needs_signoff_environment(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.Corner({"SIGNOFF_HEADER": str(tmp_path / "header.spice")})


def test_code_nets_are_msb_first():
    assert ngspice.code_nets(38, 6) == "vdd vss vss vdd vdd vss"
    assert ngspice.code_nets(1, 7) == "vss vss vss vss vss vss vdd"
    with pytest.raises(ValueError):
        ngspice.code_nets(64, 6)
    with pytest.raises(ValueError):
        ngspice.code_nets(-1, 6)


def test_code_drivers_tie_each_bit_msb_first():
    text, nets = ngspice.code_drivers("tx_pu", 38, 6)
    assert nets == "tx_pu5 tx_pu4 tx_pu3 tx_pu2 tx_pu1 tx_pu0"
    cards = [line.split() for line in text.splitlines()]
    assert [card[1] for card in cards] == nets.split()
    # pin order Y A VDD VSS of the kit inverter, whose input is the opposite tie; 38 is 100110
    assert [card[2] for card in cards] == "vss vdd vdd vss vss vdd".split()
    assert all(card[3:] == ["vdd", "vss", "sg13g2_inv_1"] for card in cards)
    assert len({card[0] for card in cards}) == 6


def test_code_drivers_sit_on_the_given_rails():
    text, nets = ngspice.code_drivers("far_pd", 1, 3, vdd="vdd_far", vss="vss_far")
    assert nets == "far_pd2 far_pd1 far_pd0"
    assert text.splitlines() == ["xfar_pd2 far_pd2 vdd_far vdd_far vss_far sg13g2_inv_1",
                                 "xfar_pd1 far_pd1 vdd_far vdd_far vss_far sg13g2_inv_1",
                                 "xfar_pd0 far_pd0 vss_far vdd_far vss_far sg13g2_inv_1"]


@pytest.mark.parametrize("prefix, value", [("pu", 64), ("pu", -1), ("", 3), ("pu code", 3), (None, 3)])
def test_code_drivers_refuse_a_bad_code_or_prefix(prefix, value):
    with pytest.raises(ValueError):
        ngspice.code_drivers(prefix, value, 6)


LONG_DECK = """* rc ladder, long enough to take a few CPU seconds
v1 in 0 pulse(0 1 0 10p 10p 1n 2n)
{ladder}
.control
tran 1p {stop}
.endc
.end
"""


def ladder_deck(path, sections, stop):
    cards = ["r%d n%d n%d 10\nc%d n%d 0 1p" % (k, k, k + 1, k, k + 1) for k in range(sections)]
    path.write_text(LONG_DECK.format(ladder="\n".join(cards).replace("n0 ", "in ", 1), stop=stop))
    return path


def test_run_counts_its_own_cpu_beside_another_run(tmp_path):
    from concurrent.futures import ThreadPoolExecutor

    short = ladder_deck(tmp_path / "short.sp", 20, "20n")
    long = ladder_deck(tmp_path / "long.sp", 200, "200n")
    with ThreadPoolExecutor(max_workers=2) as pool:
        long_run = pool.submit(ngspice.run, long, tmp_path)
        short_run = pool.submit(ngspice.run, short, tmp_path)
        (_, long_cpu), (_, short_cpu) = long_run.result(), short_run.result()
    assert long_cpu > 5 * short_cpu > 0


def test_run_fails_on_a_time_out_and_on_an_error(tmp_path):
    long = ladder_deck(tmp_path / "long.sp", 400, "2000n")
    with pytest.raises(ngspice.SimulationError, match="timed out"):
        ngspice.run(long, tmp_path, timeout=1)
    broken = tmp_path / "broken.sp"
    broken.write_text("* broken\nx1 a b nothing\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(broken, tmp_path)
