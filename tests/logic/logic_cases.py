"""Cases of the lane logic around the bit-by-bit model"""

import os

import cocotb
from cocotb.triggers import Timer

from benches import logic_loop
from benches.logic_loop import (CLEAR_ERRORS, CONTROL, ERRORS, FAIL, FREQ, MISSION, RETRAIN_COMMAND,
                                 RETRAINS, STATES_BY_NAME, Loop, ungray)
from model import bitwise

TRAIN_LIMIT_US = 100
RETRAIN_LIMIT_US = 40
RANGE_OFFSET_V = 0.12
TRIM_OFFSET_V = 0.04
BIAS = STATES_BY_NAME["BIAS"]
CAL = STATES_BY_NAME["CAL"]
WAIT_DATA = STATES_BY_NAME["WAIT_DATA"]
ACQ = STATES_BY_NAME["ACQ"]
SEARCH = STATES_BY_NAME["SEARCH"]
LOCK = STATES_BY_NAME["LOCK"]

# calibration steps and phases of offset_cal
CHECK_HIGH_STEP = 5
COUNT_PHASE = 2
DECIDE_PHASE = 3

# integral path in 2^-14 code a word for 1 ppm: 16 UI a word, 32 codes a UI, slower far end positive
FREQ_PER_PPM = -16 * 32 * 2 ** 14 * 1e-6
FREQ_TOLERANCE = 0.03 * 200 * abs(FREQ_PER_PPM)

# widest edge margin of the long channel's scan at 0 ppm on the typical corner's parameters,
# and the loss allowed at +-200 ppm, where the interpolator's code steps widen the crossing by one;
# read from case train_long_zero on the parameters of make params with the LA's limited delay and
# output pole (margins 7, 11, 21, 26, 26, 26, 26, 25 with a scan of +-12 codes), and the bench's
# own block runs must still reach it; the +-8 code scan gives 15, 15, 24, 25, 27, 28, 26, 27 on
# the same parameters, so the figure is kept
LONG_MARGIN = 26
MARGIN_LOSS = 2
FAIL_FREQUENCY = 9
# tracking range of the CDR, and an offset beyond its frequency limit of 450 ppm
TRACK_PPM = 300
TRACK_US = 20
BEYOND_LIMIT_PPM = 600
FAIL_SIGNAL = 10
RETRAIN_LIMIT = 3
ERROR_BURST = 80
ERROR_SPACING_WORDS = 8


class Checks:
    """Collects failed checks so that a case reports all of them."""

    def __init__(self, dut):
        self.dut = dut
        self.failed = []

    def expect(self, condition, text):
        if condition:
            self.dut._log.info("pass: %s", text)
        else:
            self.dut._log.error("FAIL: %s", text)
            self.failed.append(text)

    def finish(self):
        assert not self.failed, "; ".join(self.failed)


def params():
    return bitwise.load_params(os.environ["LOGIC_PARAMS"])


def far_end_after_calibration(lane, pattern="prbs7"):
    """Monitor that starts the far end once calibration is over."""
    def monitor(loop, *codes):
        if loop.state is not None and loop.state > CAL:
            lane.set_pattern(pattern)
            loop.monitors.remove(monitor)
    return monitor


async def boot(dut, lane, far_end=True):
    loop = Loop(dut, lane)
    if far_end:
        loop.monitors.append(far_end_after_calibration(lane))
    await loop.start()
    await loop.reset()
    return loop


async def check_trained(checks, loop, limit_us=TRAIN_LIMIT_US, label="training"):
    """Wait for mission and check the codes and status there."""
    reached = await loop.wait_state({MISSION, FAIL}, limit_us + 20)
    entered = loop.entered(MISSION)
    train_us = None if entered is None else (entered - loop.release_s) * 1e6
    checks.expect(reached == MISSION and train_us is not None and train_us <= limit_us,
                  f"{label}: PRBS lock in {train_us} us (limit {limit_us} us)")
    if reached != MISSION:
        return None
    await Timer(1, unit="us")
    dut = loop.dut
    status = await loop.status()
    trims = await loop.trims()
    boost = int(dut.boost.value)
    pid, pie = ungray(int(dut.pid.value)), ungray(int(dut.pie.value))
    errors = await loop.read(logic_loop.ERRORS)
    checks.expect(status["prbs_lock"] and status["mission"] and not status["fail_code"],
                  f"{label}: status shows lock and mission, no fail code ({status})")
    checks.expect(not status["cal_fail"], f"{label}: calibration passed")
    checks.expect(int(dut.offset.value) == trims[boost],
                  f"{label}: offset {int(dut.offset.value)} is the trim of boost {boost} ({trims})")
    checks.expect((pie - pid) % 64 == 16, f"{label}: pie {pie} is pid {pid} + 16")
    checks.expect(errors == 0, f"{label}: {errors} PRBS errors after lock")
    loop.dut._log.info("%s: boost %d, trims %s, pid %d, pie %d, margins %s, %.1f us", label, boost,
                       trims, pid, pie, loop.margins(), train_us)
    return train_us


