"""Eye, bit-error and slicer offset measurement"""

import numpy as np
import pytest

from benches import measure, slicer_offset, spice

UI = 500e-12


def nrz(bits, amplitude, rise, late_rise=0.0, late_fall=0.0, droop=0.0, step=2e-12):
    """Differential NRZ with linear edges centred on the bit boundaries.

    late_rise and late_fall move rising and falling edges; droop lowers the
    first bit after a change (ones by droop when droop > 0, zeros when < 0).
    """
    t = np.arange(0, len(bits) * UI, step)
    v = np.zeros_like(t)
    levels = np.where(np.asarray(bits) > 0, amplitude, -amplitude).astype(float)
    for index in range(len(bits)):
        if index and bits[index] != bits[index - 1]:
            if droop > 0 and bits[index]:
                levels[index] -= droop
            if droop < 0 and not bits[index]:
                levels[index] -= droop
    for index, t_bit in enumerate(np.arange(len(bits)) * UI):
        inside = (t >= t_bit) & (t < t_bit + UI)
        v[inside] = levels[index]
    # linear edges
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        edge = index * UI + (late_rise if bits[index] else late_fall)
        before, after = levels[index - 1], levels[index]
        span = (t >= edge - rise / 2) & (t < edge + rise / 2)
        v[span] = before + (after - before) * (t[span] - (edge - rise / 2)) / rise
        tail = (t >= edge + rise / 2) & (t < (index + 1) * UI)
        v[tail] = after
        head = (t >= index * UI) & (t < edge - rise / 2)
        v[head] = before
    return t, v


def prbs7(count):
    state = 0x7F
    out = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return np.array(out)


def test_eye_height_and_width_known():
    print("eye of a clean 200 mV a side NRZ with 100 ps edges")
    bits = prbs7(200)
    t, v = nrz(bits, 0.2, 100e-12)
    result = measure.eye(t, v, 2 * UI, 190)
    assert result["height"] == pytest.approx(0.4, abs=0.005)
    # zero crossings sit on the boundaries: nearly a full UI is open
    assert result["width"] == pytest.approx(1.0, abs=0.04)


@pytest.mark.parametrize("late_rise, late_fall, width", [(100e-12, 0.0, 0.8), (0.0, 150e-12, 0.7)])
def test_eye_width_from_late_edges(late_rise, late_fall, width):
    print(f"rising edges {late_rise * 1e12:.0f} ps and falling edges {late_fall * 1e12:.0f} ps late")
    bits = prbs7(200)
    t, v = nrz(bits, 0.2, 40e-12, late_rise=late_rise, late_fall=late_fall)
    result = measure.eye(t, v, 2 * UI, 190)
    assert result["width"] == pytest.approx(width, abs=0.04)
    assert result["height"] == pytest.approx(0.4, abs=0.005)


@pytest.mark.parametrize("droop", [0.05, -0.05])
def test_eye_height_takes_the_worse_rail(droop):
    print(f"first bit after a change short by {abs(droop)} V on one rail")
    bits = prbs7(200)
    t, v = nrz(bits, 0.2, 40e-12, droop=droop)
    result = measure.eye(t, v, 2 * UI, 190)
    assert result["height"] == pytest.approx(0.35, abs=0.005)


def test_eye_closed_reports_zero_height():
    print("a first bit after a change that crosses zero closes the eye")
    bits = prbs7(200)
    t, v = nrz(bits, 0.2, 40e-12, droop=0.45)
    result = measure.eye(t, v, 2 * UI, 190, sent=prbs7(127))
    assert result["height"] == 0.0
    assert result["width"] == 0.0
    assert result["opening"] <= 0
    assert result["alignment"]["errors"] > 0


def test_eye_with_sent_bits_matches_decisions():
    print("an open eye measures the same with the sent bits")
    bits = prbs7(200)
    t, v = nrz(bits, 0.2, 40e-12, droop=0.05)
    result = measure.eye(t, v, 2 * UI, 190, sent=prbs7(127))
    assert result["height"] == pytest.approx(0.35, abs=0.005)
    assert result["alignment"]["errors"] == 0


