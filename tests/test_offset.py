import re

import pytest

from benches import ngspice, offset


def slicer(threshold_mv, memory_mv=0.0):
    """A slicer whose threshold sits memory_mv / 2 higher after a high decision."""
    def decide(level, prime):
        return int(level > threshold_mv + memory_mv * (prime - 0.5))
    return decide


def run_log(thresholds, memories=(0.0, 0.0), unresolved=(0, 0)):
    """Log text as the deck prints it, for slicers with the given thresholds in mV."""
    lines = []
    for slicer_name, threshold, memory in zip(offset.SLICERS, thresholds, memories):
        estimate, spread, tests = offset.search(slicer(threshold, memory))
        lines.append("x_%s_1 = %.6e" % (slicer_name, (estimate + spread / 2) * 1e-3))
        lines.append("x_%s_0 = %.6e" % (slicer_name, (estimate - spread / 2) * 1e-3))
        for index, (_, level, _, decision) in enumerate(tests):
            lines.append("decision_%s_%d = %.6e" % (slicer_name, index, decision))
            lines.append("test_%s_%d = %.6e" % (slicer_name, index, level * 1e-3))
    for slicer_name, count in zip(offset.SLICERS, unresolved):
        lines.append("unresolved_%s = %.6e" % (slicer_name, count))
    return "\n".join(lines) + "\n"


# search

@pytest.mark.parametrize("threshold", [12.3, -20.7, 0.1, -63.9, 90.2])
def test_search_finds_threshold(threshold):
    estimate, memory, _ = offset.search(slicer(threshold))
    assert estimate == pytest.approx(threshold, abs=offset.FINE_MOVES[-1])
    assert abs(memory) <= 2 * offset.FINE_MOVES[-1]


@pytest.mark.parametrize("memory", [6.0, -4.5])
def test_search_averages_memory(memory):
    estimate, found, tests = offset.search(slicer(-7.1, memory))
    assert estimate == pytest.approx(-7.1, abs=offset.FINE_MOVES[-1])
    assert found == pytest.approx(memory, abs=2 * offset.FINE_MOVES[-1])
    # a single search after high decisions alone lands half the memory away
    after_high = [level for track, level, _, _ in tests if track == "1"]
    assert after_high[-1] == pytest.approx(-7.1 + memory / 2, abs=2 * offset.FINE_MOVES[-1])


def test_search_primes_match_tracks():
    _, _, tests = offset.search(slicer(3.0))
    for track, _, prime, _ in tests:
        if track != "c":
            assert prime == int(track)


def test_search_rejects_bad_decision():
    with pytest.raises(ValueError):
        offset.search(lambda level, prime: 0.5)


# reading a run

def test_read_offsets_known_answer_and_sign():
    result = offset.read_offsets(run_log((12.3, -20.7), (6.0, -2.0)))
    assert result["rise"] == pytest.approx(12.3e-3, abs=0.25e-3)
    assert result["fall"] == pytest.approx(-20.7e-3, abs=0.25e-3)
    assert result["rise_memory"] == pytest.approx(6.0e-3, abs=0.5e-3)
    assert result["fall_memory"] == pytest.approx(-2.0e-3, abs=0.5e-3)


def test_read_offsets_keeps_slicers_apart():
    swapped = offset.read_offsets(run_log((-20.7, 12.3)))
    assert swapped["rise"] == pytest.approx(-20.7e-3, abs=0.25e-3)
    assert swapped["fall"] == pytest.approx(12.3e-3, abs=0.25e-3)


def test_read_offsets_missing_value_fails():
    log = "\n".join(line for line in run_log((1.0, 2.0)).splitlines() if not line.startswith("x_fall_0"))
    with pytest.raises(ngspice.SimulationError):
        offset.read_offsets(log)


def test_read_offsets_garbled_value_fails():
    log = re.sub(r"^decision_rise_4 = .*$", "decision_rise_4 = nan", run_log((1.0, 2.0)), flags=re.MULTILINE)
    with pytest.raises(ngspice.SimulationError):
        offset.read_offsets(log)


