"""Block-run measurements: slicer aperture and offset"""

from types import SimpleNamespace

import numpy as np
import pytest

from benches import frontend, measure, spice
from model import link

PERIOD = 1e-9


@pytest.mark.parametrize("shuffle", [False, True])
def test_flip_point_known(shuffle):
    print("ones below 30 ps on a rising ramp, above 40 ps on a falling one")
    delays = np.arange(-20, 80, 5) * 1e-12
    rising = (delays < 30e-12).astype(int)
    falling = (delays > 40e-12).astype(int)
    order = np.random.default_rng(3).permutation(delays.size) if shuffle else np.arange(delays.size)
    assert frontend.flip_point(delays[order], rising[order], True) == pytest.approx(27.5e-12)
    assert frontend.flip_point(delays[order], falling[order], False) == pytest.approx(42.5e-12)


def test_flip_point_rejects_a_swapped_ramp():
    delays = np.arange(-20, 80, 5) * 1e-12
    with pytest.raises(measure.MeasureError):
        frontend.flip_point(delays, (delays < 30e-12).astype(int), False)
    noisy = (delays < 30e-12).astype(int)
    noisy[2] = 0
    with pytest.raises(measure.MeasureError):
        frontend.flip_point(delays, noisy, True)


def test_aperture_and_offset_from_ramps():
    print("slicer sampling 25 ps after its clock with +2 mV of input offset")
    vdd, slope, aperture, offset = 1.2, 1e-3 / 1e-12, 25e-12, 2e-3
    schedule = [(2e-9 + index * PERIOD, frontend.APERTURE_DELAYS[index // 2], index % 2 == 0)
                for index in range(2 * len(frontend.APERTURE_DELAYS))]
    t = np.arange(0, schedule[-1][0] + 2e-9, 2e-12)
    clock = np.where(((t - 2e-9) % PERIOD) < PERIOD / 2, vdd, 0.0)
    output = np.zeros_like(t)
    for clock_time, delay, rising in schedule:
        x = slope * (aperture - delay) * (1 if rising else -1)
        output[t >= clock_time] = vdd if x + offset > 0 else -vdd
    found, found_offset = frontend.aperture(t, clock, output, vdd, schedule, slope)
    assert found == pytest.approx(aperture, abs=3e-12)
    assert found_offset == pytest.approx(offset, abs=3e-3)
    assert found_offset > 0


def delayed_square(t, rise_s, fall_s, amplitude_v=0.6, edge=40e-12, periods=8):
    """Square wave whose rising and falling crossings follow the bench's input by rise_s, fall_s."""
    first = frontend.LA_STEP_START + frontend.LA_STEP_EDGE / 2
    times, levels = [0.0], [-amplitude_v / 2]
    for k in range(periods):
        for centre, low, high in ((first + k * PERIOD + rise_s, -1, 1),
                                  (first + k * PERIOD + PERIOD / 2 + fall_s, 1, -1)):
            times += [centre - edge / 2, centre + edge / 2]
            levels += [low * amplitude_v / 2, high * amplitude_v / 2]
    return np.interp(t, times, levels)


def bench_input(t, amplitude_v=0.36):
    return link.square_wave(t, amplitude_v, frontend.LA_STEP_PERIOD, frontend.LA_STEP_EDGE,
                            frontend.LA_STEP_START)


@pytest.mark.parametrize("rise_ps, fall_ps", [(200.0, 260.0), (260.0, 200.0)])
def test_crossing_delays_known(rise_ps, fall_ps):
    print(f"output crossing {rise_ps:.0f} ps after rising and {fall_ps:.0f} ps after falling inputs")
    t = np.arange(0, frontend.LA_STEP_STOP, 3e-12)
    v_in = bench_input(t)
    v_out = delayed_square(t, rise_ps * 1e-12, fall_ps * 1e-12)
    found = link.crossing_delays(t, v_in, v_out, start=frontend.LA_STEP_SETTLE)
    assert np.array(found) * 1e12 == pytest.approx([rise_ps, fall_ps], abs=0.1)
    inverted = link.crossing_delays(t, v_in, -v_out, start=frontend.LA_STEP_SETTLE,
                                    inverting=True)
    assert np.array(inverted) * 1e12 == pytest.approx([rise_ps, fall_ps], abs=0.1)


@pytest.mark.parametrize("damage", ["flat_output", "flat_input", "glitch", "mixed_sense",
                                    "inverted", "short_output", "late_start", "nan"])
def test_crossing_delays_reject_a_garbled_run(damage):
    t = np.arange(0, frontend.LA_STEP_STOP, 3e-12)
    v_in = bench_input(t)
    v_out = delayed_square(t, 250e-12, 250e-12)
    if damage == "flat_output":
        v_out = np.full(t.size, 0.3)
    elif damage == "flat_input":
        v_in = np.full(t.size, -0.18)
    elif damage == "glitch":
        v_out[(t > 2.9e-9) & (t < 2.91e-9)] *= -1
    elif damage == "mixed_sense":
        v_out = np.where(t > 3e-9, -v_out, v_out)
    elif damage == "inverted":
        v_out = -v_out
    elif damage == "short_output":
        v_out = v_out[:-10]
    elif damage == "late_start":
        v_out = delayed_square(t, 600e-12, 600e-12)
    elif damage == "nan":
        v_out[100] = np.nan
    with pytest.raises(measure.MeasureError):
        link.crossing_delays(t, v_in, v_out, start=frontend.LA_STEP_SETTLE)


def write_step_table(folder, columns, t, waves):
    lines = [" ".join(["time"] + columns)]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in zip(t, *waves)]
    (folder / "la_step.txt").write_text("\n".join(lines) + "\n")


def test_read_la_step_known(tmp_path):
    print("limited chain 280 ps rising and 300 ps falling")
    t = np.arange(0, frontend.LA_STEP_STOP, 3e-12)
    waves = [bench_input(t), delayed_square(t, 280e-12, 300e-12)]
    assert frontend.la_step_columns() == ["in_limited", "out_limited"]
    write_step_table(tmp_path, frontend.la_step_columns(), t, waves)
    found, (t_out, v_out) = frontend.read_la_step(SimpleNamespace(folder=tmp_path))
    assert t_out == pytest.approx(t, abs=1e-15)
    assert v_out == pytest.approx(waves[1], abs=1e-6)
    assert np.array(found["limited"]) * 1e12 == pytest.approx([280, 300], abs=0.1)


def test_read_la_step_rejects_a_missing_or_wrong_table(tmp_path):
    corner = SimpleNamespace(folder=tmp_path)
    with pytest.raises(spice.SpiceError):
        frontend.read_la_step(corner)
    t = np.arange(0, frontend.LA_STEP_STOP, 3e-12)
    write_step_table(tmp_path, ["in_limited"], t, [bench_input(t)])
    with pytest.raises(spice.SpiceError):
        frontend.read_la_step(corner)


def test_la_limited_delay_is_over_the_linear_path():
    print("a chain 290 ps late on average over a model path of 120 ps pure delay: 170 ps")
    freqs = np.logspace(7, np.log10(20e9), 200)
    h = np.exp(-2j * np.pi * freqs * 120e-12)
    front = link.FrontEnd(freqs=freqs, h_ctle=None, h_ctle1=None, h_la=h, z_in=None, c_tx=0.0,
                          la_x=np.array([-2.0, 2.0]), la_y=np.array([-2.0, 2.0]), ctle_x=None,
                          ctle_y=None)
    delay, linear = frontend.la_limited_delay(front, {"limited": (280e-12, 300e-12)})
    assert delay * 1e12 == pytest.approx(170.0, abs=0.5)
    assert np.array(linear["limited"]) * 1e12 == pytest.approx([120, 120], abs=0.5)


def pole_front():
    """An LA of 120 ps pure delay and a curve that limits at 0.3 V."""
    freqs = np.logspace(7, np.log10(20e9), 400)
    h = np.exp(-2j * np.pi * freqs * 120e-12)
    return link.FrontEnd(freqs=freqs, h_ctle=None, h_ctle1=None, h_la=h, z_in=None, c_tx=0.0,
                         la_x=np.array([-2.0, -0.03, 0.03, 2.0]),
                         la_y=np.array([-0.3, -0.3, 0.3, 0.3]), ctle_x=None, ctle_y=None)


def pole_run(front, tau_s, after_s):
    """A transistors' limited output made by the model's own path: pole, then a delay."""
    t = np.arange(0, frontend.LA_STEP_STOP, 4e-12)
    t_m, v_in_m, v_out_m = link.la_square(front, frontend.LA_STEP_AMPLITUDES["limited"],
                                          frontend.LA_STEP_PERIOD, frontend.LA_STEP_EDGE,
                                          tau=tau_s)
    half = t_m.size // 2
    phase = (t - frontend.LA_STEP_START) % frontend.LA_STEP_PERIOD
    v_out = np.interp(phase - after_s, t_m[:half], v_out_m[:half],
                      period=frontend.LA_STEP_PERIOD)
    measured = link.crossing_delays(t, bench_input(t), v_out, start=frontend.LA_STEP_SETTLE)
    return t, v_out, measured


@pytest.mark.parametrize("tau_ps, after_ps", [(60.0, 40.0), (200.0, 10.0)])
def test_output_pole_fit_known(tau_ps, after_ps):
    print(f"a limited output through {tau_ps:.0f} ps and {after_ps:.0f} ps more: both found")
    front = pole_front()
    t, v_out, measured = pole_run(front, tau_ps * 1e-12, after_ps * 1e-12)
    tau, after, rms = frontend.la_output_pole(front, t, v_out, measured)
    assert tau * 1e12 == pytest.approx(tau_ps, abs=5.0)
    assert after * 1e12 == pytest.approx(after_ps, abs=2.0)
    assert rms < 5e-3


@pytest.mark.parametrize("damage", ["flat", "nan", "short", "early_only"])
def test_output_pole_fit_rejects_a_garbled_run(damage):
    front = pole_front()
    t, v_out, measured = pole_run(front, 100e-12, 20e-12)
    if damage == "flat":
        v_out = np.full(t.size, 0.2)
    elif damage == "nan":
        v_out[500] = np.nan
    elif damage == "short":
        v_out = v_out[:-3]
    elif damage == "early_only":
        t = t[t < frontend.LA_STEP_SETTLE]
        v_out = v_out[:t.size]
    with pytest.raises(measure.MeasureError):
        frontend.la_output_pole(front, t, v_out, measured)
