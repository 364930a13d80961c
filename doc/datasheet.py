"""Datasheet generator"""

import argparse
import csv
import fnmatch
import json
import os
import pathlib
import re
import statistics
import subprocess
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import sweeps
from benches.corner_env import ROOT
from model import statistical

CORNERS = ("tt", "ss", "ff")
CODE_UI = 1 / 32
RESIDUAL_LIMIT_MV = 2.0
VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")


class DatasheetError(ValueError):
    pass


# pins of lane_rx in the subcircuit's order: name, pins, direction, use
PINS = [
    ("rxp, rxn", ["rxp", "rxn"], "in", "line after the receive pad and ESD"),
    ("ckip, ckin, ckqp, ckqn", ["ckip", "ckin", "ckqp", "ckqn"], "in",
     "1 GHz I and Q clocks, CML, 0.9 V common mode, 0.6 Vppd, 50 ohm a side"),
    ("iref", ["iref"], "in", "50 uA reference current"),
    ("rst_n", ["rst_n"], "in", "reset of the clock divider, low active, from the logic"),
    ("boost[2:0]", ["boost2", "boost1", "boost0"], "in", "CTLE code, 0 is the lowest boost"),
    ("offset[5:0]", [f"off{bit}" for bit in range(5, -1, -1)], "in",
     "offset DAC code, offset binary, 32 is zero (pins off5 to off0)"),
    ("pid[5:0]", [f"pid{bit}" for bit in range(5, -1, -1)], "in",
     "data interpolator code, 5.625 degrees of the 1 GHz clock a code"),
    ("pie[5:0]", [f"pie{bit}" for bit in range(5, -1, -1)], "in",
     "edge interpolator code, 5.625 degrees of the 1 GHz clock a code"),
    ("d0[3:0], d1[3:0]", [f"{name}_{bit}" for name in ("d0", "d1") for bit in range(3, -1, -1)],
     "out", "data slicer decisions at 250 MHz, CMOS"),
    ("e0[3:0], e1[3:0]", [f"{name}_{bit}" for name in ("e0", "e1") for bit in range(3, -1, -1)],
     "out", "edge slicer decisions at 250 MHz, CMOS"),
    ("clk250", ["clk250"], "out", "word clock to the logic"),
    ("lap, lan", ["lap", "lan"], "out", "LA output, a probe for eye measurements"),
    ("vdd, vss", ["vdd", "vss"], "supply", "1.2 V +-5 %"),
]

# where each row's figure comes from
LANE = "transistors, LA extracted"
AGAINST = "model and transistors, LA extracted"
SOURCES = {
    "lane": {
        "prbs_typical": LANE, "prbs_typical_bits": LANE, "prbs_corners": LANE,
        "prbs_corners_bits": LANE, "la_eye_height": LANE, "la_eye_width": LANE,
        "lane_energy": LANE, "lane_word_setup": LANE, "lane_word_hold": LANE,
        "lane_edge_order": LANE, "prbs_short": LANE, "prbs_short_bits": LANE,
        "model_eye_agreement": AGAINST, "model_ctle_eye_height": AGAINST,
        "model_ctle_eye_width": AGAINST, "model_la_eye_width": AGAINST,
        "model_short_ctle_eye_height": AGAINST, "model_word_agreement": AGAINST,
        "sampling_offset": AGAINST,
        "la_gain": "extracted", "la_bandwidth": "extracted", "la_peaking": "extracted",
        "la_swing": "extracted", "la_tail_margin": "extracted, with saturation replicas",
        "ctle_boost_low": "schematic", "ctle_boost_high": "schematic",
        "ctle_boost_monotonic": "schematic", "ctle_tail_margin": "schematic",
        "pi_inl": "schematic", "pi_monotonic": "schematic", "pi_step_excess": "schematic",
        "pi_step_glitches": "schematic",
        "offset_residual": "LA extracted", "offset_dac_cover": "LA extracted",
        "offset_pretrim_sigma": "LA extracted", "slicer_offset_sigma": "schematic",
        "training_long": "model", "training_short": "model", "retrain_time": "model",
        "ber_estimate": "model, an estimate", "model_bathtub_width": "model, an estimate",
        "logic_failures": "RTL in Icarus", "logic_cases": "RTL in Icarus",
        "flow_route_violations": "logic in the stock flow",
        "flow_setup_slack": "logic in the stock flow",
        "flow_hold_slack": "logic in the stock flow",
    },
    "la": {"la_bandwidth": "extracted, the chain alone into the slicers"},
}

