"""Link model: transmitter, channel, CTLE and LA from block runs"""

from dataclasses import dataclass

import numpy as np

from channel import prbs, rlgc
from model import eye, params as parameters

UI = 500e-12
POINTS = 32
TX_SWING = 1.6
TX_EDGE = 60e-12
Z_LEG = 50.0


@dataclass
class FrontEnd:
    """Small-signal and limiting behaviour of the receive front end at one corner.

    freqs: AC grid (Hz). h_ctle[code]: CTLE output over pad voltage.
    h_ctle1[code]: first CTLE stage's output over pad voltage.
    h_la: LA output over LA input. z_in: differential input impedance of the
    receiver at the pads. c_tx: pad and ESD capacitance a side at the
    transmitter. la_x, la_y: static LA transfer (V differential).
    ctle_x, ctle_y[stage][code]: static transfer of each CTLE stage.
    la_limited_delay_s: delay of the limited LA chain over its linear
    response and static curve (None in a file of version 2 or older).
    la_output_tau_s, la_output_delay_s: time constant of the single pole that
    the limited LA output settles with, and the delay that follows it, so that
    the model's limited output crosses when the transistors' does.
    """
    freqs: np.ndarray
    h_ctle: dict
    h_ctle1: dict
    h_la: np.ndarray
    z_in: np.ndarray
    c_tx: float
    la_x: np.ndarray
    la_y: np.ndarray
    ctle_x: np.ndarray
    ctle_y: tuple
    la_limited_delay_s: float = None
    la_output_tau_s: float = None
    la_output_delay_s: float = None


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


def la_output(name, front, code, bits, periods=2, la=True):
    """LA output waveform for a repeated pattern, in steady state.

    The pattern repeats, so each filter is one FFT over whole periods. Each
    CTLE stage and the LA is its normalised linear response followed by its
    static curve, so a stage limits as its DC transfer does. Without la, the
    CTLE output is returned instead.
    """
    if front.ctle_y is None:
        raise parameters.ParamsError("the parameter file holds no CTLE stage curves (version 1); "
                                     "run the corner's block runs again")
    dt = UI / POINTS
    pattern = np.tile(bits, periods)
    t, v_tx = tx_waveform(pattern, dt)
    grid = np.fft.rfftfreq(t.size, dt)

    def filtered(v, h):
        return np.fft.irfft(np.fft.rfft(v) * h, n=t.size)

    # first stage from the pads, second from the first
    h1 = _interp_complex(front.freqs, front.h_ctle1[code], grid)
    h2 = _interp_complex(front.freqs, front.h_ctle[code] / front.h_ctle1[code], grid)
    v1 = ctle_static(front, 0, code, filtered(v_tx, pad_transfer(name, front, grid) * h1
                                              / np.abs(front.h_ctle1[code][0])))
    v2 = ctle_static(front, 1, code, filtered(v1, h2 / np.abs(h2[0])))
    if not la:
        return t, v2
    # LA response and curve, the pole its limited output settles with, and the delay after it
    tau, delay = la_output_pole(front)
    return t, delayed(t, la_limited(front, t, v2, tau), delay)


def la_limited(front, t, v, tau):
    """LA output for a periodic LA input v on the uniform grid t, without a delay after it:
    its normalised response, its static curve, then a single pole of time constant tau."""
    grid = np.fft.rfftfreq(t.size, t[1] - t[0])
    h_la = _interp_complex(front.freqs, front.h_la / np.abs(front.h_la[0]), grid)
    return one_pole(t, la_static(front, np.fft.irfft(np.fft.rfft(v) * h_la, n=t.size)), tau)


def one_pole(t, v, tau):
    """Periodic waveform v on the uniform grid t through a single pole of time constant tau."""
    if tau < 0:
        raise parameters.ParamsError(f"a pole's time constant cannot be negative ({tau} s)")
    if tau == 0:
        return np.asarray(v, dtype=float)
    grid = np.fft.rfftfreq(t.size, t[1] - t[0])
    return np.fft.irfft(np.fft.rfft(v) / (1 + 2j * np.pi * grid * tau), n=t.size)


