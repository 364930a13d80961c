"""Bit-by-bit model of the lane"""

import numpy as np

from channel import prbs, rlgc
from model import link
from model.codes import gray, gray_decode  # noqa: F401
from model.params import ParamsError, load_params, save_params  # noqa: F401

UI = link.UI
DT = UI / link.POINTS
SPAN = 128
PERIOD = 2 * UI
TX_START = 1e-9
CODE_ARRIVAL = 0.2e-9
RESET_EDGE = 100e-12
OFFSET_ZERO = 32
PATTERNS = ("prbs7", "prbs31", "idle", "zeros", "payload")
CHANNELS = ("short", "long")
NOISE_BANDWIDTH = 1 / UI

# lane deck timing: the I clock's first rising crossing and the reset release
CLOCK_START = 100e-12
RESET_RELEASE = 6e-9

# word layout: clkd cycles of a word, oldest first, and the slicers of a cycle
CYCLES = 4
SLICER_ORDER = ("d0", "e0", "d1", "e1")
LINES = [f"{slicer}_{position}" for slicer in ("d0", "d1", "e0", "e1")
         for position in reversed(range(CYCLES))]


class PatternSource:
    """Far-end bits as levels (+1, -1, or 0 for an idle line)."""

    def __init__(self, name, seed):
        if name not in PATTERNS:
            raise ValueError(f"unknown pattern {name}, expected one of {PATTERNS}")
        self.name = name
        self.rng = np.random.default_rng(seed)
        order = {"prbs7": 7, "prbs31": 31}.get(name)
        if order:
            self.length, self.tap = prbs.POLYNOMIALS[order]
            self.state = (1 << self.length) - 1

    def take(self, count):
        if self.name == "idle":
            return np.zeros(count)
        if self.name == "zeros":
            return -np.ones(count)
        if self.name == "payload":
            return 2.0 * self.rng.integers(0, 2, count) - 1
        bits = np.empty(count)
        mask = (1 << self.length) - 1
        state = self.state
        for index in range(count):
            bit = ((state >> (self.length - 1)) ^ (state >> (self.tap - 1))) & 1
            state = ((state << 1) | bit) & mask
            bits[index] = bit
        self.state = state
        return 2.0 * bits - 1


