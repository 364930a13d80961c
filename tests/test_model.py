"""Bit-by-bit model, BER estimate and the parameter file"""

import json

import numpy as np
import pytest

from benches import bench, measure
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
               "zin_re": 100 * np.ones(20), "zin_im": np.zeros(20), "c_tx_f": 0.0,
               "ctle1_re": np.ones((8, 20)), "ctle1_im": np.zeros((8, 20))},
        "la_static": {"x_v": [-2.0, 2.0], "y_v": [-2.0, 2.0]},
        "la_delay": {"limited_delay_s": 0.0, "output_tau_s": 0.0, "output_delay_s": 0.0,
                     "source": "none in a flat chain"},
        "ctle_static": {"x_v": [-2.0, 2.0], "y1_v": [[-2.0, 2.0]] * 8, "y2_v": [[-2.0, 2.0]] * 8},
        "slicer": {"aperture_s": [0.0] * 4, "offset_v": [0.0] * 4},
        "dac": {"step_v": [1.5e-3] * 8, "zero_v": [0.0] * 8},
        "pi": {"data_rise_s": rise, "data_fall_s": (rise + 0.5e-9) % 1e-9,
               "edge_rise_s": rise, "edge_fall_s": (rise + 0.5e-9) % 1e-9,
               "data_latency_s": [4.3e-9] * 64, "edge_latency_s": [4.3e-9] * 64},
        "word": {"clk250_delay_s": 0.15e-9, "clk250_phase": 0},
    }))


@pytest.fixture
def ideal_channel(monkeypatch):
    """An ideal channel: the LA input is the transmitter's open-circuit voltage."""
    def pulse(name, front, code, dt=bitwise.DT, span=None, la=True, first=False):
        t = np.arange(4096) * dt
        return t, np.where(t < link.UI, link.TX_SWING / 2, 0.0)
    monkeypatch.setattr(link, "pulse_response", pulse)
    monkeypatch.setattr(link, "stage_taps", lambda *args, **kwargs: (0, np.ones(1)))


@pytest.mark.parametrize("newest", [[0, 0, 1, 1, 2], [5, 4, 200, 3], [-6, -1, 2], [-9, -3],
                                    [300, 301, 301, 302]])
def test_bit_history_is_the_bits_back_from_each_newest(newest):
    print("rows of the bit history hold bits n, n-1, ... as indexing each bit gives them, bits "
          "before the first repeating it")
    lane = bitwise.Lane(flat_params(), channel="long", seed=3, pattern="prbs7")
    newest = np.array(newest)
    history = lane._history(newest)
    assert history.shape == (newest.size, bitwise.SPAN)
    for row, bit in zip(history, newest):
        expected = [lane._bits(np.array([max(bit - back, 0)]))[0] for back in range(bitwise.SPAN)]
        assert list(row) == expected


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


def effect_after_arrival(values, code):
    """Time from a pid step's arrival, from code 8 to code, to the clkd edge it takes effect on."""
    lane = bitwise.Lane(values, pattern="zeros", pid=8, pie=24)
    changes = []
    apply_codes = lane._apply_codes

    def watched(when):
        before = lane.pid
        apply_codes(when)
        if lane.pid != before:
            changes.append(when)
    lane._apply_codes = watched
    arrival = lane.time_s + bitwise.CODE_ARRIVAL
    for _ in range(4):
        lane.step(0, 32, bench.gray(code), bench.gray(24))
    assert lane.pid == code and len(changes) == 1
    return changes[0] - arrival


@pytest.mark.parametrize("long_code, short_code", [(9, 7), (7, 9)])
def test_each_code_takes_its_own_latency(ideal_channel, long_code, short_code):
    print(f"code {long_code} with a 5.3 ns latency takes effect three clkd edges after code "
          f"{short_code} with 2.3 ns, whatever the latency of the code that stood (7.3 ns)")
    values = params._plain(flat_params())
    latencies = [4.3e-9] * 64
    latencies[long_code], latencies[short_code], latencies[8] = 5.3e-9, 2.3e-9, 7.3e-9
    values["pi"]["data_latency_s"] = latencies
    values = params.check(values)
    late = effect_after_arrival(values, long_code)
    early = effect_after_arrival(values, short_code)
    assert 5.3e-9 <= late < 5.3e-9 + bitwise.PERIOD
    assert 2.3e-9 <= early < 2.3e-9 + bitwise.PERIOD
    assert late - early == pytest.approx(3 * bitwise.PERIOD, abs=1e-15)


