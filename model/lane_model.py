"""The DQ link built from block results: levels, edge responses, the bit-by-bit lane and peak distortion."""

import math

import numpy as np
from scipy.optimize import brentq

from model import bits as bitstream, channel, eye as eyes, link, pda, supply

UI = 625e-12
PERIOD = 2 * UI
UI_SAMPLES = int(round(UI / link.STEP))
SKIP_BITS = 16
WORD_BITS = 16
LEAD_BITS = 4            # the serializer sends its first 4-bit word once before bit 0
START = 4e-9             # s, bit 0's nominal pad time in the model lane
CHANNELS = {"long": channel.LONG_MM, "short": channel.SHORT_MM}
SETTINGS = ("long", "short")

# Neighbours of the transistor lane: 48 ohm bench drivers with linear 80 ps edges and
# 200 fF at each pad, their far-end ODT following the setting.
BENCH_NEIGHBOUR = {"source_ohm": 48.0, "pad_farad": 200e-15, "edge_s": 80e-12,
                   "odt_ohm": {"long": 48.0, "short": 240.0}}
VREF_CODES = 128
TABLE_CODES = 64
BYTE_DQS = 8


# Block results

def _number(value, name, low=-math.inf, high=math.inf):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError("block result %s is not a number: %r" % (name, value))
    value = float(value)
    if not (math.isfinite(value) and low <= value <= high):
        raise ValueError("block result %s = %r is out of range" % (name, value))
    return value


def _series(values, name, length=None):
    if not isinstance(values, (list, tuple, np.ndarray)):
        raise ValueError("block result %s is not a list" % name)
    if length is not None and len(values) != length:
        raise ValueError("block result %s has %d entries, not %d" % (name, len(values), length))
    return [_number(value, "%s[%d]" % (name, index)) for index, value in enumerate(values)]


def _iv(table, name):
    if not isinstance(table, dict) or "pad_v" not in table or "current_a" not in table:
        raise ValueError("block result %s is not a V/I table" % name)
    link.curve(table["pad_v"], table["current_a"])


def check_blocks(blocks):
    """Raise ValueError unless every block result the model takes is there and in range."""
    if not isinstance(blocks, dict):
        raise ValueError("block results must be a dict")
    required = ("vdd", "pd_code", "pu_code", "pd_table", "pu_table", "tx", "driver_iv", "odt_iv",
                "pad", "slicer_offset_v", "strobe", "vref_levels_v")
    missing = [key for key in required if key not in blocks]
    if missing:
        raise ValueError("block results lack %s" % ", ".join(missing))
    _number(blocks["vdd"], "vdd", 0.5, 2.0)
    for key in ("pd_code", "pu_code"):
        if isinstance(blocks[key], bool) or not isinstance(blocks[key], (int, np.integer)) \
                or not 1 <= blocks[key] <= TABLE_CODES - 2:
            raise ValueError("block result %s = %r is not a usable code" % (key, blocks[key]))
    for key in ("pd_table", "pu_table"):
        if not isinstance(blocks[key], (list, tuple)) or len(blocks[key]) != TABLE_CODES:
            raise ValueError("block result %s must hold %d codes" % (key, TABLE_CODES))
        for code, ohm in enumerate(blocks[key][1:], start=1):
            _number(ohm, "%s[%d]" % (key, code), 1.0, 1e6)
    tx = blocks["tx"]
    if not isinstance(tx, dict):
        raise ValueError("block result tx is not a dict")
    for key in ("rise_20_80_s", "fall_20_80_s"):
        _number(tx.get(key), "tx." + key, 1e-12, 500e-12)
    for key in ("clock_to_pad_s", "clock_to_pad_rise_s", "clock_to_pad_fall_s", "clock_to_pad_even_s",
                "clock_to_pad_odd_s", "clock_to_pad_assumed_s"):
        _number(tx.get(key), "tx." + key, 0.0, 2e-9)
    _number(tx.get("far_ohm"), "tx.far_ohm", 1.0, 1e4)
    for key in ("low_v", "high_v"):
        _number(tx.get(key), "tx." + key, 0.0, 2.0)
    _number(tx.get("far_farad"), "tx.far_farad", 0.0, 5e-12)
    for tag in ("nominal", "pd_weak"):
        states = blocks["driver_iv"].get(tag) if isinstance(blocks["driver_iv"], dict) else None
        if not isinstance(states, dict):
            raise ValueError("block result driver_iv.%s is missing" % tag)
        for state in ("low", "high"):
            _iv(states.get(state), "driver_iv.%s.%s" % (tag, state))
    for setting in SETTINGS:
        for tag in (setting, setting + "_strong"):
            if not isinstance(blocks["odt_iv"], dict):
                raise ValueError("block result odt_iv is not a dict")
            _iv(blocks["odt_iv"].get(tag), "odt_iv." + tag)
    pad = blocks["pad"]
    if not isinstance(pad, dict) or "bias_v" not in pad:
        raise ValueError("block result pad lacks bias_v")
    bias = _series(pad["bias_v"], "pad.bias_v")
    if len(bias) < 2 or np.any(np.diff(bias) <= 0):
        raise ValueError("block result pad.bias_v must rise")
    for key in ("esd_farad", "driver_farad"):
        for value in _series(pad.get(key), "pad." + key, len(bias)):
            _number(value, "pad." + key, 1e-15, 5e-12)
    for setting in SETTINGS:
        odt = pad.get("odt_farad", {}).get(setting) if isinstance(pad.get("odt_farad"), dict) else None
        for value in _series(odt, "pad.odt_farad." + setting, len(bias)):
            _number(value, "pad.odt_farad", 1e-15, 5e-12)
    offsets = blocks["slicer_offset_v"]
    if not isinstance(offsets, dict):
        raise ValueError("block result slicer_offset_v is not a dict")
    for key in ("rise", "fall"):
        _number(offsets.get(key), "slicer_offset_v." + key, -0.3, 0.3)
    strobe = blocks["strobe"]
    if not isinstance(strobe, dict):
        raise ValueError("block result strobe is not a dict")
    for key in ("delay_rise_s", "delay_fall_s"):
        _number(strobe.get(key), "strobe." + key, 1e-12, 1e-9)
    _number(strobe.get("duty_pct"), "strobe.duty_pct", 20, 80)
    levels = _series(blocks["vref_levels_v"], "vref_levels_v", VREF_CODES)
    if np.any(np.diff(levels) <= 0):
        raise ValueError("block result vref_levels_v is not monotonic")
    return blocks


