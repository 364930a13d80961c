"""Lane logic live inside the transistor lane"""

import csv
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import bench, corner as corner_run, lane, measure, spice
from benches.corner_env import ROOT, Corner
from channel import prbs

RTL = ["sync.sv", "deser2.sv", "cdr.sv", "prbs_check.sv", "offset_cal.sv", "boost_search.sv",
       "sequencer.sv", "rx_logic.sv"]
TOP = ROOT / "benches" / "lane_live_top.sv"
LOGIC_IMAGE = "lane_live.vvp"
WORD_BITS = 16
WORD = WORD_BITS * lane.UI
WORDS = 64
MISSION = 7
FRACTION = 14
CODES = 64

# bridges between the lane and the logic
LINE_DELAY = 1e-12
LOGIC_DELAY = 100e-12
CODE_EDGE = 100e-12
CODE_RESISTANCE = 100
CFG_PERIOD = 20e-9
RESET_ASSERT = 0.5e-9

# ngspice cuts trtol from its default of 7 to 1 when a deck holds XSPICE devices, which
# would make this deck's time steps finer than the lane bench's; xtrtol keeps 7
TRTOL = 7

LOGIC_INPUTS = ["clk250", "clk_cfg", "rst_n"] + bench.WORD_LINES
CODE_NETS = (["boost2", "boost1", "boost0"] + [f"off{bit}" for bit in range(5, -1, -1)]
             + [f"pid{bit}" for bit in range(5, -1, -1)] + [f"pie{bit}" for bit in range(5, -1, -1)])
WORD_COLUMNS = ["time_ns", "data", "edge", "pid", "pie", "boost", "offset", "state", "locked",
                "checker_errors", "freq"]
RECORD_COLUMNS = ["word", "time_ns", "pid", "pie", "errors", "checker_errors"]


