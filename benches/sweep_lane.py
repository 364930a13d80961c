"""Transistor sweeps of the lane"""

import argparse
import csv
import math
import os
import pathlib
import re
import shlex
import subprocess
import sys
import time

from benches import sweeps
from benches.corner_env import ROOT

CONFIG = "benches/sweep_lane.toml"
LANE_CONFIG = "signoff/lane.toml"
CODES = 64
EDGE_FROM_DATA = 16
BATHTUB_CORNERS = ("tt", "ss")
BATHTUB_OFFSETS = tuple(range(-12, 13))
# 5 words a point (32 at offset 0, for the eye) and 2016 bits of PRBS31 keep the whole sweep
# near an hour on 8 cores
BATHTUB_WORDS = 5
EYE_WORDS = 32
PRBS31_PIECES = 4
PRBS31_WORDS = 63
CROSSED_CORNERS = ("ff_hot_low", "ss_bcs", "ff_wcs", "ss_high")
OFFSET_SAMPLES = 100
EYES = ("long_tt", "long_ss", "short_tt", "short_ss")
PARTS = ("bathtub", "prbs31", "crossed", "offset", "eyes")
WORD_BITS = 8
POLL_S = 1.0

BATHTUB_COLUMNS = ["corner", "pid_offset", "pid", "pie", "bits", "errors", "status"]
PRBS31_COLUMNS = ["piece", "first_bit", "bits", "errors", "status"]
CROSSED_COLUMNS = ["corner", "errors", "bits", "eye_height_mvppd", "eye_width_ui",
                   "model_eye_error_pct", "status"]
OFFSET_COLUMNS = ["sample", "pretrim_mv", "residual_mv", "status"]
EYE_COLUMNS = ["corner", "channel", "eye_height_mvppd", "eye_width_ui", "bits", "errors",
               "status", "plot", "run"]
CODE_NAMES = ("boost_code", "offset_code", "pid_code", "pie_code")
# the lane bench prints sampling_offset_ui last
LANE_NAMES = ("errors", "bits", "eye_height_mvppd", "eye_width_ui", "sampling_offset_ui")
COUNTS = ("errors", "bits", "words", "boost_code", "offset_code", "pid_code", "pie_code")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SweepError(RuntimeError):
    pass


# reading what the runs print

def read_figures(text, names):
    """The named figures of a run's output, each printed once as 'name = number'.

    A name that is missing, printed with something other than a finite
    number, or printed twice with two values raises SweepError. Counts
    (errors, bits, codes) must be whole numbers of 0 or more.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise SweepError(f"garbled figure: {line.strip()}") from None
        if not math.isfinite(value):
            raise SweepError(f"figure is not finite: {line.strip()}")
        if name in COUNTS and (value < 0 or value != int(value)):
            raise SweepError(f"{name} must be a whole number of 0 or more: {line.strip()}")
        if name in found and found[name] != value:
            raise SweepError(f"{name} printed twice, {found[name]:g} and {value:g}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SweepError("printed no " + ", ".join(missing))
    return found


def reason(text, returncode=None):
    """A short reason for a failed run: its last error line, or its last line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    marked = [line for line in lines
              if re.search(r"error|Error|failed|exited|timed out|no PRBS lock|usage:", line)]
    line = (marked or lines or ["no output"])[-1]
    if len(line) > 160:
        line = line[:157] + "..."
    prefix = "" if returncode in (None, 0) else f"exit {returncode}: "
    return prefix + line


def run_folder(out, bench):
    """The one run folder of a bench in a signoff sim output folder."""
    folders = sorted(pathlib.Path(out, "spec", bench).glob("*/"))
    if len(folders) != 1:
        raise SweepError(f"{len(folders)} run folders of {bench} in {out}, expected one")
    return folders[0]


def command_text(out, bench):
    log = run_folder(out, bench) / "command.log"
    if not log.is_file():
        raise SweepError(f"no {log}")
    return log.read_text(errors="replace")