def check_supply(blocks):
    """Raise ValueError unless the block results hold the supply currents and the decap."""
    found = blocks.get("supply") if isinstance(blocks, dict) else None
    if not isinstance(found, dict) or "currents" not in found or "decap" not in found:
        raise ValueError("block results lack the supply currents and decap that the network needs")
    supply.check_currents(found["currents"])
    supply._check_decap(found["decap"])
    return found


# Edges fitted to the driver bench

def _pad_edge(duration, source_ohm, load_ohm, farad):
    """Pad of the driver bench (source into a resistor and capacitance) for a raised-cosine source edge."""
    edge = link.raised_cosine(duration)
    tau = source_ohm * load_ohm / (source_ohm + load_ohm) * farad
    count = edge.size + int(12 * tau / link.STEP) + 2
    source = np.ones(count)
    source[:edge.size] = edge
    pad = np.empty(count)
    decay = math.exp(-link.STEP / tau) if tau > 0 else 0.0
    level = 0.0
    for index, value in enumerate(source):
        level = value + (level - value) * decay
        pad[index] = level
    return pad


def _twenty_eighty(response):
    return link.crossing(response, 0.8) - link.crossing(response, 0.2)


def fit_edge(rise_20_80, source_ohm, load_ohm, farad):
    """Raised-cosine source edge whose pad edge in the driver bench has the measured 20-80 % time.

    Returns the edge duration and the time from the edge's start to the pad's
    mid-swing crossing.
    """
    def error(duration):
        return _twenty_eighty(_pad_edge(duration, source_ohm, load_ohm, farad)) - rise_20_80

    shortest = 2 * link.STEP
    if error(shortest) >= 0:
        raise ValueError("the pad's RC alone is slower than the measured %.1f ps edge" % (rise_20_80 * 1e12))
    duration = brentq(error, shortest, 20 * rise_20_80, xtol=0.05e-12)
    return duration, link.crossing(_pad_edge(duration, source_ohm, load_ohm, farad), 0.5)


