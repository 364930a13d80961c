"""Block-run measurements: interpolator tables, slicer aperture, word clock"""

import numpy as np
import pytest

from benches import bench, frontend, measure

CODE = 1e-9 / 64
PERIOD = 1e-9


def settled_phase(code, uneven=False):
    """Phase of a code; uneven steps alternate 2 ps and 29.25 ps, 15.6 ps on average."""
    if uneven:
        return 0.2e-9 + (code // 2) * 2 * CODE + (code % 2) * 2e-12
    return 0.2e-9 + code * CODE


def stepped_edges(latency=4.3e-9, first_error=60e-12, stop_after=None, uneven=False,
                  piece=(0, 64, frontend.PI_START), precursor=0.0, late=lambda code: 0.0):
    """Edges of an interpolator whose code takes effect latency after it arrives.

    The first edge after each change lands first_error late and the rest are
    settled, as a CML interpolator's output settles over a few edges. The
    edge before each change comes precursor early, as the weights start to
    switch. late(code) adds to the latency of that code.
    """
    codes, arrivals = frontend.code_schedule(*piece)
    reference = bench.CLOCK_START + np.arange(300) * PERIOD
    edges, current, phase, fresh = [], 0, settled_phase(codes[0], uneven), False
    for n in range(300):
        nominal = bench.CLOCK_START + n * PERIOD + phase
        while (current + 1 < len(codes)
               and nominal >= arrivals[current + 1] + latency + late(codes[current + 1])):
            current += 1
            # the edge moves forward by the step modulo a period
            step = (settled_phase(codes[current], uneven) - settled_phase(codes[current - 1], uneven))
            phase += step % PERIOD
            nominal = bench.CLOCK_START + n * PERIOD + phase
            fresh = True
        edges.append(nominal + (first_error if fresh else 0.0))
        if fresh and len(edges) > 1:
            edges[-2] -= precursor
        fresh = False

        if stop_after is not None and nominal > stop_after:
            break
    return np.array(edges), reference, codes, arrivals


def assert_settled_table(edges, reference, codes, arrivals):
    """The table holds every code's settled phase, and the latency is the 4.3 ns set."""
    table, latency = frontend.phase_table(edges, reference, codes, arrivals)
    expected = [(settled_phase(code)) % PERIOD for code in range(64)]
    assert np.max(np.abs(np.array(table) - expected)) < 1e-12
    assert 4.29e-9 < latency < 4.5e-9


@pytest.mark.parametrize("precursor", [0.0, 25e-12])
def test_phase_table_reads_settled_edges(precursor):
    print(f"code steps every 4.25 ns, 4.3 ns latency, first edge 60 ps late, the edge before "
          f"each change {precursor * 1e12:.0f} ps early: the table holds the settled phase of "
          "every code")
    edges, reference, codes, arrivals = stepped_edges(precursor=precursor)
    assert_settled_table(edges, reference, codes, arrivals)


def test_phase_table_follows_late_changes():
    print("codes 20 to 40 change up to 1.9 ns later than the rest: each is still read settled")
    edges, reference, codes, arrivals = stepped_edges(
        late=lambda code: max(0.0, 1.9e-9 - abs(code - 30) * 0.19e-9), precursor=25e-12)
    assert_settled_table(edges, reference, codes, arrivals)


def test_phase_table_early_read_would_be_caught():
    print("the first edge after each change is 60 ps off, so a read right after the change "
          "differs from the table by 60 ps")
    edges, reference, codes, arrivals = stepped_edges()
    table, _ = frontend.phase_table(edges, reference, codes, arrivals)
    # codes[9] is code 8
    early = edges[np.searchsorted(edges, arrivals[9] + 4.3e-9)]
    assert (early - bench.CLOCK_START) % PERIOD == pytest.approx(table[8] + 60e-12, abs=1e-12)


def test_latency_anchor_survives_a_disturbed_quarter_step():
    print("two edges thrown 130 and 540 ps early before the quarter step settles leave the "
          "latency and the table as they were")
    edges, reference, codes, arrivals = stepped_edges()
    changed = int(np.searchsorted(edges, arrivals[1] + 4.3e-9))
    edges[changed - 2] -= 130e-12
    edges[changed - 1] -= 540e-12
    assert_settled_table(edges, reference, codes, arrivals)


def test_code_bits_carry_their_skew():
    print("bit b of a code changes b x 12 ps after the code arrives, 60 ps from g0 to g5")
    codes, arrivals = [0, 1, 2, 31, 32], [0.0, 10e-9, 20e-9, 30e-9, 40e-9]
    text = frontend.gray_pwl("pid", codes, arrivals, 1.2, edge=0.0)
    changes = {}
    for line in text.splitlines():
        if line.startswith("vpid"):
            values = [float(item) for item in line.split("pwl(")[1].rstrip(")").split()]
            changes[int(line.split()[0][4:])] = values[2::4]
    # gray codes 0, 1, 3, 16 and 48
    assert changes[0] == pytest.approx([10e-9, 30e-9])
    assert changes[1] == pytest.approx([20e-9 + 12e-12, 30e-9 + 12e-12])
    assert changes[4] == pytest.approx([30e-9 + 48e-12])
    assert changes[5] == pytest.approx([40e-9 + 60e-12])


def test_phase_table_uneven_steps():
    print("steps of 2 ps hide half the changes; a hidden one may be read on the next code's "
          "edge, within its 2 ps step, and every visible one exactly")
    edges, reference, codes, arrivals = stepped_edges(latency=4.33e-9, first_error=0.0, uneven=True)
    table, latency = frontend.phase_table(edges, reference, codes, arrivals)
    expected = np.array([settled_phase(code, uneven=True) % PERIOD for code in range(64)])
    error = np.abs(np.array(table) - expected)
    assert np.max(error) < 2.5e-12
    assert np.max(error[1::2]) < 1e-12
    assert 4.33e-9 <= latency < 4.4e-9


def test_phase_table_longer_latency():
    print("a 6.5 ns latency still reads each code before the next takes effect")
    edges, reference, codes, arrivals = stepped_edges(latency=6.5e-9)
    table, latency = frontend.phase_table(edges, reference, codes, arrivals)
    assert table[40] == pytest.approx(settled_phase(40) % PERIOD, abs=1e-12)
    assert 6.2e-9 < latency < 6.7e-9


def test_code_schedule_of_a_piece():
    codes, arrivals = frontend.code_schedule(32, 64, 10e-9)
    assert codes == [16] + list(range(32, 64)) + [0]
    assert arrivals[0] == 10e-9 and arrivals[1] - arrivals[0] == pytest.approx(frontend.PI_STEP)


def test_phase_table_of_a_piece():
    print("the second half of the turn, from its own start-up, reads codes 32 to 63 only")
    edges, reference, codes, arrivals = stepped_edges(piece=(32, 64, 10e-9))
    table, latency = frontend.phase_table(edges, reference, codes, arrivals,
                                          expected=range(32, 64))
    expected = [settled_phase(code) % PERIOD for code in range(32, 64)]
    assert len(table) == 32
    assert np.max(np.abs(np.array(table) - expected)) < 1e-12
    # half a turn sees edges over half a period only, so its shortest sample lies within it
    assert 4.29e-9 < latency < 4.3e-9 + PERIOD / 2 + 50e-12
    with pytest.raises(measure.MeasureError):
        frontend.phase_table(edges, reference, codes, arrivals, expected=range(30, 64))


def test_phase_table_fails_on_a_short_run():
    edges, reference, codes, arrivals = stepped_edges(stop_after=150e-9)
    with pytest.raises(measure.MeasureError):
        frontend.phase_table(edges, reference, codes, arrivals)


def test_phase_table_fails_on_a_stuck_clock():
    edges, reference, codes, arrivals = stepped_edges()
    stuck = bench.CLOCK_START + 0.2e-9 + np.arange(300) * PERIOD
    with pytest.raises(measure.MeasureError):
        frontend.phase_table(stuck, reference, codes, arrivals)


@pytest.mark.parametrize("shuffle", [False, True])
def test_flip_point_known(shuffle):
    print("ones below 30 ps on a rising ramp, above 40 ps on a falling one")
    delays = np.arange(-20, 80, 5) * 1e-12
    rising = (delays < 30e-12).astype(int)
    falling = (delays > 40e-12).astype(int)
    order = np.random.default_rng(3).permutation(delays.size) if shuffle else np.arange(delays.size)
    assert frontend.flip_point(delays[order], rising[order], True) == pytest.approx(27.5e-12)
    assert frontend.flip_point(delays[order], falling[order], False) == pytest.approx(42.5e-12)


def test_flip_point_rejects_a_swapped_ramp():
    delays = np.arange(-20, 80, 5) * 1e-12
    with pytest.raises(measure.MeasureError):
        frontend.flip_point(delays, (delays < 30e-12).astype(int), False)
    noisy = (delays < 30e-12).astype(int)
    noisy[2] = 0
    with pytest.raises(measure.MeasureError):
        frontend.flip_point(delays, noisy, True)


def test_aperture_and_offset_from_ramps():
    print("slicer sampling 25 ps after its clock with +2 mV of input offset")
    vdd, slope, aperture, offset = 1.2, 1e-3 / 1e-12, 25e-12, 2e-3
    schedule = [(2e-9 + index * PERIOD, frontend.APERTURE_DELAYS[index // 2], index % 2 == 0)
                for index in range(2 * len(frontend.APERTURE_DELAYS))]
    t = np.arange(0, schedule[-1][0] + 2e-9, 2e-12)
    clock = np.where(((t - 2e-9) % PERIOD) < PERIOD / 2, vdd, 0.0)
    output = np.zeros_like(t)
    for clock_time, delay, rising in schedule:
        x = slope * (aperture - delay) * (1 if rising else -1)
        output[t >= clock_time] = vdd if x + offset > 0 else -vdd
    found, found_offset = frontend.aperture(t, clock, output, vdd, schedule, slope)
    assert found == pytest.approx(aperture, abs=3e-12)
    assert found_offset == pytest.approx(offset, abs=3e-3)
    assert found_offset > 0


def test_word_clock_known():
    print("clk250 rises 150 ps after every fourth clkd edge, the third after reset release")
    t = np.arange(0, 30e-9, 5e-12)
    clkd_edges = bench.CLOCK_START + 0.3e-9 + np.arange(30) * PERIOD
    cd = np.zeros_like(t)
    for edge in clkd_edges:
        cd[(t >= edge) & (t < edge + PERIOD / 2)] = 1.2
    release = bench.RESET_RELEASE + 50e-12
    after = clkd_edges[clkd_edges > release]
    c250 = np.zeros_like(t)
    for edge in after[2::4]:
        c250[(t >= edge + 150e-12) & (t < edge + 150e-12 + 2e-9)] = 1.2
    table = {"x": t, "cd": cd, "c250": c250}
    found = frontend.word_clock(table, 1.2, 25e-9)
    assert found["clk250_delay_s"] == pytest.approx(150e-12, abs=6e-12)
    assert found["clk250_phase"] == 2


def test_word_clock_fails_without_clk250():
    t = np.arange(0, 30e-9, 5e-12)
    table = {"x": t, "cd": np.where((t % PERIOD) < PERIOD / 2, 1.2, 0.0), "c250": np.zeros_like(t)}
    with pytest.raises(measure.MeasureError):
        frontend.word_clock(table, 1.2, 25e-9)


def test_clock_tree_is_cut_from_the_lane():
    text = frontend.clock_tree()
    assert text.startswith(".subckt lane_clocks ")
    assert text.count("\nxs") == 4 and "xpid " in text and "xpie " in text and "xdiv " in text
    assert "xfront" not in text and "rx_front" not in text


def square_wave(t, rises, high=1.2):
    """Clock with its rising edges at rises and a 50 % duty cycle."""
    v = np.zeros_like(t)
    for rise in rises:
        v[(t >= rise) & (t < rise + PERIOD / 2)] = high
    return v


def piece_table(first, last, start, latency=4.3e-9):
    """Waveforms of one piece of the sweep on all four outputs, with their schedule."""
    codes, arrivals = frontend.code_schedule(first, last, start)
    t = np.arange(0, arrivals[-1] + 2 * frontend.PI_STEP, 1e-12)
    table = {"x": t, "ck": np.sin(2 * np.pi * (t - bench.CLOCK_START) / PERIOD)}
    for _, column, offset in frontend.PI_OUTPUTS:
        edges, _, _, _ = stepped_edges(latency=latency, piece=(first, last, start))
        # the edge interpolator's codes lie 16 ahead, a quarter period later
        table[column] = square_wave(t, edges + offset * CODE)
    return table, codes, arrivals, range(first, last)


def test_pi_tables_join_two_pieces():
    print("two halves of the turn give every code of all four outputs and one latency")
    pieces = [piece_table(0, 32, frontend.PI_START), piece_table(32, 64, frontend.PI_LATER_START)]
    result = frontend.pi_tables(pieces, 1.2)
    expected = np.array([settled_phase(code) % PERIOD for code in range(64)])
    for name in ("data_rise", "data_fall", "edge_rise", "edge_fall"):
        assert len(result[name + "_s"]) == 64
        # the edge outputs' edges lie a quarter period later against the same arrivals
        assert 4.29e-9 < result[name + "_latency_s"] < 4.5e-9 + (0.25e-9 if "edge" in name else 0)
    assert np.max(np.abs(np.array(result["data_rise_s"]) - expected)) < 2e-12
    assert np.max(np.abs(np.array(result["edge_rise_s"]) - expected)) < 2e-12


def test_pi_tables_fail_without_a_half():
    pieces = [piece_table(0, 32, frontend.PI_START)]
    with pytest.raises(measure.MeasureError):
        frontend.pi_tables(pieces, 1.2)