def outcome(job, bench, names):
    """Figures of a finished command bench, or SweepError with the reason it failed.

    signoff sim exits 1 when a row misses its limit at the corner, which is
    a result and not a failed run, so a run has failed when signoff ends
    otherwise, or when its command did not print every figure named. Each
    bench prints the last of those names only once it has finished.
    """
    if job.returncode not in (0, 1):
        raise SweepError(reason(job.log_text(), job.returncode))
    try:
        text = command_text(job.out, bench)
    except SweepError as error:
        raise SweepError(f"{reason(job.log_text(), job.returncode)} ({error})") from None
    try:
        return read_figures(text, names)
    except SweepError as error:
        raise SweepError(f"{error}; {reason(text)}") from None


def offset_rows(out, corner, samples):
    """Offset before trim and residual of every mismatch sample, from each sample's post log."""
    rows = []
    for sample in range(1, samples + 1):
        log = pathlib.Path(out, "spec", "offset", f"{corner}_sample_{sample}", "post.log")
        row = {"sample": sample}
        try:
            if not log.is_file():
                raise SweepError(f"no post log for sample {sample}")
            found = read_figures(log.read_text(errors="replace"), ("pretrim_mv", "residual_mv"))
            row.update(pretrim_mv=f"{found['pretrim_mv']:.3f}",
                       residual_mv=f"{found['residual_mv']:.3f}", status="ok")
        except SweepError as error:
            row.update(pretrim_mv="", residual_mv="", status=f"failed: {error}")
        rows.append(row)
    return rows


def bathtub_name(corner, offset):
    return f"bathtub {corner} pid offset {offset:+d}"


def codes_around(trained, offset):
    """Boost, trim, pid moved by offset, and pie = pid + 16 as the logic sets it."""
    boost, trim, pid, _ = trained
    moved = (pid + offset) % CODES
    return boost, trim, moved, (moved + EDGE_FROM_DATA) % CODES


# runs side by side

class Job:
    """One signoff sim run in a folder of its own, holding weight of the job slots.

    A training runs the two halves of the interpolator code sweep side by
    side for most of its time, so it takes two slots. A lane bench runs them
    too, but its single lane deck takes most of its time, so it takes one.
    """

    def __init__(self, name, argv, out, weight=1, rank=3, done=None):
        self.name, self.argv, self.out = name, argv, pathlib.Path(out)
        self.weight, self.rank, self.done = weight, rank, done
        self.log = self.out.with_suffix(".log")
        self.returncode = None
        self.cpu_s = self.wall_s = 0.0

    def log_text(self):
        return self.log.read_text(errors="replace") if self.log.is_file() else ""


class Pool:
    """Jobs started in rank order while their weight fits in the free slots."""

    def __init__(self, slots):
        self.slots = slots
        self.waiting, self.running, self.finished = [], {}, []
        self.count = 0
        self.started = time.monotonic()

    def add(self, job):
        if job.weight > self.slots:
            raise SweepError(f"{job.name} needs {job.weight} slots of {self.slots}")
        self.count += 1
        job.order = self.count
        self.waiting.append(job)

    def free(self):
        return self.slots - sum(job.weight for job in self.running.values())

    def elapsed(self):
        return (time.monotonic() - self.started) / 60

    def start(self, job):
        job.out.parent.mkdir(parents=True, exist_ok=True)
        handle = open(job.log, "w")
        handle.write("$ " + shlex.join(job.argv) + "\n")
        handle.flush()
        # keep the Popen object, which would otherwise reap the run before wait4 sees it
        job.process = subprocess.Popen(job.argv, cwd=ROOT, stdout=handle,
                                       stderr=subprocess.STDOUT)
        job.begun = time.monotonic()
        self.running[job.process.pid] = job
        job.handle = handle
        print(f"[{self.elapsed():5.1f} min] start {job.name} ({job.weight} slot"
              f"{'s' if job.weight > 1 else ''})", flush=True)

    def run(self):
        while self.waiting or self.running:
            for job in sorted(self.waiting, key=lambda job: (job.rank, job.order)):
                if job.weight <= self.free():
                    self.waiting.remove(job)
                    self.start(job)
            ended = []
            for pid in list(self.running):
                waited, status, usage = os.wait4(pid, os.WNOHANG)
                if waited == pid:
                    ended.append((self.running.pop(pid), status, usage))
            if not ended:
                time.sleep(POLL_S)
            for job, status, usage in ended:
                job.handle.close()
                job.returncode = os.waitstatus_to_exitcode(status)
                job.cpu_s = usage.ru_utime + usage.ru_stime
                job.wall_s = time.monotonic() - job.begun
                self.finished.append(job)
                print(f"[{self.elapsed():5.1f} min] done  {job.name}: exit {job.returncode}, "
                      f"{job.wall_s / 60:.1f} min, {job.cpu_s / 60:.1f} CPU min", flush=True)
                if job.done is not None:
                    job.done(job)