class Link:
    """One DQ between two neighbours (or one, at the byte's edge) on a channel and setting at one corner.

    neighbours is "bench" for the transistor lane's 48 ohm bench drivers or "byte"
    for DQs of the byte, which drive and terminate like the victim. weak_pulldown
    and strong_odt move the near pull-down one code weaker and the far ODT one
    code stronger.
    """

    def __init__(self, blocks, channel_name="long", setting="long", neighbours="bench", lines=3,
                 weak_pulldown=False, strong_odt=False):
        check_blocks(blocks)
        if channel_name not in CHANNELS:
            raise ValueError("channel must be long or short, not %r" % (channel_name,))
        if setting not in SETTINGS:
            raise ValueError("setting must be long or short, not %r" % (setting,))
        if neighbours not in ("bench", "byte"):
            raise ValueError("neighbours must be bench or byte, not %r" % (neighbours,))
        if lines not in (2, 3):
            raise ValueError("lines must be 2 (edge DQ) or 3")
        self.blocks = blocks
        self.channel_name = channel_name
        self.setting = setting
        self.neighbours = neighbours
        self.length_mm = CHANNELS[channel_name]
        self.vddq = float(blocks["vdd"])
        self.victim = lines // 2
        self.aggressors = [index for index in range(lines) if index != self.victim]

        # DC levels from the measured V/I
        driver = blocks["driver_iv"]["pd_weak" if weak_pulldown else "nominal"]
        odt = blocks["odt_iv"][setting + ("_strong" if strong_odt else "")]
        sink = link.curve(**driver["low"])
        pullup = link.curve(**driver["high"])
        termination = link.curve(**odt)
        self.line_ohm = channel.R_DC * self.length_mm
        self.near_low, self.far_low, self.current = link.low_level(self.vddq, sink, termination,
                                                                   self.line_ohm)
        self.far_high = self.near_high = self.vddq

        # linear terminations: the mean of the low state's chord and the high state's slope
        self.source_ohm = (self.near_low / self.current + link.slope_ohm(pullup, self.vddq)) / 2
        self.odt_ohm = ((self.vddq - self.far_low) / self.current
                        + link.slope_ohm(termination, self.vddq)) / 2
        pad = blocks["pad"]
        self.near_farad = float(np.interp((self.near_low + self.near_high) / 2, pad["bias_v"],
                                          pad["driver_farad"]))
        self.far_farad = float(np.interp((self.far_low + self.far_high) / 2, pad["bias_v"],
                                         pad["odt_farad"][setting]))
        victim_line = link.Line(self.source_ohm, self.near_farad, self.odt_ohm, self.far_farad)
        if neighbours == "bench":
            neighbour_line = link.Line(BENCH_NEIGHBOUR["source_ohm"], BENCH_NEIGHBOUR["pad_farad"],
                                       BENCH_NEIGHBOUR["odt_ohm"][setting], BENCH_NEIGHBOUR["pad_farad"])
        else:
            neighbour_line = victim_line
        self.lines = [victim_line if index == self.victim else neighbour_line for index in range(lines)]

        # source edges fitted to the driver bench at the same corner
        tx = blocks["tx"]
        bench_pad = float(np.interp((tx["low_v"] + tx["high_v"]) / 2, pad["bias_v"], pad["driver_farad"]))
        bench_farad = bench_pad + tx["far_farad"]
        self.edges = {}
        for direction, key in (("rise", "rise_20_80_s"), ("fall", "fall_20_80_s")):
            duration, to_pad = fit_edge(tx[key], self.source_ohm, tx["far_ohm"], bench_farad)
            self.edges[direction] = {"duration": duration, "to_pad": to_pad}
        mean = sum(item["duration"] for item in self.edges.values()) / 2
        self.edges["mean"] = {"duration": mean,
                              "to_pad": sum(item["to_pad"] for item in self.edges.values()) / 2}

        # responses at the victim's far pad
        _, far = link.transfer_on_grid(self.length_mm, self.lines)
        self.gain = float(np.real(far[0, self.victim, self.victim]))
        self.swing = self.far_high - self.far_low
        self.victim_scale = self.swing / self.gain
        self.steps = {direction: link.step_response(far[:, self.victim, self.victim],
                                                    link.raised_cosine(self.edges[direction]["duration"]))
                      for direction in ("rise", "fall", "mean")}
        if neighbours == "bench":
            neighbour_edge = link.ramp(BENCH_NEIGHBOUR["edge_s"])
            self.aggressor_scale = self.vddq
        else:
            neighbour_edge = link.raised_cosine(self.edges["mean"]["duration"])
            self.aggressor_scale = self.victim_scale
        self.crosstalk = [link.step_response(far[:, self.victim, index], neighbour_edge)
                          for index in self.aggressors]
        self.line_delay = link.phase_delay(self.length_mm, 1 / PERIOD)
        self.vref_fraction = (self.far_low + self.far_high) / 2 / self.vddq
        self._supply_cache = {}
        self._strobe_arrival = None

    # timing of the victim's source edges

    def victim_start(self, index, direction, t_bit0):
        """Source edge start for bit `index`, from the driver bench's clock-to-pad of that edge and slot."""
        tx = self.blocks["tx"]
        parity = tx["clock_to_pad_even_s" if index % 2 == 0 else "clock_to_pad_odd_s"]
        edge = tx["clock_to_pad_s" if direction == "mean" else "clock_to_pad_%s_s" % direction]
        clock_to_pad = edge + parity - tx["clock_to_pad_s"]
        clock = t_bit0 - tx["clock_to_pad_assumed_s"] + index * UI
        return clock + clock_to_pad - self.edges[direction]["to_pad"]

    @staticmethod
    def _add(wave, response, start, sign):
        first = int(round(start / link.STEP))
        if first >= wave.size:
            return
        if first < 0:
            raise ValueError("an edge starts before the waveform")
        span = min(response.size, wave.size - first)
        wave[first:first + span] += sign * response[:span]
        wave[first + span:] += sign * response[-1]

    def waveform(self, data, neighbour_bits=(), t_bit0=START, tail=4e-9, others=None, network=False,
                 launch_offset=None):
        """Voltage at the victim's slicer input for the given bits; returns (time, voltage, arrival).

        Bit k of the victim leaves the pad at t_bit0 + k*UI (plus the clock-to-pad
        difference the driver bench measured), after the serializer's lead word.
        Neighbour bits change at t_bit0 + k*UI, centred on their source edge, and
        hold their first bit before that. arrival is t_bit0 plus the line's phase
        delay at 800 MHz, as the transistor lane takes it.

        With network, the byte draws its currents from the package network (see
        rails) and the voltage is the slicer input less the change of Vref, both
        from the rails' noise, so it is read against a fixed Vref as before.
        """
        data = bitstream.bit_array(data)
        if data.size < LEAD_BITS:
            raise ValueError("need at least %d bits" % LEAD_BITS)
        neighbour_bits = [bitstream.bit_array(bits) for bits in neighbour_bits]
        if len(neighbour_bits) not in (0, len(self.aggressors)):
            raise ValueError("give bits for all %d neighbours or none" % len(self.aggressors))
        for bits in neighbour_bits:
            if bits.size != data.size:
                raise ValueError("neighbour bits must be as many as the victim's")

        count = int(math.ceil((t_bit0 + data.size * UI + tail) / link.STEP))
        time = np.arange(count) * link.STEP
        sequence = np.concatenate([data[:LEAD_BITS], data])
        unit = np.zeros(count)
        if sequence[0]:
            unit += 1.0
        for position in range(1, sequence.size):
            change = int(sequence[position]) - int(sequence[position - 1])
            if change:
                direction = "rise" if change > 0 else "fall"
                index = position - LEAD_BITS
                self._add(unit, self.steps[direction], self.victim_start(index, direction, t_bit0), change)
        voltage = self.far_low + self.victim_scale * unit

        for bits, response in zip(neighbour_bits, self.crosstalk):
            wave = np.zeros(count)
            for index in range(1, bits.size):
                change = int(bits[index]) - int(bits[index - 1])
                if not change:
                    continue
                if self.neighbours == "bench":
                    start = t_bit0 + index * UI - BENCH_NEIGHBOUR["edge_s"] / 2
                else:
                    start = self.victim_start(index, "mean", t_bit0)
                self._add(wave, response, start, change)
            voltage = voltage + self.aggressor_scale * wave

        if network:
            supply_time, rails = self.rails(data, neighbour_bits, others, launch_offset, t_bit0, tail)
            shift = self.supply_shift(data, rails, t_bit0)
            voltage = voltage + np.interp(time, supply_time, shift)
        elif others is not None:
            _others(others, data.size)
        return time, voltage, t_bit0 + self.line_delay

    # supply network

    def rails(self, data, neighbour_bits, others, launch_offset=None, t_bit0=START, tail=4e-9):
        """Node voltages of the package network (V) while the byte sends these bits.

        The byte is the victim, its neighbours and BYTE_DQS - 1 - neighbours other DQs
        sending others, each a transmitter with its line and far pad, the strobe pair
        sending 1010 from launch_offset after the data (default: a quarter strobe period
        less the measured strobe path), and at the far end eight samplers and the strobe
        path. Returns the supply grid's time and the voltage of each network node.
        """
        found = check_supply(self.blocks)
        data = bitstream.bit_array(data)
        neighbour_bits = [bitstream.bit_array(bits) for bits in neighbour_bits]
        if len(neighbour_bits) != len(self.aggressors):
            raise ValueError("the network needs the bits of all %d neighbours" % len(self.aggressors))
        others = _others(others, data.size)
        if launch_offset is None:
            launch_offset = PERIOD / 4 - self.blocks["strobe"]["delay_rise_s"]
        count = int(math.ceil((t_bit0 + data.size * UI + tail) / supply.STEP)) + 1
        currents = found["currents"]
        injection = None
        senders = [(data, 1)] + [(bits, 1) for bits in neighbour_bits]
        senders.append((others, BYTE_DQS - len(senders)))
        for bits, weight in senders:
            injection = supply.transmitter_injection(currents, bits, t_bit0, count, weight, injection)
        strobe_true = [1 - index % 2 for index in range(data.size)]
        for bits in (strobe_true, [1 - bit for bit in strobe_true]):
            injection = supply.transmitter_injection(currents, bits, t_bit0 + launch_offset, count, 1, injection)
        first_clock = self.sampling_instants(1, launch_offset, t_bit0)[0]
        injection = supply.receive_injection(currents, first_clock, count, BYTE_DQS, injection)
        return np.arange(count) * supply.STEP, supply.rail_voltages(injection, found["decap"])

    def _supply_transfers(self, size):
        if size not in self._supply_cache:
            frequencies = np.fft.rfftfreq(size, supply.STEP)
            used = frequencies < link.BAND
            window = link.band_window(frequencies[used])
            forward = np.zeros(frequencies.size, dtype=complex)
            backward = np.zeros(frequencies.size, dtype=complex)
            _, far = link.transfer(self.length_mm, self.lines, frequencies[used])
            forward[used] = far[:, self.victim, self.victim] * window
            # The ladder is symmetric, so the far pads' response to their own termination
            # sources is the near response of the same lines driven from the other end.
            reverse = [link.Line(line.far_ohm, line.far_farad, line.source_ohm, line.near_farad)
                       for line in self.lines]
            near, _ = link.transfer(self.length_mm, reverse, frequencies[used])
            backward[used] = near[:, self.victim, :].sum(axis=1) * window
            vref = supply.vref_transfer(frequencies, self.vref_fraction)
            self._supply_cache = {size: (forward, backward, vref)}
        return self._supply_cache[size]

    def supply_shift(self, data, rails, t_bit0=START):
        """Change of the slicer input less the change of Vref (V) on the supply grid.

        The victim's source sits on the near die's VSS or VDDQ as its bit says, every
        ODT on the far die's VDDQ, and the lines' reference on the package VSS plane.
        Vref follows the far die's VDDQ-VSS through its ladder and split decap. The
        neighbours' sources are taken on the reference, because their rail noise reaches
        the victim only through the coupling.
        """
        data = bitstream.bit_array(data)
        count = np.asarray(rails["pkg_vss"]).size
        size = supply.grid_size(count)
        forward, backward, vref = self._supply_transfers(size)
        time = np.arange(count) * supply.STEP
        state = np.full(count, float(data[0]))
        for index in range(1, data.size):
            change = int(data[index]) - int(data[index - 1])
            if change:
                direction = "rise" if change > 0 else "fall"
                middle = self.victim_start(index, direction, t_bit0) + self.edges[direction]["duration"] / 2
                state[time >= middle] = data[index]
        near_vss = np.asarray(rails[supply.die_rail("near", "vss")])
        near_vddq = np.asarray(rails[supply.die_rail("near", "vddq")])
        far_vss = np.asarray(rails[supply.die_rail("far", "vss")])
        far_vddq = np.asarray(rails[supply.die_rail("far", "vddq")])
        reference = np.asarray(rails["pkg_vss"])
        source = near_vss + state * (near_vddq - near_vss)
        pad = (reference + supply.filtered(source - reference, forward, size)
               + supply.filtered(far_vddq - reference, backward, size))
        threshold = far_vss + supply.filtered(far_vddq - far_vss, vref, size)
        return pad - threshold

    # strobe and sampling

    def strobe_arrival(self):
        """Delay from the strobe's source edge start to its differential crossing at the far pads."""
        if self._strobe_arrival is None:
            self._strobe_arrival = self._arrival()
        return self._strobe_arrival

    def _arrival(self):
        lines = [link.Line(self.source_ohm, self.near_farad, self.odt_ohm, self.far_farad)] * 2
        _, far = link.transfer_on_grid(self.length_mm, lines)
        edge = link.raised_cosine(self.edges["mean"]["duration"])
        # DQS_t rises while DQS_c falls: far_t - far_c = (H_tt - H_tc) - (H_ct - H_cc)
        differential = (link.step_response(far[:, 0, 0], edge) - link.step_response(far[:, 0, 1], edge)
                        - link.step_response(far[:, 1, 0], edge) + link.step_response(far[:, 1, 1], edge))
        return link.crossing(differential / differential[-1], 0.5)

    def sampling_instants(self, count, launch_offset, t_bit0=START, trim=(0.0, 0.0)):
        """Slicer clock edge for each strobe bit: the strobe's launch, its line and the measured strobe path.

        Even strobe bits fire the rise slicer (clk_rise), odd ones the fall slicer. The
        strobe sends 1010, so its first serializer stage holds still and its edges take
        the driver's mean clock-to-pad without the data's even/odd term. trim adds the
        strobe trim's delay over code 0 to the rise and the fall edges.
        """
        tx = self.blocks["tx"]
        strobe = self.blocks["strobe"]
        arrival = self.strobe_arrival()
        instants = np.empty(count)
        for index in range(count):
            clock = t_bit0 + launch_offset - tx["clock_to_pad_assumed_s"] + index * UI
            start = clock + tx["clock_to_pad_s"] - self.edges["mean"]["to_pad"]
            delay = strobe["delay_rise_s" if index % 2 == 0 else "delay_fall_s"] + trim[index % 2]
            instants[index] = start + arrival + delay
        return instants

    def sampling_phases(self, launch_offset):
        """Sampling instant of the rise (bit 0) and fall (bit 1) slicer as a sample index of the one-bit pulse."""
        instants = self.sampling_instants(2, launch_offset)
        phases = {}
        for index, name in ((0, "rise"), (1, "fall")):
            start = self.victim_start(index, "mean", START)
            phases[name] = (instants[index] - start) / link.STEP
        return phases

    # peak distortion

    def pulses(self):
        """One-bit pulses (V) at the victim's far pad: the victim's and each neighbour's."""
        victim = self.victim_scale * (self.steps["mean"] - np.concatenate(
            [np.zeros(UI_SAMPLES), self.steps["mean"][:-UI_SAMPLES]]))
        aggressors = [self.aggressor_scale * (response - np.concatenate(
            [np.zeros(UI_SAMPLES), response[:-UI_SAMPLES]])) for response in self.crosstalk]
        return victim, aggressors

    def pda_eyes(self, patterns=pda.PATTERNS):
        """Peak-distortion eye under each aggressor pattern, phases swept over two UIs around the main cursor."""
        victim, aggressors = self.pulses()
        peak = int(np.argmax(victim))
        phases = np.arange(max(0, peak - UI_SAMPLES), peak + UI_SAMPLES)
        return {pattern: pda.eye(victim, UI_SAMPLES, phases, aggressors, pattern, self.far_low)
                for pattern in patterns}

    def pda_heights(self, launch_offset, patterns=pda.PATTERNS):
        """Peak-distortion eye height (V) of each pattern at the sampling instant, the worse of both slicers."""
        phases = self.sampling_phases(launch_offset)
        return {pattern: min(pda.height_at(opening, phase) for phase in phases.values())
                for pattern, opening in self.pda_eyes(patterns).items()}


