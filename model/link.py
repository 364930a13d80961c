"""Link model: transmitter, channel, CTLE and LA from block runs"""

from dataclasses import dataclass

import numpy as np

from benches import measure
from channel import prbs, rlgc

UI = 500e-12
POINTS = 32
TX_SWING = 1.6
TX_EDGE = 60e-12
Z_LEG = 50.0


@dataclass
class FrontEnd:
    """Small-signal and limiting behaviour of the receive front end at one corner.

    freqs: AC grid (Hz). h_ctle[code]: CTLE output over pad voltage.
    h_la: LA output over LA input. z_in: differential input impedance of the
    receiver at the pads. c_tx: pad and ESD capacitance a side at the
    transmitter. la_x, la_y: static LA transfer (V differential).
    """
    freqs: np.ndarray
    h_ctle: dict
    h_la: np.ndarray
    z_in: np.ndarray
    c_tx: float
    la_x: np.ndarray
    la_y: np.ndarray


def tx_waveform(bits, dt, swing=TX_SWING, edge=TX_EDGE):
    """Open-circuit differential transmitter voltage, sampled every dt.

    The bench transmitter's own corners are shifted so that bit k is centred
    at (k + 0.5) UI.
    """
    times, values, _ = prbs.waveform(bits, edge=edge, start=UI)
    t = np.arange(int(round(len(bits) * UI / dt))) * dt
    return t, swing / 2 * np.interp(t + UI, times, values)


def _interp_complex(freqs, h, grid):
    """Interpolate a response on a log grid in magnitude and unwrapped phase."""
    magnitude = np.interp(grid, freqs, np.abs(h), left=np.abs(h[0]), right=0.0)
    phase = np.interp(grid, freqs, np.unwrap(np.angle(h)), left=np.angle(h[0]))
    return magnitude * np.exp(1j * phase)


def pad_transfer(name, front, grid):
    """Differential pad voltage over transmitter open-circuit voltage."""
    z_leg = _interp_complex(front.freqs, front.z_in / 2, grid)
    z_leg[grid > front.freqs[-1]] = z_leg[grid <= front.freqs[-1]][-1]
    return rlgc.transfer(name, np.maximum(grid, 1e6), source=Z_LEG, load=z_leg,
                            pad_source=front.c_tx)


def la_output(name, front, code, bits, periods=2):
    """LA output waveform for a repeated pattern, in steady state.

    The pattern repeats, so one FFT over whole periods gives the periodic
    response. The linear chain is channel, CTLE and the LA's normalised
    response; the LA's static curve then limits it.
    """
    dt = UI / POINTS
    pattern = np.tile(bits, periods)
    t, v_tx = tx_waveform(pattern, dt)
    grid = np.fft.rfftfreq(t.size, dt)

    h_pad = pad_transfer(name, front, grid)
    h_ctle = _interp_complex(front.freqs, front.h_ctle[code], grid)
    h_la = _interp_complex(front.freqs, front.h_la / np.abs(front.h_la[0]), grid)
    la_in = np.fft.irfft(np.fft.rfft(v_tx) * h_pad * h_ctle * h_la, n=t.size)
    gain = np.abs(front.h_la[0])
    la_out = np.interp(la_in * gain, front.la_x * gain, front.la_y)
    return t, la_out


def eye_at_la(name, front, code, bits):
    """Eye of the model's LA output over the last period of the pattern."""
    t, la_out = la_output(name, front, code, bits)
    n_ui = len(bits)
    t_start = t[-1] + (t[1] - t[0]) - n_ui * UI - UI
    return measure.eye(t, la_out, t_start, n_ui, sent=bits)


def middle_of_best(widths, tolerance=1.5 / POINTS):
    """Middle code of those whose eye width is within tolerance of the widest.

    The middle of a plateau keeps the pick away from its edges, where the
    model's error would matter most.
    """
    if not widths:
        raise measure.MeasureError("no boost code to choose from")
    best = max(widths.values())
    near = sorted(code for code, width in widths.items() if width >= best - tolerance)
    return near[(len(near) - 1) // 2]


def pick_boost(name, front, bits):
    """Boost code in the middle of the widest eyes at the LA output."""
    scores = {}
    for code in sorted(front.h_ctle):
        result = eye_at_la(name, front, code, bits)
        scores[code] = (result["width"], result["height"], result)
    best = middle_of_best({code: score[0] for code, score in scores.items()})
    return best, scores


def pick_phase(centre, phases, codes):
    """Code whose sampling edge lies nearest the eye centre, modulo half a period.

    centre: eye centre in s, modulo UI. phases: sampling edge times (s,
    modulo the 1 ns clock period) measured at codes. Returns the code among
    0..63 after linear interpolation of the unwrapped phase.
    """
    codes = np.asarray(codes, dtype=float)
    phases = np.unwrap(np.asarray(phases) * 2 * np.pi / (2 * UI)) * (2 * UI) / (2 * np.pi)
    if np.any(np.diff(phases) <= 0):
        raise measure.MeasureError("interpolator phase does not advance with the code")
    every = np.arange(64)
    closed_codes = np.append(codes, codes[0] + 64)
    closed_phases = np.append(phases, phases[0] + 2 * UI)
    table = np.interp(every, closed_codes, closed_phases)
    distance = np.abs(((table - centre) + UI / 2) % UI - UI / 2)
    return int(np.argmin(distance)), table
