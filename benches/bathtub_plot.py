"""Model bathtub with the data slicers' offsets at 3 sigma, for the datasheet plot"""

import argparse
import json
import pathlib
import sys

import numpy as np

from benches import corner as corner_runs
from benches import slicer_mismatch, spice, sweeps
from benches.corner_env import Corner
from model import statistical

BENCH = "bathtub_offsets"
COLUMNS = ("corner", "curve", "sign", "phase_offset_ui", "log10_ber")
CURVES = ("d0", "d1", "joint")
FILE = "bathtub_offsets.csv"
LEVEL = corner_runs.BATHTUB_LEVEL


def run():
    """One corner: block runs, training at 0 ppm on the long channel, mismatch runs, bathtub."""
    corner = Corner()
    job = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
           "commit": sweeps.commit()}
    print(f"bathtub with offsets: corner {corner.name} ({corner.vdd} V, {corner.temp} C), "
          f"commit {job['commit']}", flush=True)
    spice.spiceinit(corner.folder)
    path, values = corner_runs.block_runs(corner)

    result = corner_runs.train(path, "long", 0.0, corner.folder / "train_long_0")
    codes = corner_runs.trained_codes(result)
    offsets = slicer_mismatch.offsets_mv(corner, corner.folder / "slicer_mismatch")
    sigma = slicer_mismatch.sigma_mv(offsets)
    signs, width, curves = corner_runs.offset_bathtub(values, codes, sigma)

    # rows of the chosen curves
    sign_of = {"d0": signs[0], "d1": signs[1], "joint": 0}
    rows = [(corner.name, name, sign_of[name], f"{phase:.6f}", f"{value:.3f}")
            for name in CURVES for phase, value in zip(corner_runs.BATHTUB_PHASES_UI,
                                                       curves[name])]
    sweeps.write(corner.folder / FILE, [f"part of {FILE}"], COLUMNS, rows)
    job.update({"boost": codes[0], "pid": codes[2], "sigma_mv": round(sigma, 3),
                "signs": list(signs), "width_ui": round(width, 4)})
    (corner.folder / "job.json").write_text(json.dumps(job, indent=1) + "\n")
    return 0


def job_folder(runs, corner):
    return pathlib.Path(runs) / corner / "spec" / BENCH / corner


def read_curves(path):
    """Curves by (corner, curve name) as (phases, log10 BER), phases rising."""
    _, rows = sweeps.read(path, COLUMNS)
    curves = {}
    for row in rows:
        if row["curve"] not in CURVES:
            raise sweeps.SweepError(f"unknown curve {row['curve']!r} in {path}")
        point = (sweeps.number(row, "phase_offset_ui"), sweeps.number(row, "log10_ber"))
        curves.setdefault((row["corner"], row["curve"]), []).append(point)
    result = {}
    for key, points in curves.items():
        points.sort()
        phases = np.array([point[0] for point in points])
        if np.any(np.diff(phases) <= 0):
            raise sweeps.SweepError(f"{key[0]} {key[1]} holds a phase twice in {path}")
        result[key] = (phases, np.array([point[1] for point in points]))
    return result


def draw(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # check every corner holds all three curves
    corners = list(dict.fromkeys(corner for corner, _ in curves))
    for corner in corners:
        missing = [name for name in CURVES if (corner, name) not in curves]
        if missing:
            raise sweeps.SweepError(f"{corner} has no {' or '.join(missing)} curve to plot")

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for index, corner in enumerate(corners):
        color = f"C{index}"
        phases, values = curves[(corner, "joint")]
        width = statistical.bathtub_width(phases, values, LEVEL)
        axes.plot(phases, values, color=color, label=f"{corner}, {width:.3f} UI")
        for name, style in (("d0", ":"), ("d1", "--")):
            axes.plot(*curves[(corner, name)], color=color, linestyle=style, linewidth=0.8)
    axes.axhline(LEVEL, color="0.5", linewidth=0.8)
    axes.set_ylim(-30, 0)
    axes.set_xlim(-0.6, 0.6)
    axes.set_xlabel("sampling phase offset from the trained phase (UI)")
    axes.set_ylabel("log10 BER, estimate")
    axes.set_title("Model, long channel, offsets at 3 sigma (d0 dotted, d1 dashed)", fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, title="d0 and d1, width at 1e-12", title_fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def join(runs, corners, out, plot, command):
    """Every corner's curves into one file and the plot; a missing corner fails."""
    rows, commits, notes = [], [], []
    for corner in corners:
        folder = job_folder(runs, corner)
        try:
            job = json.loads((folder / "job.json").read_text())
        except (OSError, ValueError):
            raise sweeps.SweepError(f"the {corner} job did not finish; see its log in "
                                    f"{runs}") from None
        try:
            commits.append(job["commit"])
            notes.append(f"{corner} ({job['vdd']} V, {job['temp']} C): boost {job['boost']}, "
                         f"pid {job['pid']}, sigma {job['sigma_mv']} mV, signs d0 "
                         f"{job['signs'][0]:+d} d1 {job['signs'][1]:+d}, width "
                         f"{job['width_ui']} UI")
        except (KeyError, IndexError, TypeError, ValueError) as error:
            raise sweeps.SweepError(f"the {corner} job.json in {folder} is garbled or lacks "
                                    f"a key ({error!r})") from None
        _, part = sweeps.read(folder / FILE, COLUMNS)

        # check the part holds its own corner's three curves alone
        others = sorted({row["corner"] for row in part} - {corner})
        if others:
            raise sweeps.SweepError(f"the {corner} part {folder / FILE} holds rows of "
                                    f"{', '.join(others)}")
        names = {row["curve"] for row in part}
        if names != set(CURVES):
            raise sweeps.SweepError(f"the {corner} part {folder / FILE} holds the curves "
                                    f"{', '.join(sorted(names))}, not {', '.join(CURVES)}")
        rows += [tuple(row[column] for column in COLUMNS) for row in part]
    comments = [sweeps.generated_line("bathtub-plot", command, commits),
                "model with each corner's own block runs, an estimate: long channel, codes "
                "trained at 0 ppm, PRBS7 ISI, "
                f"{statistical.NOISE_V * 1e3:.0f} mV rms input noise at the pads, "
                f"{statistical.JITTER_UI} UI rms random jitter, each data slicer's offset at "
                "3 sigma of the corner's slicer mismatch runs with the signs that give the "
                "narrowest joint bathtub; joint is the mean BER of d0 and d1"] + notes
    path = sweeps.write(pathlib.Path(out) / FILE, comments, COLUMNS, rows)
    print(f"wrote {path}", flush=True)
    draw(read_curves(path), plot)
    print(f"wrote {plot}", flush=True)
    for note in notes:
        print(note, flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="bathtub with offsets at one corner (run by "
                                     "signoff), or the join of the corners and the plot")
    parser.add_argument("what", choices=["run", "join"])
    parser.add_argument("--runs", default="build/bathtub_plot")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--out", default="doc/sweeps")
    parser.add_argument("--plot", default="doc/bathtub_model.png")
    parser.add_argument("--command", default="make bathtub-plot")
    args = parser.parse_args(argv)
    if args.what == "run":
        return run()
    try:
        join(args.runs, args.corners, args.out, args.plot, args.command)
    except sweeps.SweepError as error:
        print(f"bathtub-plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
