"""Circular mean of the phase accumulator"""

import math

import pytest

from benches.train import circular_mean


def test_mean_inside_the_circle():
    assert circular_mean([10.0, 12.0, 14.0]) == pytest.approx(12.0, abs=1e-9)


def test_mean_across_the_wrap_in_both_orders():
    codes = [62.0, 63.0, 0.0, 1.0, 2.5]
    expected = 0.1
    assert circular_mean(codes) == pytest.approx(expected, abs=0.02)
    assert circular_mean(list(reversed(codes))) == pytest.approx(expected, abs=0.02)
    # a plain mean would land near 25.7, half a turn away
    assert abs(circular_mean(codes) - sum(codes) / len(codes)) > 20


def test_unequal_weights_pull_towards_the_majority():
    assert circular_mean([60.0, 60.0, 60.0, 4.0]) == pytest.approx(62.0, abs=0.5)
    assert circular_mean([4.0, 60.0, 60.0, 60.0]) == pytest.approx(62.0, abs=0.5)


def test_period_scales_the_answer():
    assert circular_mean([30.0, 34.0], period=64) == pytest.approx(32.0, abs=1e-9)
    wrapped = circular_mean([30.0, 34.0], period=32)
    assert min(wrapped, 32 - wrapped) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("codes", [[], [1.0, math.nan], [0.0, 32.0], ["x"]])
def test_missing_or_garbled_input_fails(codes):
    with pytest.raises(ValueError):
        circular_mean(codes)