def _others(others, count):
    if others is None:
        raise ValueError("the supply network needs the other DQs' bits")
    others = bitstream.bit_array(others)
    if others.size != count:
        raise ValueError("the other DQs' bits must be as many as the victim's")
    return others


def lane(blocks, data, neighbours, setting="long", channel_name="long", neighbour_kind="bench", others=None,
         supply=False, launch_offset=None, **options):
    """Model lane: (time, voltage at the slicer input, arrival time of bit 0) for the given bits.

    Same convention as the transistor lane, so model.eye.eye(time, voltage,
    data[16:], UI, arrival + 16*UI, vref) measures both alike. others are the bits of
    the byte's other DQs (one stream for all of them). With supply the byte sits on
    its package network and the rails' noise moves the slicer input against Vref;
    launch_offset places the strobe pair's and the receivers' currents (see
    Link.rails). options go to Link (lines, weak_pulldown, strong_odt).
    """
    model = Link(blocks, channel_name, setting, neighbour_kind, **options)
    return model.waveform(data, neighbours, others=others, network=supply, launch_offset=launch_offset)


def supply_noise(blocks, data, neighbours, others, setting="long", channel_name="long", launch_offset=None,
                 skip=SKIP_BITS):
    """Peak-to-peak noise (V) of VDDQ-VSS and VDD-VSS at each die while the byte sends these bits.

    Keys near_vddq, near_vdd, far_vddq, far_vdd and worst; the first skip bits are left out.
    """
    model = Link(blocks, channel_name, setting, "bench")
    _, rails = model.rails(data, neighbours, others, launch_offset)
    noise = supply.rail_noise(rails, int(round((START + skip * UI) / supply.STEP)))
    noise["worst"] = max(noise.values())
    return noise


