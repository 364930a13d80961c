"""Block-run measurements: slicer aperture and offset"""

import numpy as np
import pytest

from benches import frontend, measure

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
