"""Corner run helpers: trained codes and the model's words against a lane's"""

import numpy as np
import pytest

from benches import bench, corner, measure
from model import bitwise
from tests.test_model import flat_params, ideal_channel  # noqa: F401


def test_trained_codes_take_the_boost_trim_and_round_the_mean():
    print("boost 5 takes trim 5; a circular mean of 63.7 rounds to code 0")
    result = {"locked": True, "boost": 5, "trims": [30, 31, 32, 33, 34, 35, 36, 37],
              "pid_mean": 63.7}
    assert corner.trained_codes(result) == (5, 35, 0, 16)
    result["pid_mean"] = 10.4
    assert corner.trained_codes(result) == (5, 35, 10, 26)


def test_trained_codes_need_lock():
    with pytest.raises(measure.MeasureError):
        corner.trained_codes({"locked": False, "boost": 1, "trims": [32] * 8, "pid_mean": 3.0})


def test_percent_in_both_orders():
    assert corner.percent(90.0, 100.0) == pytest.approx(10.0)
    assert corner.percent(110.0, 100.0) == pytest.approx(10.0)
    assert corner.percent(100.0, 90.0) == pytest.approx(11.11, abs=0.01)
    with pytest.raises(measure.MeasureError):
        corner.percent(1.0, 0.0)


def model_run(values, codes, steps=40, word_phase=None):
    """clk250 edges, words and the clkd edges before them, from the model."""
    boost, offset, pid, pie = codes
    lane = bitwise.Lane(values, channel="long", boost=boost, offset=offset, pid=pid, pie=pie,
                        word_phase=word_phase)
    times, words = [], []
    for _ in range(steps):
        words.append(lane.step(boost, offset, bench.gray(pid), bench.gray(pie)))
        times.append(lane.time_s)
    times = np.array(times)
    return times, np.array(words), times - values["word"]["clk250_delay_s"]


def test_model_words_agree_with_themselves(ideal_channel):  # noqa: F811
    print("the model's own words at its own clk250 edges: no mismatch, no time offset")
    values = flat_params()
    codes = (0, 32, 8, 24)
    for phase in range(4):
        times, words, clkd = model_run(values, codes, word_phase=phase)
        mismatches, offset_ns = corner.model_words(values, "long", codes, times[10:30],
                                                   words[10:30], clkd[10:30])
        assert mismatches == 0
    assert offset_ns == pytest.approx(0.0, abs=1e-6)


def test_model_words_catch_a_word_shift(ideal_channel):  # noqa: F811
    print("words one clk250 period late against their edges differ")
    values = flat_params()
    codes = (0, 32, 8, 24)
    times, words, clkd = model_run(values, codes)
    mismatches, _ = corner.model_words(values, "long", codes, times[10:30], words[9:29], clkd[10:30])
    assert mismatches > 20


def test_model_words_off_the_word_clock_count_as_wrong(ideal_channel):  # noqa: F811
    print("clk250 edges 1.5 ns from every model edge: all 8 data lines of 20 words wrong")
    values = flat_params()
    codes = (0, 32, 8, 24)
    times, words, clkd = model_run(values, codes)
    mismatches, offset_ns = corner.model_words(values, "long", codes, times[10:30] + 1.5e-9,
                                               words[10:30], clkd[10:30])
    assert mismatches == 160
    assert offset_ns == pytest.approx(-1.5, abs=1e-6)


def test_training_without_lock_prints_its_window(monkeypatch, capsys, tmp_path):
    print("the long channel locks at +200 ppm only, the short channel at both signs")

    def fake_train(path, channel, ppm, folder, case="train"):
        if case == "retrain":
            return {"locked": False, "retrain_us": None}
        if channel == "long" and ppm < 0:
            return {"locked": False, "train_us": None}
        if ppm == 0:
            return {"locked": False, "train_us": None}
        return {"locked": True, "train_us": 30.0 if ppm > 0 else 40.0, "boost": 3,
                "trims": [32] * 8, "offset": 32, "pid": 1, "pie": 17, "pid_mean": 1.0}

    class Place:
        folder = tmp_path

    def fake_train_all(path, jobs):
        return [fake_train(path, channel, ppm, folder, case) for channel, ppm, folder, case in jobs]

    monkeypatch.setattr(corner, "train_all", fake_train_all)
    corner.model_bench(Place(), None, None)
    printed = capsys.readouterr().out
    window = corner.driver_window()
    assert window > 100
    assert f"train_long_us = {window:.4g}" in printed
    assert "train_short_us = 40" in printed
    assert f"retrain_us = {window:.4g}" in printed
    assert "ber_log10" not in printed.replace("ber_log10 is not printed", "")


def test_no_lock_names_the_fail_state(capsys):
    print("a training that stopped in FAIL still prints the whole window, and says where it stopped")
    window = corner.driver_window()
    assert corner.no_lock("long channel", {"locked": False, "fail_us": 54.2}) == window
    printed = capsys.readouterr().out
    assert "stopped in FAIL at 54.2 us" in printed and f"{window} us window" in printed
    assert corner.no_lock("long channel", {"locked": False, "fail_us": None}) == window
    assert "FAIL" not in capsys.readouterr().out