def watch_search(loop):
    """Monitor that keeps the integral path as it is held through the boost search."""
    seen = {"freq": None}

    def monitor(loop, *codes):
        if loop.state == SEARCH:
            seen["freq"] = loop.dut.loop.freq.value.to_signed()
    loop.monitors.append(monitor)
    return seen


def check_scan(checks, loop, seen, ppm, label):
    """The integral path settled before the search, and the picked boost keeps its margin."""
    expected = FREQ_PER_PPM * ppm
    freq = seen["freq"]
    checks.expect(freq is not None and abs(freq - expected) <= FREQ_TOLERANCE,
                  f"{label}: integral path {freq} in the search, {expected:.0f} expected "
                  f"(within {FREQ_TOLERANCE:.0f})")
    margins = loop.margins()
    boost = int(loop.dut.control.locked_boost.value)
    checks.expect(margins[boost] >= LONG_MARGIN - MARGIN_LOSS,
                  f"{label}: boost {boost} picked with margin {margins[boost]} "
                  f"(at least {LONG_MARGIN - MARGIN_LOSS}, margins {margins})")


async def train_case(dut, channel, ppm):
    checks = Checks(dut)
    lane = bitwise.Lane(params(), channel=channel, ppm=ppm, seed=11, pattern="idle")
    loop = await boot(dut, lane)
    seen = watch_search(loop)
    label = f"{channel} channel at {ppm:+g} ppm"
    await check_trained(checks, loop, label=label)
    if channel == "long":
        check_scan(checks, loop, seen, ppm, label)
    loop.stop()
    checks.finish()


@cocotb.test()
async def train_long_plus(dut):
    """Training on the long channel at +200 ppm"""
    await train_case(dut, "long", 200)


@cocotb.test()
async def train_long_minus(dut):
    """Training on the long channel at -200 ppm"""
    await train_case(dut, "long", -200)


@cocotb.test()
async def train_long_zero(dut):
    """Training on the long channel at 0 ppm, the reference for the scan margins"""
    await train_case(dut, "long", 0)


@cocotb.test()
async def train_short_plus(dut):
    """Training on the short channel at +200 ppm"""
    await train_case(dut, "short", 200)


@cocotb.test()
async def train_short_minus(dut):
    """Training on the short channel at -200 ppm"""
    await train_case(dut, "short", -200)


async def track_case(dut, ppm):
    checks = Checks(dut)
    lane = bitwise.Lane(params(), channel="long", ppm=ppm, seed=35, pattern="idle")
    loop = await boot(dut, lane)
    seen = watch_search(loop)
    label = f"long channel at {ppm:+g} ppm"
    trained = await check_trained(checks, loop, label=label)
    check_scan(checks, loop, seen, ppm, label)
    if trained is None:
        loop.stop()
        checks.finish()

    # stay in mission and count errors, with the integral path's mean over the last 4 us
    mission_s = lane.time_s
    samples = []

    def sample_freq(loop, *codes):
        if loop.lane.time_s > mission_s + (TRACK_US - 4) * 1e-6:
            samples.append(loop.dut.loop.freq.value.to_signed())

    loop.monitors.append(sample_freq)
    await Timer(TRACK_US, unit="us")
    loop.monitors.remove(sample_freq)
    status = await loop.status()
    errors = await loop.read(ERRORS)
    retrains = await loop.read(RETRAINS)
    freq = sum(samples) / len(samples) if samples else None
    expected = FREQ_PER_PPM * ppm
    checks.expect(status["mission"] and status["prbs_lock"] and not status["prbs_lost"],
                  f"{label}: mission and PRBS lock held for {TRACK_US} us ({status})")
    checks.expect(errors == 0 and retrains == 0 and loop.entered(WAIT_DATA, since_s=mission_s) is None,
                  f"{label}: {errors} errors and {retrains} retrains in {TRACK_US} us of mission")
    checks.expect(freq is not None and abs(freq - expected) <= FREQ_TOLERANCE,
                  f"{label}: integral path {freq} in mission (mean of {len(samples)} cycles), "
                  f"{expected:.0f} expected (within {FREQ_TOLERANCE:.0f})")
    loop.stop()
    checks.finish()