class Options:
    """Channel, transmitter offset, word count and record of one run, from the environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        self.channel = environ.get("LANE_LIVE_CHANNEL", "long")
        if self.channel not in ("long", "short"):
            raise ValueError(f"LANE_LIVE_CHANNEL must be long or short, not {self.channel}")
        try:
            self.ppm = float(environ.get("LANE_LIVE_PPM", "0"))
            self.words = int(environ.get("LANE_LIVE_WORDS", str(WORDS)))
        except ValueError as error:
            raise ValueError(f"LANE_LIVE_PPM or LANE_LIVE_WORDS is not a number ({error})") from None
        if not np.isfinite(self.ppm) or abs(self.ppm) > 1000:
            raise ValueError("LANE_LIVE_PPM must lie within +-1000")
        if self.words < 1:
            raise ValueError("LANE_LIVE_WORDS must be at least 1")
        record = environ.get("LANE_LIVE_RECORD")
        self.record = Path(record) if record else None
        self.command = environ.get("LANE_LIVE_COMMAND", "python3 -m benches.lane_live")


def commit_of(root=ROOT):
    """Commit of the tree, marked when tracked files outside doc/sweeps differ from it."""
    def run(*args):
        return subprocess.run(["git", "-C", str(root)] + list(args), capture_output=True, text=True)

    head = run("rev-parse", "--short=7", "HEAD")
    if head.returncode != 0:
        return "unknown (not a git tree)"
    changed = run("status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/sweeps")
    return head.stdout.strip() + (" with local changes" if changed.stdout.strip() else "")


# Logic build and deck
def build_logic(folder, boost, trims, phase):
    """Compile the logic and its wrapper for Icarus with the trained state as parameters."""
    folder = Path(folder)
    commands = folder / "logic.f"
    commands.write_text("+timescale+1ns/1ps\n")
    target = folder / LOGIC_IMAGE
    trim_word = sum(int(code) << (6 * index) for index, code in enumerate(trims))
    command = (["iverilog", "-g2012", "-o", str(target), "-c", str(commands), "-s", "lane_live_top",
                f"-Plane_live_top.BOOST=3'd{boost}", f"-Plane_live_top.TRIMS=48'h{trim_word:012x}",
                f"-Plane_live_top.PHASE=20'd{phase}"]
               + [str(ROOT / "rtl" / name) for name in RTL] + [str(TOP)])
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise RuntimeError(f"iverilog failed ({result.returncode}), see {folder / 'iverilog.log'}")
    return target


def place_logic(vvp, folder):
    """Put the compiled logic in the run folder and return the name that d_cosim opens it by.

    ngspice lower-cases the sim_args of d_cosim, so a path with a capital
    letter anywhere in it would not open, and Icarus would run nothing.
    The logic is therefore opened by a lower-case name relative to the run
    folder, which is where ngspice runs, so no parent folder's name reaches
    ngspice at all. A copy rather than a link keeps the run folder whole
    when the build folder is cleaned.
    """
    vvp, folder = Path(vvp), Path(folder)
    if not vvp.is_file():
        raise FileNotFoundError(f"no compiled logic {vvp}")
    target = folder / LOGIC_IMAGE
    if not (target.exists() and target.samefile(vvp)):
        shutil.copyfile(vvp, target)
    return LOGIC_IMAGE


def cosim_model(name, image, delay=LOGIC_DELAY):
    """d_cosim model that runs the compiled logic image in Icarus."""
    return f".model {name} d_cosim simulation=\"ivlng\" sim_args=[\"{image}\"] delay={delay:.3e}"


def logic(vdd, folder, image, release=bench.RESET_RELEASE):
    """The logic in Icarus, its bridges and its clk_cfg and rst_n sources.

    The logic's rst_n starts high and falls at RESET_ASSERT. Icarus starts
    every input at 0 without an event, so a reset held low from time zero
    has no falling edge, and since clk250 only runs after the release, no
    flip-flop of the logic would ever be reset.
    """
    folder = Path(folder)
    (folder / "rst_n.txt").write_text(f"0 1s\n{RESET_ASSERT:.4e} 0s\n{release:.4e} 1s\n")
    inputs = " ".join(f"{net}_d" for net in LOGIC_INPUTS)
    outputs = " ".join(f"{net}_d" for net in CODE_NETS)
    lines = [
        "* lane logic in Icarus, and its bridges",
        cosim_model("logic_cosim", image),
        f".model line_in adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
        f"rise_delay={LINE_DELAY:.1e} fall_delay={LINE_DELAY:.1e}",
        f".model code_out dac_bridge out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} "
        f"t_rise={CODE_EDGE:.3e} t_fall={CODE_EDGE:.3e}",
        f".model cfg_clock d_osc cntl_array=[-1 1] freq_array=[{1 / CFG_PERIOD:.4e} "
        f"{1 / CFG_PERIOD:.4e}] rise_delay={LINE_DELAY:.1e} fall_delay={LINE_DELAY:.1e}",
        f".model reset_source d_source input_file=\"{folder / 'rst_n.txt'}\"",
        "aclkcfg 0 clk_cfg_d cfg_clock",
        "arst [rst_n_d] reset_source",
        "alines [" + " ".join(["clk250"] + bench.WORD_LINES) + "] ["
        + " ".join(f"{net}_d" for net in ["clk250"] + bench.WORD_LINES) + "] line_in",
        f"alogic [{inputs}] [{outputs}] logic_cosim",
        "acodes [" + outputs + "] [" + " ".join(f"{net}_s" for net in CODE_NETS) + "] code_out",
    ]
    for net in CODE_NETS:
        lines.append(f"r{net} {net}_s {net} {CODE_RESISTANCE}")
    return "\n".join(lines) + "\n"


def window(channel_name, words):
    """Time of the first compared word and the end of the run."""
    first = lane.compare_window(channel_name)[0]
    start = first + 2 * WORD
    return start, start + (words + 1) * WORD + lane.FLUSH


def write_deck(corner, options, vvp):
    """Whole lane deck with the logic in place of the static codes."""
    start, stop = window(options.channel, options.words)
    bit_time = lane.UI * (1 + options.ppm * 1e-6)
    bit_count = int(np.ceil((stop - lane.TX_START) / bit_time)) + 8
    tx_file = corner.folder / "tx_live.sp"
    sent, _ = prbs.write_source(tx_file, prbs.prbs7(bit_count), bit_rate=1 / bit_time,
                                start=lane.TX_START)

    deck = corner.preamble(f"flatgain_rx lane with its logic live, {options.channel} channel, "
                           f"transmitter at {options.ppm:+.0f} ppm")
    deck += f".include {tx_file}\n"
    channel_file = ROOT / "build/channel" / (options.channel + ".sp")
    deck += f".include {channel_file}\n"
    deck += bench.supply(corner.vdd, ramp=True, package=True)
    deck += bench.clocks()
    deck += bench.reset()
    deck += logic(corner.vdd, corner.folder, place_logic(vvp, corner.folder))
    deck += bench.pads("transmit", "txp", "txn", "vddtx")
    deck += bench.channel_legs(corner.folder, options.channel, channel_file, corner.vdd)
    deck += bench.pads("receive", "rxp", "rxn", "vdd")
    deck += bench.lane()
    deck += bench.TRAN_OPTIONS

    names = ["clk250"] + bench.WORD_LINES
    control = [".control", "set wr_singlescale", "set wr_vecnames", "set norefvalue",
               f"set xtrtol={TRTOL}", f"tran {lane.STEP:.3e} {stop:.4e} uic"]
    control += [f"let {line} = v({line})" for line in bench.WORD_LINES]
    control += ["linearize " + " ".join(names), "wrdata lines.txt " + " ".join(names),
                ".endc", ".end"]
    path = corner.folder / f"lane_live_{options.channel}.sp"
    path.write_text(deck + "\n".join(control) + "\n")
    return path, names, sent


# Words written by the logic
def read_words(path):
    """Rows of the logic's word file as dicts of numbers; raise on a missing or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"no word file {path}")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != WORD_COLUMNS:
        raise measure.MeasureError(f"{path.name}: header is not {','.join(WORD_COLUMNS)}")
    words = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(WORD_COLUMNS):
            raise measure.MeasureError(f"{path.name} line {number}: {len(row)} fields")
        try:
            word = {"time_ns": float(row[0]), "data": int(row[1], 16), "edge": int(row[2], 16)}
            word.update({name: int(value) for name, value in zip(WORD_COLUMNS[3:], row[3:])})
        except ValueError:
            raise measure.MeasureError(f"{path.name} line {number}: unreadable field") from None
        if not np.isfinite(word["time_ns"]) or not 0 <= word["data"] < 1 << WORD_BITS:
            raise measure.MeasureError(f"{path.name} line {number}: value out of range")
        if words and word["time_ns"] <= words[-1]["time_ns"]:
            raise measure.MeasureError(f"{path.name} line {number}: time does not increase")
        words.append(word)
    return words


