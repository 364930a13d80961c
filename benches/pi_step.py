"""Interpolator edges while the code steps"""

from typing import NamedTuple

import numpy as np

from benches import measure, pi_sweep

CODES = pi_sweep.CODES
RISING = ("clkd", "clke")
FALLING = ("clkdb", "clkeb")


class Step(NamedTuple):
    """The edge of one output that lands farthest outside its step's span: the codes, the edge's
    place counted from the first edge of the step's window, and by how much it lands outside
    (s), negative before the span and positive past it."""
    output: str
    old: int
    new: int
    edge: int
    excess: float


def outside(phase, old, new, period):
    """Signed distance (s) by which phase lies outside the span from old to new, 0 within it.

    Phases are taken modulo period, the span being the shorter way from old
    to new. Negative is before the span's earlier end, positive past its
    later end.
    """
    values = np.asarray([phase, old, new], dtype=float)
    if not np.all(np.isfinite(values)) or not period > 0:
        raise measure.MeasureError("a step needs finite phases and a positive period")
    step = float(pi_sweep.wrap(new - old, period))
    moved = float(pi_sweep.wrap(phase - old, period))
    low, high = min(0.0, step), max(0.0, step)
    if moved < low:
        return moved - low
    if moved > high:
        return moved - high
    return 0.0


def output_steps(output, found, phases, codes):
    """Worst edge of each step of one output over a piece, as Steps.

    found is the piece's pi_sweep.Reads for the output, phases its settled
    phase table (s, by code) and codes the output's own codes of the piece.
    Every edge from the first after a step's launch up to the edge that the
    step's code is read on counts, against the old and new codes' phases.
    A code can show as late as the next step's launch, so the window opens
    after the old code's read where that comes later, and each edge counts
    in one step alone. The piece's first code has stood since start-up and
    is read before the first step shows, so that step's window opens on its
    launch.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.shape != (CODES,) or not np.all(np.isfinite(phases)):
        raise measure.MeasureError(f"{output}: a phase table needs {CODES} finite phases")
    if len(codes) < 2 or len(found.firsts) != len(codes) - 1 or len(found.reads) != len(codes):
        raise measure.MeasureError(f"{output}: the edges read do not match the piece's codes")
    steps = []
    for index, (old, new) in enumerate(zip(codes[:-1], codes[1:])):
        if (new - old) % CODES != 1:
            raise measure.MeasureError(f"{output}: code {old} to {new} is not a step of one")
        first = int(found.firsts[index])
        if index:
            first = max(first, int(found.reads[index]) + 1)
        read = int(found.reads[index + 1])
        if not 0 <= first <= read < len(found.phase):
            raise measure.MeasureError(f"{output}: no edges from the launch of the step to "
                                       f"code {new} up to its read")
        excess = [outside(found.phase[edge], phases[old], phases[new], found.period)
                  for edge in range(first, read + 1)]
        place = int(np.argmax(np.abs(excess)))
        steps.append(Step(output, old, new, place, float(excess[place])))
    return steps


def worst(steps):
    """The step whose edge lands farthest outside its span."""
    if not steps:
        raise measure.MeasureError("no steps to take the worst of")
    magnitudes = [abs(step.excess) for step in steps]
    if not all(np.isfinite(magnitudes)):
        raise measure.MeasureError("a step's excess is not finite")
    return steps[int(np.argmax(magnitudes))]


def turn_steps(pieces, vdd):
    """Every step of the turn on every output, against the sweep's settled phase tables."""
    if not pieces:
        raise measure.MeasureError("no pieces of the code sweep")
    tables = pi_sweep.tables(pieces, vdd)
    result = {}
    for output, column, key, offset in pi_sweep.OUTPUTS:
        steps = []
        for part in pieces:
            own = [(code + offset) % CODES for code in part.codes]
            edges = measure.rising_crossings(part.table["x"], part.table[column], vdd / 2)
            found = pi_sweep.read_edges(edges, part.reference, part.launches)
            steps += output_steps(output, found, tables[key + "_s"], own)
        if sorted((step.old, step.new) for step in steps) != [
                (code, (code + 1) % CODES) for code in range(CODES)]:
            raise measure.MeasureError(f"{output}: the pieces do not step through every code of "
                                       "the turn once")
        result[output] = steps
    return result


def excess_figures(steps):
    """Worst step over clkd and clke, and over clkdb and clkeb, from turn_steps."""
    missing = [output for output in RISING + FALLING if output not in steps]
    if missing:
        raise measure.MeasureError("no steps of " + ", ".join(missing))
    return {"rising": worst([step for output in RISING for step in steps[output]]),
            "falling": worst([step for output in FALLING for step in steps[output]])}


def describe(step):
    side = "before" if step.excess < 0 else "past"
    return (f"{step.output} code {step.old} to {step.new}, edge {step.edge} of its window, "
            f"{abs(step.excess) * 1e12:.1f} ps {side} the span")