@cocotb.test()
async def track_plus_300(dut):
    """Training and error-free tracking on the long channel at +300 ppm"""
    await track_case(dut, TRACK_PPM)


@cocotb.test()
async def track_minus_300(dut):
    """Training and error-free tracking on the long channel at -300 ppm"""
    await track_case(dut, -TRACK_PPM)


@cocotb.test()
async def cal_out_of_range(dut):
    """An input offset beyond the DAC range: cal_fail, end codes kept, training goes on"""
    checks = Checks(dut)
    lane = bitwise.Lane(params(), channel="short", ppm=100, seed=12, pattern="idle",
                        input_offset_v=RANGE_OFFSET_V)
    loop = await boot(dut, lane)
    reached = await loop.wait_state({WAIT_DATA, ACQ, MISSION, FAIL}, 40)
    status = await loop.status()
    trims = await loop.trims()
    checks.expect(reached is not None and reached != FAIL,
                  f"training goes on past calibration (state {reached})")
    checks.expect(status["cal_fail"], "cal_fail is set")
    checks.expect(status["fail_code"] != CAL, "no calibration time-out")
    checks.expect(all(trim in (0, 63) for trim in trims), f"every trim kept at an end code ({trims})")
    loop.stop()
    checks.finish()


@cocotb.test()
async def cal_live_data(dut):
    """The far end sends from reset: the check fails, calibration retries, cal_fail on time-out"""
    checks = Checks(dut)
    lane = bitwise.Lane(params(), channel="long", ppm=100, seed=13, pattern="prbs7")
    loop = await boot(dut, lane, far_end=False)
    starts = []

    def count_starts(loop, *codes):
        if int(loop.dut.control.start_cal.value):
            starts.append(loop.lane.time_s)

    loop.monitors.append(count_starts)
    reached = await loop.wait_state({WAIT_DATA, FAIL}, 60)
    status = await loop.status()
    trims = await loop.trims()
    checks.expect(reached == FAIL, f"calibration stops in FAIL (state {reached})")
    checks.expect(status["fail_code"] == CAL, f"fail code is calibration ({status['fail_code']})")
    checks.expect(status["cal_fail"], "cal_fail is set")
    checks.expect(len(starts) >= 3, f"calibration retried ({len(starts)} starts)")
    checks.expect(all(trim == 32 for trim in trims), f"no trim kept from live data ({trims})")
    loop.stop()
    checks.finish()


@cocotb.test()
async def idle_then_late_far_end(dut):
    """An idle line with 1 mV rms noise after the trim, the far end starting 10 us late"""
    checks = Checks(dut)
    lane = bitwise.Lane(params(), channel="long", ppm=-150, seed=14, pattern="idle", noise_v=1e-3)
    loop = await boot(dut, lane, far_end=False)
    reached = await loop.wait_state({WAIT_DATA, FAIL}, 30)
    checks.expect(reached == WAIT_DATA, f"calibration ends on the idle line (state {reached})")
    await Timer(10, unit="us")
    start_s = lane.time_s
    checks.expect(loop.state == WAIT_DATA and loop.entered(ACQ) is None,
                  f"no acquisition on idle noise (state {loop.state})")
    lane.set_pattern("prbs7")
    reached = await loop.wait_state({MISSION, FAIL}, 80)
    entered = loop.entered(MISSION, since_s=start_s)
    late_us = None if entered is None else (entered - start_s) * 1e6
    checks.expect(reached == MISSION and late_us is not None and late_us <= TRAIN_LIMIT_US,
                  f"trains once data arrives ({late_us} us)")
    loop.stop()
    checks.finish()


