"""Die supply ripple and extremes"""

import numpy as np
import pytest

from benches import measure

STEP = 20e-12


def rail(level=1.19, ripple=0.012, dip_at=None, dip=0.0, stop=200e-9):
    """A 1 GHz sine of ripple peak to peak about level, with an optional triangular dip."""
    t = np.arange(0.0, stop, STEP)
    v = level + ripple / 2 * np.sin(2 * np.pi * 1e9 * t + 0.3)
    if dip_at is not None:
        v -= dip * np.clip(1 - np.abs(t - dip_at) / 1e-9, 0, None)
    return t, v


def test_sine_ripple_and_lowest_value():
    print("1 GHz sine of 12 mVpp about 1.19 V")
    t, v = rail()
    low, high = measure.supply_span(t, v, 44e-9, 172e-9)
    assert high - low == pytest.approx(0.012, rel=0.02)
    assert low == pytest.approx(1.184, abs=0.2e-3)
    assert high == pytest.approx(1.196, abs=0.2e-3)


def test_only_the_span_counts():
    print("a 50 mV dip before the span, then one inside it")
    t, v = rail(dip_at=20e-9, dip=0.05)
    low, high = measure.supply_span(t, v, 44e-9, 172e-9)
    assert high - low == pytest.approx(0.012, rel=0.02)
    t, v = rail(dip_at=100e-9, dip=0.05)
    low, _ = measure.supply_span(t, v, 44e-9, 172e-9)
    # the dip's apex meets the sine at 0.3 rad of its phase
    assert low == pytest.approx(1.19 + 0.006 * np.sin(0.3) - 0.05, abs=0.5e-3)


@pytest.mark.parametrize("order", ["dip first", "peak first"])
def test_dip_and_peak_in_either_order(order):
    print(f"a 30 mV dip and a 20 mV peak, {order}")
    t = np.arange(0.0, 100e-9, STEP)
    v = np.full_like(t, 1.2)
    dip, peak = (30e-9, 60e-9) if order == "dip first" else (60e-9, 30e-9)
    v[np.argmin(np.abs(t - dip))] -= 0.03
    v[np.argmin(np.abs(t - peak))] += 0.02
    low, high = measure.supply_span(t, v, 10e-9, 90e-9)
    assert (low, high) == pytest.approx((1.17, 1.22))


def test_run_cut_short_fails():
    print("a waveform that stops before the span ends")
    t, v = rail(stop=100e-9)
    with pytest.raises(measure.MeasureError):
        measure.supply_span(t, v, 44e-9, 172e-9)


@pytest.mark.parametrize("fault", ["nan", "ragged", "empty", "backwards", "reversed span"])
def test_garbled_input_fails(fault):
    print(f"garbled supply waveform: {fault}")
    t, v = rail()
    first, last = 44e-9, 172e-9
    if fault == "nan":
        v[5000] = np.nan
    elif fault == "ragged":
        v = v[:-3]
    elif fault == "empty":
        t, v = np.array([]), np.array([])
    elif fault == "backwards":
        t = t[::-1]
    else:
        first, last = last, first
    with pytest.raises(measure.MeasureError):
        measure.supply_span(t, v, first, last)