class Lane:
    """The lane from the far end to the 16 demux lines, one clk250 period a step.

    Times are those of the transistor deck: the I clock rises at
    CLOCK_START + n ns and bit k leaves the transmitter centred at
    TX_START + (k + 0.5) UI, slower or faster by ppm.
    """

    def __init__(self, params, channel="long", ppm=0.0, seed=1, slicer_offset_v=(0, 0, 0, 0),
                 input_offset_v=0.0, noise_v=0.0, jitter_ui=0.0, pattern="prbs7",
                 boost=0, offset=OFFSET_ZERO, pid=0, pie=16, word_phase=None, first_bit=0):
        self.params = params
        self.front = link.front_end(params)
        self.ui_tx = UI / (1 + ppm * 1e-6)
        self.rng = np.random.default_rng(seed)
        self.seed = seed
        self.input_offset_v = float(input_offset_v)
        self.noise_v = float(noise_v)
        self.jitter_ui = float(jitter_ui)
        self.clock_ok = True
        if len(slicer_offset_v) != 4:
            raise ValueError("slicer_offset_v needs one offset for each of d0, d1, e0, e1")
        slicer = params["slicer"]
        self.slicer_offset = {name: slicer["offset_v"][index] + float(slicer_offset_v[index])
                              for index, name in enumerate(("d0", "d1", "e0", "e1"))}
        self.aperture = dict(zip(("d0", "d1", "e0", "e1"), slicer["aperture_s"]))
        self.dac_step = np.asarray(params["dac"]["step_v"], dtype=float)
        self.dac_zero = np.asarray(params["dac"]["zero_v"], dtype=float)

        # interpolator tables and latencies
        table = params["pi"]
        self.data_rise = np.asarray(table["data_rise_s"])
        self.data_fall = np.asarray(table["data_fall_s"])
        self.edge_rise = np.asarray(table["edge_rise_s"])
        self.edge_fall = np.asarray(table["edge_fall_s"])
        self.latency = {"data": np.asarray(table["data_latency_s"], dtype=float),
                        "edge": np.asarray(table["edge_latency_s"], dtype=float)}
        for name, latency in self.latency.items():
            if latency.shape != (64,):
                raise ParamsError(f"pi.{name}_latency_s needs one latency for each of 64 codes")
        self.clk250_delay = params["word"]["clk250_delay_s"]

        # channel and pulse responses
        self.pulses = {}
        self.filters = {}
        self.set_channel(channel)
        self.boost = int(boost)
        self.offset = int(offset)

        # far-end bits, held at the first level before TX_START as the bench transmitter is;
        # the pattern starts first_bit bits into its stream, as a piece of the lane deck does
        self.levels = np.zeros(0)
        self.source = PatternSource(pattern, seed)
        if first_bit:
            self.source.take(int(first_bit))

        # clocks: clkd edge n of the data clock, and the codes in effect
        self.pid = int(pid)
        self.pie = int(pie)
        self.pending = {"data": [], "edge": []}
        self.data_phase = self.data_rise[self.pid]
        self.edge = 0
        # clk250 first rises from the clkd edge clk250_phase edges after reset release
        release = RESET_RELEASE + RESET_EDGE / 2
        after = int(np.floor((release - CLOCK_START - self.data_phase) / PERIOD)) + 1
        first = after + int(params["word"]["clk250_phase"])

        # the divider's phase follows the clock's start-up, so a run may impose it
        if word_phase is not None:
            first += (int(word_phase) - first) % CYCLES
        self.cycles = {}
        self._run(first + 1)
        self.time_s = self._clkd(self.edge - 1) + self.clk250_delay

    # pattern and channel
    def set_pattern(self, name):
        """Send name from the first bit not yet sent at the present model time."""
        keep = int(np.ceil((self.time_s - TX_START) / self.ui_tx))
        self.levels = self.levels[:max(keep, 0)]
        self.source = PatternSource(name, self.seed + 1)

    def set_channel(self, name):
        if name not in CHANNELS:
            raise ValueError(f"unknown channel {name}, expected one of {CHANNELS}")
        self.channel = name
        if name not in self.pulses:
            self.pulses[name] = {}

    def pulse(self, code, first_stage=False):
        """Pulse response at the LA input (or the first CTLE stage's curve) on the bit grid.

        Row q, column j holds the response j bits and q / POINTS of a bit
        after the table's start time, which is also returned.
        """
        table = self.pulses[self.channel]
        key = ("first", code) if first_stage else code
        if key not in table:
            t, p = link.pulse_response(self.channel, self.front, code, dt=DT, first=first_stage)
            first = max(int(np.nonzero(np.abs(p) > 1e-4 * np.abs(p).max())[0][0]) - 8, 0)
            rows = np.arange(link.POINTS + 1)[:, None] * self.ui_tx / link.POINTS
            grid = t[first] + rows + np.arange(SPAN)[None, :] * self.ui_tx
            table[key] = (t[first], np.interp(grid, t, p))
        return table[key]

    def taps(self, code):
        """FIR taps of the second CTLE stage at code and of the LA, on the bit grid."""
        key = ("taps", code)
        if key not in self.filters:
            step = self.ui_tx / link.POINTS
            self.filters[key] = (link.stage_taps(self.front, code, step, "second"),
                                 link.stage_taps(self.front, code, step, "la"))
        return self.filters[key]

    def _bits(self, index):
        """Levels of bits index (any shape); bits before the first repeat its level."""
        need = max(int(index.max()) + 1, 1)
        if need > self.levels.size:
            self.levels = np.concatenate([self.levels,
                                          self.source.take(need - self.levels.size + 256)])
        return self.levels[np.maximum(index, 0)]

    def _history(self, newest):
        """Row i holds bits newest[i], newest[i] - 1, ... back SPAN bits, as _bits gives them
        for newest[:, None] - arange(SPAN), from one window over the bits instead of an index
        for every element."""
        low, high = int(newest.min()), int(newest.max())
        levels = self._bits(np.arange(low - SPAN + 1, high + 1))
        windows = np.lib.stride_tricks.sliding_window_view(levels, SPAN)[:, ::-1]
        return np.ascontiguousarray(windows[newest - low])

    # LA input and the decisions
    def la_input(self, times):
        """Voltage at the LA input at the given times (s), without noise."""
        if self.front.ctle_y is None:
            return self._linear_input(times)
        return self._limited_input(times)

    def _dac(self):
        return self.dac_zero[self.boost] + self.dac_step[self.boost] * (self.offset - OFFSET_ZERO)

    def _limited_input(self, times):
        """LA input through each CTLE stage's curve, on the bit grid and then at the times.

        The first stage's input is a sum of pulses as in the linear case. Its
        curve's output then passes the second stage's taps and curve, and the
        LA's taps, over as many earlier grid points as the taps reach.
        """
        times = np.asarray(times, dtype=float)
        start, p = self.pulse(self.boost, first_stage=True)
        (before2, taps2), (before_la, taps_la) = self.taps(self.boost)
        step = self.ui_tx / link.POINTS
        position = (times - TX_START - start) / step
        low, high = int(np.floor(position.min())), int(np.floor(position.max())) + 1

        # grid points that each filter needs
        low2, high2 = low - (taps_la.size - 1 - before_la), high + before_la
        low1, high1 = low2 - (taps2.size - 1 - before2), high2 + before2
        index = np.arange(low1, high1 + 1)
        newest = np.floor_divide(index, link.POINTS)
        rows = index - newest * link.POINTS
        bits = self._history(newest)
        u1 = np.einsum("ij,ij->i", p[rows], bits)

        # first stage, second stage, LA
        v1 = link.ctle_static(self.front, 0, self.boost, u1)
        v2 = link.ctle_static(self.front, 1, self.boost, np.convolve(v1, taps2, "valid"))
        v = np.convolve(v2, taps_la, "valid")
        grid = np.arange(low, high + 1)
        return np.interp(position, grid, v) + self._dac() + self.input_offset_v

    def _linear_input(self, times):
        start, p = self.pulse(self.boost)
        u = (np.asarray(times, dtype=float) - TX_START - start) / self.ui_tx
        newest = np.floor(u).astype(int)
        row = (u - newest) * link.POINTS
        index = row.astype(int)
        weight = (row - index)[:, None]
        response = p[index] * (1 - weight) + p[index + 1] * weight
        bits = self._history(newest)
        return np.einsum("ij,ij->i", response, bits) + self._dac() + self.input_offset_v

    def noise_sigma(self):
        """Noise at the LA input for noise_v rms at the pads."""
        key = ("noise", self.boost)
        table = self.pulses[self.channel]
        if key not in table:
            table[key] = noise_gain(self.front, self.channel, self.boost)
        return self.noise_v * table[key]

    def decide(self, names, times):
        """Slicer decisions (0/1) at the sampling instants."""
        times = np.asarray(times, dtype=float)
        if self.jitter_ui:
            times = times + self.rng.normal(0.0, self.jitter_ui * UI, times.size)
        v = self.la_input(times)
        if self.noise_v:
            v = v + self.rng.normal(0.0, self.noise_sigma(), v.size)
        out = link.la_static(self.front, v)
        offsets = np.array([self.slicer_offset[name] for name in names])
        return (out + offsets > 0).astype(int)

    # clocks
    def _clkd(self, edge):
        return CLOCK_START + edge * PERIOD + self.data_phase

    def _apply_codes(self, when):
        """Take the codes whose own latency has passed by when, in their order of arrival."""
        for name in ("data", "edge"):
            queue = self.pending[name]
            while queue and queue[0][0] <= when:
                _, code = queue.pop(0)
                if name == "data":
                    step = self.data_rise[code] - self.data_rise[self.pid]
                    self.data_phase += (step + PERIOD / 2) % PERIOD - PERIOD / 2
                    self.pid = code
                else:
                    self.pie = code

    def _instants(self):
        """Sampling instants of the next clkd cycle: d0 on clkd, e0 on clke, d1 on clkdb, e1 on clkeb."""
        self._apply_codes(self._clkd(self.edge))
        rise = self._clkd(self.edge)
        data, edge = self.pid, self.pie
        e0 = rise + (self.edge_rise[edge] - self.data_rise[data]) % PERIOD
        times = {"d0": rise,
                 "d1": rise + (self.data_fall[data] - self.data_rise[data]) % PERIOD,
                 "e0": e0,
                 "e1": e0 + (self.edge_fall[edge] - self.edge_rise[edge]) % PERIOD}
        self.edge += 1
        return [times[name] + self.aperture[name] for name in SLICER_ORDER]

    def _run(self, count):
        """Sample the next count clkd cycles in one batch."""
        first = self.edge
        instants = []
        for _ in range(count):
            instants += self._instants()
        decisions = self.decide(SLICER_ORDER * count, instants).reshape(count, len(SLICER_ORDER))
        for position in range(count):
            self.cycles[first + position] = dict(zip(SLICER_ORDER, decisions[position]))
            self.cycles.pop(first + position - 3 * CYCLES, None)

    def step(self, boost, offset, pid_gray, pie_gray):
        """One clk250 period with the codes presented at its rising edge.

        Returns the 16 lines in LINES order as read at the next
        rising edge. They hold the four clkd cycles that end with the cycle of
        this edge's clkd edge, as the demux loads them at clk250's falling edge.
        """
        for name, value, top in (("boost", boost, 7), ("offset", offset, 63),
                                 ("pid", pid_gray, 63), ("pie", pie_gray, 63)):
            if not 0 <= int(value) <= top:
                raise ValueError(f"{name} {value} out of range 0..{top}")
        if not self.clock_ok:
            raise RuntimeError("clk250 is stopped")
        self.boost = int(boost)
        self.offset = int(offset)
        arrival = self.time_s + CODE_ARRIVAL
        for name, gray in (("data", pid_gray), ("edge", pie_gray)):
            code = gray_decode(int(gray))
            queue = self.pending[name]
            last = queue[-1][1] if queue else (self.pid if name == "data" else self.pie)
            if code != last:
                queue.append((arrival + float(self.latency[name][code]), code))

        # word of the cycles up to this edge, then four more cycles
        newest = self.edge - 1
        word = [self.cycles[cycle] for cycle in range(newest - CYCLES + 1, newest + 1)]
        self._run(CYCLES)
        self.time_s = self._clkd(self.edge - 1) + self.clk250_delay

        lines = []
        for slicer in ("d0", "d1", "e0", "e1"):
            lines += [int(word[position][slicer]) for position in reversed(range(CYCLES))]
        return lines


def noise_gain(front, channel, boost):
    """rms gain from the pads to the LA input for noise white up to NOISE_BANDWIDTH."""
    grid = np.linspace(1e6, NOISE_BANDWIDTH, 400)
    h = link.chain(channel, front, boost, grid) / link.pad_transfer(channel, front, grid)
    return float(np.sqrt(np.mean(np.abs(h) ** 2)))


def word_stream(lines):
    """Data bits of one step's lines, oldest first (d0_0, d1_0, d0_1, ... d1_3)."""
    named = dict(zip(LINES, lines))
    stream = []
    for position in range(CYCLES):
        stream += [named[f"d0_{position}"], named[f"d1_{position}"]]
    return stream
