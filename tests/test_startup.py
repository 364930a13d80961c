"""Settling measurements of the lane's start-up"""

import math
import subprocess
import types

import numpy as np
import pytest

from benches import bench, measure, spice, startup
from benches.corner_env import ROOT

TAU = 5e-9
STEP = 20e-12


def time_axis(stop=100e-9):
    return np.arange(0.0, stop + STEP / 2, STEP)


def test_exponential_rise_settles_at_tau_log_of_the_band():
    t = time_axis()
    v = 0.9 * (1 - np.exp(-t / TAU))
    found = startup.settling_time(t, v, 0.01)
    print(f"1 % band: {found * 1e9:.2f} ns against {TAU * math.log(100) * 1e9:.2f}")
    assert found == pytest.approx(TAU * math.log(100), abs=0.1e-9)
    assert startup.settling_time(t, v, 0.002) == pytest.approx(TAU * math.log(500), abs=0.1e-9)


def test_falling_and_negative_waveforms_settle_alike():
    t = time_axis()
    falling = 0.5 + 0.5 * np.exp(-t / TAU)
    negative = -0.5 + 0.5 * np.exp(-t / TAU)
    assert startup.settling_time(t, falling, 0.01) == pytest.approx(TAU * math.log(100), abs=0.1e-9)
    assert startup.settling_time(t, negative, 0.01) == pytest.approx(TAU * math.log(100),
                                                                      abs=0.1e-9)


def test_ringing_settles_at_its_last_exit_from_the_band():
    t = time_axis()
    v = 1 - np.exp(-t / TAU) * np.cos(2 * np.pi * 0.2e9 * t)
    found = startup.settling_time(t, v, 0.01)
    outside = t[np.abs(v - 1) > 0.01]
    assert outside[-1] < found < outside[-1] + 2 * STEP


def test_a_waveform_still_moving_at_the_end_has_not_settled():
    t = time_axis()
    assert math.isinf(startup.settling_time(t, 1 + t / 1e-9 * 0.01, 0.01))


def test_a_waveform_settled_from_the_start_gives_the_start():
    t = time_axis()
    assert startup.settling_time(t, np.full(t.size, 0.8), 0.01) == 0.0


@pytest.mark.parametrize("band", [0.0, -0.01, 1.5])
def test_band_must_be_a_fraction(band):
    t = time_axis()
    with pytest.raises(measure.MeasureError):
        startup.settling_time(t, np.ones(t.size), band)


def test_garbled_waveforms_fail():
    t = time_axis()
    v = 1 - np.exp(-t / TAU)
    with pytest.raises(measure.MeasureError):
        startup.settling_time(t, v[:-1], 0.01)
    broken = v.copy()
    broken[10] = np.nan
    with pytest.raises(measure.MeasureError):
        startup.settling_time(t, broken, 0.01)
    with pytest.raises(measure.MeasureError):
        startup.settling_time(t, np.exp(-t / 1e-12), 0.01)
    with pytest.raises(measure.MeasureError):
        startup.settling_time(t[:100], v[:100], 0.01)


def test_envelope_of_a_sine_follows_its_amplitude_step():
    t = time_axis()
    amplitude = np.where(t < 20e-9, 0.5, 1.0)
    v = amplitude * np.sin(2 * np.pi * 1e9 * t)
    t_env, env = startup.envelope(t, v)
    assert t_env[0] == pytest.approx(startup.ENVELOPE_WINDOW - STEP, abs=STEP)
    assert env[np.searchsorted(t_env, 15e-9)] == pytest.approx(0.5, abs=1e-3)
    assert env[-1] == pytest.approx(1.0, abs=3e-3)
    # the first peak after the step is at 20.25 ns
    assert startup.settling_time(t_env, env, 0.01) == pytest.approx(20.25e-9, abs=0.05e-9)


def test_envelope_needs_a_uniform_step():
    t = np.sort(np.concatenate([time_axis(), [10.01e-9]]))
    with pytest.raises(measure.MeasureError):
        startup.envelope(t, np.sin(t * 1e9))


def signals(first, second):
    return [("first", "", "level", "first"), ("second", "", "level", "second")], {
        "first": 1 - np.exp(-time_axis() / first), "second": 1 - np.exp(-time_axis() / second)}


def averaged_settling(tau, band, window=startup.AVERAGE_WINDOW):
    """Settling of 1 - exp(-t / tau) after its trailing mean over window."""
    return tau * math.log(tau / window * (math.exp(window / tau) - 1) / band)


