import re
from pathlib import Path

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
    for index, (track, _, prime) in enumerate(offset.schedule()):
        if track != "c":
            lines.append("bit_rise_%d = %.6e" % (index, prime))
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


class Bench:
    """The deck's control lines run against ideal slicers in place of ngspice.

    A slicer decides on the input at its sampling instant and shows the decision CLOCK_TO_Q
    later. The rise slicer's threshold moves up by memory / 2 when the fall slot before its
    sample was a high data bit (its tail charges from the input during reset), the fall
    slicer's when its own last decision was high.
    """

    CLOCK_TO_Q = 150e-12

    def __init__(self, thresholds, memories=(0.0, 0.0), corner=FakeCorner()):
        self.thresholds = dict(zip(offset.SLICERS, thresholds))
        self.memories = dict(zip(offset.SLICERS, memories))
        self.corner = corner
        self.base = offset.source_level(offset.CENTRE * corner.vdd, corner.vdd)
        self.gain = 1 + offset.DRIVER_OHM / offset.ODT_OHM
        self.values, self.printed, self.samples = {}, {}, []
        self.points, self.now, self.stop, self.end = None, 0.0, None, None

    def input_mv(self, time):
        for (start, low), (stop, high) in zip(self.points, self.points[1:]):
            if start <= time <= stop:
                return ((low + (high - low) * (time - start) / (stop - start)) - self.base) / self.gain * 1e3
        raise AssertionError("no input at %g s" % time)

    def context(self, slicer):
        if slicer == "rise":
            falls = [sample for sample in self.samples if sample[1] == "fall"]
            return int(bool(falls) and falls[-1][2] > 100.0)
        own = [sample for sample in self.samples if sample[1] == slicer]
        return own[-1][3] if own else 1

    def advance(self, until):
        cycle = 0
        while offset.cycle_times(cycle)[0] <= until:
            for slicer, instant in zip(offset.SLICERS, offset.cycle_times(cycle)):
                if self.now < instant <= until:
                    for time, _ in self.points:
                        assert not instant - 0.15e-9 < time < instant + 0.3e-9, "input moves near a sample"
                    level = self.input_mv(instant)
                    threshold = self.thresholds[slicer] + self.memories[slicer] * (self.context(slicer) - 0.5)
                    self.samples.append((instant, slicer, level, int(level > threshold)))
            cycle += 1
        self.now = until

    def output(self, slicer):
        shown = [sample for sample in self.samples if sample[1] == slicer and sample[0] + self.CLOCK_TO_Q <= self.now]
        deciding = [sample for sample in self.samples if sample[1] == slicer and sample[0] + self.CLOCK_TO_Q > self.now]
        assert shown and not deciding, "%s slicer read while it decides" % slicer
        return self.corner.vdd * shown[-1][3]

    def evaluate(self, expression):
        text = re.sub(r"v\(q_(\w+)\)\[length\(time\) - 1\]", r'output("\1")', expression)
        return eval(text, {"__builtins__": {}}, dict(self.values, output=self.output, abs=abs))

    def run(self, text):
        active = [True]
        for line in (line.strip() for line in text.splitlines()):
            word = line.split()[0] if line else "*"
            if word == "*":
                continue
            if word in ("if", "else", "end"):
                if word == "if":
                    active.append(active[-1] and bool(self.evaluate(line[3:])))
                elif word == "else":
                    active[-1] = active[-2] and not active[-1]
                else:
                    active.pop()
            elif not active[-1]:
                continue
            elif word == "let":
                name, expression = line[4:].split("=", 1)
                self.values[name.strip()] = float(self.evaluate(expression))
            elif word == "alter":
                words = line.split("[", 2)[2].rsplit("]", 1)[0].split()
                numbers = [self.values[word[2:]] if word.startswith("$&") else float(word) for word in words]
                points = list(zip(numbers[0::2], numbers[1::2]))
                assert all(time > self.now + offset.MAX_STEP for time, _ in points[1:-1]), "edge set too late"
                if self.points is not None:
                    assert abs(self.input_mv(self.now) - (points[0][1] - self.base) / self.gain * 1e3) < 1e-9, \
                        "alter moves the present input"
                self.points = points
            elif word == "stop":
                self.stop = float(line.split(">")[1])
            elif word in ("tran", "resume"):
                if word == "tran":
                    self.end = float(line.split()[2])
                assert self.stop > self.now
                self.advance(self.stop)
            elif word == "delete":
                self.stop = None
            elif word == "print":
                name = line.split()[1]
                self.printed[name] = self.values[name]
            else:
                raise AssertionError("control line %r" % line)
        assert self.end >= self.now
        return "".join("%s = %.9e\n" % item for item in self.printed.items())


def bench_run(thresholds, memories=(0.0, 0.0), corner=FakeCorner()):
    bench = Bench(thresholds, memories, corner)
    log = bench.run(offset.control(corner, offset.schedule()))
    return offset.read_offsets(log), bench


@pytest.mark.parametrize("thresholds", [(12.3, -20.7), (-20.7, 12.3), (0.1, 0.6), (-63.9, 90.2)])
def test_deck_finds_ideal_thresholds(thresholds):
    result, _ = bench_run(thresholds)
    assert result["rise"] * 1e3 == pytest.approx(thresholds[0], abs=offset.FINE_MOVES[-1])
    assert result["fall"] * 1e3 == pytest.approx(thresholds[1], abs=offset.FINE_MOVES[-1])
    assert result["unsettled"] == 0