def word_errors(time, voltage, data, instants, levels, offsets, skip=SKIP_BITS):
    """Most bit errors in one 16-bit word at each Vref level, sampling at the given instants.

    A slicer decides one when the input exceeds vref by more than its offset
    (offsets: rise for even bits, fall for odd). Words start at bit `skip`.
    """
    data = bitstream.bit_array(data)
    instants = np.asarray(instants, dtype=float)
    if instants.size != data.size:
        raise ValueError("need one sampling instant per bit")
    if (data.size - skip) < WORD_BITS:
        raise ValueError("no whole word after the start-up bits")
    if instants[skip:].min() < time[0] or instants.max() > time[-1]:
        raise ValueError("a sampling instant lies outside the waveform")
    values = np.interp(instants[skip:], time, voltage)
    offset = np.where(np.arange(skip, data.size) % 2 == 0, offsets["rise"], offsets["fall"])
    words = (data.size - skip) // WORD_BITS
    sent = data[skip:skip + words * WORD_BITS]
    result = []
    for level in levels:
        decided = (values[:words * WORD_BITS] - level - offset[:words * WORD_BITS]) > 0
        wrong = (decided != sent.astype(bool)).reshape(words, WORD_BITS).sum(axis=1)
        result.append(int(wrong.max()))
    return result


