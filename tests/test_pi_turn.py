"""Interpolator code sweep and its figures, on synthetic clock-tree runs"""

import numpy as np
import pytest

from benches import bench, measure, pi_sweep, pi_turn

PERIOD = 1e-9
CODE = PERIOD / 64
RAMP = 10e-12
VDD = 1.2
ARRIVAL = pi_sweep.ARRIVAL
LAST = len(pi_sweep.PIECES) - 1


def line(code):
    return (0.2e-9 + code * CODE) % PERIOD


def bow(amplitude_deg):
    return lambda code: 0.2e-9 + code * CODE + amplitude_deg / 360 * PERIOD * np.sin(
        2 * np.pi * code / 64) ** 2


def swapped(code):
    return 0.2e-9 + {20: 21, 21: 20}.get(code, code) * CODE


def emit(phase_of, codes, arrivals, stop, latency, share, start=None, drift=0.0, late=None,
         own=None, stuck=()):
    """Rising edges of an output that shows code k on the latency-th edge after its arrival.

    Edge 0 is the first edge after the arrival. The edge that first shows a
    step moves by share of it, and the next by all of it. With start given,
    the output is clkd and steps the sequencer: from start on, every
    STEP_PERIODS-th edge sends the next code, ARRIVAL after the edge, into
    arrivals, past the piece's last code as the bench logic does. drift
    moves every edge later by that much (s) until the first step shows.
    late maps a code to an overshoot (s): that code shows one edge late, and
    its first edge lands that much past its phase. own maps a code to a
    latency of its own, and a code in stuck never moves the edges.
    """
    late = late or {}
    own = own or {}
    edges, shown, phase, n, after, counted = [], 0, phase_of(codes[0]), 0, {}, 0
    standing = codes[0]
    while True:
        nominal = bench.CLOCK_START + n * PERIOD + phase
        if nominal > stop - PERIOD:
            return np.array(edges)
        for index in range(1, len(arrivals)):
            if index not in after and nominal > arrivals[index]:
                after[index] = n
        if shown == 0:
            phase += drift
            nominal += drift
        time = nominal
        following = shown + 1
        delay = 1 if following < len(codes) and codes[following] in late else 0
        wait = own.get(codes[following], latency) if following < len(codes) else latency
        if following < len(codes) and after.get(following) == n - wait - delay:
            if codes[following] not in stuck:
                moved = phase + pi_sweep.wrap(phase_of(codes[following]) - phase_of(standing),
                                              PERIOD)
                time = nominal + share * (moved - phase) + late.get(codes[following], 0.0)
                phase, standing = moved, codes[following]
            shown = following
        if start is not None and time > start:
            counted += 1
            if counted % pi_sweep.STEP_PERIODS == 1:
                arrivals.append(time + ARRIVAL)
        edges.append(time)
        n += 1


def wave(t, rises, falls):
    """Clock with 20 ps ramps through the given edges."""
    times, levels = [0.0], [0.0]
    for rise, fall in zip(rises, falls):
        times += [rise - RAMP, rise + RAMP, fall - RAMP, fall + RAMP]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(t, times, levels)


def code_pins(t, codes, arrivals):
    """Gray code bits of the data interpolator, each bit switching at its step's arrival."""
    pins = {}
    for bit in range(6):
        times, levels = [0.0], [VDD * (bench.gray(codes[0]) >> bit & 1)]
        for code, arrival in zip(codes[1:], arrivals[1:]):
            level = VDD * (bench.gray(code) >> bit & 1)
            if level != levels[-1]:
                times += [arrival - RAMP, arrival + RAMP]
                levels += [levels[-1], level]
        pins[f"p{bit}"] = np.interp(t, times, levels)
    return pins


