"""Residual and offset before trim of the offset bench"""

import numpy as np
import pytest

from benches import offset_trim, spice

PERIOD = 1e-9
VDD = 1.2


def ramp_run(flip_v, first_edge, start=-5e-3, stop=5e-3, length=25e-9, step=10e-12):
    """Slicer output of a rising ramp that flips at flip_v, decided at each clock edge."""
    t = np.arange(0, length + step, step)
    vla = start + (stop - start) * t / length
    q = np.zeros_like(t)
    for edge in np.arange(first_edge, length, PERIOD):
        decided = np.interp(edge, t, vla) > flip_v
        q[t >= edge + 0.3 * PERIOD] = VDD if decided else 0.0
    return t, q, vla


@pytest.mark.parametrize("flip", [-3.1e-3, 0.4e-3, 2.2e-3])
def test_flip_input_known_answer(flip):
    print(f"flip at {flip * 1e3:.1f} mV")
    t, q, vla = ramp_run(flip, 0.7e-9)
    found = offset_trim.flip_input(t, q, vla, 0.7e-9, PERIOD, VDD / 2)
    # one decision a nanosecond at 0.4 mV/ns (the deck ramps at 0.25): within a fifth of a millivolt
    assert found == pytest.approx(flip, abs=0.21e-3)


def test_flip_input_falling_ramp_fails():
    t, q, vla = ramp_run(1e-3, 0.2e-9, start=5e-3, stop=-5e-3)
    with pytest.raises(spice.SpiceError):
        offset_trim.flip_input(t, q, vla, 0.2e-9, PERIOD, VDD / 2)


@pytest.mark.parametrize("flip", [-8e-3, 8e-3])
def test_flip_outside_the_ramp_fails(flip):
    t, q, vla = ramp_run(flip, 0.2e-9)
    with pytest.raises(spice.SpiceError):
        offset_trim.flip_input(t, q, vla, 0.2e-9, PERIOD, VDD / 2)


def test_pretrim_sign_and_ratio_side():
    # trim 12 mV up and both slicers flip 1 mV above it: a -13 mV source at the LA input
    offset = offset_trim.pretrim([1.0, 1.0], 12.0)
    assert offset == pytest.approx(-13.0)
    assert offset_trim.over_range(offset, up_mv=62.0, down_mv=64.0) == pytest.approx(-13.0 / 62.0)
    assert offset_trim.over_range(13.0, up_mv=62.0, down_mv=64.0) == pytest.approx(13.0 / 64.0)


def code(gain, residuals, shift=0.0):
    return {"gain": gain, "up_mv": 60.0, "down_mv": 64.0, "shift_mv": shift,
            "residuals_mv": residuals}


@pytest.mark.parametrize("order", [(0, 7), (7, 0)])
def test_summary_picks_worst_and_highest_gain(order):
    values = {0: code(1.4, [0.5, -1.8], shift=-20.0), 7: code(0.25, [1.2, 0.3], shift=5.0)}
    result = offset_trim.summarise({key: values[key] for key in order})
    assert result["residual_mv"] == pytest.approx(1.8)
    assert result["pretrim_code"] == 0
    assert result["pretrim_mv"] == pytest.approx(20.65)
    assert result["pretrim_over_range"] == pytest.approx(20.65 / 64.0)


@pytest.mark.parametrize("order", [(0, 7), (7, 0)])
def test_summary_worst_in_second_code(order):
    values = {0: code(1.4, [0.5, 0.2]), 7: code(0.25, [-2.5, 0.3])}
    result = offset_trim.summarise({key: values[key] for key in order})
    assert result["residual_mv"] == pytest.approx(2.5)


def test_missing_log_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        offset_trim.read_run(tmp_path, VDD)


def test_garbled_ramp_fails(tmp_path):
    lines = []
    for boost in (0, 7):
        lines += [f"dac_up_c{boost}_mv = 62", f"dac_down_c{boost}_mv = 64",
                  f"ctle_dc_gain_c{boost} = 1.4", f"idle_c{boost}_mv = 10",
                  f"shift_c{boost}_mv = 10"]
        (tmp_path / f"ramp_c{boost}.txt").write_text("time v(sd0) v(sd1) vla\n0 0 0 x\n1 0 0 0\n")
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(spice.SpiceError):
        offset_trim.read_run(tmp_path, VDD)


def test_missing_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("dac_up_c0_mv = 62\n")
    with pytest.raises(spice.SpiceError):
        offset_trim.read_run(tmp_path, VDD)
