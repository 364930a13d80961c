"""Slicer input offset from the bisection log"""

import os
import pathlib
import sys

from benches import spice

# ends of the probed range and the widest bracket accepted, mV
RANGE_MV = 100.0
RESOLUTION_MV = 0.06
# least StrongARM output difference at the end of evaluation that counts as a decision
RESOLVED_V = 0.001


def parse_probes(text):
    """Probe lines of the deck as (input in mV, StrongARM output difference in V)."""
    probes = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "probe":
            continue
        garbled = spice.SpiceError(f"garbled probe line: {line.strip()}")
        if len(words) != 5 or words[1] != "vid_mv" or words[3] != "split":
            raise garbled
        try:
            probes.append((float(words[2]), float(words[4])))
        except ValueError:
            raise garbled from None
    return probes


def flip_bracket(probes):
    """Highest input decided zero and lowest decided one (mV), checked for a single flip."""
    if not probes:
        raise spice.SpiceError("no probe logged")
    for vid, split in probes:
        if abs(split) < RESOLVED_V:
            raise spice.SpiceError(f"slicer undecided ({split * 1e3:.1f} mV across its "
                                   f"StrongARM) at {vid:.3f} mV")
    zeros = [vid for vid, split in probes if split < 0]
    ones = [vid for vid, split in probes if split > 0]
    if min(vid for vid, _ in probes) > -RANGE_MV or max(vid for vid, _ in probes) < RANGE_MV:
        raise spice.SpiceError(f"the probes do not reach both ends of +-{RANGE_MV:g} mV")
    if not zeros or not ones:
        raise spice.SpiceError(f"no flip within +-{RANGE_MV:g} mV")
    low, high = max(zeros), min(ones)
    if high <= low:
        raise spice.SpiceError(f"decisions are not monotonic: zero at {low:.3f} mV, "
                               f"one at {high:.3f} mV")
    if high - low > RESOLUTION_MV:
        raise spice.SpiceError(f"flip bracketed to {high - low:.3f} mV only")
    return low, high


def offset_mv(probes):
    """Offset as the model adds it at the slicer's input: the flip with its sign turned."""
    low, high = flip_bracket(probes)
    return -(low + high) / 2


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("slicer_offset: SIGNOFF_DIR must be set", file=sys.stderr)
        return 2
    log = pathlib.Path(folder) / "run.log"
    try:
        if not log.is_file():
            raise spice.SpiceError(f"no log {log}")
        probes = parse_probes(log.read_text(errors="replace"))
        low, high = flip_bracket(probes)
    except spice.SpiceError as error:
        print(f"slicer_offset: {error}", file=sys.stderr)
        return 1
    print(f"slicer flips between {low:.3f} and {high:.3f} mV in {len(probes)} probes")
    print(f"offset_mv = {offset_mv(probes):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
