"""Bit-by-bit model, BER estimate and the parameter file"""

import json

import numpy as np
import pytest

from benches import bench
from model import bitwise, link, params, statistical

CODE = 1e-9 / 64
BITS = [1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0,
        0, 1, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 0, 0, 1, 1, 0, 0, 0, 1, 1]


def flat_params():
    """Parameters of a flat chain: unit CTLE and LA, a linear LA curve, ideal slicers."""
    freqs = np.logspace(7, np.log10(20e9), 20)
    rise = (np.arange(64) * CODE) % 1e-9
    return params.check(params._plain({
        "format": params.FORMAT,
        "generated": "flat chain for the tests",
        "corner": {"name": "flat", "vdd_v": 1.2, "temp_c": 27.0},
        "ac": {"freqs_hz": freqs, "ctle_re": np.ones((8, 20)), "ctle_im": np.zeros((8, 20)),
               "la_re": np.ones(20), "la_im": np.zeros(20),
               "zin_re": 100 * np.ones(20), "zin_im": np.zeros(20), "c_tx_f": 0.0},
        "la_static": {"x_v": [-2.0, 2.0], "y_v": [-2.0, 2.0]},
        "slicer": {"aperture_s": [0.0] * 4, "offset_v": [0.0] * 4},
        "dac": {"step_v": [1.5e-3] * 8, "zero_v": [0.0] * 8},
        "pi": {"data_rise_s": rise, "data_fall_s": (rise + 0.5e-9) % 1e-9,
               "edge_rise_s": rise, "edge_fall_s": (rise + 0.5e-9) % 1e-9,
               "data_latency_s": 4.3e-9, "edge_latency_s": 4.3e-9},
        "word": {"clk250_delay_s": 0.15e-9, "clk250_phase": 0},
    }))


@pytest.fixture
def ideal_channel(monkeypatch):
    """An ideal channel: the LA input is the transmitter's open-circuit voltage."""
    def pulse(name, front, code, dt=bitwise.DT, span=None, la=True):
        t = np.arange(4096) * dt
        return t, np.where(t < link.UI, link.TX_SWING / 2, 0.0)
    monkeypatch.setattr(link, "pulse_response", pulse)


def test_word_against_hand_worked_bits(ideal_channel):
    print("pid 8 samples d0 25 ps before each even bit's centre; pie 28 puts e0 and e1 "
          "just past the following boundaries")
    lane = bitwise.Lane(flat_params(), pattern="zeros", pid=8, pie=28)
    lane.levels = 2.0 * np.array(BITS) - 1
    lane.cycles.clear()
    lane.edge = 0
    lane._run(8)
    for _ in range(2):
        lane.step(0, 32, bench.gray(8), bench.gray(28))
    lines = dict(zip(bench.WORD_LINES, lane.step(0, 32, bench.gray(8), bench.gray(28))))

    # clkd cycle n samples d0 on bit 2n - 2, e0 and d1 on bit 2n - 1, e1 on bit 2n
    for k in range(4):
        n = 12 + k
        assert lines[f"d0_{k}"] == BITS[2 * n - 2]
        assert lines[f"d1_{k}"] == BITS[2 * n - 1]
        assert lines[f"e0_{k}"] == BITS[2 * n - 1]
        assert lines[f"e1_{k}"] == BITS[2 * n]
    assert bitwise.word_stream([lines[name] for name in bench.WORD_LINES]) == BITS[22:30]


def test_word_order_is_the_lane_pins(ideal_channel):
    print("the lines come back in the lane's pin order d0_3 ... e1_0")
    lane = bitwise.Lane(flat_params(), pattern="zeros", pid=8, pie=28)
    lane.levels = 2.0 * np.array(BITS) - 1
    lane.cycles.clear()
    lane.edge = 0
    lane._run(8)
    lane.step(0, 32, bench.gray(8), bench.gray(28))
    lane.step(0, 32, bench.gray(8), bench.gray(28))
    lines = lane.step(0, 32, bench.gray(8), bench.gray(28))
    # d0_3 is the newest d0 (bit 28), d0_0 the oldest (bit 22)
    assert lines[0] == BITS[28] and lines[3] == BITS[22]
    assert lines[4] == BITS[29] and lines[7] == BITS[23]