def vref_word_errors(blocks, data, neighbours, launch_offset, setting="long", channel_name="long",
                     neighbour_kind="bench", others=None, supply=False):
    """Per Vref code, the most bit errors in one 16-bit word of the model lane: 128 ints for run_training.

    The lane is sampled at each slicer's clock edge (launch offset, strobe line and
    measured strobe path delay) with the measured offset of that slicer. others and
    supply as for lane.
    """
    model = Link(blocks, channel_name, setting, neighbour_kind)
    time, voltage, _ = model.waveform(data, neighbours, others=others, network=supply,
                                      launch_offset=launch_offset)
    instants = model.sampling_instants(len(data), launch_offset)
    return word_errors(time, voltage, data, instants, blocks["vref_levels_v"], blocks["slicer_offset_v"])


# Timing training on the model

TRIM_CODES = 256


def trim_shifts(blocks):
    """Delay of the strobe trim over code 0 at every code (s): arrays for the rise and the fall edge.

    blocks["trim"] holds the measured curve (codes from 0 to 255, rising, and the delay of
    each edge there); codes between the measured ones are interpolated.
    """
    curve = blocks.get("trim")
    if curve is None:
        raise ValueError("blocks hold no strobe trim curve")
    codes = np.asarray(curve["codes"], dtype=float)
    if codes.ndim != 1 or codes.size < 2 or codes[0] != 0 or codes[-1] != TRIM_CODES - 1 \
            or np.any(np.diff(codes) <= 0):
        raise ValueError("the trim curve must rise from code 0 to code %d" % (TRIM_CODES - 1))
    shifts = []
    for edge in ("rise_s", "fall_s"):
        delay = np.asarray(_series(curve[edge], "trim " + edge, codes.size))
        shifts.append(np.interp(np.arange(TRIM_CODES), codes, delay - delay[0]))
    return shifts


