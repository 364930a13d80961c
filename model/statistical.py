"""Statistical eye and BER estimate"""

import numpy as np
from scipy.special import log_ndtr, logsumexp

from model import bitwise

NOISE_V = 1e-3
JITTER_UI = 0.02
JITTER_SPAN = 8
JITTER_POINTS = 65
PERIOD_BITS = 127


def log10_q(x):
    """log10 of the Gaussian tail Q(x), exact far into the tail."""
    return log_ndtr(-np.asarray(x, dtype=float)) / np.log(10)


def ber_log10_gaussian(levels, sigma, weights=None):
    """log10 BER of decisions on signed levels (V, positive when right) in Gaussian noise sigma.

    levels may have a second axis (sampling instants) whose weights sum to one.
    """
    levels = np.atleast_2d(np.asarray(levels, dtype=float))
    if sigma <= 0 or not np.all(np.isfinite(levels)):
        raise ValueError("noise must be positive and the levels finite")
    if weights is None:
        weights = np.ones(levels.shape[1]) / levels.shape[1]
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (levels.shape[1],) or not np.isclose(weights.sum(), 1.0):
        raise ValueError("one weight for each sampling instant, summing to one")
    terms = log_ndtr(-levels / sigma) + np.log(weights)[None, :] - np.log(levels.shape[0])
    return float(logsumexp(terms) / np.log(10))


def data_instants(lane):
    """Sampling instants of d0 and d1 in the lane's next clkd cycle (s)."""
    saved = (lane.edge, lane.data_phase, lane.pid, lane.pie, [list(q) for q in lane.pending.values()])
    instants = lane._instants()
    lane.edge, lane.data_phase, lane.pid, lane.pie = saved[:4]
    for name, queue in zip(lane.pending, saved[4]):
        lane.pending[name] = queue
    order = bitwise.SLICER_ORDER
    return [instants[order.index("d0")], instants[order.index("d1")]]


def threshold(lane, name):
    """LA input (V) at which slicer name flips, its offset taken back through the LA's curve.

    The slicer decides on the LA output plus its offset, and the LA is
    monotonic, so the decision is the LA input against this threshold.
    """
    x, y = lane.front.la_x, lane.front.la_y
    level = y + lane.slicer_offset[name]
    changes = np.nonzero(np.signbit(level[1:]) != np.signbit(level[:-1]))[0]
    if changes.size == 0:
        raise ValueError(f"slicer {name} offset lies beyond the LA's output swing")
    index = changes[np.argmin(np.abs(x[changes]))]
    fraction = level[index] / (level[index] - level[index + 1])
    return float(x[index] + fraction * (x[index + 1] - x[index]))