@pytest.mark.parametrize("memories", [(3.0, -2.0), (-2.0, 3.0)])
def test_deck_tests_each_track_after_its_bit(memories):
    """The rise slicer's memory comes through the fall slot's level, the fall slicer's through its decision."""
    result, _ = bench_run((4.1, -7.6), memories)
    assert result["rise"] * 1e3 == pytest.approx(4.1, abs=offset.FINE_MOVES[-1])
    assert result["fall"] * 1e3 == pytest.approx(-7.6, abs=offset.FINE_MOVES[-1])
    assert result["rise_memory"] * 1e3 == pytest.approx(memories[0], abs=2 * offset.FINE_MOVES[-1])
    assert result["fall_memory"] * 1e3 == pytest.approx(memories[1], abs=2 * offset.FINE_MOVES[-1])


def test_fine_tests_follow_their_bit():
    """Before each fine test the rise slicer decides the track's bit, and the fall slot holds it."""
    _, bench = bench_run((5.3, -1.9), (2.0, -3.0))
    high = offset.source_level(offset.HIGH * 1.2, 1.2)
    low = offset.source_level(offset.LOW * 1.2, 1.2)
    rises = [index for index, sample in enumerate(bench.samples) if sample[1] == "rise"]
    for (track, move, prime), cycle in zip(offset.schedule(), offset.unit_cycles(offset.schedule())):
        if track == "c":
            continue
        test = rises[cycle]
        data = ((high if prime else low) - bench.base) / bench.gain * 1e3
        assert bench.samples[test - 1][2] == pytest.approx(data)
        assert bench.samples[test - 1][3] == prime
        assert bench.samples[test - 2][3] == prime
        # near the end the input moves a few mV, not to a data level, after the fall slicer's test
        step = abs(bench.samples[test - 2][2] - bench.samples[test - 3][2])
        if move <= 1.0:
            assert step < offset.lead_mv(move) + abs(5.3 + 1.9) + 6.0


def test_bit_cycle_that_decides_the_wrong_way_fails():
    log = run_log((1.0, 2.0))
    wrong = re.sub(r"^bit_rise_3 = .*$", "bit_rise_3 = 0.0", log, flags=re.MULTILINE)
    with pytest.raises(ngspice.SimulationError, match="bit cycle"):
        offset.read_offsets(wrong)
    unsettled = re.sub(r"^bit_rise_4 = .*$", "bit_rise_4 = 0.5", log, flags=re.MULTILINE)
    with pytest.raises(ngspice.SimulationError, match="bit cycle"):
        offset.read_offsets(unsettled)


def test_deck_simulates_28_cycles_and_one_read():
    """Warm-up, three coarse cycles and twelve fine units of two cycles; the last read ends the run."""
    units = offset.schedule()
    assert offset.unit_cycles(units)[-1] == 27
    text = offset.control(FakeCorner(), units)
    end = float(re.search(r"^tran \S+ (\S+)", text, re.MULTILINE).group(1))
    assert offset.cycle_times(28)[1] - offset.READ_BEFORE < end < offset.cycle_times(28)[1]


def test_reads_precede_the_next_sample_and_the_edges_they_set():
    units = offset.schedule()
    timeline = offset.events(1.2, units)
    assert [event[0] for event in timeline] == sorted(event[0] for event in timeline)
    cycles = offset.unit_cycles(units)
    for time, index, slicer, kind in timeline:
        if kind == "bit":
            sample = offset.cycle_times(cycles[index] - 1)[0]
            assert sample + 0.85e-9 < time < offset.cycle_times(cycles[index])[0]
            continue
        sample = offset.cycle_times(cycles[index])[slicer]
        assert sample + 0.85e-9 < time < offset.cycle_times(cycles[index] + 1)[slicer]
        for cycle, other, level, setter in offset.slots(1.2, units):
            if setter == index and isinstance(level, str) and offset.SLICERS[slicer] in level:
                assert time < offset.slot_start(cycle, offset.SLICERS[other]) - offset.DATA_EDGE / 2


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


def test_nominal_offset_merges_fingers_without_mismatch(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib /pdk/cornerMOSlv.lib mos_ss_mismatch\n")
    cells = tmp_path / "cells.spice"
    finger = "sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.5p as=0.5p pd=3u ps=3u"
    cells.write_text(".subckt sampler in out vss\nXA out in vss vss %s\nXB out in vss vss %s\n.ends\n" % (finger, finger))

    class Corner:
        name = "ss"
        vdd = 1.14

    Corner.header, Corner.netlist = header, cells
    seen = {}

    def measure(corner, folder, header=None, name="offset", cells=None):
        seen["header"], seen["cells"] = Path(header).read_text(), Path(cells).read_text()
        return {"rise": 1.5e-3, "fall": -2.0e-3}, 0.0

    monkeypatch.setattr(offset, "measure", measure)
    assert offset.nominal_offset(Corner(), tmp_path) == {"rise": 1.5e-3, "fall": -2.0e-3}
    assert "mismatch" not in seen["header"]
    assert seen["cells"].count("sg13_lv_nmos") == 1 and "m=2" in seen["cells"]
