"""Residual and offset before trim from the offset bench"""

import os
import pathlib
import sys
from dataclasses import dataclass

from benches import spice

BOOST_CODES = (0, 7)
SLICERS = ("d0", "d1")
DAC_BITS = 6
# LA output at DC beyond which the deck takes a decision from its sign
DC_MARGIN_MV = 100.0
# widest flip bracket accepted
RESOLUTION_MV = 0.25
# least StrongARM output difference at the end of evaluation that counts as a decision
RESOLVED_V = 0.001
FIELDS = ["dac", "aim_mv", "vla_mv", "la_mv", "s0", "s1"]


@dataclass
class Decision:
    kind: str
    dac: int
    aim_mv: float
    vla_mv: float
    la_mv: float
    split: dict


def parse_decisions(text):
    """Decision lines of the deck, by boost code, in the order they were made."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "decision":
            continue
        garbled = spice.SpiceError(f"garbled decision line: {line.strip()}")
        if len(words) != 15 or words[3::2] != FIELDS or words[2] not in ("search", "probe"):
            raise garbled
        if not words[1].startswith("c"):
            raise garbled
        try:
            boost = int(words[1][1:])
            dac = int(words[4])
            aim_mv, vla_mv, la_mv = (float(words[index]) for index in (6, 8, 10))
            split = {slicer: None if value == "-" else float(value)
                     for slicer, value in zip(SLICERS, (words[12], words[14]))}
        except ValueError:
            raise garbled from None
        found.setdefault(boost, []).append(Decision(words[2], dac, aim_mv, vla_mv, la_mv, split))
    return found


def decided_one(decision, slicer):
    """One or zero for a slicer, from its StrongARM outputs or from the LA output at DC."""
    split = decision.split[slicer]
    if split is None:
        if abs(decision.la_mv) < DC_MARGIN_MV:
            raise spice.SpiceError(f"no {slicer} decision at DAC code {decision.dac} "
                                   f"with the LA output {decision.la_mv:.1f} mV from zero")
        return decision.la_mv > 0
    if abs(split) < RESOLVED_V:
        raise spice.SpiceError(f"{slicer} undecided ({1000 * split:.2f} mV across its "
                               f"StrongARM) at DAC code {decision.dac}")
    return split > 0


def replay_search(decisions):
    """Trim that the logic's rule gives from the search's decisions.

    The search runs once on each data slicer in turn: a bit is kept where
    that slicer decided zero, so each pass ends one code below the slicer's
    own flip. The trim is the code halfway between the two, rounded up, so
    that neither slicer keeps the whole spread between their flips. The
    second search tries the first's codes for as long as d1 decided as d0
    did, so the deck logs a step of it only from where the two part; up to
    there d1's decisions are read from the first search's steps.
    """
    steps = [decision for decision in decisions if decision.kind == "search"]
    if len(steps) < DAC_BITS:
        raise spice.SpiceError(f"{len(steps)} search steps, fewer than the first search's "
                               f"{DAC_BITS}")
    first, rest = steps[:DAC_BITS], steps[DAC_BITS:]
    found = []
    for number, slicer in enumerate(SLICERS):
        code = 0
        # the second search is on the first's codes until d1 decides otherwise than d0
        same = number > 0
        for index, bit in enumerate(range(DAC_BITS - 1, -1, -1)):
            trial = code + 2 ** bit
            if number == 0 or same:
                step = first[index]
                same = same and decided_one(step, SLICERS[1]) == decided_one(step, SLICERS[0])
            elif rest:
                step = rest.pop(0)
            else:
                raise spice.SpiceError(f"the second search logged no step for DAC code {trial}")
            if step.dac != trial:
                raise spice.SpiceError(f"search tried DAC code {step.dac} where {trial} was due")
            if not decided_one(step, slicer):
                code = trial
        found.append(code)
    if rest:
        raise spice.SpiceError(f"{len(rest)} search steps after the second search ended")
    return centre(*found)


def centre(low, high):
    """Code halfway between two codes, rounded up."""
    return (low + high + 1) // 2


def flip_bracket(decisions, slicer, idle_mv):
    """Highest LA input with a zero and lowest with a one, from the idle input, in mV."""
    zeros, ones = [], []
    for decision in decisions:
        if decision.kind == "probe" and decision.split[slicer] is None:
            continue
        offset = decision.vla_mv - idle_mv
        (ones if decided_one(decision, slicer) else zeros).append(offset)
    if not zeros or not ones:
        raise spice.SpiceError(f"{slicer} decided only {'ones' if ones else 'zeros'}")
    low, high = max(zeros), min(ones)
    if low >= high:
        raise spice.SpiceError(f"{slicer} decisions are not monotonic "
                               f"(zero at {low:.3f} mV, one at {high:.3f} mV)")
    if high - low > RESOLUTION_MV:
        raise spice.SpiceError(f"{slicer} flip bracketed to {high - low:.3f} mV only")
    return low, high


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


def read_run(folder):
    """Figures and decisions that the deck left in its log."""
    log = pathlib.Path(folder) / "run.log"
    if not log.is_file():
        raise spice.SpiceError(f"no log {log}")
    text = log.read_text(errors="replace")
    found = spice.figures(text)
    decisions = parse_decisions(text)
    codes = {}
    for boost in BOOST_CODES:
        names = {key: f"{key}_c{boost}{unit}" for key, unit in
                 (("dac_up", "_mv"), ("dac_down", "_mv"), ("ctle_dc_gain", ""),
                  ("idle", "_mv"), ("shift", "_mv"), ("trim", ""))}
        missing = [name for name in names.values() if name not in found]
        if missing:
            raise spice.SpiceError("offset bench printed no " + ", ".join(missing))
        if boost not in decisions:
            raise spice.SpiceError(f"offset bench logged no decision at boost code {boost}")
        trim = replay_search(decisions[boost])
        if trim != found[names["trim"]]:
            raise spice.SpiceError(f"boost code {boost}: trim {found[names['trim']]:g} printed, "
                                   f"{trim} from the search's decisions")
        brackets = [flip_bracket(decisions[boost], slicer, found[names["idle"]])
                    for slicer in SLICERS]
        codes[boost] = {"gain": found[names["ctle_dc_gain"]], "up_mv": found[names["dac_up"]],
                        "down_mv": found[names["dac_down"]], "shift_mv": found[names["shift"]],
                        "residuals_mv": [(low + high) / 2 for low, high in brackets],
                        "widths_mv": [high - low for low, high in brackets]}
    return codes


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("offset_trim: SIGNOFF_DIR must be set", file=sys.stderr)
        return 2
    try:
        codes = read_run(folder)
        result = summarise(codes)
    except (spice.SpiceError, ValueError) as error:
        print(f"offset_trim: {error}", file=sys.stderr)
        return 1
    for boost, code in codes.items():
        for slicer, value in zip(SLICERS, code["residuals_mv"]):
            print(f"residual_{slicer}_c{boost}_mv = {value:.3f}")
        print(f"pretrim_c{boost}_mv = {pretrim(code['residuals_mv'], code['shift_mv']):.3f}")
    print(f"offset before trim taken at boost code {result['pretrim_code']}")
    widest = max(width for code in codes.values() for width in code["widths_mv"])
    print(f"residual_bracket_mv = {widest:.4f}")
    for name in ("residual_mv", "pretrim_mv", "pretrim_over_range"):
        print(f"{name} = {result[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