def pieces_of(phases, latency=3, share=1.0, lose=None, glitch=None, latencies=None, drift=0.0,
              late=None, code_latencies=None, stuck=None):
    """Synthetic runs of every piece of the sweep: phases maps an output to its phase(code).

    lose drops the rising edge of (output, piece) nearest to the middle of
    its run; glitch adds a 100 ps pulse there instead. latencies gives an
    (output, piece) a latency of its own, drift the start-up drift of
    every output of piece 0, and late the codes of clkeb that show late.
    code_latencies maps an output to {code: latency} and stuck an output to
    the codes that never move it.
    """
    pieces = []
    latencies = latencies or {}
    code_latencies = code_latencies or {}
    stuck = stuck or {}
    for index, (first, last) in enumerate(pi_sweep.PIECES):
        start = pi_sweep.START
        codes = pi_sweep.schedule(first, last)
        steps_on = pi_sweep.schedule(first, last + 8)
        stop = start + ((last - first) * pi_sweep.STEP_PERIODS
                        + pi_sweep.TAIL_PERIODS) * PERIOD
        t = np.arange(0.0, stop, 1e-12)
        table = {"x": t, "ck": np.sin(2 * np.pi * (t - bench.CLOCK_START) / PERIOD),
                 "c250": np.zeros_like(t)}
        arrivals = [0.0]
        for output, column, _, offset in pi_sweep.OUTPUTS:
            own = [(code + offset) % 64 for code in steps_on]
            phase_of = phases.get(output, line)
            if column in ("cdb", "ceb"):
                phase_of = (lambda base: lambda code: (base(code) + PERIOD / 2) % PERIOD)(phase_of)
            rises = emit(phase_of, own, arrivals, stop, latencies.get((output, index), latency),
                         share, start if column == "cd" else None, drift if index == 0 else 0.0,
                         late if column == "ceb" else None, code_latencies.get(output),
                         stuck.get(output, ()))
            falls = rises + PERIOD / 2
            middle = int(np.argmin(np.abs(rises - (start + stop) / 2)))
            if lose == (output, index):
                rises, falls = np.delete(rises, middle), np.delete(falls, middle)
            if glitch == (output, index):
                extra = falls[middle] + 0.2e-9
                rises = np.sort(np.append(rises, extra))
                falls = np.sort(np.append(falls, extra + 0.1e-9))
            table[column] = wave(t, rises, falls)
        table.update(code_pins(t, steps_on[:len(arrivals)], arrivals))
        pieces.append(pi_sweep.piece(table, codes, VDD))
    return pieces


def figures(pieces):
    tables = pi_sweep.tables(pieces, VDD)
    return pi_turn.edge_counts(pieces, VDD) | pi_turn.phase_figures(tables, PERIOD)


@pytest.fixture(scope="module")
def ideal_pieces():
    return pieces_of({})


@pytest.fixture(scope="module")
def ideal(ideal_pieces):
    return figures(ideal_pieces)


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


def test_tables_and_latency_known(ideal_pieces):
    print("every code read at its settled phase; clkd shows a code 3 edges after the first "
          "edge that follows its arrival, and each code has its own latency")
    tables = pi_sweep.tables(ideal_pieces, VDD)
    for code in (0, 1, 31, 32, 33, 63):
        assert tables["data_rise_s"][code] == pytest.approx(line(code), abs=0.5e-12)
        assert tables["edge_rise_s"][code] == pytest.approx(line(code), abs=0.5e-12)
        assert tables["data_fall_s"][code] == pytest.approx(
            (line(code) + PERIOD / 2) % PERIOD, abs=0.5e-12)

    # From the arrival 200 ps after a clkd edge to the third edge after the next, less half a
    # period. clkd has moved on by two codes since that launch, or by one on a piece's first step.
    delay = 4 * PERIOD - ARRIVAL - PERIOD / 2
    latencies = tables["data_rise_latency_s"]
    assert len(latencies) == 64
    for code in range(64):
        moved = 1 if code in (1, 33) else 2
        assert latencies[code] == pytest.approx(delay + moved * CODE, abs=2e-12)


@pytest.mark.parametrize("latency", [2, 3, 4])
def test_latency_found_whatever_its_parity(latency):
    print(f"a latency of {latency} edges, with steps three edges apart, reads every code "
          "where it settles, not one code early or late")
    tables = pi_sweep.tables(pieces_of({}, latency=latency), VDD)
    for code in (1, 2, 40, 63):
        assert tables["data_rise_s"][code] == pytest.approx(line(code), abs=0.5e-12)
    # the edges move on by a code or two while the code passes the pipeline
    delay = (latency + 1) * PERIOD - ARRIVAL - PERIOD / 2
    for value in tables["data_rise_latency_s"]:
        assert delay + 0.5 * CODE < value < delay + 2.5 * CODE