def test_offset_moves_the_decision(ideal_channel):
    print("an idle line reads ones above the DAC's zero and zeros below it")
    counts = {}
    for offset in (31, 33):
        lane = bitwise.Lane(flat_params(), pattern="idle", pid=8, pie=24)
        words = [lane.step(0, offset, bench.gray(8), bench.gray(24)) for _ in range(6)]
        counts[offset] = sum(sum(word[:8]) for word in words[2:])
    assert counts[31] == 0
    assert counts[33] == 32


def test_input_offset_beyond_the_dac(ideal_channel):
    print("a 100 mV input offset keeps an idle line at ones even at DAC code 0")
    lane = bitwise.Lane(flat_params(), pattern="idle", input_offset_v=0.1, pid=8, pie=24)
    words = [lane.step(0, 0, bench.gray(8), bench.gray(24)) for _ in range(4)]
    assert all(line == 1 for line in words[-1])


def test_code_takes_effect_after_latency(ideal_channel):
    print("a pid step changes the clkd phase no earlier than its latency")
    lane = bitwise.Lane(flat_params(), pattern="zeros", pid=8, pie=24)
    start = lane.time_s
    phase = lane.data_phase
    lane.step(0, 32, bench.gray(9), bench.gray(25))
    assert lane.data_phase == phase
    lane.step(0, 32, bench.gray(9), bench.gray(25))
    assert lane.data_phase == pytest.approx(phase + CODE)
    assert lane.time_s - start > 4.3e-9


@pytest.mark.parametrize("ppm, slip", [(200.0, 1), (-200.0, -1)])
def test_ppm_slips_one_bit_in_5000(ideal_channel, ppm, slip):
    print(f"at {ppm:+.0f} ppm the received stream slips by {slip} bit every 5000 bits")
    from benches import measure
    from channel import prbs
    lane = bitwise.Lane(flat_params(), ppm=ppm, pid=8, pie=24)
    stream = []
    for _ in range(660):
        stream += bitwise.word_stream(lane.step(0, 32, bench.gray(8), bench.gray(24)))
    period = prbs.prbs7(127)
    early = measure.compare_bits(period, np.array(stream[100:300]))
    late = measure.compare_bits(period, np.array(stream[5100:5300]))
    assert early["errors"] == 0 and late["errors"] == 0
    # the late window starts 5000 bits on, so without a slip its offset moves by 5000
    assert (late["offset"] - early["offset"] - 5000) % 127 == slip % 127


def test_step_rejects_bad_codes(ideal_channel):
    lane = bitwise.Lane(flat_params())
    with pytest.raises(ValueError):
        lane.step(8, 32, 0, 0)
    with pytest.raises(ValueError):
        lane.step(0, 64, 0, 0)
    lane.clock_ok = False
    with pytest.raises(RuntimeError):
        lane.step(0, 32, 0, 0)


def test_gaussian_ber_known():
    print("levels at 7 sigma give Q(7) = 1.28e-12; half at 5 sigma give Q(5) / 2")
    assert statistical.ber_log10_gaussian(np.full((10, 1), 7e-3), 1e-3) == pytest.approx(
        np.log10(1.28e-12), abs=0.01)
    mixed = np.array([[5e-3], [10e-3]])
    assert statistical.ber_log10_gaussian(mixed, 1e-3) == pytest.approx(
        np.log10(2.867e-7 / 2), abs=0.01)
    assert statistical.ber_log10_gaussian(mixed[::-1], 1e-3) == pytest.approx(
        np.log10(2.867e-7 / 2), abs=0.01)
    with pytest.raises(ValueError):
        statistical.ber_log10_gaussian(mixed, 0.0)


