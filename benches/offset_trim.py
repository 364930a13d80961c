"""Residual and offset before trim from the offset bench"""

import os
import pathlib
import sys

import numpy as np

from benches import spice

BOOST_CODES = (0, 7)
PERIOD = 1e-9
# rising edges of clkd and clkdb in the deck
FIRST_EDGE = {"d0": 0.2e-9, "d1": 0.7e-9}


def decisions(t, q, first_edge, period, level):
    """Decision of each clock edge, read just before the next edge."""
    edges = np.arange(first_edge, t[-1] - period, period)
    if edges.size < 3:
        raise spice.SpiceError("ramp too short for three decisions")
    return edges, np.interp(edges + 0.9 * period, t, q) > level


def flip_input(t, q, vla, first_edge, period, level):
    """LA input midway between the last zero and the first one on a rising ramp."""
    edges, ones = decisions(t, q, first_edge, period, level)
    found = np.flatnonzero(ones)
    if found.size == 0:
        raise spice.SpiceError("slicer never decides one on the ramp")
    first = found[0]
    if first == 0:
        raise spice.SpiceError("slicer decides one from the start of the ramp")
    if not ones[first:].all():
        raise spice.SpiceError("slicer decisions on the ramp are not monotonic")
    return float(np.interp(edges[first] - period / 2, t, vla))


def pretrim(residuals_mv, shift_mv):
    """Offset before trim as a source in series with the LA input, in mV."""
    return -(sum(residuals_mv) / len(residuals_mv) + shift_mv)


def over_range(offset_mv, up_mv, down_mv):
    """Offset before trim over the DAC half range that must cancel it, signed."""
    if up_mv <= 0 or down_mv <= 0:
        raise ValueError("DAC half ranges must be positive")
    return offset_mv / down_mv if offset_mv > 0 else offset_mv / up_mv


def summarise(codes):
    """Worst residual, and the offset before trim at the code with the highest DC gain.

    codes maps a boost code to its gain, up_mv, down_mv, shift_mv and the
    residuals of d0 and d1 in mV.
    """
    if not codes:
        raise ValueError("no boost code measured")
    worst = max(abs(value) for code in codes.values() for value in code["residuals_mv"])
    best = max(codes, key=lambda name: codes[name]["gain"])
    chosen = codes[best]
    offset = pretrim(chosen["residuals_mv"], chosen["shift_mv"])
    return {"residual_mv": worst, "pretrim_mv": offset,
            "pretrim_over_range": over_range(offset, chosen["up_mv"], chosen["down_mv"]),
            "pretrim_code": best}


def read_run(folder, vdd):
    """Figures and ramp waveforms that the deck left in its folder."""
    folder = pathlib.Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise spice.SpiceError(f"no log {log}")
    found = spice.figures(log.read_text(errors="replace"))
    codes = {}
    for boost in BOOST_CODES:
        names = {key: f"{key}_c{boost}{unit}" for key, unit in
                 (("dac_up", "_mv"), ("dac_down", "_mv"), ("ctle_dc_gain", ""),
                  ("idle", "_mv"), ("shift", "_mv"))}
        missing = [name for name in names.values() if name not in found]
        if missing:
            raise spice.SpiceError("offset bench printed no " + ", ".join(missing))
        table = spice.read_table(folder / f"ramp_c{boost}.txt", ["sd0", "sd1", "vla"])
        residuals = []
        for slicer in ("d0", "d1"):
            flip = flip_input(table["x"], table["s" + slicer], table["vla"],
                              FIRST_EDGE[slicer], PERIOD, vdd / 2)
            residuals.append(1000 * flip - found[names["idle"]])
        codes[boost] = {"gain": found[names["ctle_dc_gain"]], "up_mv": found[names["dac_up"]],
                        "down_mv": found[names["dac_down"]], "shift_mv": found[names["shift"]],
                        "residuals_mv": residuals}
    return codes


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("offset_trim: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    try:
        codes = read_run(folder, float(vdd))
        result = summarise(codes)
    except (spice.SpiceError, ValueError) as error:
        print(f"offset_trim: {error}", file=sys.stderr)
        return 1
    for boost, code in codes.items():
        for slicer, value in zip(("d0", "d1"), code["residuals_mv"]):
            print(f"residual_{slicer}_c{boost}_mv = {value:.3f}")
        print(f"pretrim_c{boost}_mv = {pretrim(code['residuals_mv'], code['shift_mv']):.3f}")
    print(f"offset before trim taken at boost code {result['pretrim_code']}")
    for name in ("residual_mv", "pretrim_mv", "pretrim_over_range"):
        print(f"{name} = {result[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