# sweep files: columns, numeric columns, and whether a run may leave them out
SWEEPS = {
    "bathtub_transistor": (("corner", "pid_offset", "pid", "pie", "bits", "errors", "status"),
                           {"pid_offset": int, "pid": int, "pie": int, "bits": int,
                            "errors": int}),
    "prbs31_long_tt": (("piece", "first_bit", "bits", "errors", "status"),
                       {"piece": int, "first_bit": int, "bits": int, "errors": int}),
    "lane_crossed": (("corner", "errors", "bits", "eye_height_mvppd", "eye_width_ui",
                      "model_eye_error_pct", "status"),
                     {"errors": int, "bits": int, "eye_height_mvppd": float,
                      "eye_width_ui": float, "model_eye_error_pct": float}),
    "offset_tt": (("sample", "pretrim_mv", "residual_mv", "status"),
                  {"sample": int, "pretrim_mv": float, "residual_mv": float}),
    "eyes": (("corner", "channel", "eye_height_mvppd", "eye_width_ui", "bits", "errors",
              "status", "plot", "run"),
             {"eye_height_mvppd": float, "eye_width_ui": float, "bits": int, "errors": int}),
    "bathtub_model": (("corner", "channel", "phase_offset_ui", "log10_ber"),
                      {"phase_offset_ui": float, "log10_ber": float}),
    "ber_model": (("corner", "channel", "boost", "pid", "ber_log10", "bathtub_width_ui"),
                  {"boost": int, "pid": int, "ber_log10": float, "bathtub_width_ui": float}),
    "training_seeds": (("corner", "channel", "ppm", "seed", "locked", "train_us", "boost",
                        "status"),
                       {"ppm": int, "seed": int, "locked": int, "train_us": float,
                        "boost": int}),
}
LIVE_COLUMNS = ("word", "time_ns", "pid", "pie", "errors", "checker_errors")
LIVE_NUMBERS = {"word": int, "time_ns": float, "pid": int, "pie": int, "errors": int,
                "checker_errors": int}

# plots: caption and what draws them
PLOTS = {
    "channel_loss.png": ("Channel loss of both channels", "`make plots`"),
    "la_eye_long_tt.png": ("LA output eye, long channel, tt", "the transistor sweeps"),
    "la_eye_long_ss.png": ("LA output eye, long channel, ss", "the transistor sweeps"),
    "la_eye_short_tt.png": ("LA output eye, short channel, tt", "the transistor sweeps"),
    "la_eye_short_ss.png": ("LA output eye, short channel, ss", "the transistor sweeps"),
    "training_long_tt.png": ("Training trace, long channel, tt, +200 ppm",
                             "`make training-plot`"),
    "la_layout.png": ("LA chain layout", "`make la-png`"),
    "bathtub_model.png": ("Model bathtub at the data slicers, long channel, each data slicer's "
                          "offset at 3 sigma of its corner's mismatch runs", "`make bathtub-plot`"),
}
DRAWN = {
    "bathtub_transistor.png": ("Transistor bathtub, errors against the data phase offset",
                               "bathtub_transistor"),
    "bathtub_model_nominal.png": ("Model bathtub, mismatch-free slicer offsets, estimated BER "
                                  "against the sampling phase offset", "bathtub_model"),
}


# inputs
def missing_inputs(paths):
    return [str(path) for path in paths if not pathlib.Path(path).is_file()]


def read_values(path):
    """Figures of a sign-off run's values.csv as {(row, corner): (value, where, unit)}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values file {path}")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != VALUES_COLUMNS:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_COLUMNS)}")
    values = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(VALUES_COLUMNS):
            raise DatasheetError(f"{path} line {number}: {len(row)} fields")
        name, where, text, unit, _ = row
        corner, _, sample = where.split(",")[0].strip().partition(" sample ")
        if not name or corner not in CORNERS:
            raise DatasheetError(f"{path} line {number}: no row or no corner of {CORNERS}")
        try:
            value = sweeps.number({"value": text}, "value", float, f"{path} line {number}: ")
        except sweeps.SweepError as error:
            raise DatasheetError(str(error)) from None

        # a mismatch row gives one figure a sample, kept as a list for the row's worst
        if sample:
            if not sample.strip().isdigit():
                raise DatasheetError(f"{path} line {number}: sample {sample!r} is not a number")
            found = values.setdefault((name, corner), ([], f"{corner}, samples", unit))
            if not isinstance(found[0], list):
                raise DatasheetError(f"{path} line {number}: {name} at {corner} twice")
            found[0].append(value)
            continue

        # a mean +-3 sigma row gives both edges of its band on two lines
        found = values.get((name, corner))
        if found and "3sigma" in where and found[1] == where.strip() and not (
                isinstance(found[0], list) and len(found[0]) > 1):
            values[(name, corner)] = ([found[0], value], found[1], unit)
            continue
        if found:
            raise DatasheetError(f"{path} line {number}: {name} at {corner} twice")
        values[(name, corner)] = (value, where.strip(), unit)
    if not values:
        raise DatasheetError(f"{path}: no figures")
    return values


def load_config(path, root=ROOT):
    """Corners and specification rows of a configuration and the files it includes."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no configuration {path}")
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners, specs = [], []
    if config.get("include"):
        corners, specs = load_config(pathlib.Path(root) / config["include"], root)
    corners += config.get("corner", [])
    specs += config.get("spec", [])
    return corners, specs