def test_ber_estimate_of_an_ideal_channel(ideal_channel):
    print("0.8 V levels in 0.1 V rms noise: Q(8) = 6.2e-16, jitter far from the edges")
    lane = bitwise.Lane(flat_params(), pid=8, pie=24)
    estimate = statistical.ber_estimate(lane, noise_v=0.1, jitter_ui=0.02)
    assert estimate == pytest.approx(np.log10(6.22e-16), abs=0.02)
    closer = statistical.ber_estimate(lane, noise_v=0.2, jitter_ui=0.0)
    assert closer == pytest.approx(np.log10(3.17e-5), abs=0.02)


def test_ber_estimate_sees_a_sample_on_the_edge(ideal_channel):
    print("a sample on the bit boundary errs half the time")
    lane = bitwise.Lane(flat_params(), pid=26, pie=42)
    assert statistical.ber_estimate(lane, noise_v=0.1, jitter_ui=0.02) > -1


def test_params_round_trip(tmp_path):
    path = params.save_params(tmp_path / "p.json", flat_params())
    loaded = params.load_params(path)
    assert loaded["pi"]["data_latency_s"] == 4.3e-9


@pytest.mark.parametrize("damage", ["missing", "truncated", "no_key", "nan", "short_table",
                                    "wrong_format", "phase_outside"])
def test_garbled_params_fail(tmp_path, damage):
    path = tmp_path / "p.json"
    values = params._plain(flat_params())
    if damage == "no_key":
        del values["slicer"]["aperture_s"]
    elif damage == "short_table":
        values["pi"]["edge_fall_s"] = values["pi"]["edge_fall_s"][:63]
    elif damage == "wrong_format":
        values["format"] = "something else"
    elif damage == "phase_outside":
        values["pi"]["data_rise_s"][3] = 1.2e-9
    text = json.dumps(values)
    if damage == "nan":
        text = text.replace('"c_tx_f": 0.0', '"c_tx_f": NaN')
    if damage == "truncated":
        text = text[:len(text) // 2]
    if damage != "missing":
        path.write_text(text)
    with pytest.raises(params.ParamsError):
        params.load_params(path)


def test_committed_params_load():
    print("the committed typical-corner parameters load and say what generated them")
    values = params.load_params("tests/cases/params_tt.json")
    assert values["corner"]["name"] == "tt"
    assert "make params" in values["generated"]


def test_bit_by_bit_errors_match_the_estimate(ideal_channel):
    print("0.8 V levels in 0.3 V rms noise: Q(2.67) = 3.8e-3, counted over 16000 bits")
    from benches import measure
    from channel import prbs
    lane = bitwise.Lane(flat_params(), pid=8, pie=24, noise_v=0.3, seed=5)
    estimate = 10 ** statistical.ber_estimate(lane, noise_v=0.3, jitter_ui=0.0)
    stream = []
    for _ in range(2000):
        stream += bitwise.word_stream(lane.step(0, 32, bench.gray(8), bench.gray(24)))
    result = measure.compare_bits(prbs.prbs7(127), np.array(stream[64:]))
    rate = result["errors"] / result["bits"]
    assert estimate == pytest.approx(3.8e-3, rel=0.05)
    assert rate == pytest.approx(estimate, rel=0.35)


def test_first_bit_starts_the_pattern_later(ideal_channel):
    print("a lane 128 bits into the PRBS7 stream gives the words of one from the start "
          "16 words later")
    words = {}
    for first_bit in (0, 128):
        lane = bitwise.Lane(flat_params(), pid=8, pie=24, first_bit=first_bit)
        words[first_bit] = [lane.step(0, 32, bench.gray(8), bench.gray(24))[:8]
                            for _ in range(40)]
    assert words[128][8:24] == words[0][24:40]
    assert words[128][8:24] != words[0][8:24]
