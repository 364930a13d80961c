"""Training run of the lane logic against the bit-by-bit model"""

import json
import os

import cocotb

from benches import logic_loop, train
from benches.logic_loop import FAIL, MISSION, Loop, ungray
from model import bitwise

LIMIT_US = train.WINDOW_US
MEAN_WORDS = 64


async def collect(loop, dut):
    """Codes, trims and the mean phase over the next 64 words."""
    samples = []
    for _ in range(MEAN_WORDS):
        await logic_loop.Timer(2 * logic_loop.WORD_PERIOD_NS, unit="ns")
        samples.append(loop.phase_code())
    return {
        "boost": int(dut.boost.value),
        "offset": int(dut.offset.value),
        "pid": ungray(int(dut.pid.value)),
        "pie": ungray(int(dut.pie.value)),
        "trims": await loop.trims(),
        "margins": loop.margins(),
        "pid_mean": train.circular_mean(samples),
    }


@cocotb.test()
async def train_lane(dut):
    """Train from reset, and for the retrain case swap the channel and retrain."""
    case = os.environ["TRAIN_CASE"]
    channel = os.environ["TRAIN_CHANNEL"]
    ppm = float(os.environ["TRAIN_PPM"])
    params = bitwise.load_params(os.environ["TRAIN_PARAMS"])
    # the retrain always swaps from the short to the long channel
    first_channel = "short" if case == "retrain" else channel
    lane = bitwise.Lane(params, channel=first_channel, ppm=ppm, seed=int(os.environ["TRAIN_SEED"]),
                        noise_v=float(os.environ.get("TRAIN_NOISE_V", "0")),
                        jitter_ui=float(os.environ.get("TRAIN_JITTER_UI", "0")), pattern="idle")
    loop = Loop(dut, lane, trace_path=os.environ["TRAIN_TRACE"])
    result = {"case": case, "channel": channel, "ppm": ppm, "retrain_us": None}

    # far end idle until calibration ends
    def far_end(loop, *codes):
        if loop.state is not None and loop.state > logic_loop.STATES_BY_NAME["CAL"]:
            lane.set_pattern("prbs7")
            loop.monitors.remove(far_end)

    loop.monitors.append(far_end)
    await loop.start()
    await loop.reset()
    dut._log.info("reset released, training on the %s channel at %+g ppm", first_channel, ppm)

    # FAIL holds until a reset or a retrain, so a training that reaches it can stop there
    reached = await loop.wait_state({MISSION, FAIL}, LIMIT_US)
    entered = loop.entered(MISSION)
    result["locked"] = reached == MISSION
    result["train_us"] = (entered - loop.release_s) * 1e6 if entered is not None else None
    failed = loop.entered(FAIL)
    result["fail_us"] = (failed - loop.release_s) * 1e6 if reached == FAIL else None
    dut._log.info("locked %s after %s us", result["locked"], result["train_us"])

    if case == "retrain" and result["locked"]:
        lane.set_channel("long")
        await logic_loop.Timer(2, unit="us")
        command_s = lane.time_s
        await loop.write(logic_loop.CONTROL, 1)
        reached = await loop.wait_state({MISSION}, LIMIT_US, since_s=command_s)
        await logic_loop.Timer(1, unit="us")
        again = loop.entered(MISSION, since_s=command_s)
        result["locked"] = again is not None
        result["retrain_us"] = (again - command_s) * 1e6 if again is not None else None
        dut._log.info("retrain on the long channel: %s us", result["retrain_us"])

    result.update(await collect(loop, dut))
    result["states"] = [[round(time_s * 1e6, 3), logic_loop.STATES.get(state, state)]
                        for time_s, state in loop.state_log]
    loop.stop()
    with open(os.environ["TRAIN_RESULT"], "w") as handle:
        json.dump(result, handle, indent=1)