def test_average_of_a_ramp_lags_by_half_its_window():
    t = time_axis()
    t_mean, mean = startup.average(t, t)
    assert t_mean[0] == pytest.approx(startup.AVERAGE_WINDOW - STEP, abs=STEP)
    assert np.allclose(t_mean - mean, startup.AVERAGE_WINDOW / 2 - STEP / 2, atol=1e-15)


@pytest.mark.parametrize("taus", [(3e-9, 6e-9), (6e-9, 3e-9)])
def test_table_puts_the_slowest_first_in_both_orders(taus):
    listed, waves = signals(*taus)
    table = {"x": time_axis(), **waves}
    rows = startup.settling_table(table, signals=listed)
    slowest = "first" if taus[0] > taus[1] else "second"
    print(f"taus {taus}: slowest {rows[0]['name']}, {rows[0]['times'][0] * 1e9:.2f} ns at 1 %")
    assert rows[0]["name"] == slowest
    assert rows[0]["times"][0] == pytest.approx(averaged_settling(6e-9, 0.01), abs=0.1e-9)
    assert rows[1]["times"][1] == pytest.approx(averaged_settling(3e-9, 0.002), abs=0.1e-9)
    assert rows[0]["final"] == pytest.approx(1.0, abs=1e-4)


def test_table_refuses_a_missing_waveform_or_kind():
    listed, waves = signals(3e-9, 6e-9)
    with pytest.raises(measure.MeasureError):
        startup.settling_table({"x": time_axis(), "first": waves["first"]}, signals=listed)
    listed[0] = ("first", "", "peak", "first")
    with pytest.raises(measure.MeasureError):
        startup.settling_table({"x": time_axis(), **waves}, signals=listed)


def test_report_names_the_slowest_and_the_unsettled(capsys):
    rows = [{"name": "slow", "about": "slow line", "times": [40e-9, math.inf]},
            {"name": "fast", "about": "fast line", "times": [10e-9, 20e-9]}]
    startup.report(rows)
    printed = capsys.readouterr().out
    print(printed)
    assert "settles last at 1 %: slow (slow line) at 40.0 ns" in printed
    assert "settles last at 0.2 %: fast (fast line) at 20.0 ns" in printed
    assert ("not settled within 0.2 % before the final span (the last 8 ns of the run), so the "
            "run cannot tell when: slow") in printed
    assert "fast_within_0p2pct_ns = 20.0" in printed
    assert "slow_within_0p2pct_ns" not in printed


def test_a_late_settling_is_reported_as_in_the_final_span(capsys):
    print("a step at 95 ns, inside the last 8 ns of a 100 ns run, is not given a time")
    t = time_axis()
    listed = [("late", "", "level", "late line"), ("early", "", "level", "early line")]
    table = {"x": t, "late": np.where(t < 95e-9, 0.9, 1.0), "early": 1 - np.exp(-t / TAU)}
    rows = startup.settling_table(table, signals=listed)
    assert [row["name"] for row in rows] == ["late", "early"]
    assert rows[0]["times"] == [math.inf, math.inf]
    startup.show_table(rows)
    startup.report(rows)
    printed = capsys.readouterr().out
    print(printed)
    late = next(line for line in printed.splitlines() if line.startswith("late "))
    assert late.split("%")[1].split() == ["final", "span", "final", "span", "late", "line"]
    assert "final span: not settled before the last 8 ns of the run" in printed
    assert "before the final span (the last 8 ns of the run), so the run cannot tell when: late" \
        in printed
    assert "late_within" not in printed
    assert "settles last at 1 %: early (early line)" in printed


def fake_corner(folder):
    return types.SimpleNamespace(name="tt", vdd=1.2, temp=27.0, folder=folder,
                                 preamble=lambda title: f"{title}\n.lib corner tt\n")