def test_read_offsets_decision_out_of_step_fails():
    # one flipped decision: the printed levels no longer follow the search
    log = run_log((5.0, 5.0))
    flipped = re.sub(r"^decision_fall_2 = (\S+)$",
                     lambda match: "decision_fall_2 = %.6e" % (1 - float(match.group(1))),
                     log, flags=re.MULTILINE)
    with pytest.raises(ngspice.SimulationError):
        offset.read_offsets(flipped)


@pytest.mark.parametrize("unresolved", [(1, 0), (0, 1)])
def test_read_offsets_one_unsettled_read_counts(unresolved):
    values = offset.read_offsets(run_log((1.0, -2.0), unresolved=unresolved))
    assert values["unsettled"] == 1
    assert values["rise"] == pytest.approx(1.0e-3, abs=0.25e-3)
    assert values["fall"] == pytest.approx(-2.0e-3, abs=0.25e-3)


@pytest.mark.parametrize("unresolved", [(2, 0), (0, 2), (3, 1)])
def test_read_offsets_repeated_unsettled_reads_fail(unresolved):
    with pytest.raises(ngspice.SimulationError):
        offset.read_offsets(run_log((1.0, 2.0), unresolved=unresolved))


def test_read_offsets_missing_unsettled_count_fails():
    text = re.sub(r"unresolved_fall = .*\n", "", run_log((1.0, 2.0)))
    with pytest.raises(ngspice.SimulationError):
        offset.read_offsets(text)


def test_read_offsets_out_of_range_fails():
    with pytest.raises(ngspice.SimulationError):
        offset.read_offsets(run_log((1.0, 200.0)))


def test_read_offsets_empty_log_fails():
    with pytest.raises(ngspice.SimulationError):
        offset.read_offsets("")


# deck

class FakeCorner:
    name = "tt"
    vdd = 1.2
    header = "header.spice"
    netlist = "cells.spice"


def test_levels_are_set_before_their_edges():
    """Every alter writes only edges later than the stop it is made at."""
    text = offset.control(FakeCorner(), offset.schedule())
    now = 0.0
    alters = 0
    for line in text.splitlines():
        stop = re.match(r"stop when time > (\S+)", line)
        if line.startswith("alter @vin[pwl]"):
            times = [float(value) for value in line.split("[")[2].split()[0:-1:2]][1:-1]
            assert times == sorted(times)
            assert min(times) > now + offset.MAX_STEP
            alters += 1
        if stop:
            now = float(stop.group(1))
    assert alters == 2 * len(offset.schedule())


def test_reads_follow_each_test_and_precede_the_next_edge():
    text = offset.control(FakeCorner(), offset.schedule())
    stops = [float(value) for value in re.findall(r"stop when time > (\S+)", text)]
    assert stops == sorted(stops)
    first_test = offset.WARMUP_CYCLES + 1
    for index, read in enumerate(stops):
        cycle = first_test + offset.CYCLES_PER_UNIT * (index // 2) + 1
        sample = offset.cycle_times(cycle)[index % 2]
        assert sample - offset.PERIOD + 1.0e-9 < read < sample


def test_source_level_holds_pad_levels():
    vdd = 1.2
    for pad in (0.88, 1.04, 1.2):
        source = offset.source_level(pad, vdd)
        pad_back = (source * offset.ODT_OHM + vdd * offset.DRIVER_OHM) / (offset.ODT_OHM + offset.DRIVER_OHM)
        assert pad_back == pytest.approx(pad)


def test_header_without_mismatch():
    header = ("* ss sample 3\n"
              ".lib /pdk/cornerMOSlv.lib mos_ss_mismatch\n"
              ".lib /pdk/cornerRES.lib res_wcs_mismatch\n"
              ".lib /pdk/cornerDIO.lib dio_ss\n"
              ".option seed=3\n")
    nominal = offset.header_without_mismatch(header)
    assert "mismatch" not in nominal
    assert ".lib /pdk/cornerMOSlv.lib mos_ss\n" in nominal
    assert ".lib /pdk/cornerRES.lib res_wcs\n" in nominal
    assert offset.header_without_mismatch(nominal) == nominal
