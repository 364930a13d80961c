"""Model sweeps: bathtub, BER estimate and training over seeds"""

import argparse
import json
import pathlib
import resource
import sys

import numpy as np

from benches import corner as corner_runs
from benches import spice, sweeps
from benches import train as driver
from benches.corner_env import Corner
from model import bitwise, statistical

CHANNELS = ("long", "short")
PPM = (200.0, -200.0)
SEEDS = range(1, 21)
PHASES_UI = np.arange(-48, 49) / 64
LEVEL = -12.0
BENCH = "sweep_model"
# start of a job's failure line when its bathtub and BER estimate were not made
BATHTUB_FAILURE = "bathtub and BER"

BATHTUB_COLUMNS = ("corner", "channel", "phase_offset_ui", "log10_ber")
BER_COLUMNS = ("corner", "channel", "boost", "pid", "ber_log10", "bathtub_width_ui")
TRAINING_COLUMNS = ("corner", "channel", "ppm", "seed", "locked", "train_us", "boost", "status")
FILES = {"bathtub": ("bathtub_model.csv", BATHTUB_COLUMNS),
         "ber": ("ber_model.csv", BER_COLUMNS),
         "training": ("training_seeds.csv", TRAINING_COLUMNS)}


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def cpu_seconds():
    """CPU time of this process and of the runs that it has waited for."""
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def training_status(result):
    """ok, or why a training did not lock."""
    if result.get("locked"):
        return "ok"
    if result.get("fail_us") is not None:
        return f"stopped in FAIL at {float(result['fail_us']):.2f} us"
    return f"no PRBS lock within {driver.WINDOW_US} us"


def bathtub_job(corner, channel, path, values):
    """Codes trained at 0 ppm, then the bathtub and the BER estimate on them."""
    result = corner_runs.train(path, channel, 0.0, corner.folder / "train_0")
    boost, offset, pid, pie = corner_runs.trained_codes(result)
    print(f"trained codes at 0 ppm: boost {boost}, offset {offset}, pid {pid}, pie {pie}",
          flush=True)
    lane = bitwise.Lane(values, channel=channel, boost=boost, offset=offset, pid=pid, pie=pie)
    print(f"bathtub (model, an estimate): {channel} channel, PRBS7 ISI, "
          f"{statistical.NOISE_V * 1e3:.0f} mV rms input noise, {statistical.JITTER_UI} UI rms "
          "random jitter, both data slicers at the block runs' offset", flush=True)
    started = cpu_seconds()
    curve = statistical.bathtub(lane, PHASES_UI)
    print(f"bathtub of {PHASES_UI.size} phases in {cpu_seconds() - started:.1f} CPU s",
          flush=True)
    ber = statistical.ber_estimate(lane)
    width = statistical.bathtub_width(PHASES_UI, curve, LEVEL)
    show("ber_log10", ber)
    show("bathtub_width_ui", width)
    bathtub = [(corner.name, channel, f"{phase:.6f}", f"{value:.3f}")
               for phase, value in zip(PHASES_UI, curve)]
    return bathtub, [(corner.name, channel, boost, pid, f"{ber:.3f}", f"{width:.4f}")]


def training_job(corner, channel, path, seeds):
    """Training at each offset and seed, with the BER estimate's noise and jitter."""
    rows = []
    for ppm in PPM:
        for seed in seeds:
            folder = corner.folder / f"train_{ppm:+.0f}_{seed}"
            started = cpu_seconds()
            try:
                result = driver.train(path, channel, ppm, folder, seed=seed,
                                      noise_v=statistical.NOISE_V,
                                      jitter_ui=statistical.JITTER_UI)
            except Exception as error:  # a crashed training is a row of the sweep too
                reason = f"error: {type(error).__name__}: {error}".replace("\n", " ")
                rows.append((corner.name, channel, f"{ppm:+.0f}", seed, 0, "", "", reason))
                print(f"  {ppm:+.0f} ppm, seed {seed}: {reason}", flush=True)
                continue
            status = training_status(result)
            locked = bool(result.get("locked"))
            train_us = f"{float(result['train_us']):.3f}" if locked else ""
            rows.append((corner.name, channel, f"{ppm:+.0f}", seed, int(locked), train_us,
                         result.get("boost", ""), status))
            print(f"  {ppm:+.0f} ppm, seed {seed}: {status}, {train_us or 'no'} us, boost "
                  f"{result.get('boost')}, {cpu_seconds() - started:.1f} CPU s", flush=True)
    times = [float(row[5]) for row in rows if row[7] == "ok"]
    show("trainings_not_locked", sum(row[7] != "ok" for row in rows))
    if times:
        show("train_us_max", max(times))
    return rows


def save(folder, name, rows):
    columns = FILES[name][1]
    return sweeps.write(pathlib.Path(folder) / f"{name}.csv", [f"part of {FILES[name][0]}"],
                        columns, rows)