@cocotb.test()
async def steady_zero(dut):
    """The far end resets and sends a steady 0 in mission, then returns"""
    checks = Checks(dut)
    lane = bitwise.Lane(params(), channel="long", ppm=120, seed=15, pattern="idle")
    loop = await boot(dut, lane)
    await check_trained(checks, loop)
    lane.set_pattern("zeros")
    zero_s = lane.time_s
    locks = []

    def watch_lock(loop, *codes):
        if int(loop.dut.pattern_check.locked.value):
            locks.append(loop.lane.time_s)

    await Timer(2, unit="us")
    loop.monitors.append(watch_lock)
    await Timer(6, unit="us")
    loop.monitors.remove(watch_lock)
    checks.expect(not locks, f"no PRBS lock on zeros ({len(locks)} cycles locked)")
    checks.expect(loop.entered(MISSION, since_s=zero_s + 2e-6) is None and loop.state != MISSION,
                  f"mission left on zeros (state {loop.state})")
    checks.expect(loop.entered(SEARCH, since_s=zero_s) is None,
                  "no boost search on zeros")
    back_s = lane.time_s
    lane.set_pattern("prbs7")
    reached = await loop.wait_state({MISSION, FAIL}, 60)
    entered = loop.entered(MISSION, since_s=back_s)
    checks.expect(reached == MISSION and entered is not None,
                  f"lock again after the far end returns ({None if entered is None else (entered - back_s) * 1e6} us)")
    loop.stop()
    checks.finish()


@cocotb.test()
async def zeros_during_search(dut):
    """A steady 0 in the middle of the boost search: the window is rejected and the search restarts"""
    checks = Checks(dut)
    lane = bitwise.Lane(params(), channel="long", ppm=-120, seed=21, pattern="idle")
    loop = await boot(dut, lane)
    starts = []

    def count_starts(loop, *codes):
        if int(loop.dut.control.start_search.value):
            starts.append(loop.lane.time_s)

    loop.monitors.append(count_starts)
    reached = await loop.wait_state({SEARCH, FAIL}, 40)
    checks.expect(reached == SEARCH, f"search reached (state {reached})")
    await Timer(6, unit="us")
    lane.set_pattern("zeros")
    await Timer(5, unit="us")
    lane.set_pattern("prbs7")
    reached = await loop.wait_state({MISSION, FAIL}, 80)
    margins = loop.margins()
    checks.expect(reached == MISSION, f"lock after the search restarts (state {reached})")
    checks.expect(len(starts) >= 2, f"search restarted ({len(starts)} starts)")
    checks.expect(max(margins) < 32, f"no boost code scored the full margin ({margins})")
    loop.stop()
    checks.finish()


@cocotb.test()
async def payload_and_prbs31(dut):
    """Payload after lock, then PRBS31: CDR keeps tracking, status bit only, checker relocks"""
    checks = Checks(dut)
    lane = bitwise.Lane(params(), channel="long", ppm=200, seed=16, pattern="idle")
    loop = await boot(dut, lane)
    await check_trained(checks, loop)
    mission_s = lane.time_s
    lane.set_pattern("payload")
    await Timer(8, unit="us")
    status = await loop.status()
    checks.expect(status["prbs_lost"] and not status["prbs_lock"], f"payload sets the loss bit ({status})")
    checks.expect(status["mission"], "payload keeps mission")
    lane.set_pattern("prbs31")
    await Timer(3, unit="us")
    status = await loop.status()
    checks.expect(status["prbs_lock"] and status["prbs31"], f"checker relocks on PRBS31 ({status})")
    checks.expect(loop.entered(WAIT_DATA, since_s=mission_s) is None and status["mission"],
                  "no retrain through payload and pattern change")
    loop.stop()
    checks.finish()


@cocotb.test()
async def retrain(dut):
    """Retrain after a loss of lock, and after a swap from the short to the long channel"""
    checks = Checks(dut)
    lane = bitwise.Lane(params(), channel="short", ppm=-200, seed=17, pattern="idle")
    loop = await boot(dut, lane)
    await check_trained(checks, loop, label="short channel")

    # loss of lock: far end silent
    loss_s = lane.time_s
    lane.set_pattern("idle")
    reached = await loop.wait_state({WAIT_DATA, FAIL}, 5)
    freq = await loop.read(FREQ)
    checks.expect(reached == WAIT_DATA, f"a silent far end restarts at acquisition (state {reached})")
    checks.expect(freq == 0, f"integral path cleared after the loss ({freq})")
    await Timer(3, unit="us")
    back_s = lane.time_s
    lane.set_pattern("prbs7")
    await loop.wait_state({MISSION, FAIL}, 60)
    entered = loop.entered(MISSION, since_s=back_s)
    checks.expect(entered is not None, "lock again after the loss")
    checks.expect(loop.entered(CAL, since_s=loss_s) is None, "no calibration in the retrain")

    # channel swap, then the retrain command
    lane.set_channel("long")
    await Timer(2, unit="us")
    command_s = lane.time_s
    await loop.write(CONTROL, 1)
    await Timer(1, unit="us")
    await loop.wait_state({MISSION, FAIL}, 60)
    entered = loop.entered(MISSION, since_s=command_s)
    retrain_us = None if entered is None else (entered - command_s) * 1e6
    checks.expect(retrain_us is not None and retrain_us <= RETRAIN_LIMIT_US,
                  f"retrain on the long channel in {retrain_us} us (limit {RETRAIN_LIMIT_US} us)")
    checks.expect(loop.entered(ACQ, since_s=command_s) is not None, "the retrain starts at acquisition")
    loop.stop()
    checks.finish()


