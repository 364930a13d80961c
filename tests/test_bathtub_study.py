"""Closure of the model bathtub by term"""

import numpy as np
import pytest

from benches import bathtub_study, corner
from model import bitwise, link, params
from tests.test_corner import ramp_channel  # noqa: F401
from tests.test_model import ideal_channel, linear_flat_params  # noqa: F401

CODES = (0, 32, 4, 20)
PHASES = np.arange(-96, 97) / 128


def late_fall(values, shift_s):
    changed = params._plain(values)
    changed["pi"]["data_fall_s"] = (np.asarray(changed["pi"]["data_fall_s"]) + shift_s) % 1e-9
    return params.check(changed)


def test_closure_of_a_clean_eye(ideal_channel):
    print("rectangular bits: no ISI, 2 x 6.94 x 0.02 UI of jitter, no offset or instant term")
    split = bathtub_study.closure(linear_flat_params(), CODES, 10.0, (1, -1), PHASES)
    assert split["isi"] == pytest.approx(0.0, abs=0.01)
    assert split["jitter"] == pytest.approx(0.2775, abs=0.01)
    assert split["offsets"] == pytest.approx(0.0, abs=0.005)
    assert split["instants"] == pytest.approx(0.0, abs=0.005)
    assert sum(split[name] for name in ("isi", "jitter", "noise", "offsets", "instants")) == \
        pytest.approx(1 - split["width"])


def test_closure_sees_the_data_clock_duty(ideal_channel):
    print("clkdb 30 ps late: d1's eye centre moves 0.06 UI from d0's, which the joint width loses")
    values = late_fall(linear_flat_params(), 30e-12)
    lane = bitwise.Lane(values, channel="long", pid=4, pie=20)
    assert bathtub_study.instant_error_ps(lane) == pytest.approx(30.0, abs=0.01)
    split = bathtub_study.closure(values, CODES, 10.0, (1, -1), PHASES)
    assert split["instants"] == pytest.approx(0.06, abs=0.01)

    early = late_fall(linear_flat_params(), -30e-12)
    lane = bitwise.Lane(early, channel="long", pid=4, pie=20)
    assert bathtub_study.instant_error_ps(lane) == pytest.approx(-30.0, abs=0.01)
    split = bathtub_study.closure(early, CODES, 10.0, (1, -1), PHASES)
    assert split["instants"] == pytest.approx(0.06, abs=0.01)
    even = bitwise.Lane(bathtub_study.even_duty(early), channel="long", pid=4, pie=20)
    assert bathtub_study.instant_error_ps(even) == pytest.approx(0.0, abs=1e-6)


def test_offsets_term_on_a_ramp_channel(ramp_channel):  # noqa: F811
    slope = link.TX_SWING / 0.5
    step = corner.OFFSET_SIGMAS * 0.05
    print(f"edges of {slope:.1f} V/UI: {step * 1e3:.0f} mV off moves each edge of either slicer "
          f"in by {step / slope:.4f} UI")
    assert corner.OFFSET_SIGMAS == 3.0
    split = bathtub_study.closure(linear_flat_params(), (0, 32, 18, 34), 50.0, (1, -1), PHASES)
    assert split["offsets"] == pytest.approx(2 * 0.15 / slope, abs=0.01)

    print("the study's joint width at 3 sigma is the model bench's")
    width = bathtub_study.width_at(linear_flat_params(), (0, 32, 18, 34), 50.0)
    assert width == corner.offset_bathtub(linear_flat_params(), (0, 32, 18, 34), 50.0)[1]


def test_closure_fails_on_garbled_input(ideal_channel):
    with pytest.raises(ValueError):
        bathtub_study.closure(linear_flat_params(), CODES, 800.0, (1, 1), PHASES)
    with pytest.raises(FileNotFoundError):
        bathtub_study.study("no/such/runs", "tt")