def test_deck_saves_the_dac_and_runs_to_the_stop(tmp_path):
    print("the lane deck with the start-up saves in place of the lane's own control block")
    deck, names = startup.write_deck(fake_corner(tmp_path), "short", 1, 31, 17, 33, 60e-9)
    assert deck == tmp_path / "startup_short.sp"
    assert not (tmp_path / "lane_short_0.sp").exists()
    text = deck.read_text()
    lines = text.splitlines()
    assert lines[0] == "flatgain_rx lane, short channel, piece 0"
    assert "vboost0 boost0_s 0 {vdd}" in lines and "vboost1 boost1_s 0 0" in lines
    assert text.count(".control") == 1 and "lane_0.txt" not in text
    control = lines[lines.index(".control"):]

    def transistor(name):
        return f"@n.xlane.xfront.xdac.{name}.nsg13_lv_nmos[ids]"
    outn = [transistor(f"xm{number}") for number in (2, 5, 8, 11, 14, 17)]
    outp = [transistor(f"xm{number}") for number in (3, 6, 9, 12, 15, 18, 21)]
    assert control[:7] == [".control", "set wr_singlescale", "set wr_vecnames",
                           "save all " + " ".join(outn + outp), "tran 2.000e-11 6.0000e-08 uic",
                           "let dac_outn = " + " + ".join(outn),
                           "let dac_outp = " + " + ".join(outp)]
    assert "let dac_current = dac_outn + dac_outp" in control
    assert "let vbl1 = v(xlane.xfront.xctle.x1.vbl)" in control
    assert "let ctle = v(xlane.xfront.ctp) - v(xlane.xfront.ctn)" in control
    assert names[:3] == ["iref", "vbn", "vbp"] and len(names) == 15
    assert control[-4:] == ["linearize " + " ".join(names),
                            "wrdata startup.txt " + " ".join(names), ".endc", ".end"]

    # the line starts at its operating point, the rail and the decap from zero
    legs = [line for line in lines if line.startswith("xch")]
    assert [line.split()[:4] for line in legs] == [["xchp", "txp", "rxp", "channel_short"],
                                                   ["xchn", "txn", "rxn", "channel_short"]]
    assert all("vline=8.4" in line and "iline=" in line for line in legs)
    started = [line.split("(")[1].split(")")[0] for line in lines if line.startswith(".ic")]
    print(f"{len(started)} nodes started, for example {started[:5]}")
    assert {"txp", "txn", "rxp", "rxn"} < set(started)
    assert all(node in ("txp", "txn", "rxp", "rxn") or node.startswith(("xchp.", "xchn."))
               for node in started)


@pytest.mark.parametrize("stop_ns, passes", [(16.0, False), (16.5, True), (204.0, True),
                                             (204.5, False)])
def test_main_bounds_the_stop(monkeypatch, stop_ns, passes):
    print(f"a run to {stop_ns} ns on the short channel: over 8 + 8 ns, up to the window's "
          "204 ns end")

    def past_the_bound():
        raise RuntimeError("past the bound")
    monkeypatch.setattr(startup, "Corner", past_the_bound)
    argv = ["--codes", "1", "31", "17", "33", "--stop-ns", str(stop_ns)]
    with pytest.raises(RuntimeError if passes else SystemExit):
        startup.main(argv)


PRINTED = """in = 1.0
rxp = 8.0e-01
rxn = 7.0e-01
txp = 8.5e-01
txn = 8.4e-01
vdd = 1.2
xchp.mid = 8.0e-01
xchp.xfit.x1_a1 = 2.5e-09
xchn.mid = 7.0e-01
xchn.xfit.x1_a1 = 1.5e-09
t.xchp.t1#i1 = -3.0e-04
t.xchp.t1#i2 = 3.0e-04
t.xchn.t1#i1 = -2.0e-04
t.xchn.t1#i2 = 2.0e-04
v.xchp.xfit.v1#branch = 3.0e-04
"""


def test_line_start_reads_each_leg_apart():
    print("two legs at different levels: each keeps its own voltage and current")
    nodes, lines = bench.read_line_start(PRINTED)
    assert lines == {"xchp": (0.8, -3.0e-4), "xchn": (0.7, -2.0e-4)}
    assert nodes == {"txp": 0.85, "rxp": 0.8, "txn": 0.84, "rxn": 0.7, "xchp.mid": 0.8,
                     "xchp.xfit.x1_a1": 2.5e-9, "xchn.mid": 0.7, "xchn.xfit.x1_a1": 1.5e-9}


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("t.xchn.t1#i1 = -2.0e-04\n", ""),
    lambda text: text.replace("rxp = 8.0e-01\n", ""),
    lambda text: text.replace("xchn.", "xchq."),
    lambda text: text.replace("xchp.xfit.x1_a1 = 2.5e-09", "xchp.xfit.x1_a1 = 2.5e-0x"),
    lambda text: text.replace("txn = 8.4e-01", "txn = nan"),
    lambda text: ""])
def test_garbled_line_start_fails(garble):
    with pytest.raises(spice.SpiceError):
        bench.read_line_start(garble(PRINTED))