def la_output_pole(front):
    """Time constant and delay of the limited LA output's pole (s); a file without them fails."""
    if front.la_output_tau_s is None or front.la_output_delay_s is None:
        raise parameters.ParamsError("the parameter file holds no limited LA delay and output "
                                     "pole (version 2 or older); run the corner's block runs "
                                     "again")
    return front.la_output_tau_s, front.la_output_delay_s


def delayed(t, v, tau):
    """Periodic waveform v on the uniform grid t, delayed by tau."""
    period = t.size * (t[1] - t[0])
    return np.interp(t - tau, t, v, period=period)


def la_delay(front):
    """Limited delay of the LA chain (s); a file without it fails."""
    if front.la_limited_delay_s is None:
        raise parameters.ParamsError("the parameter file holds no limited LA delay (version 2 "
                                     "or older); run the corner's block runs again")
    return front.la_limited_delay_s


def eye_at(name, front, code, bits, la=True):
    """Eye of the model's LA output (or CTLE output) over the last period of the pattern."""
    t, v = la_output(name, front, code, bits, la=la)
    n_ui = len(bits)
    t_start = t[-1] + (t[1] - t[0]) - n_ui * UI - UI
    return eye.eye(t, v, t_start, n_ui, sent=bits)


def front_end(params):
    """FrontEnd from a corner's parameter file."""
    ac = params["ac"]
    freqs = np.asarray(ac["freqs_hz"], dtype=float)
    h_ctle = {code: np.asarray(ac["ctle_re"][code]) + 1j * np.asarray(ac["ctle_im"][code])
              for code in range(len(ac["ctle_re"]))}
    return FrontEnd(freqs=freqs, h_ctle=h_ctle,
                    h_la=np.asarray(ac["la_re"]) + 1j * np.asarray(ac["la_im"]),
                    z_in=np.asarray(ac["zin_re"]) + 1j * np.asarray(ac["zin_im"]),
                    c_tx=float(ac["c_tx_f"]),
                    la_x=np.asarray(params["la_static"]["x_v"], dtype=float),
                    la_y=np.asarray(params["la_static"]["y_v"], dtype=float),
                    la_limited_delay_s=(float(params["la_delay"]["limited_delay_s"])
                                        if parameters.has_la_delay(params) else None),
                    la_output_tau_s=(float(params["la_delay"]["output_tau_s"])
                                     if parameters.has_la_delay(params) else None),
                    la_output_delay_s=(float(params["la_delay"]["output_delay_s"])
                                       if parameters.has_la_delay(params) else None),
                    **ctle_curves(params))


def ctle_curves(params):
    """First-stage responses and stage curves of the CTLE, None in a version 1 file."""
    if not parameters.has_ctle_curves(params):
        return {"h_ctle1": None, "ctle_x": None, "ctle_y": None}
    ac, curves = params["ac"], params["ctle_static"]
    return {"h_ctle1": {code: np.asarray(ac["ctle1_re"][code]) + 1j * np.asarray(ac["ctle1_im"][code])
                        for code in range(len(ac["ctle1_re"]))},
            "ctle_x": np.asarray(curves["x_v"], dtype=float),
            "ctle_y": tuple(np.asarray(curves[name], dtype=float) for name in ("y1_v", "y2_v"))}


def chain(name, front, code, grid, la=True):
    """Linear chain from the transmitter's open-circuit voltage to the LA input.

    With la, the LA's normalised response is included, so the LA's static
    curve applied afterwards gives its output but for the limited delay,
    which pulse_response adds. Without it, the result is the CTLE output.
    """
    h = pad_transfer(name, front, grid) * _interp_complex(front.freqs, front.h_ctle[code], grid)
    if la:
        h = h * _interp_complex(front.freqs, front.h_la / np.abs(front.h_la[0]), grid)
    return h


