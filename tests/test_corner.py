"""Corner run helpers: trained codes and the model's words against a lane's"""

import numpy as np
import pytest

from benches import bench, corner, measure
from model import bitwise
from tests.test_model import flat_params, ideal_channel  # noqa: F401


def test_trained_codes_take_the_logic_final_codes_not_the_mean():
    print("boost 5 takes trim 5; pid 16 and pie 33 as the logic ended, whatever the mean")
    result = {"locked": True, "boost": 5, "trims": [30, 31, 32, 33, 34, 35, 36, 37],
              "pid": 16, "pie": 33, "pid_mean": 16.84}
    assert corner.trained_codes(result) == (5, 35, 16, 33)
    result.update(pid=17, pie=32, pid_mean=16.2)
    assert corner.trained_codes(result) == (5, 35, 17, 32)
    result.update(boost=2, pid=63, pie=15, pid_mean=0.3)
    assert corner.trained_codes(result) == (2, 32, 63, 15)


def test_circular_code_rounds_the_mean_on_the_circle():
    assert corner.circular_code(16.84) == 17
    assert corner.circular_code(63.7) == 0
    assert corner.circular_code(10.4) == 10


def test_trained_codes_need_lock():
    with pytest.raises(measure.MeasureError):
        corner.trained_codes({"locked": False, "boost": 1, "trims": [32] * 8, "pid": 3,
                              "pie": 19, "pid_mean": 3.0})


@pytest.mark.parametrize("change", [{"pid": None}, {"pie": None}, {"pid": 64}, {"pie": -1},
                                    {"pid": "16"}, {"pid": 16.84}, {"boost": 8}, {"pie": True}])
def test_trained_codes_refuse_a_missing_or_garbled_code(change):
    result = {"locked": True, "boost": 1, "trims": [32] * 8, "pid": 16, "pie": 32,
              "pid_mean": 16.0}
    result.update(change)
    result = {key: value for key, value in result.items() if value is not None}
    with pytest.raises(measure.MeasureError):
        corner.trained_codes(result)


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
    assert "ber_log10 =" not in printed
    assert "bathtub_width_ui =" not in printed


def test_no_lock_names_the_fail_state(capsys):
    print("a training that stopped in FAIL still prints the whole window, and says where it stopped")
    window = corner.driver_window()
    assert corner.no_lock("long channel", {"locked": False, "fail_us": 54.2}) == window
    printed = capsys.readouterr().out
    assert "stopped in FAIL at 54.2 us" in printed and f"{window} us window" in printed
    assert corner.no_lock("long channel", {"locked": False, "fail_us": None}) == window
    assert "FAIL" not in capsys.readouterr().out


@pytest.fixture
def ramp_channel(monkeypatch):
    """An ideal channel whose bits change linearly over half a UI."""
    from model import link

    def pulse(name, front, code, dt=bitwise.DT, span=None, la=True, first=False):
        t = np.arange(4096) * dt
        rise = np.clip(t / (link.UI / 2), 0, 1) - np.clip((t - link.UI) / (link.UI / 2), 0, 1)
        return t, rise * link.TX_SWING / 2
    monkeypatch.setattr(link, "pulse_response", pulse)
    monkeypatch.setattr(link, "stage_taps", lambda *args, **kwargs: (0, np.ones(1)))


def test_offset_bathtub_takes_the_narrowest_signs_at_three_sigma(ramp_channel, capsys):
    from model import link, statistical
    from tests.test_model import BATHTUB_PHASES, linear_flat_params
    values = linear_flat_params()
    slope = link.TX_SWING / 0.5
    print(f"edges of {slope:.1f} V/UI: 150 mV off (3 x 50 mV) moves each edge in by "
          f"{0.15 / slope:.4f} UI")
    signs, width, curves = corner.offset_bathtub(values, (0, 32, 18, 34), 50.0)
    clean = corner.offset_bathtub(values, (0, 32, 18, 34), 1e-3)[1]
    assert clean - width == pytest.approx(2 * 0.15 / slope, abs=0.01)
    assert curves["joint"] == pytest.approx(statistical.joint_bathtub(curves["d0"], curves["d1"]))
    curves = {"d0": {}, "d1": {}}
    for sign in (1, -1):
        lane = bitwise.Lane(values, channel="long", boost=0, offset=32, pid=18, pie=34,
                            slicer_offset_v=(0.15 * sign, 0.15 * sign, 0, 0))
        for name, curve in statistical.slicer_bathtubs(lane, BATHTUB_PHASES).items():
            curves[name][sign] = curve
    expected = statistical.narrowest_signs(BATHTUB_PHASES, curves["d0"], curves["d1"])
    assert signs == expected[0]
    assert width == pytest.approx(expected[2])
    printed = capsys.readouterr().out
    assert f"bathtub_width_ui = {width:.4g}" in printed
    assert "d0 at +150.0 mV: width" in printed and "d1 at -150.0 mV: width" in printed


def test_offset_bathtub_refuses_a_bad_sigma(ideal_channel):
    from tests.test_model import linear_flat_params
    values = linear_flat_params()
    for sigma in (0.0, -5.0, np.nan):
        with pytest.raises(measure.MeasureError):
            corner.offset_bathtub(values, (0, 32, 4, 20), sigma)
    print("3 x 800 mV puts the threshold past the LA's swing")
    with pytest.raises(ValueError):
        corner.offset_bathtub(values, (0, 32, 4, 20), 800.0)


def test_lane_bench_runs_the_final_codes_and_prints_the_mean(tmp_path, monkeypatch, capsys):
    result = {"locked": True, "boost": 4, "trims": [30 + code for code in range(8)],
              "pid": 16, "pie": 32, "pid_mean": 16.84}
    called = {}

    class Stop(Exception):
        pass

    def fake_run(corner_run, channel, boost, offset, pid, pie):
        called.update(boost=boost, offset=offset, pid=pid, pie=pie)
        raise Stop

    class Place:
        folder = tmp_path

    monkeypatch.setattr(corner, "train", lambda *args, **kwargs: result)
    monkeypatch.setattr(corner.lane, "run", fake_run)
    with pytest.raises(Stop):
        corner.lane_bench(Place(), "short", None, None)
    printed = capsys.readouterr().out
    print(printed)
    assert called == {"boost": 4, "offset": 34, "pid": 16, "pie": 32}
    assert "circular mean of pid over the last words 16.84 (code 17)" in printed
    assert "the lane runs pid 16 and pie 32" in printed
