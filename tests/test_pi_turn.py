"""Interpolator figures over a turn, on synthetic clock-tree runs"""

import numpy as np
import pytest

from benches import bench, frontend, measure, pi_turn

PERIOD = 1e-9
CODE = PERIOD / 64
LATENCY = 4.3e-9
RAMP = 10e-12
VDD = 1.2
LAST = len(frontend.PI_PIECES) - 1


def bow(amplitude_deg):
    return lambda code: code * CODE + 0.2e-9 + amplitude_deg / 360 * PERIOD * np.sin(
        2 * np.pi * code / 64) ** 2


def swapped(code):
    code = {20: 21, 21: 20}.get(code, code)
    return 0.2e-9 + code * CODE


def rises_of(phase, codes, arrivals, stop, jump=()):
    """Rising edges of an output whose code takes effect LATENCY after it arrives.

    The edges after the start-up jump to codes[1] land jump[i] late while
    they settle.
    """
    edges, current, shift, n, since = [], 0, phase(codes[0]), 0, None
    while True:
        nominal = bench.CLOCK_START + n * PERIOD + shift
        while current + 1 < len(codes) and nominal >= arrivals[current + 1] + LATENCY:
            current += 1
            shift += frontend.wrap(phase(codes[current]) - phase(codes[current - 1]), PERIOD)
            nominal = bench.CLOCK_START + n * PERIOD + shift
            since = 0 if current == 1 else None
        if nominal > stop - PERIOD:
            return np.array(edges)
        error = jump[since] if since is not None and since < len(jump) else 0.0
        edges.append(nominal + error)
        since = None if since is None else since + 1
        n += 1


def wave(t, rises, falls):
    """Clock with 20 ps ramps through the given edges."""
    times, levels = [0.0], [0.0]
    for rise, fall in zip(rises, falls):
        times += [rise - RAMP, rise + RAMP, fall - RAMP, fall + RAMP]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(t, times, levels)


def pieces_of(phases, lose=None, glitch=None, jump=()):
    """Synthetic runs of every piece of the turn: phases maps each output to its phase(code).

    lose drops the rising edge of (output, piece) nearest to the middle of
    its run; glitch adds a 100 ps pulse there instead.
    """
    pieces = []
    for index, (first, last) in enumerate(frontend.PI_PIECES):
        start = frontend.PI_START if index == 0 else frontend.PI_LATER_START
        codes, arrivals = frontend.code_schedule(first, last, start)
        stop = arrivals[-1] + 2 * frontend.PI_STEP + frontend.PI_TAIL
        t = np.arange(0.0, stop, 1e-12)
        table = {"x": t, "ck": np.sin(2 * np.pi * (t - bench.CLOCK_START) / PERIOD)}
        for output, column, _, offset in pi_turn.OUTPUTS:
            own = [(code + offset) % 64 for code in codes]
            rises = rises_of(phases.get(output, bow(0.0)), own, arrivals, stop, jump)
            falls = rises + PERIOD / 2
            middle = int(np.argmin(np.abs(rises - (arrivals[0] + stop) / 2)))
            if lose == (output, index):
                rises, falls = np.delete(rises, middle), np.delete(falls, middle)
            if glitch == (output, index):
                extra = falls[middle] + 0.2e-9
                rises = np.sort(np.append(rises, extra))
                falls = np.sort(np.append(falls, extra + 0.1e-9))
            table[column] = wave(t, rises, falls)
        pieces.append((table, codes, arrivals, range(first, last)))
    return pieces


def figures(pieces):
    latencies = frontend.pi_latencies(pieces, VDD)
    tables = frontend.pi_tables(pieces, VDD, latencies)
    return pi_turn.edge_counts(pieces, latencies, VDD) | pi_turn.phase_figures(tables, PERIOD)


@pytest.fixture(scope="module")
def ideal():
    return figures(pieces_of({}))


def expected_inl(phase):
    codes = np.arange(64)
    y = np.array([phase(code) for code in codes]) / PERIOD * 360
    return float(np.max(np.abs(y - np.polyval(np.polyfit(codes, y, 1), codes))))