@pytest.mark.parametrize("slow, fast", [(10, 20), (20, 10)])
def test_codes_show_after_their_own_number_of_edges(slow, fast):
    print(f"clkd shows code {slow} four edges after arrival and code {fast} two, the others "
          "three; each is read settled and has its own latency")
    tables = pi_sweep.tables(pieces_of({}, code_latencies={"clkd": {slow: 4, fast: 2}}), VDD)
    base = pi_sweep.tables(pieces_of({}), VDD)["data_rise_latency_s"]
    for code in (9, 10, 11, 19, 20, 21):
        assert tables["data_rise_s"][code] == pytest.approx(line(code), abs=0.5e-12)
    latencies = tables["data_rise_latency_s"]
    # clkd itself steps the codes, so the phase it has moved by at a launch can differ by a code
    assert latencies[slow] - base[slow] == pytest.approx(PERIOD, abs=CODE + 2e-12)
    assert latencies[fast] - base[fast] == pytest.approx(-PERIOD, abs=CODE + 2e-12)
    for code in (5, 30, 40):
        assert latencies[code] == pytest.approx(base[code], abs=2e-12)
    assert tables["edge_rise_latency_s"] == pytest.approx(
        pi_sweep.tables(pieces_of({}), VDD)["edge_rise_latency_s"], abs=CODE + 2e-12)


def test_pieces_keep_their_own_latency():
    print("clke showing its codes one edge later in the last piece gives those codes a latency "
          "one period longer")
    tables = pi_sweep.tables(pieces_of({}, latencies={("clke", LAST): 4}), VDD)
    base = pi_sweep.tables(pieces_of({}), VDD)["edge_rise_latency_s"]
    first, last = pi_sweep.PIECES[LAST]
    for code in range(first + 1, last + 1):
        own = (code + 16) % 64
        assert tables["edge_rise_latency_s"][own] - base[own] == pytest.approx(PERIOD, abs=2e-12)
    assert tables["edge_rise_latency_s"][16 + 5] == pytest.approx(base[16 + 5], abs=2e-12)


@pytest.mark.parametrize("output, code", [("clkd", 12), ("clkd", 1), ("clkeb", 50)])
def test_step_that_never_shows_fails(output, code):
    print(f"{output} never moves for code {code}, so its next step cannot stand in for it")
    with pytest.raises(measure.MeasureError, match="does not show|spread"):
        pi_sweep.tables(pieces_of({}, stuck={output: {code}}), VDD)


def test_latencies_a_step_apart_fail():
    print("clkd showing codes two edges after arrival in one piece and five in the other fails")
    with pytest.raises(measure.MeasureError, match="spread"):
        pi_sweep.tables(pieces_of({}, latencies={("clkd", 0): 2, ("clkd", LAST): 5}), VDD)


@pytest.mark.parametrize("share", [0.3, 0.6])
def test_partial_first_edge_is_not_read(share):
    print(f"the first edge showing a step moves by {share:.0%} of it; the table reads the next "
          "edge, not the next code's first")
    tables = pi_sweep.tables(pieces_of({}, share=share), VDD)
    for code in (1, 17, 50):
        assert tables["data_rise_s"][code] == pytest.approx(line(code), abs=0.5e-12)


def test_late_switch_is_read_where_it_settles():
    print("codes 24 and 56 of clkeb show one edge late with 12 ps of overshoot; both are read "
          "settled and the others where they always are")
    tables = pi_sweep.tables(pieces_of({}, late={24: 12e-12, 56: 12e-12}), VDD)
    for code in (23, 24, 25, 55, 56, 57):
        assert tables["edge_fall_s"][code] == pytest.approx((line(code) + PERIOD / 2) % PERIOD,
                                                            abs=0.5e-12)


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
    found = pi_turn.edge_counts(pieces_of({}, lose=(output, piece)), VDD)
    assert found[f"{output}_edges_lost"] == 1
    assert found["clock_edges_lost"] == 1


def test_glitch_counts():
    print("a 100 ps pulse on clkdb counts as a gained edge and narrow pulses")
    found = pi_turn.edge_counts(pieces_of({}, glitch=("clkdb", LAST)), VDD)
    assert found["clkdb_edges_lost"] >= 2
    assert found["clkd_edges_lost"] == 0
    assert found["shortest_pulse_ps"] < 150


def test_start_up_drift_fails():
    print("a start-up code still drifting 2 ps an edge when the first step comes fails the run")
    with pytest.raises(measure.MeasureError, match="stand still"):
        pi_sweep.tables(pieces_of({}, drift=2e-12), VDD)


def test_run_ending_early_fails(ideal_pieces):
    table, codes, arrivals = ideal_pieces[LAST][:3]
    keep = table["x"] < arrivals[-1] + 2e-9
    short = {name: values[keep] for name, values in table.items()}
    with pytest.raises(measure.MeasureError):
        pi_sweep.tables([ideal_pieces[0], pi_sweep.piece(short, codes, VDD)], VDD)


def test_missing_piece_fails(ideal_pieces):
    with pytest.raises(measure.MeasureError):
        pi_sweep.tables(ideal_pieces[:1], VDD)


