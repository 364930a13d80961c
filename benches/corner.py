"""Corner run: block runs, model, code pick and the transistor lane"""

import sys

import numpy as np

from benches import frontend, lane, measure, spice
from channel import prbs
from model import link
from benches.corner_env import Corner

MODES = {"model": None, "lane": "long", "lane_short": "short"}
OFFSET_ZERO = 32


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def model_picks(front, channel_name, bits):
    """Boost code and eye of the model on one channel."""
    boost, scores = link.pick_boost(channel_name, front, bits)
    for code in sorted(scores):
        width, height, _ = scores[code]
        print(f"model {channel_name} channel, boost {code}: eye {height * 1e3:.1f} mVppd, "
              f"{width:.3f} UI", flush=True)
    return boost, scores[boost][2]


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print(f"usage: python3 -m benches.corner {{{'|'.join(MODES)}}}", file=sys.stderr)
        return 2
    mode = argv[1]
    corner = Corner()
    print(f"corner {corner.name}: {corner.vdd} V, {corner.temp} C, mode {mode}", flush=True)
    spice.spiceinit(corner.folder)
    bits = np.asarray(prbs.prbs7(127))

    front, operating = frontend.characterise(corner)
    boost_db = {code: 20 * np.log10(abs(np.interp(1e9, front.freqs, np.abs(h))) / abs(h[0]))
                for code, h in front.h_ctle.items()}
    print("ctle boost by code (dB): " + ", ".join(f"{code}: {boost_db[code]:.1f}"
                                                for code in sorted(boost_db)), flush=True)

    if mode == "model":
        for channel_name in ("long", "short"):
            boost, eye = model_picks(front, channel_name, bits)
            show(f"boost_{channel_name}", boost)
            show(f"eye_height_{channel_name}_mvppd", eye["height"] * 1e3)
            show(f"eye_width_{channel_name}_ui", eye["width"])
        return 0

    channel_name = MODES[mode]
    boost, model_eye = model_picks(front, channel_name, bits)

    # sampling phase from the interpolators at their own loads
    print("interpolator phase at its load in the lane", flush=True)
    data_phase, _ = frontend.run_pi(corner)
    centre = (model_eye["centre"]) % link.UI
    pid, table = link.pick_phase(centre, data_phase, frontend.PI_CODES)
    pie = (pid + 16) % 64
    print(f"model eye centre {centre * 1e12:.0f} ps in the UI; pid {pid} samples at "
          f"{table[pid] % link.UI * 1e12:.0f} ps", flush=True)

    result = lane.run(corner, channel_name, boost, OFFSET_ZERO, pid, pie)
    print(f"lane: {result['errors']} errors in {result['bits']} bits over {result['words']} words",
          flush=True)
    show("errors", result["errors"])
    show("bits", result["bits"])
    show("boost_code", boost)
    show("pid_code", pid)
    show("eye_height_mvppd", result["eye_height_mvppd"])
    show("eye_width_ui", result["eye_width_ui"])
    show("energy_pj_per_bit", result["energy_pj_per_bit"])
    show("word_setup_ns", result["word_setup_ns"])
    show("word_hold_ns", result["word_hold_ns"])
    show("model_eye_height_mvppd", model_eye["height"] * 1e3)
    error = abs(model_eye["height"] * 1e3 - result["eye_height_mvppd"])
    if result["eye_height_mvppd"] <= 0:
        raise measure.MeasureError("transistor eye is closed; the model cannot be compared")
    show("model_eye_error_pct", 100 * error / result["eye_height_mvppd"])
    sample = result["sample"]
    offset = abs(((sample - result["eye_centre"]) + link.UI / 2) % link.UI - link.UI / 2)
    show("sampling_offset_ui", offset / link.UI)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
