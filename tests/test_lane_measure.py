"""Lane word decoding and word timing"""

import shutil

import numpy as np
import pytest

from benches import bench, lane, measure, spice
from model import link

VDD = 1.2
STEP = 5e-12


def square(t, period, rise_at, high=VDD):
    """Clock with rising edges at rise_at + n period, 50 % duty."""
    phase = ((t - rise_at) % period) / period
    return np.where(phase < 0.5, high, 0.0)


def word_table(words, change_delay=0.3e-9, late=None):
    """Table of clk250 and the 16 lines; lines change change_delay after each falling edge."""
    period = 4e-9
    t = np.arange(0, (len(words) + 2) * period, STEP)
    table = {"x": t, "clk250": square(t, period, 1e-9)}
    for line in bench.WORD_LINES:
        table[line] = np.zeros_like(t)
    for index, word in enumerate(words):
        # word index is captured at the rising edge 1 ns + (index + 1) period
        change = 1e-9 + index * period + period / 2 + change_delay
        if late is not None and late[0] == index:
            change += late[1]
        inside = t >= change
        for line, bit in zip(bench.WORD_LINES, word):
            table[line] = np.where(inside, bit * VDD, table[line])
    return table


def test_word_bits_order():
    print("a word's lines come out oldest first, d0 before d1")
    # lines d0_3 d0_2 d0_1 d0_0 d1_3 d1_2 d1_1 d1_0, then the edge lines
    word = [1, 0, 0, 0,  0, 0, 1, 0] + [0] * 8
    table = word_table([word, word])
    stream, edges = lane.word_bits(table, VDD, 4e-9, 9.5e-9)
    assert edges.size == 2
    # d0_0 oldest, then d1_0, d0_1, d1_1, ... d1_3 newest
    assert list(stream[:8]) == [0, 0, 0, 1, 0, 0, 1, 0]


def test_word_bits_needs_clock():
    table = word_table([[0] * 16])
    table["clk250"] = np.zeros_like(table["x"])
    with pytest.raises(measure.MeasureError):
        lane.word_bits(table, VDD, 0, 8e-9)


def test_word_timing_known():
    print("lines 0.3 ns after the falling edge: 1.7 ns setup, 2.3 ns hold")
    words = [[index % 2] * 16 for index in range(6)]
    table = word_table(words)
    setup, hold = lane.word_timing(table, VDD, 2e-9, 24e-9)
    assert setup == pytest.approx(1.7e-9, abs=20e-12)
    assert hold == pytest.approx(2.3e-9, abs=20e-12)


@pytest.mark.parametrize("late", [(1, 1.2e-9), (3, -1.1e-9)])
def test_word_timing_takes_the_worst_word(late):
    print(f"one word moved by {late[1] * 1e9:.1f} ns")
    words = [[index % 2] * 16 for index in range(6)]
    table = word_table(words, late=late)
    setup, hold = lane.word_timing(table, VDD, 2e-9, 24e-9)
    if late[1] > 0:
        assert setup == pytest.approx(1.7e-9 - late[1], abs=20e-12)
        assert hold == pytest.approx(2.3e-9, abs=20e-12)
    else:
        assert setup == pytest.approx(1.7e-9, abs=20e-12)
        assert hold == pytest.approx(2.3e-9 + late[1], abs=20e-12)


def test_word_timing_without_changes_fails():
    table = word_table([[0] * 16] * 4)
    with pytest.raises(measure.MeasureError):
        lane.word_timing(table, VDD, 2e-9, 14e-9)


@pytest.mark.parametrize("change_delay", [0.3e-9, -0.25e-9])
def test_word_change_known(change_delay):
    print(f"lines {change_delay * 1e9:+.2f} ns from each falling edge of clk250")
    words = [[index % 2] * 16 for index in range(6)]
    table = word_table(words, change_delay=change_delay)
    earliest, latest = lane.word_change_delays(table, VDD, 2e-9, 24e-9)
    assert earliest == pytest.approx(change_delay, abs=20e-12)
    assert latest == pytest.approx(change_delay, abs=20e-12)