def line_transient(folder, legs, stop=40e-9):
    """The channel legs between the idle transmitter and the termination, from t = 0 with uic."""
    deck = bench.line_start_deck("long", ROOT / "build/channel/long.sp", 1.2, "unused.txt")
    body = [line for line in deck.splitlines()
            if not line.startswith(("xch", ".control", "set", "op", "print", ".endc", ".end"))]
    path = folder / "line_transient.sp"
    path.write_text("\n".join(body) + "\n" + legs + ".control\nset wr_singlescale\n"
                    f"tran 20p {stop:g} uic\nwrdata line.txt v(rxp) v(txn)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", path.name], cwd=folder, check=True, capture_output=True)
    data = np.loadtxt(folder / "line.txt")
    return data[:, 0], data[:, 1], data[:, 2]


def test_long_line_holds_its_operating_point(tmp_path):
    print("the long channel's legs started at their operating point stay there; from 0 V the "
          "far end waits for the 31 ns delay")
    legs = bench.channel_legs(tmp_path, "long", ROOT / "build/channel/long.sp", 1.2)
    _, lines = bench.read_line_start((tmp_path / "line_start_long.txt").read_text())
    vline, iline = lines["xchp"]
    print(f"line at {vline * 1e3:.2f} mV, {iline * 1e6:.2f} uA into its near end")
    assert 0.80 < vline < 0.85 and lines["xchn"] == lines["xchp"]
    assert abs(iline) < 50e-6

    t, far, near = line_transient(tmp_path, legs)
    print(f"started: far end from {far.min() * 1e3:.2f} to {far.max() * 1e3:.2f} mV")
    assert np.ptp(far) < 0.5e-3 and abs(far.mean() - vline) < 0.5e-3
    assert np.ptp(near[t > 1e-9]) < 0.5e-3

    cold = "\n".join(line.split(" vline=")[0] for line in legs.splitlines()
                     if not line.startswith(".ic")) + "\n"
    t, far, _ = line_transient(tmp_path, cold)
    at_20ns = float(np.interp(20e-9, t, far))
    print(f"from 0 V: far end {at_20ns * 1e3:.1f} mV at 20 ns")
    assert at_20ns < vline - 0.3


def test_line_start_of_a_missing_channel_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        bench.channel_legs(tmp_path, "long", tmp_path / "long.sp", 1.2)


def test_window_span_of_two_ramps_in_both_orders():
    print("ramps of 1 and 2 mV/ns: averaged over 4 ns from 72 ns to 100 ns they span 24 and 48 mV")
    t = time_axis()
    listed = [("slow", "", "level", "slow"), ("fast", "", "level", "fast"),
              ("swing", "", "envelope", "not a level")]
    table = {"x": t, "slow": 0.5 + 1e6 * t, "fast": 0.5 + 2e6 * t, "swing": np.sin(t * 1e9)}
    spans = startup.window_spans(table, 72e-9, signals=listed)
    print({name: f"{span * 1e3:.2f} mV" for name, (span, _) in spans.items()})
    assert list(spans) == ["slow", "fast"]
    assert spans["slow"][0] == pytest.approx(24e-3, abs=0.1e-3)
    assert spans["fast"][0] == pytest.approx(48e-3, abs=0.1e-3)
    # the final value is the mean of the last 8 ns of averages, each 2 ns behind its time
    assert spans["fast"][1] == pytest.approx(0.5 + 2e6 * 94e-9, abs=0.1e-3)
    swapped = startup.window_spans({**table, "slow": table["fast"], "fast": table["slow"]},
                                   72e-9, signals=listed)
    assert swapped["slow"][0] == pytest.approx(48e-3, abs=0.1e-3)


def test_window_span_refuses_a_short_run_or_missing_level():
    t = time_axis()
    listed = [("level", "", "level", "level")]
    with pytest.raises(measure.MeasureError):
        startup.window_spans({"x": t, "level": np.ones(t.size)}, 97e-9, signals=listed)
    with pytest.raises(measure.MeasureError):
        startup.window_spans({"x": t}, 72e-9, signals=listed)


def test_spans_print_as_figures_in_their_units(capsys):
    startup.show_spans({"vcm": (19.6e-3, 0.8), "dac_current": (1.41e-6, 250e-6)}, 72e-9)
    printed = capsys.readouterr().out
    print(printed)
    assert "from 72.0 ns to the end of the run" in printed
    assert "vcm_window_span_mv = 19.6\n" in printed
    assert "dac_current_window_span_na = 1.41e+03\n" in printed