def signoff_sim(config, bench, corner, out, *options):
    return ["signoff", "sim", config, bench, "--corner", corner, *options, "--out", str(out)]


# the sweeps

class Sweep:
    def __init__(self, args, command, commit, trial):
        self.args, self.command, self.commit, self.trial = args, command, commit, trial
        self.out = pathlib.Path(args.out)
        self.doc = pathlib.Path(args.doc)
        self.pool = Pool(args.jobs)
        self.rows = {part: [] for part in PARTS}
        self.notes = {part: [] for part in PARTS}

    def train(self, part, corner, channel, out, then):
        """A training job whose codes start the points of one sweep."""
        def trained(job):
            try:
                found = outcome(job, "lane_train", CODE_NAMES)
                codes = tuple(int(found[name]) for name in CODE_NAMES)
                self.notes[part].append(
                    f"trained codes at {corner} on the {channel} channel: boost {codes[0]}, "
                    f"offset {codes[1]}, pid {codes[2]}, pie {codes[3]} ({job.out})")
            except SweepError as error:
                codes, failure = None, f"training failed: {error}"
                self.notes[part].append(f"training at {corner} failed ({job.out})")
            then(codes, None if codes else failure)

        argv = signoff_sim(CONFIG, "lane_train", corner, out, "-D", f"channel={channel}")
        self.pool.add(Job(f"{part} training {corner}", argv, out, weight=2, rank=0, done=trained))

    def point(self, name, corner, channel, codes, words, pattern, first_bit, out, then):
        argv = signoff_sim(CONFIG, "lane_point", corner, out, "-D", f"channel={channel}",
                           "-D", "codes=" + ",".join(str(code) for code in codes),
                           "-D", f"words={words}", "-D", f"pattern={pattern}",
                           "-D", f"first_bit={first_bit}")
        rank = 2 if words >= EYE_WORDS else 3
        self.pool.add(Job(name, argv, out, rank=rank, done=then))

    def bathtub(self):
        for corner in self.args.corners:
            base = self.out / "bathtub" / corner

            def start(codes, failure, corner=corner, base=base):
                for offset in self.args.offsets:
                    row = {"corner": corner, "pid_offset": offset}
                    self.rows["bathtub"].append(row)
                    if failure:
                        row.update(pid="", pie="", bits="", errors="", status=f"failed: {failure}")
                        continue
                    moved = codes_around(codes, offset)
                    row.update(pid=moved[2], pie=moved[3])
                    words = self.args.eye_words if offset == 0 else self.args.words
                    out = base / f"offset_{offset:+03d}"
                    self.point(bathtub_name(corner, offset), corner, "long", moved,
                               words, "prbs7", 0, out,
                               lambda job, row=row: self.lane_row(job, row))

            self.train("bathtub", corner, "long", base / "train", start)

    def lane_row(self, job, row):
        try:
            found = outcome(job, "lane_point", ("errors", "bits"))
            row.update(bits=int(found["bits"]), errors=int(found["errors"]), status="ok")
        except SweepError as error:
            row.update(bits="", errors="", status=f"failed: {error}")

    def prbs31(self):
        base = self.out / "prbs31"
        bits = self.args.piece_words * WORD_BITS

        def start(codes, failure):
            for piece in range(self.args.pieces):
                row = {"piece": piece, "first_bit": piece * bits}
                self.rows["prbs31"].append(row)
                if failure:
                    row.update(bits="", errors="", status=f"failed: {failure}")
                    continue
                self.point(f"prbs31 piece {piece}", "tt", "long", codes, self.args.piece_words,
                           "prbs31", piece * bits, base / f"piece_{piece}",
                           lambda job, row=row: self.lane_row(job, row))

        self.train("prbs31", "tt", "long", base / "train", start)

    def crossed(self):
        for corner in self.args.crossed:
            row = {"corner": corner}
            self.rows["crossed"].append(row)

            def read(job, row=row):
                try:
                    found = outcome(job, "lane", LANE_NAMES + ("model_eye_error_pct",))
                    row.update(errors=int(found["errors"]), bits=int(found["bits"]),
                               eye_height_mvppd=f"{found['eye_height_mvppd']:.1f}",
                               eye_width_ui=f"{found['eye_width_ui']:.3f}",
                               model_eye_error_pct=f"{found['model_eye_error_pct']:.1f}",
                               status="ok")
                except SweepError as error:
                    row.update({name: "" for name in CROSSED_COLUMNS[1:-1]})
                    row["status"] = f"failed: {error}"

            out = self.out / "crossed" / corner
            self.pool.add(Job(f"crossed lane {corner}", signoff_sim(CONFIG, "lane", corner, out),
                              out, rank=1, done=read))

    def offset(self):
        out = self.out / "offset"
        cores = max(1, self.args.jobs // 2)

        def read(job):
            rows = offset_rows(out, "tt", self.args.samples)
            if job.returncode != 0:
                self.notes["offset"].append(f"signoff sim exited {job.returncode} ({job.log})")
            self.rows["offset"] = rows

        argv = signoff_sim(LANE_CONFIG, "offset", "tt", out, "--samples", str(self.args.samples),
                           "-j", str(cores))
        self.pool.add(Job("offset samples", argv, out, weight=cores, rank=1, done=read))

    def short_eyes(self):
        for name in self.args.eyes:
            channel, corner = name.split("_", 1)
            if channel != "short":
                continue
            out = self.out / "eyes" / name
            self.pool.add(Job(f"eye {name}", signoff_sim(CONFIG, "lane_short", corner, out), out,
                              rank=1))

    def eyes(self):
        """Eye rows and plots once every run has finished."""
        from benches import plot_eye

        by_name = {job.name: job for job in self.pool.finished}
        for name in self.args.eyes:
            channel, corner = name.split("_", 1)
            plot = self.doc / f"la_eye_{name}.png"
            row = {"corner": corner, "channel": channel, "plot": ""}
            self.rows["eyes"].append(row)
            try:
                if channel == "long":
                    job = by_name.get(bathtub_name(corner, 0))
                    bench, words, names = "lane_point", self.args.eye_words, LANE_NAMES[:4]
                    if job is None:
                        raise SweepError(f"no pid offset 0 run of the bathtub at {corner}")
                else:
                    job = by_name.get(f"eye {name}")
                    bench, words, names = "lane_short", EYE_WORDS, LANE_NAMES
                    if job is None:
                        raise SweepError(f"no lane_short run at {corner}")
                found = outcome(job, bench, names)
                row["run"] = f"{bench} at {corner}, {words} words, {run_folder(job.out, bench)}"
                row.update(eye_height_mvppd=f"{found['eye_height_mvppd']:.1f}",
                           eye_width_ui=f"{found['eye_width_ui']:.3f}",
                           bits=int(found["bits"]), errors=int(found["errors"]))
                plot.parent.mkdir(parents=True, exist_ok=True)
                plot_eye.transistors("extracted", run_folder(job.out, bench), channel, plot,
                                     words=words, corner=corner)
                row.update(plot=str(plot), status="ok")
            except (SweepError, OSError, ValueError, RuntimeError) as error:
                for key in EYE_COLUMNS:
                    row.setdefault(key, "")
                row["status"] = f"failed: {error}"

    def header(self, lines):
        if self.trial:
            made = f"{self.command}, a trial smaller than make sweeps-lane,"
        else:
            made = f"make sweeps-lane ({self.command})"
        return [f"generated by {made} on commit {self.commit}; do not edit"] + lines

    def write(self, part, name, columns, lines):
        rows = self.rows[part]
        path = self.doc / "sweeps" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        with open(path, "w", newline="") as handle:
            for line in self.header(lines + self.notes[part]):
                handle.write(f"# {line}\n")
            writer = csv.DictWriter(handle, columns, lineterminator="\n")
            writer.writeheader()
            for row in rows:
                writer.writerow({key: row.get(key, "") for key in columns})
        failed = sum(1 for row in rows if row.get("status") != "ok")
        print(f"wrote {path}: {len(rows)} rows, {failed} failed", flush=True)
        return failed

    def run(self):
        parts = self.args.parts
        for part, build in (("bathtub", self.bathtub), ("prbs31", self.prbs31),
                            ("crossed", self.crossed), ("offset", self.offset),
                            ("eyes", self.short_eyes)):
            if part in parts:
                build()
        self.pool.run()
        if "eyes" in parts:
            self.eyes()

        args = self.args
        failed = 0
        if "bathtub" in parts:
            failed += self.write("bathtub", "bathtub_transistor.csv", BATHTUB_COLUMNS, [
                f"corners {', '.join(args.corners)}, long channel, PRBS7 from the bench "
                "transmitter",
                f"{args.words * WORD_BITS} compared bits a point, {args.eye_words * WORD_BITS} "
                "at pid offset 0 (bits column)",
                "one training on the model at 0 ppm at each corner serves its points; pid is "
                "the trained pid moved by pid_offset, and pie = pid + 16 as the logic sets it"])
        if "prbs31" in parts:
            failed += self.write("prbs31", "prbs31_long_tt.csv", PRBS31_COLUMNS, [
                "corner tt, long channel, PRBS31 from the bench transmitter",
                f"{args.pieces} piece{'s' if args.pieces != 1 else ''} of {args.piece_words * WORD_BITS} compared bits side by "
                "side; piece k's transmitter starts at first_bit = k x "
                f"{args.piece_words * WORD_BITS} bits into the PRBS31 stream",
                "codes from one PRBS7 training on the model at 0 ppm, as the lane bench trains"])
        if "crossed" in parts:
            failed += self.write("crossed", "lane_crossed.csv", CROSSED_COLUMNS, [
                f"corners {', '.join(args.crossed)}, long channel, PRBS7",
                "the lane bench at each corner: its own block runs, training and one deck of "
                f"{EYE_WORDS * WORD_BITS} compared bits (bits column)"])
        if "offset" in parts:
            failed += self.write("offset", "offset_tt.csv", OFFSET_COLUMNS, [
                f"corner tt, no channel (line idle), {args.samples} mismatch samples of the "
                "offset bench, no bits",
                f"signoff sim {LANE_CONFIG} offset --corner tt --samples {args.samples}; mV at "
                "the LA input, offset before trim at the boost code of highest DC gain, worst "
                "residual of d0 and d1 at boost codes 0 and 7"])
        if "eyes" in parts:
            failed += self.write("eyes", "eyes.csv", EYE_COLUMNS, [
                f"eyes {', '.join(args.eyes)}: LA output of transistor lane runs, PRBS7, LA "
                "extracted",
                "long channel from the bathtub's pid offset 0 runs, short channel from the "
                f"lane_short bench ({EYE_WORDS * WORD_BITS} bits); bits column"])

        jobs = self.pool.finished
        cpu = sum(job.cpu_s for job in jobs) / 60
        self.out.mkdir(parents=True, exist_ok=True)
        with open(self.out / "jobs.csv", "w", newline="") as handle:
            writer = csv.writer(handle, lineterminator="\n")
            writer.writerow(["job", "slots", "exit", "wall_min", "cpu_min", "folder"])
            for job in jobs:
                writer.writerow([job.name, job.weight, job.returncode, f"{job.wall_s / 60:.2f}",
                                 f"{job.cpu_s / 60:.2f}", job.out])
        print(f"sweeps: {len(jobs)} runs in {self.pool.elapsed():.1f} min on {args.jobs} slots, "
              f"{cpu:.1f} CPU min (each run in {self.out / 'jobs.csv'}); {failed} failed rows",
              flush=True)
        return 1 if failed else 0


# command line

def parser():
    options = argparse.ArgumentParser(description="transistor sweeps of the lane")
    options.add_argument("--jobs", type=int, default=8)
    options.add_argument("--parts", default=",".join(PARTS))
    options.add_argument("--corners", default=",".join(BATHTUB_CORNERS))
    options.add_argument("--offsets", default=f"{BATHTUB_OFFSETS[0]}:{BATHTUB_OFFSETS[-1]}")
    options.add_argument("--words", type=int, default=BATHTUB_WORDS)
    options.add_argument("--eye-words", type=int, default=EYE_WORDS)
    options.add_argument("--pieces", type=int, default=PRBS31_PIECES)
    options.add_argument("--piece-words", type=int, default=PRBS31_WORDS)
    options.add_argument("--crossed", default=",".join(CROSSED_CORNERS))
    options.add_argument("--samples", type=int, default=OFFSET_SAMPLES)
    options.add_argument("--eyes", default=",".join(EYES))
    options.add_argument("--out", default="build/sweeps")
    options.add_argument("--doc", default="doc")
    return options


def split(text, allowed=None):
    items = [item for item in text.split(",") if item]
    if allowed is not None:
        unknown = [item for item in items if item not in allowed]
        if unknown:
            raise SweepError(f"unknown {', '.join(unknown)}; expected some of {', '.join(allowed)}")
    return items


def offsets(text):
    """Offsets as 'LOW:HIGH' (every code between) or a list with commas."""
    try:
        if ":" in text:
            low, high = (int(part) for part in text.split(":"))
            return list(range(low, high + 1))
        return [int(part) for part in split(text)]
    except ValueError:
        raise SweepError(f"offsets must be LOW:HIGH or whole numbers with commas, not {text!r}")


def settle(args):
    """Lists and ranges of the options, checked."""
    args.parts = split(args.parts, PARTS)
    args.corners = split(args.corners)
    args.offsets = offsets(args.offsets)
    args.crossed = split(args.crossed)
    args.eyes = split(args.eyes, EYES)
    if args.jobs < 2 or min(args.words, args.eye_words, args.piece_words) < 2:
        raise SweepError("need two or more jobs and two or more words a run")
    return args


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        args = settle(parser().parse_args(argv))
        full = settle(parser().parse_args([]))
    except SweepError as error:
        print(f"sweep_lane: {error}", file=sys.stderr)
        return 2

    # only the job count and the folders may differ from make sweeps-lane's run
    trial = any(getattr(args, key) != getattr(full, key) for key in vars(full)
                if key not in ("jobs", "out", "doc"))
    command = " ".join(["python3 -m benches.sweep_lane", shlex.join(argv)]).strip()
    stamp = sweeps.commit()
    print(f"sweeps {', '.join(args.parts)} on commit {stamp}, {args.jobs} slots, runs in "
          f"{args.out}, results in {args.doc}{', a trial' if trial else ''}", flush=True)
    return Sweep(args, command, stamp, trial).run()


if __name__ == "__main__":
    sys.exit(main())
