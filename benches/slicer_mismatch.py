"""Slicer offset sigma with the kit's mismatch, run by a command bench"""

import pathlib
import re

import numpy as np

from benches import measure, spice
from benches import slicer_offset as post
from benches.corner_env import ROOT

DECK = ROOT / "benches/slicer_offset.sp"
SEEDS = range(1, 21)
PARALLEL = 2
# kit libraries whose corner section has a mismatch twin; the diodes have none
MISMATCH_LIBS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib",
                 "cornerHBT.lib")
# Widest bracket accepted once undecided probes are dropped, mV. The offset is taken at the
# bracket's middle, so such a sample can be up to 0.25 mV off, against 0.03 mV for one with every
# probe decided (the post script's RESOLUTION_MV of 0.06 mV).
UNDECIDED_BRACKET_MV = 0.5
SEED_LINE = re.compile(r"^\.option\s+seed\s*=\s*\d+\s*$", re.IGNORECASE)


def mismatch_header(text, seed):
    """Copy of a corner header with the mismatch sections and the sample's seed.

    Each of MISMATCH_LIBS must stand exactly once as a .lib line with its
    section, and the header must hold one seed option, otherwise the copy
    would run without mismatch or with the header's own seed.
    """
    if int(seed) != seed or seed < 1:
        raise measure.MeasureError(f"seed must be a whole number from 1, not {seed}")
    lines = text.splitlines()
    found = {name: 0 for name in MISMATCH_LIBS}
    seeds = 0
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            name = pathlib.PurePath(words[1].strip("\"'")).name
            if name in found:
                found[name] += 1
                if words[2].endswith("_mismatch"):
                    raise measure.MeasureError(f"header already takes {words[2]}")
                lines[index] = f"{words[0]} {words[1]} {words[2]}_mismatch"
        elif SEED_LINE.match(line.strip()):
            seeds += 1
            lines[index] = f".option seed={int(seed)}"
    wrong = [name for name, count in found.items() if count != 1]
    if wrong:
        raise measure.MeasureError("header does not hold exactly one .lib line of "
                                   + ", ".join(wrong))
    if seeds != 1:
        raise measure.MeasureError(f"header holds {seeds} seed options, expected one")
    return "\n".join(lines) + "\n"


def deck_body(text):
    """The slicer offset deck without its title line and with no .include or .lib of its own."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise measure.MeasureError("slicer offset deck has no title line")
    body = lines[1:]
    if any(line.split()[:1] and line.split()[0].lower() in (".include", ".lib") for line in body):
        raise measure.MeasureError("slicer offset deck includes files of its own")
    if not any(line.strip().lower() == ".end" for line in body):
        raise measure.MeasureError("slicer offset deck has no .end")
    return "\n".join(body) + "\n"


def write_decks(corner, folder, seeds=SEEDS):
    """One deck and mismatch header per seed in folder."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    header = corner.header.read_text()
    body = deck_body(DECK.read_text())
    decks = []
    for seed in seeds:
        copy = folder / f"header_mismatch_{seed}.spice"
        copy.write_text(mismatch_header(header, seed))
        deck = folder / f"slicer_offset_{seed}.sp"
        deck.write_text(f"slicer input offset with mismatch, seed {seed}\n"
                        f".include {copy}\n.include {corner.netlist}\n" + body)
        decks.append(deck)
    return decks


def sample_offset_mv(probes):
    """Offset (mV, as the model adds it) of one sample and the number of probes dropped.

    At ss a probe a few tenths of a mV from the flip can leave the StrongARM
    short of the post script's least output difference at the read, because
    it regenerates slowly at 105 C. Such a probe is dropped when the decided
    probes still bracket the flip to UNDECIDED_BRACKET_MV with it inside;
    otherwise the post script's reading stands, failures and all.
    """
    undecided = [vid for vid, split in probes if abs(split) < post.RESOLVED_V]
    if not undecided:
        return post.offset_mv(probes), 0
    decided = [(vid, split) for vid, split in probes if abs(split) >= post.RESOLVED_V]
    zeros = [vid for vid, split in decided if split < 0]
    ones = [vid for vid, split in decided if split > 0]
    if not zeros or not ones or min(zeros) > -post.RANGE_MV or max(ones) < post.RANGE_MV:
        raise spice.SpiceError("the decided probes do not reach both ends of the range")
    low, high = max(zeros), min(ones)
    if high <= low:
        raise spice.SpiceError(f"decisions are not monotonic: zero at {low:.3f} mV, "
                               f"one at {high:.3f} mV")
    if high - low > UNDECIDED_BRACKET_MV or not all(low < vid < high for vid in undecided):
        raise spice.SpiceError(f"slicer undecided at {', '.join(f'{v:.3f}' for v in undecided)} "
                               f"mV with the flip bracketed to {low:.3f} .. {high:.3f} mV")
    return -(low + high) / 2, len(undecided)


def offsets_mv(corner, folder, seeds=SEEDS):
    """Offset (mV, as the model adds it) of every seed's sample, PARALLEL runs at a time."""
    decks = write_decks(corner, folder, seeds)
    found = []
    for first in range(0, len(decks), PARALLEL):
        texts = spice.run_many(decks[first:first + PARALLEL], folder)
        for seed, text in zip(list(seeds)[first:first + PARALLEL], texts):
            value, dropped = sample_offset_mv(post.parse_probes(text))
            note = f", {dropped} undecided probe(s) dropped" if dropped else ""
            print(f"slicer mismatch seed {seed}: offset {value:+.3f} mV{note}", flush=True)
            found.append(value)
    return found


def sigma_mv(offsets):
    """Sample standard deviation of the offsets (mV)."""
    values = np.asarray(offsets, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("sigma needs two or more finite offsets")
    return float(np.std(values, ddof=1))