def signed_levels(lane, instant, offsets, flip_v=0.0):
    """LA input over one PRBS7 period at instant + offsets, signed by the bit sent.

    The lane must send PRBS7. Each row is one bit of the period, so the rows
    hold every ISI pattern that PRBS7 makes at this phase. Levels are taken
    from the slicer's threshold flip_v at the LA input. Returns the signed
    levels and the bits sent (+1, -1).
    """
    start, table = lane.pulse(lane.boost)
    u = (instant - bitwise.TX_START - start) / lane.ui_tx
    row = int((u - np.floor(u)) * len(table[:, 0]) // 1) % (len(table[:, 0]) - 1)
    cursor = int(np.argmax(np.abs(table[row])))
    polarity = np.sign(table[row, cursor])
    times = instant + np.arange(PERIOD_BITS)[:, None] * lane.ui_tx + offsets[None, :]
    v = lane.la_input(times.ravel()).reshape(times.shape)
    newest = np.floor(u).astype(int) + np.arange(PERIOD_BITS)
    sent = polarity * lane._bits(newest - cursor)
    return (v - flip_v) * sent[:, None], sent


def ber_estimate(lane, noise_v=NOISE_V, jitter_ui=JITTER_UI):
    """log10 BER of the data slicers at the lane's present codes.

    The noise is noise_v rms at the pads, white up to the bit rate and
    referred through the chain to the LA input. The sampling instant has a
    Gaussian spread of jitter_ui rms. Each slicer decides on the LA input
    against its own threshold, which holds the DAC's value and the slicer's
    offset.
    """
    if lane.source.name != "prbs7":
        raise ValueError("the estimate runs on PRBS7")
    sigma = noise_v * bitwise.noise_gain(lane.front, lane.channel, lane.boost)
    offsets, weights = jitter_grid(jitter_ui)
    results = [ber_log10_gaussian(signed_levels(lane, instant, offsets, threshold(lane, name))[0],
                                  sigma, weights)
               for name, instant in zip(("d0", "d1"), data_instants(lane))]
    return mean_log10(results)


def jitter_grid(jitter_ui):
    """Offsets (s) and weights of a Gaussian sampling spread of jitter_ui rms over +-8 sigma."""
    spread = jitter_ui * bitwise.UI
    if not np.isfinite(spread) or spread < 0:
        raise ValueError("jitter must be finite and not negative")
    if spread == 0:
        return np.zeros(1), None
    offsets = np.linspace(-JITTER_SPAN, JITTER_SPAN, JITTER_POINTS) * spread
    weights = np.exp(-0.5 * (offsets / spread) ** 2)
    return offsets, weights / weights.sum()


def mean_log10(values):
    """log10 of the mean of the rates whose log10 values are given."""
    values = np.asarray(values, dtype=float)
    return float(logsumexp(values * np.log(10)) / np.log(10) - np.log10(values.size))


def slicer_bathtubs(lane, phases_ui, noise_v=NOISE_V, jitter_ui=JITTER_UI):
    """log10 BER of d0 and d1, each on its own, against the sampling phase offset (UI).

    Each data slicer's instant moves by the offset and keeps the bit that it
    decides at offset 0, so the curve rises into the neighbouring bits past
    the eye's edges. Noise, jitter and thresholds are those of ber_estimate.
    Each slicer's threshold holds its own offset from the lane (Lane's
    slicer_offset_v). Returns a dict of the two curves.
    """
    phases = np.asarray(phases_ui, dtype=float)
    if phases.ndim != 1 or phases.size == 0 or not np.all(np.isfinite(phases)):
        raise ValueError("phase offsets must be a non-empty row of finite numbers")
    if lane.source.name != "prbs7":
        raise ValueError("the bathtub runs on PRBS7")
    sigma = noise_v * bitwise.noise_gain(lane.front, lane.channel, lane.boost)
    offsets, weights = jitter_grid(jitter_ui)
    times = (phases[:, None] * bitwise.UI + offsets[None, :]).ravel()
    curves = {}
    for name, instant in zip(("d0", "d1"), data_instants(lane)):
        levels = signed_levels(lane, instant, times, threshold(lane, name))[0]
        levels = levels.reshape(levels.shape[0], phases.size, offsets.size)
        curves[name] = np.array([ber_log10_gaussian(levels[:, index, :], sigma, weights)
                                 for index in range(phases.size)])
    return curves


def joint_bathtub(*curves):
    """log10 BER of slicers that share the bits equally, point by point."""
    rows = np.asarray(curves, dtype=float)
    if rows.ndim != 2 or rows.shape[0] == 0 or not np.all(np.isfinite(rows)):
        raise ValueError("curves must be equal rows of finite numbers")
    return np.array([mean_log10(column) for column in rows.T])


def bathtub(lane, phases_ui, noise_v=NOISE_V, jitter_ui=JITTER_UI):
    """log10 BER of the data slicers against the sampling phase offset (UI) from the lane's codes.

    The mean of the two curves of slicer_bathtubs, so the point at offset 0
    is ber_estimate.
    """
    curves = slicer_bathtubs(lane, phases_ui, noise_v, jitter_ui)
    return joint_bathtub(curves["d0"], curves["d1"])


def narrowest_signs(phases_ui, d0_curves, d1_curves, level=-12.0):
    """Signs of d0's and d1's offsets that give the narrowest joint bathtub.

    d0_curves and d1_curves map the sign of the slicer's offset (+1, -1) to
    its own curve. Every one of the four pairs is tried. Returns the signs,
    the joint curve and its width; of equal widths the first pair in the
    order (+1, +1), (+1, -1), (-1, +1), (-1, -1) is kept.
    """
    for curves in (d0_curves, d1_curves):
        if set(curves) != {1, -1}:
            raise ValueError("each slicer needs a curve at +1 and at -1")
    best = None
    for signs in ((1, 1), (1, -1), (-1, 1), (-1, -1)):
        curve = joint_bathtub(d0_curves[signs[0]], d1_curves[signs[1]])
        width = bathtub_width(phases_ui, curve, level)
        if best is None or width < best[2]:
            best = (signs, curve, width)
    return best


def bathtub_edges(phases_ui, log10_ber, level=-12.0):
    """Edges (UI) of the widest span of phases whose log10 BER is at or below level.

    Each edge is interpolated linearly in log10 BER between the grid points
    on either side of it. Returns None when no point reaches level, and
    raises when the span runs to the end of the grid, whose edge is then
    unknown.
    """
    phases = np.asarray(phases_ui, dtype=float)
    values = np.asarray(log10_ber, dtype=float)
    if phases.ndim != 1 or phases.shape != values.shape or phases.size < 3:
        raise ValueError("bathtub needs matching rows of three or more phases and rates")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise ValueError("bathtub holds a value that is not finite")
    if np.any(np.diff(phases) <= 0):
        raise ValueError("bathtub phases must rise")
    below = values <= level
    if not below.any():
        return None

    # widest run of points at or below level
    best, start = None, None
    for index, inside in enumerate(np.append(below, False)):
        if inside and start is None:
            start = index
        elif not inside and start is not None:
            if best is None or index - start > best[1] - best[0] + 1:
                best = (start, index - 1)
            start = None
    first, last = best
    if first == 0 or last == phases.size - 1:
        raise ValueError("the bathtub stays below the level to the end of its phases")

    def crossing(outside, inside):
        fraction = (values[outside] - level) / (values[outside] - values[inside])
        return float(phases[outside] + fraction * (phases[inside] - phases[outside]))

    return crossing(first - 1, first), crossing(last + 1, last)


def bathtub_width(phases_ui, log10_ber, level=-12.0):
    """Width (UI) of the bathtub at level, 0 where no phase reaches it."""
    edges = bathtub_edges(phases_ui, log10_ber, level)
    return 0.0 if edges is None else edges[1] - edges[0]


def inner_eye(lane, points=64):
    """Inner eye at the LA input across one UI about the d0 instant: (phase in UI, height in V)."""
    instant = data_instants(lane)[0]
    offsets = (np.arange(points) / points - 0.5) * lane.ui_tx
    levels, sent = signed_levels(lane, instant, offsets)
    ones, zeros = levels[sent > 0], -levels[sent < 0]
    return offsets / lane.ui_tx, ones.min(axis=0) - zeros.max(axis=0)