def read_pending(path):
    """Keys and reasons of the pending list."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no pending list {path}")
    pending = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        pending[key] = reason.strip()
    return pending


def pending_reason(pending, config, row):
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) >= 3 and parts[1] == "spec" and fnmatch.fnmatch(config, parts[0]) \
                and fnmatch.fnmatch(row, parts[2]):
            return reason
    return None


# results table
def fmt(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{fmt(low)} to {fmt(high)}{unit}"
    if low is not None:
        return f"at least {fmt(low)}{unit}"
    if high is not None:
        return f"at most {fmt(high)}{unit}"
    return "reported"


def meets(spec, value):
    low, high = spec.get("min"), spec.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def row_status(spec, figures, reason):
    """Status of a row from its figures at each of its corners ({corner: value or None})."""
    limited = spec.get("min") is not None or spec.get("max") is not None
    absent = [corner for corner, value in figures.items() if value is None]
    failed = [corner for corner, value in figures.items()
              if value is not None and limited and not meets(spec, value)]
    words = []
    if failed:
        words.append(f"not met at {', '.join(failed)}")
    if absent:
        words.append(f"no figure at {', '.join(absent)}")
    if not words:
        words.append("met" if limited else "reported")
    status = "; ".join(words)
    if spec.get("stretch"):
        status = f"stretch, {status}"
    if reason is not None:
        status = f"**pending**: {status} ({reason})" if failed or absent else \
            f"{status}, still on the pending list ({reason})"
    elif failed or absent:
        status = f"**{status}**"
    return status


def worst_sample(spec, found):
    """A figure, or the worst of a row's samples against its limit."""
    if not isinstance(found, list):
        return found
    if "max" in spec and "min" in spec:
        return min(found, key=lambda value: min(spec["max"] - value, value - spec["min"]))
    if "max" in spec:
        return max(found)
    if "min" in spec:
        return min(found)
    raise DatasheetError(f"row {spec['name']} gives samples but has no limit to pick a worst by")


def results_rows(config, corners, specs, values, pending):
    """Table rows of one configuration: row, limit, a figure a corner, source, bench, status."""
    sources = SOURCES[config]
    table = []
    names = {spec["name"] for spec in specs}
    unknown = sorted({name for name, _ in values} - names)
    if unknown:
        raise DatasheetError(f"{config}: figures of rows the configuration does not hold: "
                             f"{', '.join(unknown)}")
    for spec in specs:
        if spec["name"] not in sources:
            raise DatasheetError(f"{config}: row {spec['name']} has no source")
        own = spec.get("corners", corners)
        figures = {corner: worst_sample(spec, values.get((spec["name"], corner), (None,))[0])
                   for corner in own}
        cells = []
        for corner in CORNERS:
            if corner not in own:
                cells.append("")
            elif figures[corner] is None:
                cells.append("none")
            else:
                found, where, _ = values[(spec["name"], corner)]
                note = where.partition(",")[2].strip()
                if note == "samples":
                    note = f"worst of {len(found)} samples"
                elif isinstance(found, list):
                    note += f", from {fmt(min(found))} to {fmt(max(found))}"
                cells.append(fmt(figures[corner]) + (f" ({note})" if note else ""))
        about = spec.get("about", spec["name"])
        table.append([about[0].upper() + about[1:], limit_text(spec)] + cells
                     + [sources[spec["name"]], spec["figure"].split(".")[0],
                        row_status(spec, figures, pending_reason(pending, config, spec["name"]))])
    return table


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        if len(row) != len(header):
            raise DatasheetError(f"table row {row} does not fit {header}")
        lines.append("| " + " | ".join(str(cell).replace("|", "/") for cell in row) + " |")
    return "\n".join(lines)


# sweeps
def read_sweep(path, name):
    """Comments and rows of a sweep file, numbers converted; a failed row may leave them out."""
    columns, numbers = SWEEPS[name] if name in SWEEPS else (LIVE_COLUMNS, LIVE_NUMBERS)
    has_status = "status" in columns
    comments, records = sweeps.read(path, columns, optional=tuple(numbers) if has_status else ())
    rows = []
    for line, record in enumerate(records, start=1):
        row = dict(record)
        ok = not has_status or record["status"].strip().lower() == "ok"
        for column, kind in numbers.items():
            if not record[column].strip():
                if ok:
                    raise sweeps.SweepError(f"{pathlib.Path(path).name} row {line}: {column} "
                                            "empty in a row whose status is ok")
                row[column] = None
                continue
            row[column] = sweeps.number(record, column, kind,
                                        f"{pathlib.Path(path).name} row {line}: ")
        row["ok"] = ok
        rows.append(row)
    if not comments[0].startswith("generated by"):
        raise sweeps.SweepError(f"{pathlib.Path(path).name}: the first comment does not name "
                                "the command and commit that made it")
    return comments, rows


def command_of(comments):
    """The command and commit named in a sweep file's first comment line."""
    match = re.match(r"generated by (.+?) \((.+)\) on commit (.+?); do not edit$", comments[0])
    if match:
        return match.group(2), match.group(3)

    # a smaller run names its own command and says that it is one
    match = re.match(r"generated by (.+?), (a trial smaller than .+?), on commit (.+?); "
                     r"do not edit$", comments[0])
    if match:
        return f"{match.group(1)} ({match.group(2)})", match.group(3)

    # a lane-live record names its make command and its corner
    match = re.match(r"generated by (make .+?) on commit (\S+) at corner \S+; do not edit$",
                     comments[0])
    if not match:
        raise sweeps.SweepError(f"first comment line unreadable: {comments[0]}")
    return match.group(1), match.group(2)