def test_ideal_turn(ideal):
    print("an ideal interpolator reads no INL, no backward step and no edge gained or lost")
    assert ideal["inl_deg"] < 0.1
    assert ideal["nonmonotonic_steps"] == 0
    assert ideal["clock_edges_lost"] == 0
    assert ideal["duty_pct"] == pytest.approx(50, abs=0.5)
    assert ideal["shortest_pulse_ps"] == pytest.approx(500, abs=20)


@pytest.mark.parametrize("data, edge", [(4.0, 8.0), (8.0, 4.0)])
def test_inl_takes_the_worst_output(data, edge):
    print(f"INL bows of {data} deg on clkd and {edge} deg on clke read each, and the larger")
    found = figures(pieces_of({"clkd": bow(data), "clke": bow(edge)}))
    assert found["clkd_inl_deg"] == pytest.approx(expected_inl(bow(data)), abs=0.2)
    assert found["clke_inl_deg"] == pytest.approx(expected_inl(bow(edge)), abs=0.2)
    assert found["inl_deg"] == pytest.approx(expected_inl(bow(max(data, edge))), abs=0.2)
    assert found["clock_edges_lost"] == 0


def test_swapped_codes_step_back_once():
    print("codes 20 and 21 swapped on clkdb give one step that does not advance")
    found = figures(pieces_of({"clkdb": swapped}))
    assert found["clkdb_nonmonotonic_steps"] == 1
    assert found["clkd_nonmonotonic_steps"] == 0
    assert found["nonmonotonic_steps"] == 1


@pytest.mark.parametrize("output, piece", [("clkd", 0), ("clkeb", LAST)])
def test_lost_edge_counts_once(output, piece):
    print(f"a rising edge of {output} left out in piece {piece} counts as one lost edge")
    found = figures(pieces_of({}, lose=(output, piece)))
    assert found[f"{output}_edges_lost"] == 1
    assert found["clock_edges_lost"] == 1


def test_glitch_counts():
    print("a 100 ps pulse on clkdb counts as a gained edge and narrow pulses")
    found = figures(pieces_of({}, glitch=("clkdb", LAST)))
    assert found["clkdb_edges_lost"] >= 2
    assert found["clkd_edges_lost"] == 0
    assert found["shortest_pulse_ps"] < 150


def test_first_code_of_a_piece_is_read_where_the_piece_before_ends():
    print("edges settling 12, 8 and 4 ps late after each start-up jump leave the table exact")
    pieces = pieces_of({}, jump=(12e-12, 8e-12, 4e-12))
    tables = frontend.pi_tables(pieces, VDD)
    for code in (0, 16, 32, 48):
        assert tables["data_rise_s"][code] == pytest.approx(bow(0.0)(code), abs=0.5e-12)


def test_run_ending_early_fails():
    pieces = pieces_of({})
    table, codes, arrivals, read = pieces[LAST]
    keep = table["x"] < arrivals[-1] + 2e-9
    short = {name: values[keep] for name, values in table.items()}
    pieces[LAST] = (short, codes, arrivals, read)
    with pytest.raises(measure.MeasureError):
        figures(pieces)


@pytest.mark.parametrize("phases", [np.full(63, 1e-10), np.append(np.full(63, 1e-10), np.nan)])
def test_garbled_phase_table_fails(phases):
    with pytest.raises(measure.MeasureError):
        pi_turn.inl_deg(phases, PERIOD)
    with pytest.raises(measure.MeasureError):
        pi_turn.nonmonotonic_steps(phases, PERIOD)


def test_window_needs_a_fall_between_rises():
    rises = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(measure.MeasureError):
        pi_turn.window_edges(rises, np.array([0.5e-9]), 0.0, PERIOD)


def test_window_counts_against_the_drift():
    print("rises 1.25 ns apart over a quarter-period drift a step are whole periods, not lost")
    rises = np.arange(5) * 1.25e-9
    lost, narrow, _, _ = pi_turn.window_edges(rises, rises + 0.5e-9, 4 * 0.25e-9, PERIOD)
    assert (lost, narrow) == (0, 0)
    lost, _, _, _ = pi_turn.window_edges(rises, rises + 0.5e-9, 0.0, PERIOD)
    assert lost == 1