def test_eye_centre_follows_the_edges():
    print("eye centre moves with a delay of the whole waveform")
    bits = prbs7(200)
    t, v = nrz(bits, 0.2, 60e-12)
    centre = measure.eye(t, v, 2 * UI, 190)["centre"]
    delayed = measure.eye(t + 120e-12, v, 2 * UI, 190)["centre"]
    assert (delayed - centre) % UI == pytest.approx(120e-12, abs=12e-12)


def test_eye_rejects_bad_waveforms():
    print("missing, short, non-finite and constant waveforms fail")
    bits = prbs7(40)
    t, v = nrz(bits, 0.2, 40e-12)
    with pytest.raises(measure.MeasureError):
        measure.eye(t, v, 2 * UI, 100)
    with pytest.raises(measure.MeasureError):
        measure.eye(t[:1], v[:1], 0, 1)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.eye(t, bad, 2 * UI, 30)
    with pytest.raises(measure.MeasureError):
        measure.eye(t, np.full_like(v, 0.2), 2 * UI, 30)


def test_compare_bits_counts_injected_errors():
    print("three flipped bits in a shifted PRBS7")
    sent = prbs7(127)
    received = np.roll(np.tile(sent, 3), -40)[:300].copy()
    for index in (5, 100, 251):
        received[index] ^= 1
    result = measure.compare_bits(sent, received)
    assert result["errors"] == 3
    assert result["bits"] == 300
    assert result["offset"] == 40


def test_compare_bits_clean_and_inverted():
    print("a clean stream has no errors; an inverted one is all errors")
    sent = prbs7(127)
    received = np.tile(sent, 2)[3:260]
    assert measure.compare_bits(sent, received)["errors"] == 0
    inverted = 1 - received
    assert measure.compare_bits(sent, inverted)["errors"] > 100


def test_compare_bits_rejects_garbage():
    print("empty and non-binary streams fail")
    with pytest.raises(measure.MeasureError):
        measure.compare_bits([0, 1], [])
    with pytest.raises(measure.MeasureError):
        measure.compare_bits([0, 1], [0, 2])


@pytest.mark.parametrize("values", [[3.0, 1.0], [1.0, 3.0]])
def test_worst_in_both_orders(values):
    print(f"worst of {values}")
    assert measure.worst(values, "min") == 1.0
    assert measure.worst(values, "max") == 3.0


def test_worst_rejects_missing():
    with pytest.raises(measure.MeasureError):
        measure.worst([], "min")
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")], "max")