@cocotb.test()
async def no_word_clock(dut):
    """No clk250: status readable on clk_cfg, clock-present bit clear, watchdog fires"""
    checks = Checks(dut)
    lane = bitwise.Lane(params(), channel="long", ppm=0, seed=18, pattern="idle")
    loop = Loop(dut, lane)
    await loop.start()
    await loop.reset()
    await Timer(2, unit="us")
    status = await loop.status()
    checks.expect(status["clk250_present"], "clock-present bit set while clk250 runs")
    loop.word_clock = False
    await Timer(2, unit="us")
    status = await loop.status()
    checks.expect(not status["clk250_present"], "clock-present bit clear without clk250")

    # from reset without any clk250
    await loop.reset()
    await Timer(20, unit="us")
    status = await loop.status()
    checks.expect(not status["clk250_present"] and not status["watchdog"],
                  f"status readable without clk250, watchdog not yet fired ({status})")
    await Timer(110, unit="us")
    status = await loop.status()
    checks.expect(status["watchdog"], f"watchdog fired ({status})")
    loop.stop()
    checks.finish()


@cocotb.test()
async def trim_reload(dut):
    """The trim of the boost code is loaded at every boost change"""
    checks = Checks(dut)
    lane = bitwise.Lane(params(), channel="long", ppm=50, seed=19, pattern="idle",
                        input_offset_v=TRIM_OFFSET_V)
    loop = await boot(dut, lane)
    changes = []
    misses = []
    watch = {"boost": None, "since": 0}

    def check_reload(loop, boost, offset, pid, pie):
        dut = loop.dut
        if int(dut.calibration.busy.value) or loop.state <= CAL:
            watch["boost"] = None
            return
        if boost != watch["boost"]:
            watch["boost"] = boost
            watch["since"] = 0
            changes.append(boost)
            return
        watch["since"] += 1
        if watch["since"] == 80:
            trims = int(dut.calibration.trims.value)
            if offset != (trims >> (6 * boost)) & 0x3F:
                misses.append((boost, offset))

    loop.monitors.append(check_reload)
    await loop.wait_state({MISSION, FAIL}, TRAIN_LIMIT_US)
    trims = await loop.trims()
    checks.expect(len(set(trims)) > 1, f"the trims differ between boost codes ({trims})")
    checks.expect(len(changes) >= 8, f"{len(changes)} boost changes seen")
    checks.expect(not misses, f"offset is the trim of the boost code after each change (misses {misses})")
    loop.stop()
    checks.finish()


@cocotb.test()
async def reset_outputs(dut):
    """No X or Z on any output after reset"""
    checks = Checks(dut)
    lane = bitwise.Lane(params(), channel="long", ppm=0, seed=20, pattern="prbs7")
    loop = Loop(dut, lane)
    await loop.start()
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    bad = []

    def sample(label):
        for name in ("boost", "offset", "pid", "pie", "cfg_rdata"):
            value = getattr(dut, name).value
            if not value.is_resolvable:
                bad.append((label, name, str(value)))

    sample("reset asserted")
    await Timer(100, unit="ns")
    dut.rst_n.value = 1
    loop.release_s = lane.time_s
    for step in range(400):
        await Timer(10, unit="ns")
        dut.cfg_addr.value = step % 16
        await Timer(1, unit="ns")
        sample(f"{step * 11} ns after release")
    checks.expect(not bad, f"outputs resolved after reset ({bad[:4]})")
    loop.stop()
    checks.finish()