def run(channel, seeds):
    """One job: block runs of the corner, then both sweeps on one channel."""
    if channel not in CHANNELS:
        raise ValueError(f"channel must be one of {CHANNELS}")
    corner = Corner()
    job = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "channel": channel,
           "commit": sweeps.commit(), "failures": []}
    print(f"model sweep: corner {corner.name} ({corner.vdd} V, {corner.temp} C), {channel} "
          f"channel, commit {job['commit']}", flush=True)
    spice.spiceinit(corner.folder)
    started = cpu_seconds()
    path, values = corner_runs.block_runs(corner)
    print(f"block runs done in {cpu_seconds() - started:.0f} CPU s", flush=True)

    try:
        bathtub, ber = bathtub_job(corner, channel, path, values)
        save(corner.folder, "bathtub", bathtub)
        save(corner.folder, "ber", ber)
    except Exception as error:  # the trainings over seeds still run
        reason = f"{type(error).__name__}: {error}".replace("\n", " ")
        job["failures"].append(f"{BATHTUB_FAILURE}: {reason}")
        print(f"no bathtub: {reason}", flush=True)

    save(corner.folder, "training", training_job(corner, channel, path, seeds))
    job["cpu_s"] = round(cpu_seconds(), 1)
    print(f"job done in {job['cpu_s']:.0f} CPU s", flush=True)
    (corner.folder / "job.json").write_text(json.dumps(job, indent=1) + "\n")
    return 1 if job["failures"] else 0


def job_folder(runs, corner, channel):
    return pathlib.Path(runs) / f"{corner}.{channel}" / "spec" / BENCH / corner


def join(runs, corners, out, command, seeds=SEEDS):
    """Sweep files from every job's folder, failures included; returns the failures."""
    parts = {name: [] for name in FILES}
    failures, commits, conditions = [], [], []
    cpu_s = 0.0
    for corner in corners:
        for channel in CHANNELS:
            folder = job_folder(runs, corner, channel)
            log = pathlib.Path(runs) / f"{corner}.{channel}.log"
            try:
                job = json.loads((folder / "job.json").read_text())
            except (OSError, ValueError):
                reason = f"{corner} {channel}: the job did not finish, see {log}"
                failures.append(reason)
                parts["training"] += [(corner, channel, f"{ppm:+.0f}", seed, 0, "", "",
                                       f"error: the job did not finish, see {log}")
                                      for ppm in PPM for seed in seeds]
                continue
            commits.append(job["commit"])
            cpu_s += job.get("cpu_s", 0.0)
            condition = f"{corner} ({job['vdd']} V, {job['temp']} C)"
            if condition not in conditions:
                conditions.append(condition)
            failures += [f"{corner} {channel}: {reason}" for reason in job["failures"]]
            listed = any(reason.startswith(BATHTUB_FAILURE + ":") for reason in job["failures"])
            for name in FILES:
                path = folder / f"{name}.csv"
                if name != "training" and not path.is_file():
                    if not listed:
                        failures.append(f"{corner} {channel}: the job finished without "
                                        f"{path.name}, see {log}")
                    continue
                _, rows = sweeps.read(path, FILES[name][1], optional=("train_us", "boost"))
                parts[name] += [tuple(row[column] for column in FILES[name][1]) for row in rows]
    if not commits:
        raise sweeps.SweepError(f"no job of the model sweep finished under {runs}")

    assumes = (f"model with each corner's own block runs, an estimate: PRBS7 ISI, "
               f"{statistical.NOISE_V * 1e3:.0f} mV rms input noise at the pads, "
               f"{statistical.JITTER_UI} UI rms random jitter, both data slicers at the "
               "mismatch-free offset of the slicer ramps")
    notes = {
        "bathtub": [f"corners: {', '.join(conditions)}", assumes,
                    "phase offset from the data phase trained at 0 ppm (seed 1, no noise), "
                    "log10 of the mean BER of d0 and d1"],
        "ber": [f"corners: {', '.join(conditions)}", assumes,
                "codes trained at 0 ppm (seed 1, no noise); bathtub width at an estimated "
                f"BER of 1e{LEVEL:.0f}"],
        "training": [f"corners: {', '.join(conditions)}",
                     "training of the logic from reset to PRBS lock on the model, each corner's "
                     f"own block runs; the seed draws {statistical.NOISE_V * 1e3:.0f} mV rms input "
                     f"noise and {statistical.JITTER_UI} UI rms random jitter; status ok is a "
                     "lock, train_us is empty without one"],
    }
    written = []
    for name, (file_name, columns) in FILES.items():
        comments = [sweeps.generated_line("sweeps-model", command, commits)] + notes[name]
        comments += [f"failed: {reason}" for reason in failures]
        written.append(sweeps.write(pathlib.Path(out) / file_name, comments, columns,
                                    parts[name]))
    for path in written:
        print(f"wrote {path}", flush=True)
    print(f"the finished jobs took {cpu_s / 60:.1f} CPU minutes", flush=True)
    for reason in failures:
        print(f"failed: {reason}", flush=True)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="model sweeps of one corner and channel, or "
                                     "the join of every job's results")
    parser.add_argument("what", help="long or short (a job, run by signoff), or join")
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    parser.add_argument("--runs", default="build/sweeps/model")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--out", default="doc/sweeps")
    parser.add_argument("--command", default="make sweeps-model")
    args = parser.parse_args(argv)
    seeds = range(1, args.seeds + 1)
    if args.what == "join":
        try:
            return 1 if join(args.runs, args.corners, args.out, args.command, seeds) else 0
        except sweeps.SweepError as error:
            print(f"sweeps-model: {error}", file=sys.stderr)
            return 1
    return run(args.what, seeds)


if __name__ == "__main__":
    sys.exit(main())
