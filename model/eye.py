"""Eye opening and bit comparison of NRZ waveforms"""

import numpy as np

UI = 500e-12


class MeasureError(ValueError):
    pass


def check_waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("waveform needs matching 1-D time and value arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("waveform time does not increase")
    return t, v


def fold(t, v, t_start, n_ui, ui=UI, points=64):
    """Resample v on points a UI from t_start and fold into rows of one UI."""
    t, v = check_waveform(t, v)
    t_end = t_start + n_ui * ui
    if t_start < t[0] or t_end > t[-1]:
        raise MeasureError("waveform does not cover the window to fold")
    grid = t_start + (np.arange(n_ui * points) + 0.5) * ui / points
    return np.interp(grid, t, v).reshape(n_ui, points)


def _window(rows, centre):
    """Rows of one UI centred on column centre, one row fewer than rows."""
    n_ui, points = rows.shape
    shift = centre - points // 2
    start = shift % points
    flat = rows.reshape(-1)
    return flat[start:start + (n_ui - 1) * points].reshape(n_ui - 1, points), shift


def _open_run(opening, best):
    """Columns of the contiguous positive run around best."""
    if opening[best] <= 0:
        return best, best - 1
    left = best
    while left > 0 and opening[left - 1] > 0:
        left -= 1
    right = best
    while right < opening.size - 1 and opening[right + 1] > 0:
        right += 1
    return left, right


def eye(t, v, t_start, n_ui, ui=UI, points=64, sent=None):
    """Eye opening of a differential NRZ waveform.

    Bits are decided in the middle of the widest span of phases that holds no
    zero crossing. With sent given,
    the decisions are aligned on it and the sent bits classify every UI, so a
    closed eye shows as a negative opening. The opening at every phase is the
    lowest one less the highest zero, and the width is the span in which every
    one stays above zero and every zero below it. The centre is the middle of
    that span. Returns height (V, differential peak-to-peak, the opening at
    the centre), width (UI), centre (s after t_start, within one UI), the
    opening per column and, with sent, the alignment.
    """
    return eye_of([fold(t, v, t_start, n_ui, ui, points)], ui, sent)


def eye_of(blocks, ui=UI, sent=None):
    """Eye over several folded runs of the same bit grid (see eye).

    Each block holds rows of one UI from fold, all with the same number of
    points and the same phase against the bit grid. The centre comes from
    the crossings of every block, and with sent each block is aligned on it
    on its own. The alignment returned is the first block's, and
    alignments holds every block's.
    """
    if not blocks:
        raise MeasureError("no waveform to take an eye of")
    points = blocks[0].shape[1]
    if any(rows.ndim != 2 or rows.shape[1] != points or rows.shape[0] < 2 for rows in blocks):
        raise MeasureError("eye blocks must be rows of one UI, two or more, of one width")
    middle = points // 2

    # put the centre in the middle of the widest span without crossings
    crossing = np.zeros(points)
    for rows in blocks:
        flat = rows.reshape(-1)
        changes = np.nonzero(np.signbit(flat[1:]) != np.signbit(flat[:-1]))[0] + 1
        np.add.at(crossing, changes % points, 1)
    quiet = crossing <= crossing.min()
    run, best_run, best_end = 0, 0, 0
    for index in range(2 * points):
        run = run + 1 if quiet[index % points] else 0
        if run > best_run:
            best_run, best_end = min(run, points), index
    centre = int(best_end - (best_run - 1) / 2) % points

    # decide every bit at the centre
    windows, classes, alignments = [], [], []
    for rows in blocks:
        window, shift = _window(rows, centre)
        decided = (window[:, middle] > 0).astype(int)
        if decided.all() or not decided.any():
            raise MeasureError("waveform holds one level only")
        ones = decided.astype(bool)
        if sent is not None:
            alignment = compare_bits(sent, decided)
            sent_bits = np.asarray(sent)
            index = (np.arange(decided.size) + alignment["offset"]) % sent_bits.size
            ones = sent_bits[index].astype(bool)
            if ones.all() or not ones.any():
                raise MeasureError("sent bits hold one level only")
            alignments.append(alignment)
        windows.append(window)
        classes.append(ones)
    window = np.concatenate(windows)
    ones = np.concatenate(classes)

    # opening at every phase, and where zero still separates the levels
    low_one = window[ones].min(axis=0)
    high_zero = window[~ones].max(axis=0)
    opening = low_one - high_zero
    separated = np.where((low_one > 0) & (high_zero < 0), opening, -1.0)
    best = int(np.argmax(separated))
    left, right = _open_run(separated, best)
    if right < left:
        best = int(np.argmax(opening))
    else:
        best = (left + right) // 2
    height = float(opening[best])
    result = {
        "height": max(height, 0.0),
        "opening": height,
        "width": max(right - left + 1, 0) / points,
        "centre": ((shift + best + 0.5) % points) * ui / points,
        "columns": opening,
    }
    if alignments:
        result["alignment"] = alignments[0]
        result["alignments"] = alignments
    return result


def compare_bits(sent, received, max_offset=None):
    """Align a received bit stream on the sent one and count the errors.

    The sent sequence is taken as periodic when it is shorter than the
    received one plus the offset searched. Returns errors, bits compared and
    the offset (received bit k is sent bit k + offset).
    """
    sent = np.asarray(sent)
    received = np.asarray(received)
    for name, bits in (("sent", sent), ("received", received)):
        if bits.ndim != 1 or bits.size == 0:
            raise MeasureError(f"{name} bits are empty or not a sequence")
        if not np.all((bits == 0) | (bits == 1)):
            raise MeasureError(f"{name} bits hold a value other than 0 or 1")
    if max_offset is None:
        max_offset = sent.size - 1

    best = None
    for offset in range(max_offset + 1):
        index = (np.arange(received.size) + offset) % sent.size
        errors = int(np.count_nonzero(sent[index] != received))
        if best is None or errors < best[0]:
            best = (errors, offset)
    errors, offset = best
    return {"errors": errors, "bits": int(received.size), "offset": offset}