def eye_centre(model, time, voltage, data, arrival, skip=SKIP_BITS):
    """Centre of bit 0's eye in the model lane (s), read at the middle of the far-end levels."""
    opening = eyes.eye(time, voltage, data[skip:], UI, arrival + skip * UI, model.vref_fraction * model.vddq)
    if opening.width_ui <= 0:
        raise ValueError("the model lane's eye is closed")
    return opening.centre - skip * UI


def timing_word_errors(blocks, data, neighbours, launch_offset, setting="long", channel_name="long",
                       others=None, supply=False, skip=SKIP_BITS):
    """Most bit errors in one 16-bit word at every (trim code, Vref code): 256 lists of 128 ints.

    Each strobe bit fires its slicer at the instant the trim's code gives, and the slicer
    takes whichever data bit's eye holds that instant, as the self-seeding checkers do
    when the trim moves the strobe by a whole bit. Words start at strobe bit `skip`; the
    last three bits are left for the largest trim.
    """
    data = bitstream.bit_array(data)
    model = Link(blocks, channel_name, setting, "bench")
    time, voltage, arrival = model.waveform(data, neighbours, others=others, network=supply,
                                            launch_offset=launch_offset)
    centre = eye_centre(model, time, voltage, data, arrival, skip)
    words = (data.size - skip - 3) // WORD_BITS
    if words < 1:
        raise ValueError("no whole word after the start-up bits")
    strobe_bits = np.arange(skip, skip + words * WORD_BITS)
    offsets = np.where(strobe_bits % 2 == 0, blocks["slicer_offset_v"]["rise"], blocks["slicer_offset_v"]["fall"])
    levels = np.asarray(blocks["vref_levels_v"], dtype=float)
    base = model.sampling_instants(data.size, launch_offset)[strobe_bits]
    rise, fall = trim_shifts(blocks)
    table = []
    for code in range(TRIM_CODES):
        instants = base + np.where(strobe_bits % 2 == 0, rise[code], fall[code])
        if instants.min() < time[0] or instants.max() > time[-1]:
            raise ValueError("a sampling instant lies outside the waveform")
        taken = np.floor((instants - centre + UI / 2) / UI).astype(int)
        if taken.min() < 0 or taken.max() >= data.size:
            raise ValueError("trim code %d samples outside the bits sent" % code)
        values = np.interp(instants, time, voltage) - offsets
        decided = values[None, :] > levels[:, None]
        wrong = (decided != data[taken].astype(bool)[None, :]).reshape(levels.size, words, WORD_BITS)
        table.append([int(count) for count in wrong.sum(axis=2).max(axis=1)])
    return table


