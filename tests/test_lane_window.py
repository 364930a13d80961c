"""Compared window of the lane deck"""

import pytest

from benches import lane
from channel import rlgc


@pytest.mark.parametrize("channel", ["short", "long"])
def test_window_starts_once_the_ctle_has_settled(channel):
    first, last, stop = lane.compare_window(channel, 32)
    print(f"{channel}: delay {rlgc.delay(channel) * 1e9:.1f} ns, first word at "
          f"{first * 1e9:.1f} ns, after the CTLE's 72 ns")
    assert first == pytest.approx(72e-9)
    assert last == pytest.approx(200e-9)
    assert stop == pytest.approx(204e-9)


@pytest.mark.parametrize("delay, start", [(70e-9, 79e-9), (65e-9, 74e-9), (63e-9, 72e-9),
                                          (2e-9, 72e-9)])
def test_window_follows_a_channel_slower_than_the_settling(monkeypatch, delay, start):
    print(f"delay {delay * 1e9:.0f} ns: first word at max(72, 1 + delay + 8) = "
          f"{start * 1e9:.0f} ns")
    monkeypatch.setattr(rlgc, "delay", lambda name: delay)
    first, last, stop = lane.compare_window("long", 4)
    assert first == pytest.approx(start)
    assert last == pytest.approx(start + 16e-9)
    assert stop == pytest.approx(start + 20e-9)
