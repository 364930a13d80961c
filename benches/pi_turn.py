"""Interpolator figures over a turn of codes"""

import numpy as np

from benches import measure, pi_sweep

CODES = pi_sweep.CODES
NARROW = 250e-12
OUTPUTS = pi_sweep.OUTPUTS


def checked(phases, period):
    phases = np.asarray(phases, dtype=float)
    if phases.shape != (CODES,) or not np.all(np.isfinite(phases)):
        raise measure.MeasureError(f"a phase table needs {CODES} finite phases")
    if not period > 0:
        raise measure.MeasureError("the period must be positive")
    return phases


def turn(phases, period):
    """Phases of codes 0 to 64 unwrapped along the codes, code 64 being code 0 a turn on."""
    phases = checked(phases, period)
    steps = pi_sweep.wrap(np.diff(np.append(phases, phases[0])), period)
    return phases[0] + np.concatenate(([0.0], np.cumsum(steps)))


def inl_deg(phases, period):
    """Largest distance of codes 0 to 63 from their best-fit line (degrees)."""
    unwrapped = turn(phases, period)[:CODES] / period * 360
    codes = np.arange(CODES)
    fit = np.polyval(np.polyfit(codes, unwrapped, 1), codes)
    return float(np.max(np.abs(unwrapped - fit)))


def nonmonotonic_steps(phases, period):
    """Steps of the turn, wrap included, whose edge does not move later."""
    return int(np.count_nonzero(np.diff(turn(phases, period)) <= 0))


def window_edges(rises, falls, shift, period):
    """Edges gained or lost between the first and last rise, and pulses narrower than NARROW.

    The rises span the window, in which the phase moves by shift (s), so
    (last - first - shift) / period input periods pass and each must give
    exactly one rise. Returns (gained or lost, narrow pulses, duty cycles in %,
    shortest high or low time in s).
    """
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.size < 2:
        raise measure.MeasureError("a window needs two rising edges or more")
    expected = int(np.round((rises[-1] - rises[0] - shift) / period))
    narrow, duty, shortest = 0, [], np.inf
    for rise, following in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > rise) & (falls < following)]
        if inside.size != 1:
            raise measure.MeasureError(f"no single fall between the rises at {rise:.4e} s "
                                       f"and {following:.4e} s")
        high, low = inside[0] - rise, following - inside[0]
        narrow += int(high < NARROW) + int(low < NARROW)
        duty.append(100 * high / (following - rise))
        shortest = min(shortest, high, low)
    return abs(rises.size - 1 - expected), narrow, duty, shortest


def piece_window(part, column, offset, vdd):
    """Rises and falls of one output from its piece's first step to its last.

    The window opens on the last rise before the clkd edge that launches the
    first code step, while the start-up code stands, and closes on the last rise before the
    step after the piece's last code would arrive. Over the window the code
    walks from codes[0] to codes[-1], so the phase moves by that many codes
    give or take the INL and the last step's latency; the measured move is
    taken within half a period of it. No phase table is used, so a run that
    loses edges is still counted. part is the sweep's Piece and offset the
    output's code offset. Returns the rises, the falls, the period and the
    phase moved (s).
    """
    t, wave = part.table["x"], part.table[column]
    codes = [(code + offset) % CODES for code in part.codes]
    rises = measure.rising_crossings(t, wave, vdd / 2)
    falls = measure.falling_crossings(t, wave, vdd / 2)
    edges, phase, period = pi_sweep.edge_phases(rises, part.reference)
    first = int(pi_sweep.launched(edges, part.launches[:1])[0]) - 1
    end = part.arrivals[-1] + pi_sweep.STEP_PERIODS * period
    last = int(np.searchsorted(edges, end)) - 1
    if end > rises[-1]:
        raise measure.MeasureError("the run ends before the piece's last step")
    if first < 0 or last <= first:
        raise measure.MeasureError("no window of rises around the code steps")
    nominal = ((codes[-1] - codes[0]) % CODES) * period / CODES
    shift = nominal + pi_sweep.wrap(phase[last] - phase[first] - nominal, period)
    return edges[first:last + 1], falls, period, float(shift)


def edge_counts(pieces, vdd):
    """Edges gained or lost and pulses shorter than NARROW on every output, over the turn.

    pieces are the sweep's Pieces, which together step every code of the
    turn once, the wrap included. Also gives the median
    duty cycle farthest from 50 % and the shortest pulse.
    """
    result, duty, shortest = {}, [], np.inf
    for output, column, key, offset in OUTPUTS:
        lost = narrow = 0
        cycles = []
        for part in pieces:
            rises, falls, period, shift = piece_window(part, column, offset, vdd)
            found = window_edges(rises, falls, shift, period)
            lost += found[0]
            narrow += found[1]
            cycles += found[2]
            shortest = min(shortest, found[3])
        duty.append(float(np.median(cycles)))
        result[f"{output}_edges_lost"] = lost + narrow
    result["clock_edges_lost"] = measure.worst(
        [result[f"{output}_edges_lost"] for output, _, _, _ in OUTPUTS], "max")
    result["duty_pct"] = duty[int(np.argmax(np.abs(np.asarray(duty) - 50)))]
    result["shortest_pulse_ps"] = shortest * 1e12
    return result


def phase_figures(tables, period):
    """INL and steps that do not advance on every output, from the phase tables."""
    result = {}
    for output, _, key, _ in OUTPUTS:
        result[f"{output}_inl_deg"] = inl_deg(tables[key + "_s"], period)
        result[f"{output}_nonmonotonic_steps"] = nonmonotonic_steps(tables[key + "_s"], period)
    names = [output for output, _, _, _ in OUTPUTS]
    result["inl_deg"] = measure.worst([result[f"{name}_inl_deg"] for name in names], "max")
    result["nonmonotonic_steps"] = measure.worst(
        [result[f"{name}_nonmonotonic_steps"] for name in names], "max")
    return result