def la_response(front, grid):
    """LA's normalised linear response with its limited delay.

    A delay commutes with the static curve, so the delay that follows the
    curve can be taken here, ahead of it.
    """
    h_la = _interp_complex(front.freqs, front.h_la / np.abs(front.h_la[0]), grid)
    return h_la * np.exp(-2j * np.pi * grid * la_delay(front))


def first_stage_chain(name, front, code, grid):
    """Linear chain from the transmitter to the first CTLE stage's curve, normalised at DC."""
    h1 = _interp_complex(front.freqs, front.h_ctle1[code] / np.abs(front.h_ctle1[code][0]), grid)
    return pad_transfer(name, front, grid) * h1


def stage_taps(front, code, dt, stage="second", tail=1e-4, longest=8e-9):
    """FIR taps on a grid of dt of the second CTLE stage's or the LA's normalised response.

    Returns the number of taps before t = 0 and the taps; the taps after
    t = 0 stop where what is left sums to less than tail of the whole.
    """
    count = 4096
    grid = np.fft.rfftfreq(count, dt)
    if stage == "second":
        h = _interp_complex(front.freqs, front.h_ctle[code] / front.h_ctle1[code], grid)
    elif stage == "la":
        h = la_response(front, grid)
    else:
        raise ValueError(f"unknown stage {stage}")
    taps = np.fft.irfft(h / np.abs(h[0]), count)
    before = 16
    after = taps[:int(longest / dt)]
    left = np.cumsum(np.abs(after[::-1]))[::-1]
    keep = int(np.nonzero(left > tail * np.abs(taps).sum())[0][-1]) + 1
    taps = np.concatenate([taps[-before:], after[:keep]])

    # the grid below the AC sweep's first point leaves a slow tail; the taps keep the DC gain,
    # sign included, since an inverting stage must invert the lane
    return before, taps / abs(taps.sum())


def pulse_response(name, front, code, dt=UI / POINTS, span=None, la=True, first=False):
    """Response of the chain to one bit of +TX_SWING / 2 whose leading 50 % crossing is at t = 0.

    With la, the LA's limited delay is included. With first, the chain ends
    at the first CTLE stage's curve. Returns (t, p)
    on a grid of dt that covers the bulk delay and the tail.
    """
    if span is None:
        span = rlgc.delay(name) + 160e-9
    count = 1 << int(np.ceil(np.log2(span / dt)))
    grid = np.fft.rfftfreq(count, dt)
    spectrum = (TX_SWING / 2 * rlgc.pulse_spectrum(grid, UI, TX_EDGE)
                * np.exp(1j * np.pi * grid * TX_EDGE))
    h = first_stage_chain(name, front, code, grid) if first else chain(name, front, code, grid, la)
    if la and not first:
        h = h * np.exp(-2j * np.pi * grid * la_delay(front))
    p = np.fft.irfft(spectrum * h, count) / dt
    return np.arange(count) * dt, p


def la_static(front, v_in):
    """LA output for an LA input, from the static curve."""
    return np.interp(v_in, front.la_x, front.la_y)



def square_wave(t, amplitude_v, period, edge, start):
    """Differential square wave of amplitude_v peak to peak, as ngspice's pulse source gives it.

    It sits low until start, rises over edge, and falls half a period after
    it rose.
    """
    phase = (np.asarray(t, dtype=float) - start) % period
    up = np.clip(phase / edge, 0.0, 1.0)
    down = np.clip((phase - period / 2) / edge, 0.0, 1.0)
    level = np.where(np.asarray(t) < start, 0.0, up - down)
    return amplitude_v * (level - 0.5)


def la_square(front, amplitude_v, period, edge, points=512, tau=0.0):
    """Model LA output for a square wave at the LA input, without a delay, in steady state.

    The LA is its normalised response and its static curve, then a single
    pole of time constant tau. Returns (t, v_in, v_out) over two periods.
    """
    dt = period / points
    t = np.arange(2 * points) * dt
    v_in = square_wave(t, amplitude_v, period, edge, 0.0)
    return t, v_in, la_limited(front, t, v_in, tau)


