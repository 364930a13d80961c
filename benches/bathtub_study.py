"""Closure of the model bathtub, term by term, on the runs of make bathtub-plot"""

import argparse
import copy
import json
import sys

import numpy as np

from benches import bathtub_plot
from benches import corner as corner_runs
from model import bitwise, statistical

PHASES_UI = np.arange(-192, 193) / 256
# input noise that stands for none: far below every level, but positive
QUIET_V = 1e-7


def widths(lane, noise_v, jitter_ui, phases=PHASES_UI):
    """Widths of d0 and d1 on their own and together (UI)."""
    curves = statistical.slicer_bathtubs(lane, phases, noise_v, jitter_ui)
    joint = statistical.joint_bathtub(curves["d0"], curves["d1"])
    return ([statistical.bathtub_width(phases, curves[name]) for name in ("d0", "d1")],
            statistical.bathtub_width(phases, joint))


def closure(values, codes, sigma_mv, signs, phases=PHASES_UI):
    """The bathtub's closure from 1 UI split into ISI, jitter, noise, offsets and instants (UI).

    Each term is the loss of the mean width of d0 and d1 when it is added to
    the ones before it, in that order. The instants' term is the joint
    bathtub's loss against that mean, which the two slicers' different
    eye centres make.
    """
    boost, offset, pid, pie = codes
    step = corner_runs.OFFSET_SIGMAS * sigma_mv * 1e-3

    def lane(shifts):
        return bitwise.Lane(values, channel="long", boost=boost, offset=offset, pid=pid,
                            pie=pie, slicer_offset_v=(shifts[0], shifts[1], 0, 0))

    plain = lane((0.0, 0.0))
    isi = np.mean(widths(plain, QUIET_V, 0.0, phases)[0])
    jitter = np.mean(widths(plain, QUIET_V, statistical.JITTER_UI, phases)[0])
    noise = np.mean(widths(plain, statistical.NOISE_V, statistical.JITTER_UI, phases)[0])
    each, joint = widths(lane((signs[0] * step, signs[1] * step)), statistical.NOISE_V,
                         statistical.JITTER_UI, phases)
    offsets = np.mean(each)
    return {"isi": 1 - isi, "jitter": isi - jitter, "noise": jitter - noise,
            "offsets": noise - offsets, "instants": offsets - joint, "width": joint}


def instant_error_ps(lane):
    """d1's instant less d0's less one UI (ps): the data clock's duty error at the lane's code."""
    d0, d1 = statistical.data_instants(lane)
    return (d1 - d0 - bitwise.UI) * 1e12


def even_duty(values):
    """Parameters whose data clock has clkdb exactly half a period after clkd."""
    changed = copy.deepcopy(values)
    rise = np.asarray(values["pi"]["data_rise_s"], dtype=float)
    changed["pi"]["data_fall_s"] = (rise + bitwise.PERIOD / 2) % bitwise.PERIOD
    return changed


def width_at(values, codes, sigma_mv, noise_v=statistical.NOISE_V):
    """Joint width (UI) with the offsets at OFFSET_SIGMAS and the narrowest signs, as
    corner.offset_bathtub takes it, at the given input noise."""
    step = corner_runs.OFFSET_SIGMAS * sigma_mv * 1e-3
    curves = corner_runs.offset_curves(values, codes, step, noise_v=noise_v)
    return statistical.narrowest_signs(corner_runs.BATHTUB_PHASES_UI, curves["d0"],
                                       curves["d1"], corner_runs.BATHTUB_LEVEL)[2]


def study(runs, corner):
    """Print the closure and the widths of the changes studied for one corner's run."""
    folder = bathtub_plot.job_folder(runs, corner)
    job = json.loads((folder / "job.json").read_text())
    values = bitwise.load_params(folder / "params.json")
    codes = corner_runs.trained_codes(json.loads((folder / "train_long_0" / "train.json")
                                                 .read_text()))
    sigma, signs = float(job["sigma_mv"]), tuple(job["signs"])
    lane = bitwise.Lane(values, channel="long", boost=codes[0], offset=codes[1], pid=codes[2],
                        pie=codes[3])
    noise = statistical.NOISE_V * bitwise.noise_gain(lane.front, lane.channel, lane.boost)
    print(f"{corner}: commit {job['commit']}, boost {codes[0]}, pid {codes[2]}, sigma "
          f"{sigma:.2f} mV, signs {signs}; noise at the LA input {noise * 1e3:.2f} mV rms; "
          f"d1 less d0 less one UI {instant_error_ps(lane):+.1f} ps", flush=True)
    split = closure(values, codes, sigma, signs)
    print("  closure (UI): " + ", ".join(f"{name} {value:.3f}" for name, value in split.items()),
          flush=True)
    boosts = [width_at(values, (boost,) + codes[1:], sigma) for boost in range(8)]
    print("  width by boost code (UI): " + " ".join(f"{width:.3f}" for width in boosts),
          flush=True)
    even = even_duty(values)
    boosts = [width_at(even, (boost,) + codes[1:], sigma) for boost in range(8)]
    print("  width by boost code, data clock at even duty (UI): "
          + " ".join(f"{width:.3f}" for width in boosts), flush=True)
    print(f"  width with no input noise (UI): {width_at(values, codes, sigma, QUIET_V):.3f}",
          flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="closure of the model bathtub by term")
    parser.add_argument("--runs", default="build/bathtub_plot")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    args = parser.parse_args(argv)
    for corner in args.corners:
        study(args.runs, corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