@cocotb.test()
async def error_count(dut):
    """Single bit errors count once in PRBS7 and PRBS31, and the count clears"""
    checks = Checks(dut)
    lane = bitwise.Lane(params(), channel="short", ppm=100, seed=22, pattern="idle")
    loop = await boot(dut, lane)
    await check_trained(checks, loop, label="short channel")

    # one burst of single errors on each pattern
    for pattern in ("prbs7", "prbs31"):
        if pattern == "prbs31":
            lane.set_pattern("prbs31")
            await Timer(3, unit="us")
            status = await loop.status()
            checks.expect(status["prbs_lock"] and status["prbs31"] and status["mission"],
                          f"checker relocks on PRBS31 in mission ({status})")
        await loop.write(CONTROL, CLEAR_ERRORS)
        await Timer(1, unit="us")
        cleared = await loop.read(ERRORS)
        checks.expect(cleared == 0, f"{pattern}: error count cleared ({cleared})")
        loop.inject_errors(ERROR_BURST, ERROR_SPACING_WORDS)
        await loop.errors_injected()
        await Timer(1, unit="us")
        errors = await loop.read(ERRORS)
        status = await loop.status()
        checks.expect(errors == ERROR_BURST,
                      f"{pattern}: {ERROR_BURST} single errors count {errors}")
        checks.expect(status["prbs_lock"] and status["mission"],
                      f"{pattern}: lock and mission kept through the errors ({status})")
    loop.stop()
    checks.finish()


@cocotb.test()
async def watchdog_after_retrain(dut):
    """The watchdog fires without clk250 and clears when a retrain command reaches mission"""
    checks = Checks(dut)
    lane = bitwise.Lane(params(), channel="long", ppm=-100, seed=23, pattern="idle")
    loop = Loop(dut, lane)
    loop.monitors.append(far_end_after_calibration(lane))
    loop.word_clock = False
    await loop.start()
    await loop.reset()
    await Timer(125, unit="us")
    status = await loop.status()
    checks.expect(status["watchdog"] and not status["clk250_present"],
                  f"watchdog fired without clk250 ({status})")

    # clock back, then the retrain command
    loop.word_clock = True
    await Timer(1, unit="us")
    command_s = lane.time_s
    await loop.write(CONTROL, RETRAIN_COMMAND)
    await Timer(1, unit="us")
    status = await loop.status()
    checks.expect(not status["watchdog"], f"the retrain command clears the watchdog ({status})")
    reached = await loop.wait_state({MISSION, FAIL}, TRAIN_LIMIT_US)
    await Timer(1, unit="us")
    status = await loop.status()
    checks.expect(reached == MISSION and loop.entered(MISSION, since_s=command_s) is not None,
                  f"mission reached after the command (state {reached})")
    checks.expect(status["mission"] and not status["watchdog"],
                  f"watchdog clear in mission ({status})")
    loop.stop()
    checks.finish()


@cocotb.test()
async def retrain_bound(dut):
    """Beyond the frequency limit the retrains are bounded and the lane stops in FAIL"""
    checks = Checks(dut)
    lane = bitwise.Lane(params(), channel="long", ppm=-BEYOND_LIMIT_PPM, seed=24, pattern="idle")
    loop = await boot(dut, lane)
    reached = await loop.wait_state({FAIL}, TRAIN_LIMIT_US)
    status = await loop.status()
    retrains = await loop.read(RETRAINS)
    waits = sum(1 for _, state in loop.state_log if state == WAIT_DATA)
    missions = sum(1 for _, state in loop.state_log if state == MISSION)
    checks.expect(reached == FAIL, f"FAIL within {TRAIN_LIMIT_US} us of reset (state {reached})")
    checks.expect(status["fail_code"] == FAIL_FREQUENCY,
                  f"fail code {status['fail_code']} is the frequency limit ({FAIL_FREQUENCY})")
    checks.expect(retrains == RETRAIN_LIMIT and waits == RETRAIN_LIMIT + 1,
                  f"{retrains} retrains counted and {waits} waits for data "
                  f"(limit {RETRAIN_LIMIT} retrains after the first training)")
    checks.expect(missions <= RETRAIN_LIMIT + 1, f"mission entered {missions} times")
    loop.stop()
    checks.finish()