def error_free_span(offsets, errors):
    """Widest run of neighbouring offsets, in offset order, whose errors are all 0.

    errors holds None for a failed run, which breaks a run. Returns the first
    and last offset of that run, or None when every offset has errors.
    """
    if len(offsets) != len(errors) or not offsets:
        raise DatasheetError("a bathtub needs one error count for each offset")
    if len(set(offsets)) != len(offsets):
        raise DatasheetError("a bathtub holds an offset twice")
    order = sorted(range(len(offsets)), key=lambda index: offsets[index])
    best, start = None, None
    for position, index in enumerate(order + [None]):
        clean = index is not None and errors[index] == 0
        if clean and start is None:
            start = position
        elif not clean and start is not None:
            if best is None or offsets[order[position - 1]] - offsets[order[start]] > best[1] - best[0]:
                best = (offsets[order[start]], offsets[order[position - 1]])
            start = None
    return best


def transistor_bathtub(rows):
    """Per corner: offsets, bits, error-free span (codes) and its width (UI), failed runs."""
    table = {}
    for row in rows:
        table.setdefault(row["corner"], []).append(row)
    summary = []
    for corner, points in table.items():
        offsets = [row["pid_offset"] for row in points]
        errors = [row["errors"] if row["ok"] else None for row in points]
        span = error_free_span(offsets, errors)
        bits = sorted({row["bits"] for row in points if row["bits"] is not None})
        summary.append({
            "corner": corner, "offsets": (min(offsets), max(offsets)), "bits": bits,
            "span": span, "width_ui": 0.0 if span is None else (span[1] - span[0]) * CODE_UI,
            "failed": [f"{row['pid_offset']}: {row['status']}" for row in points if not row["ok"]],
        })
    return summary


def offset_summary(rows):
    """Pre-trim mean and sigma, largest residual magnitude, samples over the limit, failures."""
    done = [row for row in rows if row["ok"]]
    if len(done) < 2:
        raise DatasheetError("the offset sweep needs two or more finished samples")
    pretrim = [row["pretrim_mv"] for row in done]
    residual = [row["residual_mv"] for row in done]
    worst = max(done, key=lambda row: abs(row["residual_mv"]))
    return {
        "samples": len(rows), "done": len(done),
        "pretrim_mean": statistics.fmean(pretrim), "pretrim_sigma": statistics.stdev(pretrim),
        "residual_sigma": statistics.stdev(residual),
        "worst_residual": abs(worst["residual_mv"]), "worst_sample": worst["sample"],
        "over": sum(abs(value) > RESIDUAL_LIMIT_MV for value in residual),
        "failed": [f"{row['sample']}: {row['status']}" for row in rows if not row["ok"]],
    }


def training_summary(rows):
    """Per corner, channel and offset: trainings, locks, least, median and greatest time."""
    groups = {}
    for row in rows:
        groups.setdefault((row["corner"], row["channel"], row["ppm"]), []).append(row)
    summary = []
    for (corner, channel, ppm), runs in groups.items():
        times = [row["train_us"] for row in runs if row["ok"] and row["locked"]]
        summary.append({
            "corner": corner, "channel": channel, "ppm": ppm, "runs": len(runs),
            "locked": len(times),
            "least": min(times) if times else None,
            "median": statistics.median(times) if times else None,
            "greatest": max(times) if times else None,
            "slowest_seed": max((row for row in runs if row["ok"] and row["locked"]),
                                key=lambda row: row["train_us"])["seed"] if times else None,
            "boosts": sorted({row["boost"] for row in runs if row["boost"] is not None}),
            "failed": [f"seed {row['seed']}: {row['status']}" for row in runs if not row["ok"]],
        })
    return summary


def prbs31_summary(rows):
    done = [row for row in rows if row["ok"]]
    return {"pieces": len(rows), "done": len(done), "bits": sum(row["bits"] for row in done),
            "errors": sum(row["errors"] for row in done),
            "failed": [f"piece {row['piece']}: {row['status']}" for row in rows if not row["ok"]]}


def live_summary(rows):
    return {"words": len(rows), "start_ns": rows[0]["time_ns"], "end_ns": rows[-1]["time_ns"],
            "pid": (min(row["pid"] for row in rows), max(row["pid"] for row in rows)),
            "pie": (min(row["pie"] for row in rows), max(row["pie"] for row in rows)),
            "errors": max(row["errors"] for row in rows),
            "words_with_errors": sum(row["errors"] > 0 for row in rows)}


def model_bathtubs(rows):
    """Curves of the model bathtub by (corner, channel), phases rising."""
    curves = {}
    for row in rows:
        curves.setdefault((row["corner"], row["channel"]), []).append(
            (row["phase_offset_ui"], row["log10_ber"]))
    result = {}
    for key, points in curves.items():
        points.sort()
        phases = np.array([point[0] for point in points])
        values = np.array([point[1] for point in points])
        result[key] = (phases, values, statistical.bathtub_width(phases, values))
    return result