@pytest.mark.parametrize("latency", [4.3e-9, [4.3e-9] * 63, [[4.3e-9] * 64]])
def test_latency_not_one_a_code_fails(latency):
    print(f"a latency of shape {np.shape(latency)} is rejected, not spread over the codes")
    values = params._plain(flat_params())
    values["pi"]["edge_latency_s"] = latency
    with pytest.raises(params.ParamsError, match="edge_latency_s must hold 64 numbers"):
        params.check(values)
    with pytest.raises(params.ParamsError, match="edge_latency_s needs one latency"):
        bitwise.Lane(values)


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


def linear_flat_params():
    """flat_params as a version 1 file, whose bit-by-bit lane sums pulses at the LA input."""
    values = params._plain(flat_params())
    values["format"] = params.FORMATS[-1]
    del values["ctle_static"]
    return params.check(values)


def test_ber_estimate_sees_a_sample_on_the_edge(ideal_channel):
    print("a sample on the bit boundary errs half the time")
    lane = bitwise.Lane(linear_flat_params(), pid=26, pie=42)
    assert statistical.ber_estimate(lane, noise_v=0.1, jitter_ui=0.02) > -1


def test_ber_estimate_of_a_sample_just_past_the_edge(ideal_channel):
    print("through the stage curves the ideal edge crosses 7.8 ps before the boundary and the "
          "sample sits 6.25 ps after it: Q(1.41) on the 64 bits of 127 that follow a change")
    lane = bitwise.Lane(flat_params(), pid=26, pie=42)
    expected = np.log10(0.0799 * 64 / 127)
    assert statistical.ber_estimate(lane, noise_v=0.1, jitter_ui=0.02) == pytest.approx(
        expected, abs=0.03)


BATHTUB_PHASES = np.arange(-48, 49) / 64


def test_bathtub_of_a_clean_eye(ideal_channel):
    print("rectangular 0.8 V bits, sample 0.325 UI after the bit's start: each edge moves in by "
          "0.02 UI x 6.94, where 64/127 Q(6.94) = 1e-12")
    lane = bitwise.Lane(linear_flat_params(), pid=4, pie=20)
    curve = statistical.bathtub(lane, BATHTUB_PHASES, noise_v=0.05, jitter_ui=0.02)
    left, right = statistical.bathtub_edges(BATHTUB_PHASES, curve)
    print(f"edges {left:.4f} and {right:.4f} UI")
    assert left == pytest.approx(-0.325 + 0.1388, abs=0.005)
    assert right == pytest.approx(0.675 - 0.1388, abs=0.005)
    assert statistical.bathtub_width(BATHTUB_PHASES, curve) == pytest.approx(0.7225, abs=0.005)
    assert curve[48] == pytest.approx(statistical.ber_estimate(lane, noise_v=0.05, jitter_ui=0.02))


def test_bathtub_narrows_with_twice_the_jitter(ideal_channel):
    lane = bitwise.Lane(linear_flat_params(), pid=4, pie=20)
    curve = statistical.bathtub(lane, BATHTUB_PHASES, noise_v=0.05, jitter_ui=0.04)
    print("0.04 UI rms: width 1 - 2 x 0.04 x 6.94 = 0.445 UI")
    assert statistical.bathtub_width(BATHTUB_PHASES, curve) == pytest.approx(0.445, abs=0.01)


def test_bathtub_rejects_bad_phases(ideal_channel):
    lane = bitwise.Lane(linear_flat_params(), pid=4, pie=20)
    for phases in ([], [0.0, np.nan], [[0.0, 0.1]]):
        with pytest.raises(ValueError):
            statistical.bathtub(lane, phases)


def v_curve(phases, centre, floor=-20.0, slope=40.0):
    return floor + slope * np.abs(phases - centre)


def test_bathtub_edges_of_a_known_curve():
    print("log10 BER -20 + 40 |x - 0.1| crosses -12 at -0.1 and 0.3 UI")
    phases = np.linspace(-0.5, 0.5, 41)
    assert statistical.bathtub_edges(phases, v_curve(phases, 0.1)) == pytest.approx((-0.1, 0.3))
    assert statistical.bathtub_edges(phases, v_curve(phases, -0.1)) == pytest.approx((-0.3, 0.1))
    assert statistical.bathtub_width(phases, v_curve(phases, 0.1)) == pytest.approx(0.4)
    assert statistical.bathtub_width(phases, v_curve(phases, 0.1), level=-16) == pytest.approx(0.2)


def test_bathtub_edges_take_the_widest_span_in_either_order():
    phases = np.linspace(-1, 1, 81)
    wide, narrow = v_curve(phases, -0.5), v_curve(phases, 0.5, slope=80)
    for curve, expected in ((np.minimum(wide, narrow), (-0.7, -0.3)),
                            (np.minimum(wide[::-1], narrow[::-1]), (0.3, 0.7))):
        assert statistical.bathtub_edges(phases, curve) == pytest.approx(expected)


