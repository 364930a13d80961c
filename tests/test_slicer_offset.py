"""Slicer offset from the bisection log"""

import pytest

from benches import slicer_offset, spice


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