# plots
def draw_transistor_bathtub(rows, path):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    corners = {}
    for row in rows:
        if row["ok"]:
            corners.setdefault(row["corner"], []).append(row)
    for corner, points in corners.items():
        points.sort(key=lambda row: row["pid_offset"])
        phase = [row["pid_offset"] * CODE_UI for row in points]
        ratio = [max(row["errors"], 0.5) / row["bits"] for row in points]
        axes.semilogy(phase, ratio, "o-", markersize=3, label=corner)
    axes.set_xlabel("data phase offset from the trained code (UI)")
    axes.set_ylabel("errors over bits")
    axes.set_title("Transistor lane (0 errors drawn at half an error)", fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def draw_model_bathtub(curves, path):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for (corner, channel), (phases, values, _) in sorted(curves.items()):
        axes.plot(phases, values, label=f"{corner}, {channel}")
    axes.axhline(-12, color="0.5", linewidth=0.8, linestyle="--")
    axes.set_ylim(-30, 0)
    axes.set_xlabel("sampling phase offset from the trained phase (UI)")
    axes.set_ylabel("log10 BER, estimate")
    axes.set_title("Model, 1 mV rms noise and 0.02 UI rms jitter", fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# document
def subckt_pins(path):
    """Pins of lane_rx in its subcircuit line."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no netlist {path}")
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        if re.match(r"\.subckt\s+lane_rx\s", line, re.I):
            words = line.split()[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return words
    raise DatasheetError(f"{path}: no .subckt lane_rx")


def pin_rows(pins):
    listed = [pin for _, members, _, _ in PINS for pin in members]
    if listed != pins:
        raise DatasheetError("the pin table does not hold the pins of lane_rx in their order: "
                             f"{' '.join(pins)}")
    return [[name, direction, use] for name, _, direction, use in PINS]


def sweep_section(title, comments, text, table, failures):
    command, commit = command_of(comments)
    lines = [f"### {title}", "", text, "", f"Made by `{command}` on commit {commit}."]
    notes = [comment for comment in comments[1:] if not comment.startswith("failed:")]
    if notes:
        lines += ["", "Notes in the file:", ""] + [f"- {note}" for note in notes]
    failures = failures + [comment[len("failed:"):].strip() for comment in comments
                           if comment.startswith("failed:")]
    lines += ["", table, ""]
    if failures:
        lines += ["**Failed runs**, recorded in the file:", ""] + [f"- {item}" for item in failures]
        lines.append("")
    return lines


def run_note(values_paths):
    """Verdicts of the runs whose values are read, from report.json beside each spec folder."""
    found, absent = [], []
    for values_path in values_paths:
        report = pathlib.Path(values_path).parent.parent / "report.json"
        if not report.is_file():
            absent.append(f"`{shown(values_path)}`")
            continue
        try:
            data = json.loads(report.read_text())
            found.append(f"`{shown(report)}` gives configuration {data['name']} the verdict "
                         f"SIGNOFF {data['verdict']} (signoff {data['version']}).")
        except (ValueError, KeyError) as error:
            raise DatasheetError(f"{report}: unreadable ({error})") from None
    if absent:
        found.append(f"No report.json lies beside {' or '.join(absent)}, so the verdict of "
                     "that run is not given here.")
    return " ".join(found)


def shown(path):
    """A path as the reader knows it: from the project's root where it lies inside."""
    path = pathlib.Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


def last_commit(path):
    """Commit that last changed a file, or a note that git does not hold it."""
    try:
        found = subprocess.run(["git", "log", "-1", "--format=%h", "--", str(path)], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        found = ""
    return f"last changed in commit {found}" if found else "not committed"


def relative(path, start):
    return pathlib.Path(os.path.relpath(pathlib.Path(path).resolve(), pathlib.Path(start).resolve()))


DIAGRAM = """\
rxp/rxn - rx_term - ctle (2 stages) -+- la (3 cells) -+- slicer d0 - demux - d0[3:0]
                                     |                +- slicer d1 - demux - d1[3:0]
                        offset_dac --+                +- slicer e0 - demux - e0[3:0]
                                                      +- slicer e1 - demux - e1[3:0]
ckip/ckin/ckqp/ckqn -+- pi data - clkd/clkdb - d0, d1, demuxes, clkdiv - clk250
                     +- pi edge - clke/clkeb - e0, e1
iref - bias - every tail current"""

# the lane inside the specification's ranges where it does not work yet
SS_COLD_FAILS = ("The lane fails at ss_cold (ss, 1.14 V, 0 C), because the interpolator does not "
                 "start there (signoff/pending).")

# what fails in the lane when a crossed-corner run stops with a recorded message
CROSSED_CAUSES = {
    "the start-up code does not stand still": "the interpolator does not start",
}


def crossed_status(status):
    """Status of a crossed-corner lane run: a failure with a known cause names what fails."""
    if not status.startswith("failed:"):
        return status
    causes = [cause for message, cause in CROSSED_CAUSES.items() if message in status]
    return f"fails: {causes[0]}" if len(causes) == 1 else status


CHANNELS = [
    ["short", "30 cm FR4 trace", "4 dB"],
    ["long", "two 15 cm FR4 traces, two connectors and 6 m of 32 AWG twinax", "16 dB"],
]


def required(args):
    """Every input that the datasheet needs, but the optional lane runs with the RTL."""
    sweeps_folder, plots = pathlib.Path(args.sweeps), pathlib.Path(args.plots)
    paths = [args.values, args.la_values, args.pending, args.lane_config, args.la_config,
             args.netlist]
    paths += [sweeps_folder / f"{name}.csv" for name in SWEEPS]
    paths += [plots / name for name in PLOTS]
    return paths


def design_lines():
    return [
        "## Design", "",
        "flatgain_rx is a 2 Gb/s NRZ receiver lane in IHP SG13G2 1.2 V CMOS, from the pads to a "
        "16-bit word, for links between accelerators over board traces and copper cable. Its "
        "gain chain has no inductor. A two-stage RC-degenerated CTLE sets the boost, and three "
        "limiting cells widen their bandwidth with active feedback and negative-capacitance "
        "compensation. Clocking is half rate. Two CML phase interpolators turn the 1 GHz I and Q "
        "clocks into a data clock and an edge clock, four StrongARM slicers sample the LA output, "
        "and four 1:4 demuxes hand 16 lines at 250 MHz to the training logic, which forms a "
        "16-bit data word and 16 edge bits at 125 MHz.", "",
        "```", DIAGRAM, "```", "",
        "The logic trains the lane from reset. It waits for the bias, trims the offset DAC for "
        "each of the 8 boost codes with the far end idle, acquires the phase with a bang-bang "
        "CDR, picks the boost code with the widest edge margin and locks to PRBS7 or PRBS31. You "
        "must keep the far end idle until calibration ends, because a busy line makes "
        "calibration wait and, after its time-out, set cal_fail. After lock the CDR keeps "
        "tracking, and a retrain command starts training again at the boost search.", "",
    ]


def conditions_lines(corners):
    vdds = [float(corner["vdd"]) for corner in corners]
    temps = [float(corner["temp"]) for corner in corners]
    nominal = [corner for corner in corners if corner["name"] == "tt"]
    if not nominal:
        raise DatasheetError("the configuration has no tt corner")
    table = [
        ["Data rate", "2 Gb/s NRZ"],
        ["Supply (vdd)", f"{float(nominal[0]['vdd']):g} V, from {min(vdds):g} to {max(vdds):g} V"],
        ["Junction temperature", f"{min(temps):g} to {max(temps):g} C"],
        ["Clocks (ckip, ckin, ckqp, ckqn)",
         "1 GHz I and Q, CML, 0.9 V common mode, 0.6 Vppd, 50 ohm a side"],
        ["Reference current (iref)", "50 uA"],
        ["Word clock (clk250)", "250 MHz, 16 lines of 4 bits from each slicer"],
        ["Transmitter at the far end", "100 ohm differential, 800 mVppd, 60 ps edges, 200 fF pad"],
        ["Pads", "200 fF and the kit's ESD diodes at both ends of the channel"],
    ]
    corner_rows = [[corner["name"], corner["process"], f"{float(corner['vdd']):g} V",
                    f"{float(corner['temp']):g} C",
                    ", ".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))]
                   for corner in corners]
    return [
        "## Operating conditions", "",
        "You must run the lane within the conditions below. " + SS_COLD_FAILS + " Every result "
        "in this datasheet is from one of the corners in the second table, unless a sweep names "
        "a crossed corner.", "",
        markdown_table(["Condition", "Value"], table), "",
        markdown_table(["Corner", "Process", "vdd", "Temperature", "Resistors, capacitors, HBT"],
                       corner_rows), "",
        "The channels are the project's own scikit-rf models with skin and dielectric loss, and "
        "no compliance with a standard is claimed.", "",
        markdown_table(["Channel", "Build", "Loss at 1 GHz"], CHANNELS), "",
    ]


def results_lines(args, lane, la):
    header = ["Row", "Limit", "tt", "ss", "ff", "Source", "Bench", "Status"]
    return [
        "## Results", "",
        "The tables give every row of the specification at each corner, from the sign-off run "
        f"named at the top ({args.run}). The figures are read from `{shown(args.values)}` "
        f"(signoff/lane.toml) and `{shown(args.la_values)}` (signoff/la.toml). "
        + run_note([args.values, args.la_values]), "",
        "The Source column says whether a figure comes from the model, the schematic or the LA "
        "chain extracted from its layout (capacitance only), and the Bench column names the "
        "bench that printed it. A row that is not met, or that has no figure at one of its "
        "corners, is marked in bold, and a row on the pending list (signoff/pending) gives its "
        "reason. An empty cell is a corner that the row does not run. Stretch rows gate "
        "nothing. A mismatch row gives the statistic named beside its figure. A BER is a model "
        "estimate with 1 mV rms input noise and 0.02 UI rms random jitter, and a lane run "
        "proves no low error rate, so its bit count is given.", "",
        "### Lane", "", markdown_table(header, lane), "",
        "### LA chain alone", "", markdown_table(header, la), "",
    ]


def range_text(pair):
    return f"{pair[0]} to {pair[1]}"


def sweeps_lines(args, draw_folder):
    folder = pathlib.Path(args.sweeps)
    read = {name: read_sweep(folder / f"{name}.csv", name) for name in SWEEPS}
    lines = [
        "## Long sweeps", "",
        "The sweeps below are long runs outside CI. `make sweeps` runs them and records their "
        "results, failures too, in `doc/sweeps/`, and each section names the command and commit "
        "that made its file.", "",
    ]

    # transistor bathtub
    comments, rows = read["bathtub_transistor"]
    summary = transistor_bathtub(rows)
    table = [[item["corner"], range_text(item["offsets"]),
              ", ".join(str(bits) for bits in item["bits"]) or "none",
              "none" if item["span"] is None else range_text(item["span"]),
              fmt(item["width_ui"])] for item in summary]
    failures = [f"{item['corner']}, offset {text}" for item in summary for text in item["failed"]]
    lines += sweep_section(
        "Transistor bathtub", comments,
        "The whole transistor lane runs at its trained codes with the data interpolator moved "
        "by pid_offset codes, and the errors are counted at each offset. One "
        "code is 1/32 UI (15.6 ps). The error-free offsets are the widest run of neighbouring "
        "offsets with no error, and the width is the distance between its ends.",
        markdown_table(["Corner", "Offsets run (codes)", "Bits a point", "Error-free offsets "
                        "(codes)", "Error-free width (UI)"], table), failures)

    # PRBS31
    comments, rows = read["prbs31_long_tt"]
    item = prbs31_summary(rows)
    lines += sweep_section(
        "PRBS31 on the long channel at tt", comments,
        "The transistor lane carries PRBS31 on the long channel at tt in pieces, each a run of "
        "its own that starts first_bit bits into the pattern.",
        markdown_table(["Pieces", "Finished", "Bits compared", "Errors"],
                       [[item["pieces"], item["done"], item["bits"], item["errors"]]]),
        item["failed"])

    # crossed corners
    comments, rows = read["lane_crossed"]
    table = [[row["corner"], "" if row["errors"] is None else row["errors"],
              "" if row["bits"] is None else row["bits"],
              "" if row["eye_height_mvppd"] is None else fmt(row["eye_height_mvppd"]),
              "" if row["eye_width_ui"] is None else fmt(row["eye_width_ui"]),
              "" if row["model_eye_error_pct"] is None else fmt(row["model_eye_error_pct"]),
              crossed_status(row["status"])] for row in rows]
    lines += sweep_section(
        "Lane at the crossed corners", comments,
        "The whole transistor lane on the long channel at the crossed corners, on the codes "
        "that the logic trained on the model of the same corner.",
        markdown_table(["Corner", "Errors", "Bits", "Eye height (mVppd)", "Eye width (UI)",
                        "Model eye error (%)", "Status"], table), [])

    # offset
    comments, rows = read["offset_tt"]
    item = offset_summary(rows)
    lines += sweep_section(
        "Offset over mismatch samples at tt", comments,
        "The offset bench with the kit's mismatch, one sample a run, gives the offset at the LA "
        "input before trim and the residual after it.",
        markdown_table(["Samples", "Finished", "Before trim, mean (mV)", "Before trim, sigma "
                        "(mV)", "Residual, sigma (mV)", "Largest residual (mV)",
                        f"Residuals over {RESIDUAL_LIMIT_MV:g} mV"],
                       [[item["samples"], item["done"], fmt(item["pretrim_mean"]),
                         fmt(item["pretrim_sigma"]), fmt(item["residual_sigma"]),
                         f"{fmt(item['worst_residual'])} (sample {item['worst_sample']})",
                         item["over"]]]), item["failed"])

    # eyes
    comments, rows = read["eyes"]
    table = [[row["corner"], row["channel"]]
             + ["" if row[name] is None else fmt(row[name])
                for name in ("eye_height_mvppd", "eye_width_ui")]
             + ["" if row[name] is None else row[name] for name in ("bits", "errors")]
             + [row["status"]] for row in rows]
    lines += sweep_section(
        "LA output eyes", comments,
        "The LA output eye of the transistor lane on both channels.",
        markdown_table(["Corner", "Channel", "Eye height (mVppd)", "Eye width (UI)", "Bits",
                        "Errors", "Status"], table), [])

    # lane with the RTL in the loop
    lines += ["### Lane with the RTL in the loop", ""]
    live = sorted(folder.glob("lane_live_*_*.csv"))
    if not live:
        lines += ["No run of the transistor lane with the RTL in the loop is recorded "
                  "(`doc/sweeps/lane_live_CHANNEL_CORNER.csv`).", ""]
    else:
        table, commands = [], []
        for path in live:
            comments, rows = read_sweep(path, "lane_live")
            command, commit = command_of(comments)
            item = live_summary(rows)
            commands.append(f"`{path.name}` was made by `{command}` on commit {commit}.")
            table.append([path.stem[len("lane_live_"):].replace("_", ", "), item["words"],
                          f"{fmt(item['start_ns'])} to {fmt(item['end_ns'])}",
                          range_text(item["pid"]), range_text(item["pie"]), item["errors"],
                          item["words_with_errors"]])
        lines += ["The transistor lane runs with the logic's RTL closing the loop, word by word. "
                  "The error column is the greatest count in the file.", ""] + commands + [""]
        lines += [markdown_table(["Channel, corner", "Words", "Time (ns)", "pid", "pie",
                                  "Errors", "Words with errors"], table), ""]

    # model sweeps
    comments, rows = read["ber_model"]
    bathtub_comments, bathtub_rows = read["bathtub_model"]
    curves = model_bathtubs(bathtub_rows)
    table = [[row["corner"], row["channel"], row["boost"], row["pid"], fmt(row["ber_log10"]),
              fmt(row["bathtub_width_ui"]),
              fmt(curves[(row["corner"], row["channel"])][2])
              if (row["corner"], row["channel"]) in curves else "none"] for row in rows]
    lines += sweep_section(
        "Model BER estimate and bathtub", comments,
        "The model, built from each corner's own block runs, trains at 0 ppm, and the BER of "
        "the two data slicers is estimated on the trained codes. The bathtub moves the "
        "sampling instant from the trained phase, and its width is taken at an estimated BER "
        "of 1e-12. Both data slicers keep the mismatch-free offset of the block runs, so the "
        "width is not the model_bathtub_width row, which takes each slicer's offset at 3 sigma "
        "as the plot of `make bathtub-plot` does.",
        markdown_table(["Corner", "Channel", "Boost", "pid", "log10 BER", "Width at 1e-12 "
                        "(UI)", "Width from the bathtub file (UI)"], table), [])
    command, commit = command_of(bathtub_comments)
    lines += [f"The bathtub curves (`bathtub_model.csv`) were made by `{command}` on commit "
              f"{commit}.", ""]

    comments, rows = read["training_seeds"]
    table = [[item["corner"], item["channel"], f"{item['ppm']:+d}", item["runs"], item["locked"],
              "none" if item["least"] is None else f"{item['least']:.3f}",
              "none" if item["median"] is None else f"{item['median']:.3f}",
              "none" if item["greatest"] is None else
              f"{item['greatest']:.3f} (seed {item['slowest_seed']})",
              ", ".join(str(code) for code in item["boosts"])]
             for item in training_summary(rows)]
    failures = [f"{item['corner']}, {item['channel']}, {item['ppm']:+d} ppm, {text}"
                for item in training_summary(rows) for text in item["failed"]]
    lines += sweep_section(
        "Training over seeds", comments,
        "The logic trains from reset to PRBS lock on the model of each corner at +-200 ppm, "
        "once for each seed. The seed draws the model's input noise and random jitter.",
        markdown_table(["Corner", "Channel", "ppm", "Trainings", "Locked", "Least (us)",
                        "Median (us)", "Greatest (us)", "Boost codes"], table), failures)

    draw_transistor_bathtub(read["bathtub_transistor"][1], draw_folder / "bathtub_transistor.png")
    draw_model_bathtub(curves, draw_folder / "bathtub_model_nominal.png")
    return lines, {name: comments for name, (comments, _) in read.items()}


def plots_lines(args, out_folder, sweep_comments):
    lines = ["## Plots", ""]
    for name, (caption, maker) in PLOTS.items():
        path = pathlib.Path(args.plots) / name
        lines += [f"![{caption}]({relative(path, out_folder).as_posix()})", "",
                  f"{caption}, drawn by {maker} (`{shown(path)}`, {last_commit(path)}).", ""]
    for name, (caption, source) in DRAWN.items():
        command, commit = command_of(sweep_comments[source])
        lines += [f"![{caption}]({name})", "",
                  f"{caption}, drawn by this generator from `{source}.csv`, which `{command}` "
                  f"made on commit {commit}.", ""]
    return lines


def build(args):
    """Write the datasheet and its two bathtub plots; raise on any missing or garbled input."""
    missing = missing_inputs(required(args))
    if not args.run or not args.run.strip():
        missing.insert(0, 'RUN, the sign-off run that the figures are from (make datasheet '
                       'RUN="clean-clone CI run of abc1234")')
    if missing:
        raise DatasheetError("missing inputs:\n  " + "\n  ".join(missing))
    out = pathlib.Path(args.out)
    out_folder = out.parent
    out_folder.mkdir(parents=True, exist_ok=True)

    print("reading the sign-off figures and configurations", flush=True)
    pending = read_pending(args.pending)
    corners, lane_specs = load_config(args.lane_config)
    la_corners, la_specs = load_config(args.la_config)
    lane = results_rows("lane", [corner["name"] for corner in corners], lane_specs,
                        read_values(args.values), pending)
    la = results_rows("la", [corner["name"] for corner in la_corners], la_specs,
                      read_values(args.la_values), pending)
    pins = pin_rows(subckt_pins(args.netlist))

    print("reading the sweeps and drawing the bathtubs", flush=True)
    sweep_text, sweep_comments = sweeps_lines(args, out_folder)

    inputs = [shown(path) for path in (args.values, args.la_values, args.lane_config,
                                       args.la_config, args.pending, args.netlist)]
    inputs += [f"{shown(args.sweeps)}/*.csv", f"{shown(args.plots)}/*.png"]
    lines = [
        "# flatgain_rx datasheet", "",
        f"*Generated by `make datasheet` (`python3 -m doc.datasheet`) for the {args.run}, from "
        + ", ".join(f"`{item}`" for item in inputs)
        + ". Do not edit it: run `make datasheet RUN=...` again.*", "",
    ]
    lines += design_lines()
    lines += ["## Pins", "",
              f"The pins are those of the `lane_rx` subcircuit (`{shown(args.netlist)}`), in its "
              "order. "
              "Each code changes by one step a logic cycle.", "",
              markdown_table(["Pin", "Direction", "Use"], pins), ""]
    lines += conditions_lines(corners)
    lines += results_lines(args, lane, la)
    lines += sweep_text
    lines += plots_lines(args, out_folder, sweep_comments)
    out.write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {out}", flush=True)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet from a sign-off run's "
                                     "figures, the sweeps and the plots")
    parser.add_argument("--run", required=True, help="the sign-off run, with its commit")
    parser.add_argument("--values", default="build/signoff/lane/spec/values.csv")
    parser.add_argument("--la-values", default="build/signoff/la/spec/values.csv")
    parser.add_argument("--lane-config", default="signoff/lane.toml")
    parser.add_argument("--la-config", default="signoff/la.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--netlist", default="spice/lane_rx.sp")
    parser.add_argument("--sweeps", default="doc/sweeps")
    parser.add_argument("--plots", default="doc")
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    try:
        build(args)
    except (DatasheetError, sweeps.SweepError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