def test_read_table_known_and_garbled(tmp_path):
    print("wrdata tables: a good one, a missing one, a garbled one")
    good = tmp_path / "good.txt"
    good.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    table = spice.read_table(good, ["a", "b"])
    assert table["b"][1] == 4.0
    assert table["x"][1] == 1e-9
    with pytest.raises(spice.SpiceError):
        spice.read_table(tmp_path / "missing.txt", ["a", "b"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a) v(b)\n0 1 2\n1e-9 x 4\n")
    with pytest.raises(spice.SpiceError):
        spice.read_table(garbled, ["a", "b"])
    short = tmp_path / "short.txt"
    short.write_text("time v(a)\n0 1\n")
    with pytest.raises(spice.SpiceError):
        spice.read_table(short, ["a", "b"])


def test_figures_from_output():
    text = "gain_db = 21.5\nnoise\nsome = text here\nbw_ghz = 2.1e+00\n"
    found = spice.figures(text)
    assert found == {"gain_db": 21.5, "bw_ghz": 2.1}


@pytest.mark.parametrize("worse_first", [False, True])
def test_eye_of_pieces_takes_the_worse_piece(worse_first):
    print("two runs of the same PRBS7, one with 50 mV of droop, give the eye of the worse one "
          "in either order")
    bits = prbs7(300)
    clean = nrz(bits, 0.2, 40e-12)
    drooped = nrz(bits[128:], 0.2, 40e-12, droop=0.05)
    blocks = [measure.fold(*clean, 2 * UI, 120), measure.fold(*drooped, 2 * UI, 120)]
    if worse_first:
        blocks.reverse()
    result = measure.eye_of(blocks, sent=prbs7(127))
    assert result["height"] == pytest.approx(0.35, abs=0.005)
    assert [found["errors"] for found in result["alignments"]] == [0, 0]
    offsets = sorted(found["offset"] for found in result["alignments"])
    assert offsets[1] - offsets[0] == 1


def test_eye_of_rejects_mismatched_blocks():
    bits = prbs7(200)
    t, v = nrz(bits, 0.2, 40e-12)
    with pytest.raises(measure.MeasureError):
        measure.eye_of([])
    with pytest.raises(measure.MeasureError):
        measure.eye_of([measure.fold(t, v, 2 * UI, 60), measure.fold(t, v, 2 * UI, 60, points=32)])


def test_crossings_known():
    print("a 1 GHz triangle crosses 0.6 V rising at 0.25 ns and falling at 0.75 ns each period")
    t = np.arange(0, 3e-9 + 1e-12, 10e-12)
    v = 1.2 * (1 - np.abs((t % 1e-9) / 0.5e-9 - 1))
    rises = measure.rising_crossings(t, v, 0.6)
    falls = measure.falling_crossings(t, v, 0.6)
    assert np.allclose(rises, [0.25e-9, 1.25e-9, 2.25e-9], atol=0.2e-12)
    assert np.allclose(falls, [0.75e-9, 1.75e-9, 2.75e-9], atol=0.2e-12)
    assert measure.rising_crossings(t, np.zeros_like(t), 0.6).size == 0


# slicer offset from the bisection log of the slicer_offset bench
def bisection_log(flip_mv, resolved=1.2):
    """Log of the deck's bisection for a slicer that flips at flip_mv."""
    lines, low, high = [], -100.0, 100.0
    for count in range(14):
        if count == 0:
            vid = -100.0
        elif count == 1:
            vid = 100.0
        else:
            if high - low <= 0.05:
                break
            vid = (low + high) / 2
        one = vid > flip_mv
        lines.append(f"probe vid_mv {vid:g} split {resolved if one else -resolved}")
        if count > 1:
            high, low = (vid, low) if one else (high, vid)
    return "\n".join(lines)


def test_offset_has_the_flip_with_its_sign_turned():
    for flip in (12.3, -4.7):
        print(f"a slicer that flips at {flip} mV adds {-flip} mV")
        probes = slicer_offset.parse_probes(bisection_log(flip))
        low, high = slicer_offset.flip_bracket(probes)
        assert low < flip < high
        assert slicer_offset.offset_mv(probes) == pytest.approx(-flip, abs=0.03)


def test_flip_bracket_is_the_same_in_either_order():
    probes = slicer_offset.parse_probes(bisection_log(7.0))
    assert slicer_offset.flip_bracket(probes[::-1]) == slicer_offset.flip_bracket(probes)


def test_decisions_that_flip_twice_fail():
    print("a one below a zero is not a single flip")
    text = bisection_log(7.0) + "\nprobe vid_mv 3.0 split 1.2"
    with pytest.raises(spice.SpiceError, match="monotonic"):
        slicer_offset.flip_bracket(slicer_offset.parse_probes(text))


def test_flip_outside_the_range_fails():
    with pytest.raises(spice.SpiceError, match="no flip"):
        slicer_offset.flip_bracket(slicer_offset.parse_probes(bisection_log(150.0)))


def test_missing_end_or_coarse_bracket_fails():
    probes = slicer_offset.parse_probes(bisection_log(7.0))
    with pytest.raises(spice.SpiceError, match="both ends"):
        slicer_offset.flip_bracket(probes[1:])
    with pytest.raises(spice.SpiceError, match="bracketed"):
        slicer_offset.flip_bracket(probes[:6])
    with pytest.raises(spice.SpiceError, match="no probe"):
        slicer_offset.flip_bracket([])


def test_undecided_or_garbled_probe_fails():
    with pytest.raises(spice.SpiceError, match="undecided"):
        slicer_offset.flip_bracket(slicer_offset.parse_probes(bisection_log(7.0, resolved=1e-4)))
    for line in ("probe vid_mv 2.0 split -", "probe vid_mv 2.0", "probe vin_mv 2.0 split 1.2"):
        with pytest.raises(spice.SpiceError, match="garbled"):
            slicer_offset.parse_probes(line)


def test_main_fails_without_a_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert slicer_offset.main() == 1
    (tmp_path / "run.log").write_text(bisection_log(-2.5))
    assert slicer_offset.main() == 0
