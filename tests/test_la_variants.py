"""LA variants: loop gain, phase margin and chain response"""

import math

import numpy as np
import pytest

from benches import la_variants
from benches.spice import SpiceError

FREQ = np.logspace(6, 11, 2001)
CELL = """.subckt la_cell inp inn outp outn vbn vdd vss
XM7 ty outp sf vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XM8 tx outn sf vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XC1 sa sb cap_cmim w=4e-6 l=4e-6 m=1
.ends
"""


def two_pole(dc, p1, p2, freq=FREQ):
    s = 1j * freq
    return dc / ((1 + s / p1) * (1 + s / p2))


def crossing(dc, p1, p2):
    """Crossover and phase margin of a two-pole loop, in closed form."""
    a = 1 / (p1 * p2) ** 2
    b = 1 / p1 ** 2 + 1 / p2 ** 2
    c = 1 - dc ** 2
    u = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    f = math.sqrt(u)
    return f, 180 - math.degrees(math.atan(f / p1) + math.atan(f / p2))


def test_two_pole_margin():
    print("two-pole loop, 20 dB at DC, poles at 0.1 and 2 GHz")
    f, margin = crossing(10, 1e8, 2e9)
    found = la_variants.loop(FREQ, two_pole(10, 1e8, 2e9))
    assert found["dc_db"] == pytest.approx(20, abs=0.01)
    assert found["crossover_ghz"] == pytest.approx(f / 1e9, rel=0.01)
    assert found["margin_deg"] == pytest.approx(margin, abs=0.3)
    assert margin == pytest.approx(71.94, abs=0.01)


def test_margin_follows_loop_gain():
    print("twice the loop gain crosses later with less margin")
    once = la_variants.loop(FREQ, two_pole(10, 1e8, 2e9))
    twice = la_variants.loop(FREQ, two_pole(20, 1e8, 2e9))
    f, margin = crossing(20, 1e8, 2e9)
    assert twice["margin_deg"] == pytest.approx(margin, abs=0.3)
    assert once["margin_deg"] - twice["margin_deg"] > 10


def test_positive_feedback_fails():
    print("a loop with its sign swapped is refused")
    with pytest.raises(la_variants.VariantError):
        la_variants.loop(FREQ, -two_pole(10, 1e8, 2e9))


def test_loop_below_unity():
    print("a loop of -6 dB has no crossover, and its peak is given")
    found = la_variants.loop(FREQ, two_pole(0.5, 1e9, 3e9))
    assert found["margin_deg"] is None
    assert found["crossover_ghz"] is None
    assert found["dc_db"] == pytest.approx(-6.02, abs=0.01)
    assert found["peak_db"] == pytest.approx(-6.02, abs=0.01)


def test_peak_below_unity():
    print("a resonant loop that peaks at -2 dB near 1 GHz")
    s = 1j * FREQ / 1e9
    gain = 0.2 / (1 + s / 2 + s * s)
    found = la_variants.loop(FREQ, gain)
    assert found["margin_deg"] is None
    assert found["peak_ghz"] == pytest.approx(0.94, rel=0.05)
    assert found["peak_db"] == pytest.approx(20 * math.log10(0.2 / (0.5 * math.sqrt(1 - 1 / 16))),
                                             abs=0.05)


@pytest.mark.parametrize("freq, gain", [
    (FREQ, np.full(len(FREQ), np.nan)),
    (FREQ[:-1], two_pole(10, 1e8, 2e9)),
    (FREQ[::-1], two_pole(10, 1e8, 2e9)),
    ([], []),
])
def test_garbled_sweep_fails(freq, gain):
    print("a garbled sweep is refused")
    with pytest.raises(la_variants.VariantError):
        la_variants.loop(freq, gain)
    with pytest.raises(la_variants.VariantError):
        la_variants.response(freq, gain)


def test_missing_and_garbled_file(tmp_path):
    print("a missing or garbled ngspice table is refused")
    with pytest.raises(SpiceError):
        la_variants.read_complex(tmp_path / "loop_x1.txt")
    path = tmp_path / "loop_x2.txt"
    path.write_text("frequency re im\n1e6 0.5 nan-ish\n2e6 0.5 0\n")
    with pytest.raises(SpiceError):
        la_variants.read_complex(path)


def test_response_one_pole():
    print("one pole at 1 GHz under 20 dB: bandwidth 1 GHz, no peaking")
    found = la_variants.response(FREQ, 10 / (1 + 1j * FREQ / 1e9))
    assert found["gain_db"] == pytest.approx(20, abs=0.01)
    assert found["bw_ghz"] == pytest.approx(1.0, rel=0.01)
    assert found["peaking_db"] == pytest.approx(0, abs=0.01)


def test_response_peaking():
    print("second order at Q = 1: 1.25 dB of peaking, -3 dB at 1.272 times f0")
    s = 1j * FREQ / 1e9
    found = la_variants.response(FREQ, 1 / (1 + s + s * s))
    assert found["peaking_db"] == pytest.approx(1.249, abs=0.02)
    assert found["bw_ghz"] == pytest.approx(1.272, rel=0.01)


def test_response_without_corner_fails():
    print("a response that never falls 3 dB is refused")
    with pytest.raises(la_variants.VariantError):
        la_variants.response(FREQ, np.full(len(FREQ), 10 + 0j))


def test_cell_variants():
    print("variants of a cell: C1 out, feedback gates on the common mode, loop break")
    lines = la_variants.subckt(CELL, "la_cell")
    off = la_variants.variant(lines, "la_cell_negcap_off", negcap=False)
    assert not any(line.startswith("XC1") for line in off)
    quiet = la_variants.variant(lines, "la_cell_feedback_off", feedback=False)
    assert "XM7 ty fcm sf" in "\n".join(quiet)
    assert "XM7r fty outp fsf" in "\n".join(quiet)
    broken = la_variants.variant(lines, "la_cell_break", loop_break=True)
    assert broken[0].split()[-1] == "test"
    assert "Bgxm8 gxm8 vss v=v(fcm)-v(test)/2" in broken


def test_garbled_cell_fails():
    print("a cell without its feedback pair or its name is refused")
    with pytest.raises(la_variants.VariantError):
        la_variants.subckt(CELL, "la_cell_out")
    lines = la_variants.subckt(CELL.replace("XM8 tx outn", "XM8 tx outp"), "la_cell")
    with pytest.raises(la_variants.VariantError):
        la_variants.variant(lines, "la_cell_break", loop_break=True)


CHAIN = CELL + """.subckt la inp inn outp outn vbn vdd vss
x1 inp inn mid1p mid1n vbn vdd vss la_cell
x2 mid1p mid1n mid2p mid2n vbn vdd vss la_cell
x3 mid2p mid2n outp outn vbn vdd vss la_cell
.ends
"""


def test_deck_of_a_chain():
    print("a deck of every variant and loop-break copy from a three-cell chain")
    text = la_variants.deck(CHAIN, "variants", [".include header.spice"])
    assert text.startswith("variants\n")
    for label in la_variants.VARIANTS:
        assert f".subckt la_{label} inp inn outp outn vbn vdd vss" in text
    assert "x2 mid1p mid1n mid2p mid2n vbn vdd vss test la_cell_built_break" in text
    assert "let l_built_break_x2 = -v(xla_built_break_x2.mid2p,xla_built_break_x2.mid2n)" in text
    assert "let l_built_break_x3 = -v(outp_built_break_x3,outn_built_break_x3)" in text


def test_deck_without_chain_fails():
    print("a netlist without the la chain is refused")
    with pytest.raises(la_variants.VariantError):
        la_variants.deck(CELL, "variants", [])