def word_stream(words):
    """Data bits of the words, oldest first (bit 0 of each word is its oldest)."""
    return np.array([(word["data"] >> bit) & 1 for word in words for bit in range(WORD_BITS)],
                    dtype=np.uint8)


def code_span(codes):
    """Least arc of the 64-code circle that holds every code, in codes."""
    codes = sorted({int(code) % CODES for code in codes})
    if not codes:
        raise measure.MeasureError("no codes")
    gaps = [(later - earlier) for earlier, later in zip(codes, codes[1:] + [codes[0] + CODES])]
    return CODES - max(gaps)


def compare(words, period, start_ns, count):
    """Bits of count words from start_ns against the sent PRBS period, word by word.

    One alignment holds for the whole run, so a bit slipped by the clock
    recovery counts as errors from there on. The checker's errors are those
    it added over the same words. Its lock word is the first compared word
    in which it is locked (None if never), and words unlocked after that
    and words out of mission are counted too.
    """
    first = next((index for index, word in enumerate(words) if word["time_ns"] >= start_ns), None)
    if first is None or len(words) - first < count:
        found = 0 if first is None else len(words) - first
        raise measure.MeasureError(f"the logic wrote {found} words from {start_ns:.1f} ns, "
                                   f"expected {count}")
    chosen = words[first:first + count]
    received = word_stream(chosen)
    result = measure.compare_bits(np.asarray(period), received)
    period = np.asarray(period)
    index = (np.arange(received.size) + result["offset"]) % period.size
    wrong = (period[index] != received).reshape(count, WORD_BITS).sum(axis=1)

    # the checker counts only while locked, from its own lock
    lock = next((number for number, word in enumerate(chosen) if word["locked"]), None)
    base = words[first - 1]["checker_errors"] if first > 0 else 0
    rows, total = [], 0
    for number, (word, errors) in enumerate(zip(chosen, wrong)):
        total += int(errors)
        rows.append({"word": number, "time_ns": word["time_ns"], "pid": word["pid"],
                     "pie": word["pie"], "errors": total,
                     "checker_errors": word["checker_errors"] - base})
    return {
        "errors": result["errors"],
        "bits": result["bits"],
        "offset": result["offset"],
        "rows": rows,
        "checker_errors": chosen[-1]["checker_errors"] - base,
        "checker_lock_word": lock,
        "unlocked_after_lock": (sum(1 for word in chosen[lock:] if not word["locked"])
                                if lock is not None else count),
        "off_mission_words": sum(1 for word in chosen if word["state"] != MISSION),
        "pid_span": code_span([word["pid"] for word in chosen]),
        "pie_from_pid": sorted({(word["pie"] - word["pid"]) % CODES for word in chosen}),
        "freq_last": chosen[-1]["freq"],
    }


# Record of the run
def write_record(path, header, rows=(), summary=None, failure=None):
    """The run's CSV file: comment header, one row a word, a summary or a failure line."""
    if not header:
        raise ValueError("a record needs its header lines")
    if (summary is None) == (failure is None):
        raise ValueError("a record ends with either a summary or a failure")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(RECORD_COLUMNS)
        for row in rows:
            writer.writerow([row["word"], f"{row['time_ns']:.3f}", row["pid"], row["pie"],
                             row["errors"], row["checker_errors"]])
        handle.write(f"# result: {summary}\n" if failure is None else f"# failed: {failure}\n")
    return path


