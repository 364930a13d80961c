"""Show and read edges of the code sweep, on synthetic phase lists"""

import numpy as np
import pytest

from benches import measure, pi_sweep

PERIOD = 1e-9
CODE = PERIOD / 64
START = 200e-12
FIRSTS = [4, 7, 10, 13]


def phases(shows, size=20, codes=None, share=None):
    """Phase of every edge: code 0 stands, and step k moves to codes[k] from edge shows[k] on.

    share maps a step to the part of it that its first edge moves by.
    """
    codes = codes or list(range(1, len(shows) + 1))
    share = share or {}
    phase = np.full(size, START)
    for index, (show, code) in enumerate(zip(shows, codes)):
        old = phase[show - 1]
        phase[show:] = START + code * CODE
        phase[show] = old + share.get(index, 1.0) * (phase[show] - old)
    return phase


def found(phase):
    return pi_sweep.show_edges(np.arange(len(phase)) * PERIOD, phase, PERIOD, np.array(FIRSTS))


@pytest.mark.parametrize("offsets", [(3, 4, 3, 3), (3, 2, 3, 3), (2, 3, 3, 3), (3, 3, 4, 3)])
def test_each_step_shows_on_its_own_edge(offsets):
    print(f"steps showing {offsets} edges after their launch are found there and read on the "
          "edge after")
    shows = [first + offset for first, offset in zip(FIRSTS, offsets)]
    got_shows, reads = found(phases(shows))
    assert list(got_shows) == shows
    assert list(reads) == [shows[0] - 1] + [show + 1 for show in shows]


@pytest.mark.parametrize("share", [0.3, 0.6])
def test_first_edge_moving_part_of_the_step_shows_it(share):
    print(f"a first edge moving by {share:.0%} of its step shows it, the next edge is read")
    shows = [7, 11, 13, 16]
    got_shows, reads = found(phases(shows, share={1: share}))
    assert list(got_shows) == shows
    assert reads[2] == 12


def test_late_settling_code_read_one_edge_on():
    print("a code still moving more into the edge after its show is read one edge later")
    phase = phases([7, 10, 13, 16])
    phase[7] = START + 0.4 * CODE
    phase[8] = START + 0.8 * CODE
    _, reads = found(phase)
    assert list(reads) == [6, 9, 11, 14, 17]


def test_late_read_never_on_the_next_show():
    print("a code still moving into the edge on which the next step shows is read before it")
    phase = phases([7, 9, 13, 16])
    phase[7] = START + 0.4 * CODE
    phase[8] = START + 0.9 * CODE
    phase[9] = START + 1.2 * CODE
    shows, reads = found(phase)
    assert list(shows) == [7, 9, 13, 16]
    assert list(reads) == [6, 8, 11, 14, 17]


def test_step_back_is_found():
    print("a step that moves the edges back a code shows where they move, not on the next step")
    shows, _ = found(phases([7, 10, 13, 16], codes=[2, 1, 3, 4]))
    assert list(shows) == [7, 10, 13, 16]


def test_early_edge_before_a_step_is_not_its_show():
    print("an edge 35 ps early before a step moves the wrong way and is passed over")
    phase = phases([7, 10, 13, 16])
    phase[9] -= 35e-12
    shows, _ = found(phase)
    assert list(shows) == [7, 10, 13, 16]


@pytest.mark.parametrize("codes", [[1, 1, 3, 4, 5], [1, 2, 2, 4, 5]])
def test_step_that_never_shows_fails(codes):
    print(f"edges at codes {codes}: the step that never moves them is not given the next "
          "step's edge")
    with pytest.raises(measure.MeasureError, match="does not show"):
        found(phases([7, 10, 13, 16, 19], size=24, codes=codes))


def test_start_up_still_moving_fails():
    phase = phases([7, 10, 13, 16])
    phase[:4] -= np.arange(4)[::-1] * 3e-12
    with pytest.raises(measure.MeasureError, match="stand still"):
        found(phase)


def test_too_few_edges_fail():
    with pytest.raises(measure.MeasureError):
        found(phases([7, 10, 13, 16])[:15])
    with pytest.raises(measure.MeasureError):
        found(phases([7, 10, 13, 15], size=17))