@pytest.mark.parametrize("late", [(1, 0.4e-9), (4, 0.4e-9), (1, -0.5e-9), (4, -0.5e-9)])
def test_word_change_takes_both_extremes(late):
    print(f"word {late[0]} moved by {late[1] * 1e9:+.1f} ns against 0.3 ns for the others")
    words = [[index % 2] * 16 for index in range(6)]
    table = word_table(words, late=late)
    earliest, latest = lane.word_change_delays(table, VDD, 2e-9, 24e-9)
    assert earliest == pytest.approx(0.3e-9 + min(late[1], 0), abs=20e-12)
    assert latest == pytest.approx(0.3e-9 + max(late[1], 0), abs=20e-12)


def test_word_change_without_changes_fails():
    table = word_table([[0] * 16] * 4)
    with pytest.raises(measure.MeasureError):
        lane.word_change_delays(table, VDD, 2e-9, 14e-9)


def test_word_change_without_clock_fails():
    words = [[index % 2] * 16 for index in range(6)]
    table = word_table(words)
    table["clk250"] = np.full_like(table["x"], VDD)
    with pytest.raises(measure.MeasureError):
        lane.word_change_delays(table, VDD, 2e-9, 24e-9)


def test_tx_waveform_levels_and_edges():
    print("transmitter: 1.6 V open-circuit swing, edges centred on bit boundaries")
    t, v = link.tx_waveform([0, 1, 1, 0], 5e-12)
    assert v.max() == pytest.approx(0.8)
    assert v.min() == pytest.approx(-0.8)
    crossing = t[np.argmax(v > 0)]
    assert crossing == pytest.approx(500e-12, abs=6e-12)
    assert v[np.searchsorted(t, 460e-12)] == pytest.approx(-0.8, abs=1e-9)
    assert v[np.searchsorted(t, 510e-12)] == pytest.approx(1.6 * (40 / 60) - 0.8, abs=0.01)


def test_gray_steps_change_one_bit():
    for code in range(64):
        changed = bench.gray(code) ^ bench.gray((code + 1) % 64)
        assert bin(changed).count("1") == 1


def demux_words(stream, edge_shift=0):
    """Words of 16 lines from a stream sampled at twice the bit rate (data, edge, data, ...).

    Edge sample i lies between data bits i and i + 1 and takes the later
    one, as a sample just past a crossing does.
    """
    data = stream[::2]
    words = []
    for start in range(0, len(data) - 9, 8):
        bits = data[start:start + 9]
        lines = {}
        for k in range(4):
            lines[f"d0_{k}"], lines[f"d1_{k}"] = bits[2 * k], bits[2 * k + 1]
            lines[f"e0_{k}"], lines[f"e1_{k}"] = bits[2 * k + 1], bits[2 * k + 2]
        if edge_shift:
            for k in range(4):
                lines[f"e0_{k}"] = bits[(2 * k + 1 + edge_shift) % 9]
        words.append([lines[name] for name in bench.WORD_LINES])
    return np.array(words)


def test_edge_order_known():
    print("edge lines in the demux order match a neighbour; shifted by two bits they do not")
    stream = np.repeat(np.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 0, 1, 1, 0, 1] * 8), 2)
    assert lane.edge_order_violations(demux_words(stream)) == 0
    assert lane.edge_order_violations(demux_words(stream, edge_shift=3)) > 0


def test_edge_order_needs_words():
    with pytest.raises(measure.MeasureError):
        lane.edge_order_violations(np.zeros((1, 16), dtype=int))
    with pytest.raises(measure.MeasureError):
        lane.edge_order_violations(np.zeros((4, 12), dtype=int))


def test_word_lines_in_pin_order():
    word = [1, 0, 0, 0, 0, 0, 1, 0, 0, 1, 0, 0, 0, 0, 0, 1]
    table = word_table([word, word])
    edges, lines = lane.word_lines(table, VDD, 4e-9, 9.5e-9)
    assert edges.size == 2
    assert list(lines[1]) == word


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_decks_side_by_side_fail_on_any_error(tmp_path):
    print("two decks run side by side; one with an unknown model fails the pair")
    good = tmp_path / "good.sp"
    good.write_text("good deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"va = $&v(a)\"\n.endc\n.end\n")
    bad = tmp_path / "bad.sp"
    bad.write_text("bad deck\nv1 a 0 1\nq1 a a 0 nosuchmodel\n.control\nop\n.endc\n.end\n")
    texts = spice.run_many([good], tmp_path)
    assert spice.figures(texts[0])["va"] == pytest.approx(1.0)
    with pytest.raises(spice.SpiceError):
        spice.run_many([good, bad], tmp_path)