def test_closed_bathtub_has_no_width():
    phases = np.linspace(-0.5, 0.5, 11)
    assert statistical.bathtub_edges(phases, np.full(11, -5.0)) is None
    assert statistical.bathtub_width(phases, np.full(11, -5.0)) == 0.0


@pytest.mark.parametrize("phases, values", [
    (np.linspace(-0.5, 0.5, 11), np.full(11, -20.0)),
    (np.linspace(-0.5, 0.5, 11), np.linspace(-20, 0, 11)),
    (np.linspace(0.5, -0.5, 11), v_curve(np.linspace(0.5, -0.5, 11), 0.0)),
    (np.linspace(-0.5, 0.5, 11), np.append(v_curve(np.linspace(-0.5, 0.5, 10), 0.0), np.nan)),
    (np.linspace(-0.5, 0.5, 11), v_curve(np.linspace(-0.5, 0.5, 10), 0.0)),
])
def test_garbled_bathtub_fails(phases, values):
    with pytest.raises(ValueError):
        statistical.bathtub_edges(phases, values)


def test_params_round_trip(tmp_path):
    path = params.save_params(tmp_path / "p.json", flat_params())
    loaded = params.load_params(path)
    assert loaded["pi"]["data_latency_s"] == [4.3e-9] * 64