def header(options, corner_name, commit):
    return [f"generated by {options.command} on commit {commit} at corner {corner_name}; do not edit",
            f"transistor lane with the logic live in Icarus (d_cosim), {options.channel} channel, "
            f"transmitter at {options.ppm:+.0f} ppm, {options.words} words of {WORD_BITS} bits"]


def summary_of(outcome):
    lock = outcome["checker_lock_word"]
    checker = ("never locked" if lock is None else
               f"locked from word {lock}, counted {outcome['checker_errors']} errors and lost lock "
               f"in {outcome['unlocked_after_lock']} words after that")
    return (f"{outcome['errors']} errors in {outcome['bits']} bits; the logic's PRBS checker "
            f"{checker}; {outcome['off_mission_words']} words out of mission; pid moved over "
            f"{outcome['pid_span']} codes")


def clean(outcome):
    """No bit error, the checker locked with no error and no loss, mission throughout."""
    return (outcome["errors"] == 0 and outcome["checker_lock_word"] is not None
            and outcome["checker_errors"] == 0 and outcome["unlocked_after_lock"] == 0
            and outcome["off_mission_words"] == 0)


def run(corner, options):
    """Block runs, training at 0 ppm, then the lane with its logic live."""
    path, values = corner_run.block_runs(corner)
    result = corner_run.train(path, options.channel, 0.0, corner.folder / "train")
    boost, offset, pid, pie = corner_run.trained_codes(result)
    corner_run.keep(corner.folder, options.channel, result)
    trims = [int(code) for code in result["trims"]]
    phase = int(round(float(result["pid_mean"]) * (1 << FRACTION))) % (CODES << FRACTION)
    print(f"trained codes: boost {boost}, trims {trims}, pid {pid} (circular mean "
          f"{float(result['pid_mean']):.2f}, phase accumulator {phase}), pie {pie}", flush=True)

    vvp = build_logic(corner.folder, boost, trims, phase)
    deck, names, sent = write_deck(corner, options, vvp)
    start, stop = window(options.channel, options.words)
    print(f"lane with its logic live: {options.channel} channel, transmitter at "
          f"{options.ppm:+.0f} ppm, {options.words} words compared from {start * 1e9:.1f} ns, "
          f"run to {stop * 1e9:.1f} ns", flush=True)
    spice.run(deck, corner.folder)

    words = read_words(corner.folder / "words.csv")
    outcome = compare(words, sent[:127], start * 1e9, options.words)
    for row in outcome["rows"]:
        print(f"word {row['word']} at {row['time_ns']:.1f} ns: pid {row['pid']}, pie {row['pie']}, "
              f"errors {row['errors']}, checker {row['checker_errors']}", flush=True)
    table = spice.read_table(corner.folder / "lines.txt", names)
    setup, hold = lane.word_timing(table, corner.vdd, start, stop - lane.FLUSH)
    outcome.update({"word_setup_ns": setup * 1e9, "word_hold_ns": hold * 1e9, "boost": boost,
                    "trims": trims, "pid_trained": pid})
    return outcome


def main(argv):
    options = Options()
    corner = Corner()
    print(f"corner {corner.name}: {corner.vdd} V, {corner.temp} C, lane with its logic live",
          flush=True)
    spice.spiceinit(corner.folder)
    lines = header(options, corner.name, commit_of())
    try:
        outcome = run(corner, options)
    except Exception as error:
        if options.record:
            write_record(options.record, lines, failure=f"{type(error).__name__}: {error}")
        raise

    print(f"lane live: {outcome['errors']} errors in {outcome['bits']} bits over {options.words} "
          "words (transistors, logic in Icarus)", flush=True)
    for name in ("errors", "bits", "checker_errors", "unlocked_after_lock", "off_mission_words",
                 "pid_span", "freq_last", "word_setup_ns", "word_hold_ns"):
        corner_run.show(f"live_{name}", outcome[name])
    if outcome["checker_lock_word"] is None:
        print("the logic's PRBS checker never locked in the compared words", flush=True)
    else:
        corner_run.show("live_checker_lock_word", outcome["checker_lock_word"])
    print("pie less pid over the compared words: "
          + ", ".join(str(step) for step in outcome["pie_from_pid"]), flush=True)
    if options.record:
        path = write_record(options.record, lines, outcome["rows"], summary_of(outcome))
        print(f"record written to {path}", flush=True)
    return 0 if clean(outcome) else 1


def failed(argv):
    """Record a run that stopped before the bench could write its own record."""
    if len(argv) != 5:
        print("usage: python3 -m benches.lane_live failed RECORD CORNER REASON", file=sys.stderr)
        return 2
    write_record(argv[2], header(Options(), argv[3], commit_of()), failure=argv[4])
    return 0


if __name__ == "__main__":
    sys.exit(failed(sys.argv) if sys.argv[1:2] == ["failed"] else main(sys.argv))