@cocotb.test()
async def idle_noise_loss(dut):
    """An idle line with 1 mV rms noise after lock is a loss of signal: recalibrate, retrain on return"""
    checks = Checks(dut)
    lane = bitwise.Lane(params(), channel="long", ppm=150, seed=25, pattern="idle", noise_v=1e-3)
    loop = await boot(dut, lane)
    await check_trained(checks, loop)
    idle_s = lane.time_s
    lane.set_pattern("idle")
    await Timer(3, unit="us")
    checks.expect(loop.state != MISSION and loop.entered(CAL, since_s=idle_s) is not None,
                  f"mission left for calibration on the idle line (state {loop.state})")
    reached = await loop.wait_state({WAIT_DATA, FAIL}, 15)
    await Timer(4, unit="us")
    status = await loop.status()
    checks.expect(reached == WAIT_DATA and loop.state == WAIT_DATA,
                  f"calibrated and waiting for data on the idle line (state {loop.state})")
    checks.expect(not status["cal_fail"] and not status["fail_code"],
                  f"calibration passed on the idle line ({status})")
    back_s = lane.time_s
    lane.set_pattern("prbs7")
    reached = await loop.wait_state({MISSION, FAIL}, RETRAIN_LIMIT_US)
    entered = loop.entered(MISSION, since_s=back_s)
    again_us = None if entered is None else (entered - back_s) * 1e6
    checks.expect(reached == MISSION and again_us is not None and again_us <= RETRAIN_LIMIT_US,
                  f"lock again {again_us} us after the far end returns (limit {RETRAIN_LIMIT_US} us)")
    loop.stop()
    checks.finish()


@cocotb.test()
async def retrain_in_calibration(dut):
    """Retrain commands in BIAS, in CAL and after a calibration time-out each restart calibration"""
    checks = Checks(dut)
    lane = bitwise.Lane(params(), channel="short", ppm=-100, seed=26, pattern="prbs7", noise_v=1e-3)
    loop = await boot(dut, lane, far_end=False)

    # in BIAS: the bias wait starts again
    await Timer(1, unit="us")
    bias_s = lane.time_s
    await loop.write(CONTROL, RETRAIN_COMMAND)
    await loop.wait_state({CAL}, 5)
    entered = loop.entered(CAL)
    checks.expect(entered is not None and (entered - bias_s) * 1e6 >= 2,
                  f"calibration starts 2 us after the command in BIAS "
                  f"({None if entered is None else (entered - bias_s) * 1e6} us)")

    # in CAL, live data from the far end: the time-out runs from the command
    await Timer(3, unit="us")
    cal_s = lane.time_s
    await loop.write(CONTROL, RETRAIN_COMMAND)
    reached = await loop.wait_state({FAIL}, 40)
    failed = loop.entered(FAIL)
    status = await loop.status()
    checks.expect(reached == FAIL and failed is not None and (failed - cal_s) * 1e6 >= 30,
                  f"calibration time-out 30 us after the command in CAL "
                  f"({None if failed is None else (failed - cal_s) * 1e6} us)")
    checks.expect(status["fail_code"] == CAL and status["cal_fail"],
                  f"calibration time-out and cal_fail ({status})")

    # after the time-out, with the far end idle: calibration again, then training
    lane.set_pattern("idle")
    await Timer(1, unit="us")
    command_s = lane.time_s
    await loop.write(CONTROL, RETRAIN_COMMAND)
    reached = await loop.wait_state({WAIT_DATA, FAIL}, 15)
    status = await loop.status()
    trims = await loop.trims()
    checks.expect(loop.entered(CAL, since_s=command_s) is not None and reached == WAIT_DATA,
                  f"the command after the time-out calibrates again (state {reached})")
    checks.expect(not status["cal_fail"] and not status["fail_code"],
                  f"cal_fail and the fail code cleared ({status}, trims {trims})")
    lane.set_pattern("prbs7")
    reached = await loop.wait_state({MISSION, FAIL}, TRAIN_LIMIT_US)
    checks.expect(reached == MISSION, f"mission after the calibration (state {reached})")
    loop.stop()
    checks.finish()