def la_linear_delays(front, amplitude_v, period, edge, points=512, tau=0.0):
    """Crossing delays (rising, falling) of the model's LA without a delay after it.

    The input is a square wave at the LA input, and the LA is its
    normalised response and its static curve (then a pole of tau), in
    steady state.
    """
    t, v_in, v_out = la_square(front, amplitude_v, period, edge, points, tau)
    return crossing_delays(t, v_in, v_out, inverting=la_inverts(front))


def la_inverts(front):
    """Whether the LA's static curve, with the sign of its linear response at DC, inverts."""
    slope = np.sign(front.la_y[-1] - front.la_y[0]) * np.sign(front.h_la[0].real)
    return bool(slope < 0)


def crossing_delays(t, v_in, v_out, start=0.0, inverting=False):
    """Mean delay (s) from each zero crossing of v_in after start to the next of v_out.

    Returns the means after rising and after falling input crossings. Each
    input crossing but the last must be followed by exactly one output
    crossing before the next input crossing, in the same sense unless
    inverting. A delay of more than half a period would otherwise pass for
    an inverted output.
    """
    t = np.asarray(t, dtype=float)
    v_in, v_out = np.asarray(v_in, dtype=float), np.asarray(v_out, dtype=float)
    if t.ndim != 1 or t.size < 2 or v_in.shape != t.shape or v_out.shape != t.shape:
        raise eye.MeasureError("crossing delays need matching 1-D time and value arrays")
    if not (np.all(np.isfinite(v_in)) and np.all(np.isfinite(v_out))):
        raise eye.MeasureError("crossing delays: a waveform holds a non-finite value")
    inputs, rising = crossings(t, v_in)
    outputs, output_rising = crossings(t, v_out)
    keep = inputs >= start
    inputs, rising = inputs[keep], rising[keep]
    if inputs.size < 3:
        raise eye.MeasureError("the input has fewer than three crossings after the start")

    delays = {True: [], False: []}
    for k in range(inputs.size - 1):
        inside = np.nonzero((outputs > inputs[k]) & (outputs <= inputs[k + 1]))[0]
        if inside.size != 1:
            raise eye.MeasureError(f"the output crosses {inside.size} times between the input "
                                   f"crossings at {inputs[k]:.4e} and {inputs[k + 1]:.4e} s")
        if (output_rising[inside[0]] == rising[k]) == inverting:
            raise eye.MeasureError(f"the output crossing at {outputs[inside[0]]:.4e} s is not "
                                   f"in the {'inverted' if inverting else 'same'} sense to the input's")
        delays[bool(rising[k])].append(outputs[inside[0]] - inputs[k])
    if not delays[True] or not delays[False]:
        raise eye.MeasureError("crossing delays need rising and falling input crossings")
    return float(np.mean(delays[True])), float(np.mean(delays[False]))


def ctle_static(front, stage, code, v_in):
    """Output of CTLE stage 0 or 1 at a boost code from its static curve, centred on zero."""
    y = front.ctle_y[stage][code]
    return np.interp(v_in, front.ctle_x, y) - np.interp(0.0, front.ctle_x, y)


def crossings(t, v, level=0.0):
    """Times where v + level crosses zero, and whether each crossing rises."""
    s = np.asarray(v, dtype=float) + level
    index = np.nonzero(np.signbit(s[1:]) != np.signbit(s[:-1]))[0]
    times = t[index] + s[index] / (s[index] - s[index + 1]) * (t[index + 1] - t[index])
    return times, s[index + 1] > s[index]


def crossing_shift(t, v, offset_v):
    """Mean shift (s) of the rising and of the falling zero crossings of v when offset_v is added."""
    t = np.asarray(t, dtype=float)
    base, rising = crossings(t, v)
    moved, moved_rising = crossings(t, v, offset_v)
    if base.size == 0 or base.size != moved.size or np.any(rising != moved_rising):
        raise eye.MeasureError("the offset changes which crossings the waveform has")
    if rising.all() or not rising.any():
        raise eye.MeasureError("the waveform needs rising and falling crossings")
    shift = moved - base
    return float(shift[rising].mean()), float(shift[~rising].mean())
