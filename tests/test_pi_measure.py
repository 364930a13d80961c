"""Interpolator bench measurement on synthetic clocks"""

import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

from benches import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "pi.sp"
PERIOD = 1e-9
EDGE = 30e-12
LATENCY = 3.6e-9
DELAY = 0.3e-9

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def bench_timing():
    """Start, step and stop of the code turn, read from the bench deck."""
    text = DECK.read_text()
    params = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", re.search(r"^\.param (.*)$", text, re.M).group(1)))
    stop = re.search(r"^let tz = ([0-9.]+)n$", text, re.M).group(1)
    return float(params["t0"]), float(params["tc"]), float(stop) * 1e-9


def control():
    text = DECK.read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def rising_edges(inl_deg, stop, swap=None, lost=None, stuck=None):
    """Rising-edge times of an ideal interpolator with the given INL per code (degrees)."""
    t0, tc, _ = bench_timing()
    phase = np.arange(64) * PERIOD / 64 + np.asarray(inl_deg) / 360 * PERIOD
    if swap is not None:
        phase[[swap, swap + 1]] = phase[[swap + 1, swap]]
    edges = []
    n = 0
    while True:
        steps = max(0, int(np.floor((n * PERIOD - t0 - LATENCY) / tc)))
        turns, code = divmod(steps, 64)
        time = n * PERIOD + DELAY + turns * PERIOD + phase[code]
        if time > stop - 0.6 * PERIOD:
            break
        if stuck is not None and time > stuck:
            break
        if lost is None or abs(time - lost) > PERIOD / 2:
            edges.append(time)
        n += 1
    return np.array(edges)


def square(edges, stop, falls=None, high=1.2):
    """PWL points of a clock with the given rising and falling edges (0.5 ns high by default)."""
    falls = np.asarray(edges) + PERIOD / 2 if falls is None else falls
    points = [(0.0, 0.0)]
    for rise, fall in zip(edges, falls):
        for time, level in ((rise - EDGE / 2, 0.0), (rise + EDGE / 2, high),
                            (fall - EDGE / 2, high), (fall + EDGE / 2, 0.0)):
            if time > points[-1][0]:
                points.append((time, level))
    points.append((stop + PERIOD, 0.0))
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def run_bench(tmp_path, clk, clkb, clk_falls=None, clkb_falls=None):
    """Run the bench's own control section on synthetic outputs; return its figures."""
    _, _, stop = bench_timing()
    deck = "\n".join([
        "synthetic interpolator outputs",
        "vdd vdd 0 1.2",
        "vpi vddpi 0 1.2",
        "rpi vddpi 0 600",
        "vckip ckip 0 pulse(0.75 1.05 0.2n 40p 40p 460p 1n)",
        "vckin ckin 0 pulse(1.05 0.75 0.2n 40p 40p 460p 1n)",
        f"vclk clk 0 pwl({square(clk, stop, clk_falls)})",
        f"vclkb clkb 0 pwl({square(clkb, stop, clkb_falls)})",
        "rclk clk 0 1meg",
        "rclkb clkb 0 1meg",
        control(),
        ".end",
    ]) + "\n"
    path = tmp_path / "pi_synthetic.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    return spice.figures(result.stdout)


def expected_inl(inl_deg):
    """Largest distance from the best-fit line over codes 0 to 63 (degrees)."""
    x = np.arange(64)
    y = x * 360 / 64 + np.asarray(inl_deg)
    fit = np.polyval(np.polyfit(x, y, 1), x)
    return float(np.max(np.abs(y - fit)))


def pair(tmp_path, inl_clk, inl_clkb, **faults):
    _, _, stop = bench_timing()
    clk_faults = {key[4:]: value for key, value in faults.items() if key.startswith("clk_")}
    clkb_faults = {key[5:]: value for key, value in faults.items() if key.startswith("clkb_")}
    clk = rising_edges(inl_clk, stop, **clk_faults)
    clkb = rising_edges(inl_clkb, stop, **clkb_faults) + PERIOD / 2
    if clk_faults or clkb_faults:
        return run_bench(tmp_path, clk, clkb)

    # falling edges carry no INL, so a bench that times the wrong edge reads none
    ideal = rising_edges(np.zeros(64), stop)
    assert len(ideal) == len(clk) == len(clkb)
    return run_bench(tmp_path, clk, clkb, ideal + PERIOD / 2, ideal + PERIOD)


def bow(amplitude):
    codes = np.arange(64)
    return amplitude * np.sin(2 * np.pi * codes / 64) ** 2


def test_clean_interpolator(tmp_path):
    print("an ideal interpolator reads no INL, no backward step and no lost edge")
    figures = pair(tmp_path, np.zeros(64), np.zeros(64))
    assert figures["inl_deg"] < 0.3
    assert figures["nonmonotonic_steps"] == 0
    assert figures["clock_edges_lost"] == 0
    assert figures["latency_cycles"] in (3, 4, 5)


@pytest.mark.parametrize("inl_clk, inl_clkb", [(4.0, 8.0), (8.0, 4.0)])
def test_inl_takes_worst_output(tmp_path, inl_clk, inl_clkb):
    print(f"INL of {inl_clk} and {inl_clkb} degrees on clk and clkb reads the larger")
    figures = pair(tmp_path, bow(inl_clk), bow(inl_clkb))
    assert figures["clk_inl_deg"] == pytest.approx(expected_inl(bow(inl_clk)), abs=0.3)
    assert figures["clkb_inl_deg"] == pytest.approx(expected_inl(bow(inl_clkb)), abs=0.3)
    worst = max(expected_inl(bow(inl_clk)), expected_inl(bow(inl_clkb)))
    assert figures["inl_deg"] == pytest.approx(worst, abs=0.3)


@pytest.mark.parametrize("output", ["clk", "clkb"])
def test_swapped_codes_are_nonmonotonic(tmp_path, output):
    print(f"codes 20 and 21 swapped on {output} give one step that does not advance")
    figures = pair(tmp_path, np.zeros(64), np.zeros(64), **{f"{output}_swap": 20})
    assert figures["nonmonotonic_steps"] == 1


@pytest.mark.parametrize("output", ["clk", "clkb"])
def test_missing_edge_counts(tmp_path, output):
    print(f"a rising edge of {output} left out in mid-turn counts as lost")
    t0, tc, _ = bench_timing()
    figures = pair(tmp_path, np.zeros(64), np.zeros(64), **{f"{output}_lost": t0 + 30.5 * tc})
    assert figures["clock_edges_lost"] >= 1
    assert figures[f"{output}_edges_lost"] >= 1


@pytest.mark.parametrize("output", ["clk", "clkb"])
def test_stopped_clock_voids_figures(tmp_path, output):
    print(f"{output} stopping in mid-turn voids every judged figure")
    t0, tc, _ = bench_timing()
    figures = pair(tmp_path, np.zeros(64), np.zeros(64), **{f"{output}_stuck": t0 + 40 * tc})
    assert figures["inl_deg"] >= 1000
    assert figures["nonmonotonic_steps"] == 64
    assert figures["clock_edges_lost"] >= 1000
