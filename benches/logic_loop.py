"""Closed loop of the lane logic around the bit-by-bit model"""

import csv

from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

WORD_PERIOD_NS = 4
CFG_PERIOD_NS = 20

STATES = {1: "BIAS", 2: "CAL", 3: "WAIT_DATA", 4: "ACQ", 5: "SEARCH", 6: "LOCK",
          7: "MISSION", 8: "FAIL"}
STATES_BY_NAME = {name: code for code, name in STATES.items()}
MISSION = 7
FAIL = 8
FAIL_CODES = {9: "frequency", 10: "signal"}

# register map
CONTROL, STATUS, CODES, PHASE, ERRORS = 0, 1, 2, 3, 4
TRIMS = (5, 6, 7, 8)
FREQ, TRAIN_TIME, RETRAINS = 9, 10, 11
RETRAIN_COMMAND, CLEAR_ERRORS = 1, 2


def ungray(code):
    value = 0
    while code:
        value ^= code
        code >>= 1
    return value


def status_fields(word):
    return {
        "state": word & 0xF,
        "fail_code": (word >> 4) & 0xF,
        "prbs_lock": (word >> 8) & 1,
        "prbs31": (word >> 9) & 1,
        "prbs_lost": (word >> 10) & 1,
        "cal_fail": (word >> 11) & 1,
        "clk250_present": (word >> 12) & 1,
        "watchdog": (word >> 13) & 1,
        "mission": (word >> 14) & 1,
    }


class Loop:
    """Drives clk250 and the 16 lines from the model, one model step a cycle."""

    def __init__(self, dut, lane, trace_path=None, trace_every=32):
        self.dut = dut
        self.lane = lane
        self.running = False
        self.word_clock = True
        self.cycles = 0
        self.release_s = None
        self.state = None
        self.state_log = []
        self.monitors = []
        self.errors_left = 0
        self.error_spacing = 1
        self.trace_every = trace_every
        self.trace_file = open(trace_path, "w", newline="") if trace_path else None
        self.trace = csv.writer(self.trace_file) if self.trace_file else None
        if self.trace:
            self.trace.writerow(["time_us", "state", "boost", "offset", "pid", "pie", "prbs_lock"])

    # set-up
    async def start(self):
        dut = self.dut
        dut.clk250.value = 0
        dut.rst_n.value = 0
        dut.cfg_we.value = 0
        dut.cfg_addr.value = 0
        dut.cfg_wdata.value = 0
        for name in ("d0", "d1", "e0", "e1"):
            getattr(dut, name).value = 0
        Clock(dut.clk_cfg, CFG_PERIOD_NS, unit="ns").start()
        self.running = True
        import cocotb
        self.task = cocotb.start_soon(self._run())

    async def reset(self, hold_ns=100):
        self.dut.rst_n.value = 0
        await Timer(hold_ns, unit="ns")
        self.dut.rst_n.value = 1
        self.release_s = self.lane.time_s
        self.state_log = []
        self.state = None

    def stop(self):
        self.running = False
        if self.trace_file:
            self.trace_file.close()
            self.trace_file = None
            self.trace = None

    # one model step a clk250 cycle
    async def _run(self):
        dut = self.dut
        clock = dut.clk250
        boost, offset, pid, pie = dut.boost, dut.offset, dut.pid, dut.pie
        lines_out = (dut.d0, dut.d1, dut.e0, dut.e1)
        state_signal = dut.control.state
        locked_signal = dut.pattern_check.locked
        word_clock = None
        while self.running:
            if not self.word_clock:
                if word_clock is not None:
                    word_clock.cancel()
                    word_clock = None
                    clock.value = 0
                await Timer(WORD_PERIOD_NS * 25, unit="ns")
                continue
            if word_clock is None:
                word_clock = Clock(clock, WORD_PERIOD_NS, unit="ns").start(start_high=True)
            await FallingEdge(clock)

            # codes presented at the last rising edge, lines for the next one
            codes = (int(boost.value), int(offset.value), int(pid.value), int(pie.value))
            lines = self.lane.step(*codes)
            if self.errors_left and self.cycles % self.error_spacing == 0:
                lines[0] ^= 1
                self.errors_left -= 1
            for index, signal in enumerate(lines_out):
                signal.value = _nibble(lines[4 * index:4 * index + 4])
            self.cycles += 1

            state = int(state_signal.value)
            if state != self.state:
                self.state = state
                self.state_log.append((self.lane.time_s, state))
            for monitor in list(self.monitors):
                monitor(self, *codes)
            if self.trace and self.cycles % self.trace_every == 0:
                self.trace.writerow([f"{self.lane.time_s * 1e6:.4f}", STATES.get(state, state),
                                     codes[0], codes[1], ungray(codes[2]), ungray(codes[3]),
                                     int(locked_signal.value)])

    def inject_errors(self, count, spacing_words):
        """Invert one d0 bit every spacing_words words, count times."""
        self.error_spacing = 2 * int(spacing_words)
        self.errors_left = int(count)

    async def errors_injected(self):
        while self.errors_left:
            await Timer(100, unit="ns")

    # model time since the reset release, or since a given model time
    def elapsed_us(self, since_s=None):
        start = self.release_s if since_s is None else since_s
        return (self.lane.time_s - start) * 1e6

    def entered(self, state, since_s=None):
        """Model time at which the logic first entered a state after since_s."""
        start = self.release_s if since_s is None else since_s
        for time_s, logged in self.state_log:
            if logged == state and time_s >= start:
                return time_s
        return None

    async def wait_state(self, states, limit_us, since_s=None):
        """Wait until one of the states is reached, polled each microsecond of model time."""
        start = self.lane.time_s
        while (self.lane.time_s - start) * 1e6 < limit_us:
            await Timer(1, unit="us")
            if self.state in states:
                return self.state
        return None

    # register block on clk_cfg
    async def read(self, address):
        await RisingEdge(self.dut.clk_cfg)
        self.dut.cfg_addr.value = address
        await Timer(1, unit="ns")
        value = self.dut.cfg_rdata.value
        if not value.is_resolvable:
            raise ValueError(f"register {address} reads {value}")
        return int(value)

    async def write(self, address, data):
        await RisingEdge(self.dut.clk_cfg)
        self.dut.cfg_addr.value = address
        self.dut.cfg_wdata.value = data
        self.dut.cfg_we.value = 1
        await RisingEdge(self.dut.clk_cfg)
        self.dut.cfg_we.value = 0

    async def status(self):
        """Status fields as they stand now.

        The status register is a snapshot that a handshake hands from clk250 to clk_cfg, so it
        lags the logic by up to about 100 ns. The read waits 500 ns to show the state at the
        call, since a case that has just seen a state change would otherwise read the last one.
        """
        await Timer(500, unit="ns")
        return status_fields(await self.read(STATUS))

    async def trims(self):
        values = []
        for address in TRIMS:
            word = await self.read(address)
            values += [word & 0x3F, (word >> 8) & 0x3F]
        return values

    def margins(self):
        """Edge margin of each boost code from the last search, in codes."""
        word = int(self.dut.search.margins.value)
        return [(word >> (6 * code)) & 0x3F for code in range(8)]

    def phase_code(self):
        """Phase accumulator as a fractional code (0..64)."""
        return int(self.dut.loop.phase.value) / (1 << 14)


def _nibble(bits):
    return (bits[0] << 3) | (bits[1] << 2) | (bits[2] << 1) | bits[3]