def trained_offsets(blocks, data, neighbours, launch_offset, trim_code, setting="long", channel_name="long",
                    others=None, supply=False, skip=SKIP_BITS):
    """The model lane's eye centre from its arrival, and each slicer's mean sampling offset at the code (s)."""
    data = bitstream.bit_array(data)
    model = Link(blocks, channel_name, setting, "bench")
    time, voltage, arrival = model.waveform(data, neighbours, others=others, network=supply,
                                            launch_offset=launch_offset)
    centre = eye_centre(model, time, voltage, data, arrival, skip)
    rise, fall = trim_shifts(blocks)
    instants = model.sampling_instants(data.size, launch_offset, trim=(rise[trim_code], fall[trim_code]))
    strobe_bits = np.arange(skip, data.size - 3)
    relative = instants[strobe_bits] - centre
    offsets = relative - np.round(relative / UI) * UI
    result = {"eye_centre_s": centre - arrival}
    for name, parity in (("rise", 0), ("fall", 1)):
        result[name] = float(np.mean(offsets[strobe_bits % 2 == parity]))
    return result


# The byte's worst pattern for the victim

PATTERN_SEEDS = (0x35, 0x4B)
OTHERS_SEED = 0x5A


def pattern_candidates(data):
    """Bits of the neighbours and of the other DQs to try against the victim's data.

    Neighbours: the transistor lane's two PRBS7 streams, the victim's bits, or their
    complement. The other DQs: the victim's bits, their complement, a PRBS7 stream of
    their own, or held low or high.
    """
    data = bitstream.bit_array(data)
    victim = [int(bit) for bit in data]
    inverse = [1 - bit for bit in victim]
    neighbours = {
        "prbs": [[int(bit) for bit in bitstream.prbs7(data.size, seed)] for seed in PATTERN_SEEDS],
        "equal": [victim, victim],
        "inverted": [inverse, inverse],
    }
    others = {
        "equal": victim,
        "inverted": inverse,
        "prbs": [int(bit) for bit in bitstream.prbs7(data.size, OTHERS_SEED)],
        "held_low": [0] * data.size,
        "held_high": [1] * data.size,
    }
    return [{"name": "neighbours_%s_others_%s" % (left, right), "neighbours": [list(bits) for bits in pair],
             "others": list(bits)}
            for left, pair in neighbours.items() for right, bits in others.items()]


def pick_worst(scores):
    """Index of the lowest eye: height first, then width, then the earlier candidate."""
    scores = list(scores)
    if not scores:
        raise ValueError("no candidate to pick from")
    for height, width in scores:
        if not (math.isfinite(height) and math.isfinite(width)):
            raise ValueError("an eye figure is not a number")
    return min(range(len(scores)), key=lambda index: (scores[index][0], scores[index][1], index))


def score_patterns(blocks, data, candidates, setting="long", channel_name="long", launch_offset=None):
    """Eye height (V) and width (UI) of the model lane on the network for each candidate.

    Vref sits at the DAC level nearest the centre of the far pad's levels.
    """
    data = bitstream.bit_array(data)
    model = Link(blocks, channel_name, setting, "bench")
    levels = np.asarray(blocks["vref_levels_v"])
    vref = float(levels[int(np.argmin(np.abs(levels - (model.far_low + model.far_high) / 2)))])
    scores = []
    for candidate in candidates:
        time, voltage, arrival = model.waveform(data, candidate["neighbours"], others=candidate["others"],
                                                network=True, launch_offset=launch_offset)
        opening = eyes.eye(time, voltage, data[SKIP_BITS:], UI, arrival + SKIP_BITS * UI, vref)
        scores.append((opening.height, opening.width_ui))
    return scores


def worst_pattern(blocks, data, setting="long", channel_name="long"):
    """The candidate pattern that closes the model lane's eye most, with supply noise and crosstalk.

    Returns {"name", "neighbours": [left, right], "others": bits}, each a list of 0 and 1
    as long as data, and the eye of every candidate under "scores" (height V, width UI).
    """
    candidates = pattern_candidates(data)
    scores = score_patterns(blocks, data, candidates, setting, channel_name)
    worst = dict(candidates[pick_worst(scores)])
    worst["scores"] = {candidate["name"]: score for candidate, score in zip(candidates, scores)}
    return worst