@pytest.mark.parametrize("damage", ["missing", "truncated", "no_key", "nan", "short_table",
                                    "wrong_format", "phase_outside", "ctle_rows", "ctle_order",
                                    "no_la_delay", "la_delay_text", "la_delay_huge", "no_pole",
                                    "pole_negative", "pole_huge", "pole_delay_huge",
                                    "latency_scalar", "latency_short", "latency_zero"])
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
    elif damage == "ctle_rows":
        values["ctle_static"]["y2_v"] = values["ctle_static"]["y2_v"][:7]
    elif damage == "ctle_order":
        values["ctle_static"]["x_v"] = values["ctle_static"]["x_v"][::-1]
    elif damage == "no_la_delay":
        del values["la_delay"]["limited_delay_s"]
    elif damage == "la_delay_text":
        values["la_delay"]["limited_delay_s"] = "90 ps"
    elif damage == "la_delay_huge":
        values["la_delay"]["limited_delay_s"] = 90e-9
    elif damage == "no_pole":
        del values["la_delay"]["output_tau_s"]
    elif damage == "pole_negative":
        values["la_delay"]["output_tau_s"] = -50e-12
    elif damage == "pole_huge":
        values["la_delay"]["output_tau_s"] = 5e-9
    elif damage == "pole_delay_huge":
        values["la_delay"]["output_delay_s"] = -2e-9
    elif damage == "latency_scalar":
        values["pi"]["data_latency_s"] = 4.3e-9
    elif damage == "latency_short":
        values["pi"]["edge_latency_s"] = values["pi"]["edge_latency_s"][:63]
    elif damage == "latency_zero":
        values["pi"]["data_latency_s"][40] = 0.0
    text = json.dumps(values)
    if damage == "nan":
        text = text.replace('"c_tx_f": 0.0', '"c_tx_f": NaN')
    if damage == "truncated":
        text = text[:len(text) // 2]
    if damage != "missing":
        path.write_text(text)
    with pytest.raises(params.ParamsError):
        params.load_params(path)


@pytest.mark.parametrize("version", [1, 2])
def test_params_without_the_la_delay_load_but_their_la_fails(version):
    print(f"a version {version} file loads, but its LA output fails in the eyes and the lane")
    values = params._plain(flat_params())
    values["format"] = params.FORMATS[3 - version]
    del values["la_delay"]
    if version == 1:
        del values["ctle_static"]
        values["ac"].pop("ctle1_re")
    values = params.check(values)
    with pytest.raises(params.ParamsError, match="limited LA delay|CTLE stage curves"):
        link.eye_at("short", link.front_end(values), 0, np.asarray(BITS))
    with pytest.raises(params.ParamsError, match="limited LA delay"):
        bitwise.Lane(values)
    if version == 2:
        link.eye_at("short", link.front_end(values), 0, np.asarray(BITS), la=False)
    values["format"] = params.FORMAT
    with pytest.raises(params.ParamsError):
        params.check(values)


def test_committed_params_load():
    print("the committed typical-corner parameters load and say what generated them")
    values = params.load_params("tests/cases/params_tt.json")
    assert values["corner"]["name"] == "tt"
    assert "make params" in values["generated"]


def counted_rate(lane, words=2000):
    """Error rate of the lane's data lines on PRBS7 at codes pid 8 and pie 24, after 64 bits."""
    from benches import measure
    from channel import prbs
    stream = []
    for _ in range(words):
        stream += bitwise.word_stream(lane.step(0, 32, bench.gray(8), bench.gray(24)))
    result = measure.compare_bits(prbs.prbs7(127), np.array(stream[64:]))
    return result["errors"] / result["bits"]


def test_bit_by_bit_errors_match_the_estimate(ideal_channel):
    print("0.8 V levels in 0.3 V rms noise: Q(2.67) = 3.8e-3, counted over 16000 bits")
    lane = bitwise.Lane(flat_params(), pid=8, pie=24, noise_v=0.3, seed=5)
    estimate = 10 ** statistical.ber_estimate(lane, noise_v=0.3, jitter_ui=0.0)
    rate = counted_rate(lane)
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


def limiting_params(limit_v):
    """Flat chain whose first CTLE stage limits at +-limit_v at every boost code."""
    values = params._plain(flat_params())
    x = np.linspace(-2.0, 2.0, 401)
    values["ctle_static"] = {"x_v": x, "y1_v": [np.clip(x, -limit_v, limit_v)] * 8,
                             "y2_v": [x] * 8}
    return params.check(params._plain(values))


def test_linear_ctle_curves_give_the_linear_chain():
    print("with straight stage curves the CTLE output is the linear chain's")
    front = link.front_end(flat_params())
    bits = np.asarray(BITS)
    t, v = link.la_output("short", front, 3, bits, la=False)
    grid = np.fft.rfftfreq(t.size, t[1] - t[0])
    _, v_tx = link.tx_waveform(np.tile(bits, 2), t[1] - t[0])
    linear = np.fft.irfft(np.fft.rfft(v_tx) * link.chain("short", front, 3, grid, la=False),
                          n=t.size)
    assert np.max(np.abs(v - linear)) < 1e-6 * np.max(np.abs(linear))


def test_first_ctle_stage_limits_on_its_curve():
    print("a first stage that limits at +-0.2 V holds the CTLE output there; "
          "the short channel's peak is about 0.36 V")
    bits = np.asarray(BITS)
    _, free = link.la_output("short", link.front_end(flat_params()), 0, bits, la=False)
    _, held = link.la_output("short", link.front_end(limiting_params(0.2)), 0, bits, la=False)
    assert np.max(np.abs(free)) == pytest.approx(0.36, abs=0.02)
    assert np.max(np.abs(held)) == pytest.approx(0.2, abs=0.01)
    assert np.max(held) == pytest.approx(-np.min(held), abs=0.01)


def test_ctle_curve_is_centred_and_keeps_its_sign():
    values = limiting_params(0.3)
    values["ctle_static"]["y1_v"][2] = list(np.asarray(values["ctle_static"]["y1_v"][2]) + 0.05)
    front = link.front_end(values)
    assert link.ctle_static(front, 0, 2, 0.0) == pytest.approx(0.0, abs=1e-12)
    assert link.ctle_static(front, 0, 2, 0.1) == pytest.approx(0.1, abs=1e-9)
    assert link.ctle_static(front, 0, 2, -1.0) == pytest.approx(-0.3, abs=1e-9)


def offset_lane(d0_v, d1_v, noise_v=0.0, seed=1):
    return bitwise.Lane(flat_params(), pid=8, pie=24, slicer_offset_v=(d0_v, d1_v, 0.0, 0.0),
                        noise_v=noise_v, seed=seed)


def test_threshold_takes_the_offset_back_through_the_la():
    print("a +0.3 V offset at the slicer flips it at -0.3 V on a unit LA, -0.15 V on a gain of 2")
    lane = offset_lane(0.3, -0.1)
    assert statistical.threshold(lane, "d0") == pytest.approx(-0.3, abs=1e-9)
    assert statistical.threshold(lane, "d1") == pytest.approx(0.1, abs=1e-9)
    lane.front.la_y = 2 * lane.front.la_x
    assert statistical.threshold(lane, "d0") == pytest.approx(-0.15, abs=1e-9)
    lane.slicer_offset["d0"] = 5.0
    with pytest.raises(ValueError):
        statistical.threshold(lane, "d0")


def test_signed_levels_hold_the_slicer_offset(ideal_channel):
    print("0.8 V levels, d0 offset +0.3 V: ones stand 1.1 V from the threshold, zeros 0.5 V")
    lane = offset_lane(0.3, 0.0)
    instant = statistical.data_instants(lane)[0]
    levels, sent = statistical.signed_levels(lane, instant, np.zeros(1),
                                             statistical.threshold(lane, "d0"))
    assert np.allclose(levels[sent > 0], 1.1) and np.allclose(levels[sent < 0], 0.5)


def test_ber_estimate_takes_each_slicer_offset(ideal_channel):
    print("d0 offset +0.3 V in 0.1 V rms: zeros at Q(5) on d0, half the bits, one slicer of two")
    expected = np.log10(2.867e-7 * 63 / 127 / 2)
    for offsets in ((0.3, 0.0), (0.0, -0.3)):
        estimate = statistical.ber_estimate(offset_lane(*offsets), noise_v=0.1, jitter_ui=0.0)
        assert estimate == pytest.approx(expected, abs=0.02)
    assert statistical.ber_estimate(offset_lane(0.0, 0.0), noise_v=0.1,
                                    jitter_ui=0.0) == pytest.approx(np.log10(6.22e-16), abs=0.02)


def test_bit_by_bit_errors_match_the_estimate_with_offsets(ideal_channel):
    print("d0 +0.4 V and d1 -0.2 V offsets in 0.3 V rms: estimate 0.0285, counted over 16000 bits")
    lane = offset_lane(0.4, -0.2, noise_v=0.3, seed=7)
    estimate = 10 ** statistical.ber_estimate(lane, noise_v=0.3, jitter_ui=0.0)
    rate = counted_rate(lane)
    assert estimate == pytest.approx(0.0285, rel=0.03)
    assert rate == pytest.approx(estimate, rel=0.12)


def test_lines_and_clock_are_the_lane_bench_ones():
    assert bitwise.LINES == bench.WORD_LINES
    assert bitwise.PERIOD == bench.CLOCK_PERIOD
    assert bitwise.CLOCK_START == bench.CLOCK_START
    assert bitwise.RESET_RELEASE == bench.RESET_RELEASE
    assert bitwise.gray_decode(bench.gray(45)) == 45


def test_model_imports_nothing_from_the_benches():
    import subprocess
    import sys
    code = ("import sys, model.bitwise, model.statistical, model.link, model.eye, model.params; "
            "sys.exit(any(name.startswith('benches') for name in sys.modules))")
    assert subprocess.run([sys.executable, "-c", code]).returncode == 0


def test_study_copy_takes_the_slicer_offsets_in_order(tmp_path):
    print("e0 +43.7 mV and e1 -43.7 mV land on the edge slicers, not the data slicers")
    source = params.save_params(tmp_path / "p.json", flat_params())
    copy = tmp_path / "study.json"
    assert params.main(["params", "--slicer-offsets-mv", "0", "0", "43.7", "-43.7",
                        str(source), str(copy)]) == 0
    lane = bitwise.Lane(params.load_params(copy))
    assert lane.slicer_offset["e0"] == pytest.approx(43.7e-3)
    assert lane.slicer_offset["e1"] == pytest.approx(-43.7e-3)
    assert lane.slicer_offset["d0"] == lane.slicer_offset["d1"] == 0.0
    assert params.main(["params", "--slicer-offsets-mv", "0", "x", "1", "2",
                        str(source), str(copy)]) == 2
    with pytest.raises(params.ParamsError):
        params.with_slicer_offsets(flat_params(), [0.0, 0.0, 0.01])


def test_crossing_shift_of_a_known_slope():
    print("a triangle of 20 mV/ps: +10 mV moves rising crossings 0.5 ps early, falling 0.5 ps late")
    t = np.arange(0, 400e-12, 0.25e-12)
    v = 20e-3 / 1e-12 * (np.abs((t % 200e-12) - 100e-12) - 50e-12)

    def shift_ps(wave, offset_v):
        return tuple(value * 1e12 for value in link.crossing_shift(t, wave, offset_v))

    assert shift_ps(v, 10e-3) == pytest.approx((-0.5, 0.5), abs=0.005)
    assert shift_ps(v, -10e-3) == pytest.approx((0.5, -0.5), abs=0.005)
    assert shift_ps(-v, 10e-3) == pytest.approx((-0.5, 0.5), abs=0.005)
    assert shift_ps(2 * v, 10e-3) == pytest.approx((-0.25, 0.25), abs=0.005)


def test_crossing_shift_fails_without_both_edges():
    t = np.arange(0, 100e-12, 1e-12)
    with pytest.raises(measure.MeasureError):
        link.crossing_shift(t, t - 50e-12, 1e-3)
    with pytest.raises(measure.MeasureError):
        link.crossing_shift(t, np.ones(t.size), 1e-3)
    v = np.sin(2 * np.pi * t / 50e-12)
    with pytest.raises(measure.MeasureError):
        link.crossing_shift(t, v, 2.0)


def shaped_params(limit_v=None):
    """A chain of one-pole stages (1.5, 3 and 2.5 GHz) with straight or clipping first-stage curves."""
    values = params._plain(flat_params())
    freqs = np.asarray(values["ac"]["freqs_hz"])
    first = 1 / (1 + 1j * freqs / 1.5e9)
    whole = first / (1 + 1j * freqs / 3e9)
    la = 1 / (1 + 1j * freqs / 2.5e9)
    values["ac"].update({"ctle1_re": [first.real] * 8, "ctle1_im": [first.imag] * 8,
                         "ctle_re": [whole.real] * 8, "ctle_im": [whole.imag] * 8,
                         "la_re": la.real, "la_im": la.imag})
    x = np.linspace(-2.0, 2.0, 401)
    y1 = x if limit_v is None else np.clip(x, -limit_v, limit_v)
    values["ctle_static"] = {"x_v": x, "y1_v": [y1] * 8, "y2_v": [x] * 8}
    return params.check(params._plain(values))


def test_straight_curves_give_the_linear_lane():
    print("through straight stage curves the bit-by-bit LA input is the linear pulse sum")
    lane = bitwise.Lane(shaped_params(), channel="short")
    times = 60e-9 + np.arange(400) * 9.7e-12
    limited, linear = lane.la_input(times), lane._linear_input(times)
    assert np.ptp(linear) > 0.5
    assert np.max(np.abs(limited - linear)) < 0.01 * np.ptp(linear)


def test_inverting_second_stage_inverts_the_lane():
    print("a second CTLE stage with its outputs crossed turns the limited LA input over")
    values = params._plain(shaped_params())
    values["ac"]["ctle_re"] = [-np.asarray(row) for row in values["ac"]["ctle_re"]]
    values["ac"]["ctle_im"] = [-np.asarray(row) for row in values["ac"]["ctle_im"]]
    times = 60e-9 + np.arange(400) * 9.7e-12
    straight = bitwise.Lane(shaped_params(), channel="short").la_input(times)
    crossed = bitwise.Lane(params.check(params._plain(values)), channel="short").la_input(times)
    assert np.ptp(straight) > 0.5
    assert np.max(np.abs(crossed + straight)) < 0.01 * np.ptp(straight)


def test_bit_by_bit_lane_limits_in_the_first_stage():
    print("a first stage that clips at +-0.2 V holds the LA input there")
    lane = bitwise.Lane(shaped_params(0.2), channel="short")
    v = lane.la_input(60e-9 + np.arange(2000) * 9.7e-12)
    assert np.max(v) == pytest.approx(0.2, abs=0.01)
    assert np.min(v) == pytest.approx(-0.2, abs=0.01)


def test_bit_by_bit_eye_matches_the_link_eye():
    print("the bit-by-bit LA output over a PRBS7 period has the eye of model.link's")
    values = shaped_params(0.3)
    lane = bitwise.Lane(values, channel="short")
    start = 100e-9
    t = start + np.arange(129 * 64) * link.UI / 64
    front = link.front_end(values)
    found = measure.eye(t, link.la_static(front, lane.la_input(t)), start + link.UI / 2, 127)
    reference = link.eye_at("short", front, 0, np.asarray(prbs_period()))
    assert found["height"] == pytest.approx(reference["height"], rel=0.005)
    assert reference["height"] < 0.6


def prbs_period():
    from channel import prbs
    return prbs.prbs7(127)


def delayed_params(delay_s, limit_v=None, tau_s=0.0, output_delay_s=None):
    """shaped_params with a limited delay, and an output pole of tau_s followed by
    output_delay_s (by default the limited delay itself)."""
    values = params._plain(shaped_params(limit_v))
    values["la_delay"]["limited_delay_s"] = delay_s
    values["la_delay"]["output_tau_s"] = tau_s
    values["la_delay"]["output_delay_s"] = delay_s if output_delay_s is None else output_delay_s
    return params.check(values)


@pytest.mark.parametrize("delay_ps", [45.0, 90.0])
def test_limited_delay_moves_the_la_output(delay_ps):
    print(f"a limited delay of {delay_ps:.0f} ps moves the LA output's crossings by as much")
    bits = np.asarray(BITS)
    t, base = link.la_output("short", link.front_end(delayed_params(0.0, 0.3)), 0, bits)
    _, moved = link.la_output("short", link.front_end(delayed_params(delay_ps * 1e-12, 0.3)),
                              0, bits)
    rise, fall = link.crossing_delays(t, base, moved)
    assert rise * 1e12 == pytest.approx(delay_ps, abs=0.5)
    assert fall * 1e12 == pytest.approx(delay_ps, abs=0.5)


def test_limited_delay_moves_the_bit_by_bit_lane():
    print("the bit-by-bit lane's LA input moves by the limited delay, 90 ps")
    times = 60e-9 + np.arange(3000) * 3.1e-12
    base = bitwise.Lane(delayed_params(0.0), channel="short").la_input(times)
    moved = bitwise.Lane(delayed_params(90e-12), channel="short").la_input(times)
    rise, fall = link.crossing_delays(times, base, moved)
    assert rise * 1e12 == pytest.approx(90.0, abs=1.0)
    assert fall * 1e12 == pytest.approx(90.0, abs=1.0)


def pure_delay_params(delay_s, offset_v=0.0):
    """flat_params with an LA of pure delay and a straight curve offset_v off centre.

    The AC grid's 20 points leave the phase of at most about 70 ps of delay
    unwrapped.
    """
    values = params._plain(flat_params())
    freqs = np.asarray(values["ac"]["freqs_hz"])
    h = np.exp(-2j * np.pi * freqs * delay_s)
    values["ac"].update({"la_re": h.real, "la_im": h.imag})
    values["la_static"]["y_v"] = [-2.0 + offset_v, 2.0 + offset_v]
    return link.front_end(params.check(values))


@pytest.mark.parametrize("delay_ps", [30.0, 60.0])
def test_linear_la_delays_of_a_pure_delay(delay_ps):
    print(f"an LA of {delay_ps:.0f} ps pure delay and a straight curve crosses as late")
    rise, fall = link.la_linear_delays(pure_delay_params(delay_ps * 1e-12), 0.36, 1e-9, 60e-12)
    assert rise * 1e12 == pytest.approx(delay_ps, abs=0.3)
    assert fall * 1e12 == pytest.approx(delay_ps, abs=0.3)


@pytest.mark.parametrize("offset_v", [0.03, -0.03])
def test_linear_la_delays_take_the_curve_offset(offset_v):
    print("a curve 30 mV off centre moves a 60 ps edge of 0.36 V by 5 ps, rising and falling apart")
    front = pure_delay_params(60e-12, offset_v)
    rise, fall = link.la_linear_delays(front, 0.36, 1e-9, 60e-12)
    expected = offset_v / 0.36 * 60.0

    # the AC grid stops at 20 GHz, which rounds the ramp and leaves 4.4 ps of the 5
    assert rise * 1e12 == pytest.approx(60.0 - expected, abs=1.0)
    assert fall * 1e12 == pytest.approx(60.0 + expected, abs=1.0)


def test_square_wave_crosses_mid_edge():
    t = np.arange(0, 3e-9, 1e-12)
    v = link.square_wave(t, 0.36, 1e-9, 60e-12, 0.5e-9)
    times, rising = link.crossings(t, v)
    assert np.allclose(times * 1e12, [530, 1030, 1530, 2030, 2530], atol=0.01)
    assert list(rising) == [True, False, True, False, True]
    assert np.max(v) == pytest.approx(0.18) and np.min(v) == pytest.approx(-0.18)


@pytest.mark.parametrize("tau_ps", [80.0, 160.0])
def test_one_pole_on_a_sine(tau_ps):
    print(f"a 1 GHz sine through a pole of {tau_ps:.0f} ps: gain and lag of 1/(1 + j w tau)")
    t = np.arange(1000) * 1e-12
    v = np.sin(2 * np.pi * 1e9 * t)
    out = link.one_pole(t, v, tau_ps * 1e-12)
    w_tau = 2 * np.pi * 1e9 * tau_ps * 1e-12
    expected = np.sin(2 * np.pi * 1e9 * t - np.arctan(w_tau)) / np.sqrt(1 + w_tau ** 2)
    assert out == pytest.approx(expected, abs=1e-6)
    assert link.one_pole(t, v, 0.0) == pytest.approx(v)
    with pytest.raises(params.ParamsError):
        link.one_pole(t, v, -1e-12)


@pytest.mark.parametrize("tau_ps", [60.0, 150.0])
def test_output_pole_on_a_limited_square(tau_ps):
    print(f"a limited 1 GHz square through a pole of {tau_ps:.0f} ps crosses "
          "tau ln(1 + tanh(T / 4 tau)) later, and settles short of its limits")
    values = params._plain(flat_params())
    values["la_static"] = {"x_v": [-2.0, -0.003, 0.003, 2.0], "y_v": [-0.3, -0.3, 0.3, 0.3]}
    front = link.front_end(params.check(values))
    sharp = link.la_linear_delays(front, 0.36, 1e-9, 60e-12)
    slow = link.la_linear_delays(front, 0.36, 1e-9, 60e-12, tau=tau_ps * 1e-12)
    expected = tau_ps * np.log(1 + np.tanh(1000.0 / (4 * tau_ps)))
    assert (np.array(slow) - np.array(sharp)) * 1e12 == pytest.approx([expected] * 2, abs=2.0)
    _, _, v_out = link.la_square(front, 0.36, 1e-9, 60e-12, tau=tau_ps * 1e-12)
    assert np.max(v_out) == pytest.approx(0.3 * np.tanh(1000.0 / (4 * tau_ps)), abs=0.01)


@pytest.mark.parametrize("after_ps", [25.0, 60.0])
def test_delay_after_the_pole_moves_the_la_output(after_ps):
    print(f"the delay after the output pole, {after_ps:.0f} ps, moves the LA output by as much")
    bits = np.asarray(BITS)
    t, base = link.la_output("short", link.front_end(delayed_params(0.0, 0.3, 80e-12, 0.0)), 0,
                             bits)
    _, moved = link.la_output("short", link.front_end(
        delayed_params(0.0, 0.3, 80e-12, after_ps * 1e-12)), 0, bits)
    rise, fall = link.crossing_delays(t, base, moved)
    assert rise * 1e12 == pytest.approx(after_ps, abs=0.5)
    assert fall * 1e12 == pytest.approx(after_ps, abs=0.5)


def test_joint_bathtub_is_the_mean_rate():
    print("1e-12 and 1e-14 share the bits: 5.05e-13")
    joint = statistical.joint_bathtub([-12.0, -3.0], [-14.0, -3.0])
    assert joint == pytest.approx([np.log10(5.05e-13), -3.0])
    for curves in (([-12.0, -3.0], [-14.0]), ([-12.0, np.nan],), ()):
        with pytest.raises(ValueError):
            statistical.joint_bathtub(*curves)


def test_slicer_bathtubs_make_the_bathtub(ideal_channel):
    lane = bitwise.Lane(linear_flat_params(), pid=4, pie=20, slicer_offset_v=(0.2, -0.1, 0, 0))
    curves = statistical.slicer_bathtubs(lane, BATHTUB_PHASES, noise_v=0.05, jitter_ui=0.02)
    assert sorted(curves) == ["d0", "d1"]
    assert statistical.bathtub(lane, BATHTUB_PHASES, noise_v=0.05, jitter_ui=0.02) == \
        pytest.approx(statistical.joint_bathtub(curves["d0"], curves["d1"]))
    print("0.2 V off a 0.4 V level halves d0's margin against the noise on one bit value only")
    assert curves["d0"][48] > curves["d1"][48]


def test_narrowest_signs_in_both_orders():
    phases = np.linspace(-1, 1, 81)
    wide, narrow = v_curve(phases, 0.0), v_curve(phases, 0.0, slope=80)
    print("the steeper curve of each slicer is its narrower one, whichever sign carries it")
    signs, curve, width = statistical.narrowest_signs(phases, {1: narrow, -1: wide},
                                                      {1: wide, -1: narrow})
    assert signs == (1, -1)
    assert width == pytest.approx(statistical.bathtub_width(phases, narrow), abs=0.01)
    signs, _, _ = statistical.narrowest_signs(phases, {1: wide, -1: narrow}, {1: narrow, -1: wide})
    assert signs == (-1, 1)


def test_narrowest_signs_see_centres_apart():
    print("curves of 0.4 UI at -0.1 and +0.1 UI share 0.2 UI; the pair centred together keeps 0.4")
    phases = np.linspace(-1, 1, 161)
    left, right = v_curve(phases, -0.1), v_curve(phases, 0.1)
    signs, _, width = statistical.narrowest_signs(phases, {1: left, -1: right},
                                                  {1: left, -1: right})
    assert signs in ((1, -1), (-1, 1))
    assert width == pytest.approx(0.2 + 2 * np.log10(2) / 40, abs=0.005)
    signs, _, _ = statistical.narrowest_signs(phases, {1: right, -1: left}, {1: right, -1: right})
    assert signs == (-1, 1)


def test_narrowest_signs_need_both_signs():
    phases = np.linspace(-1, 1, 81)
    with pytest.raises(ValueError):
        statistical.narrowest_signs(phases, {1: v_curve(phases, 0)}, {1: v_curve(phases, 0),
                                                                      -1: v_curve(phases, 0)})
    with pytest.raises(ValueError):
        statistical.narrowest_signs(phases, {1: v_curve(phases, 0), -1: [np.nan] * 81},
                                    {1: v_curve(phases, 0), -1: v_curve(phases, 0)})