def test_stuck_clock_fails(ideal_pieces):
    stuck = ideal_pieces[0]._replace(table=dict(ideal_pieces[0].table,
                                                cd=np.zeros_like(ideal_pieces[0].table["x"])))
    with pytest.raises(measure.MeasureError):
        pi_sweep.tables([stuck, ideal_pieces[1]], VDD)


def test_code_pins_must_follow_the_schedule(ideal_pieces):
    table, codes, arrivals = ideal_pieces[0][:3]
    print("pins that skip a step, flip the wrong bit or start on another code fail")
    skipped = dict(table, p0=np.full_like(table["x"], table["p0"][0]))
    with pytest.raises(measure.MeasureError):
        pi_sweep.arrivals(skipped, codes, VDD)
    wrong = dict(table, p0=table["p1"], p1=table["p0"])
    with pytest.raises(measure.MeasureError):
        pi_sweep.arrivals(wrong, codes, VDD)
    with pytest.raises(measure.MeasureError):
        pi_sweep.arrivals(table, [(code + 1) % 64 for code in codes], VDD)


def test_arrivals_known(ideal_pieces):
    table, codes, arrivals = ideal_pieces[0][:3]
    steps = np.diff(arrivals[1:])
    assert arrivals[0] == 0.0 and len(arrivals) == len(codes)
    assert arrivals[1] > pi_sweep.START
    assert np.allclose(steps[1:], 3 * PERIOD + CODE, atol=3e-12)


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


def word_table(first_delay=150e-12, delay=150e-12):
    """clkd and a clk250 that rises delay after every fourth clkd edge from the third after
    reset release, its first edge first_delay after its clkd edge."""
    t = np.arange(0, 30e-9, 5e-12)
    clkd_edges = bench.CLOCK_START + 0.3e-9 + np.arange(30) * PERIOD
    cd = np.zeros_like(t)
    for edge in clkd_edges:
        cd[(t >= edge) & (t < edge + PERIOD / 2)] = 1.2
    after = clkd_edges[clkd_edges > bench.RESET_RELEASE + 50e-12]
    c250 = np.zeros_like(t)
    for number, edge in enumerate(after[2::4]):
        late = first_delay if number == 0 else delay
        c250[(t >= edge + late) & (t < edge + late + 2e-9)] = 1.2
    return {"x": t, "cd": cd, "c250": c250}


def test_word_clock_known():
    print("clk250 rises 150 ps after every fourth clkd edge, the third after reset release")
    found = pi_sweep.word_clock(word_table(), 1.2, 25e-9)
    assert found["clk250_delay_s"] == pytest.approx(150e-12, abs=6e-12)
    assert found["clk250_phase"] == 2


def test_word_clock_skips_the_start_up_edge():
    print("a first clk250 edge 80 ps after clkd while the clocks start, then 150 ps: delay 150 ps")
    found = pi_sweep.word_clock(word_table(first_delay=80e-12), 1.2, 25e-9)
    assert found["clk250_delay_s"] == pytest.approx(150e-12, abs=6e-12)
    assert found["clk250_phase"] == 2


def test_word_clock_fails_without_clk250():
    t = np.arange(0, 30e-9, 5e-12)
    table = {"x": t, "cd": np.where((t % PERIOD) < PERIOD / 2, 1.2, 0.0), "c250": np.zeros_like(t)}
    with pytest.raises(measure.MeasureError):
        pi_sweep.word_clock(table, 1.2, 25e-9)


def test_clock_tree_is_cut_from_the_lane():
    text = pi_sweep.clock_tree()
    assert text.startswith(".subckt lane_clocks ")
    assert text.count("\nxs") == 4 and "xpid " in text and "xpie " in text and "xdiv " in text
    assert "xbias " in text and "xfront" not in text and "rx_front" not in text


def test_sequencer_steps_on_clkd():
    print("the bench logic counts from the piece's first code for pid and sixteen ahead for pie")
    text = pi_sweep.sequencer(5, pi_sweep.START, VDD)
    assert "asense_clk [clkd] [clk_d] sense" in text
    # code 5 is binary 000101 and code 21 is 010101
    for position, bit in enumerate([1, 0, 1, 0, 0, 0]):
        assert f"apid_b{position} pid_n{position} clk_d NULL NULL pid_b{position} NULL flop_{bit}" in text
    for position, bit in enumerate([1, 0, 1, 0, 1, 0]):
        assert f"apie_b{position} pie_n{position} clk_d NULL NULL pie_b{position} NULL flop_{bit}" in text
    assert text.count("\naring") == pi_sweep.STEP_PERIODS