@cocotb.test()
async def retrain_during_trim(dut):
    """A retrain while a code is trimmed: the calibration whose boost moves ends with no result"""
    checks = Checks(dut)
    lane = bitwise.Lane(params(), channel="long", ppm=50, seed=33, pattern="idle",
                        input_offset_v=TRIM_OFFSET_V)
    loop = await boot(dut, lane)
    seen = {"busy": False, "start": None, "starts": [], "moved": [], "results": []}

    # each word: a calibration's start code, the boost while it runs, and each result it returns
    def watch_calibration(loop, boost, offset, pid, pie):
        calibration = loop.dut.calibration
        busy = bool(int(calibration.busy.value))
        calibrating = bool(int(calibration.calibrating.value))
        if busy and not seen["busy"]:
            seen["start"] = boost
            seen["starts"].append((loop.lane.time_s, boost))
        seen["busy"] = busy
        if busy and calibrating and boost != seen["start"]:
            seen["moved"].append((seen["start"], boost))
        if int(calibration.done.value) and calibrating:
            seen["results"].append((seen["start"], boost))

    loop.monitors.append(watch_calibration)

    # a retrain command while code 7 is trimmed sends the boost back to code 0
    waited_us = 0.0
    while not (int(dut.control.cal_boost.value) == 7 and seen["busy"]) and waited_us < 40:
        await Timer(50, unit="ns")
        waited_us += 0.05
    checks.expect(waited_us < 40, "code 7 is trimmed within 40 us")
    await Timer(100, unit="ns")
    command_s = lane.time_s
    await loop.write(CONTROL, RETRAIN_COMMAND)
    reached = await loop.wait_state({MISSION, FAIL}, TRAIN_LIMIT_US)
    again = [boost for time_s, boost in seen["starts"] if time_s > command_s]
    moved_results = [result for result in seen["results"] if result[0] != result[1]]
    checks.expect(again[:1] == [0], f"the command restarts calibration at code 0 (starts {again})")
    checks.expect(bool(seen["moved"]), "the boost moved while a calibration ran")
    checks.expect(not moved_results, f"no result from a calibration whose boost moved "
                                     f"(start code, boost at the result: {moved_results})")
    checks.expect(reached == MISSION, f"mission after the calibration (state {reached})")
    loop.stop()
    checks.finish()


@cocotb.test()
async def trim_kept_for_its_code(dut):
    """A boost step on the decision cycle of the check: no trim is written to another code"""
    checks = Checks(dut)
    lane = bitwise.Lane(params(), channel="long", ppm=50, seed=34, pattern="idle",
                        input_offset_v=TRIM_OFFSET_V)
    loop = await boot(dut, lane)
    calibration = dut.calibration
    seen = {"armed": False, "fired": None, "trims": None, "decide": []}

    # a retrain pulse in the cycle before the last counted word of the check at a code whose
    # result differs from the trim below it moves the boost on the check's decision cycle; the
    # synchronised command is pulsed here so that it falls on that exact cycle
    def strike(loop, boost, offset, pid, pie):
        step, phase = int(calibration.step.value), int(calibration.phase.value)
        if seen["fired"] is not None:
            if step == CHECK_HIGH_STEP and phase == DECIDE_PHASE:
                seen["decide"].append((boost, int(calibration.cal_at.value)))
            return
        code = int(dut.control.cal_boost.value)
        if step != CHECK_HIGH_STEP or phase != COUNT_PHASE or code == 0 or boost != code:
            return
        trims = int(calibration.trims.value)
        below = (trims >> (6 * (code - 1))) & 0x3F
        if int(calibration.result_code.value) == below:
            return
        if (int(calibration.words.value) == int(calibration.WINDOW_WORDS.value) - 1
                and not int(calibration.word_counted.value)):
            seen["fired"] = (lane.time_s, code, below, int(calibration.result_code.value))
            seen["trims"] = [(trims >> (6 * b)) & 0x3F for b in range(8)]
            dut.retrain_seen.value = 1 - int(dut.retrain_synced.value)

    loop.monitors.append(strike)
    waited_us = 0.0
    while seen["fired"] is None and waited_us < 30:
        await Timer(100, unit="ns")
        waited_us += 0.1
    checks.expect(seen["fired"] is not None,
                  "a code whose check result differs from the trim below it is reached")
    if seen["fired"] is None:
        loop.stop()
        checks.finish()
    await Timer(200, unit="ns")
    _, code, below, result_code = seen["fired"]
    after = [(int(calibration.trims.value) >> (6 * b)) & 0x3F for b in range(8)]
    checks.expect(any(boost != at for boost, at in seen["decide"]),
                  f"the boost moved on the decision cycle (boost, calibrated code: {seen['decide']})")
    checks.expect(after == seen["trims"],
                  f"no trim written when the boost moved at code {code} with result {result_code} "
                  f"(trims {seen['trims']} before, {after} after)")
    reached = await loop.wait_state({WAIT_DATA, ACQ, MISSION, FAIL}, 40)
    checks.expect(reached in (WAIT_DATA, ACQ, MISSION), f"calibration ends after the command (state {reached})")
    loop.stop()
    checks.finish()

