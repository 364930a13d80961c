"""Bench transmitter tests"""

import numpy as np
import pytest

from channel import prbs


def test_prbs7_period():
    bits = prbs.prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert bits[:127].sum() == 64
    for period in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], period))


def test_prbs7_recurrence():
    bits = prbs.prbs7(300).astype(int)
    assert np.all(bits[7:] == bits[:-7] ^ bits[1:-6])


def test_prbs7_known_start():
    # bit n = bit(n-7) xor bit(n-6) from all ones: 6 zeros, then 1, then 5 zeros and 1 1
    assert "".join(map(str, prbs.prbs7(14))) == "00000010000011"


def test_prbs31_known_start():
    # bit n = bit(n-31) xor bit(n-28) with bits -31..-1 all ones:
    # n = 0..27 is 1 xor 1, n = 28..30 is 1 xor 0, n = 31..55 is 0 xor 0,
    # n = 56..61 picks up the three ones at 28..30 twice, n = 62 is 0 xor 0
    expected = "0" * 28 + "111" + "0" * 25 + "111111" + "0"
    assert "".join(map(str, prbs.prbs31(63))) == expected


def test_prbs31_recurrence():
    bits = prbs.prbs31(400).astype(int)
    assert np.all(bits[31:] == bits[:-31] ^ bits[3:-28])


def test_prbs_bad_input_fails():
    with pytest.raises(ValueError):
        prbs.prbs(9, 10)
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=1 << 7)
    with pytest.raises(ValueError):
        prbs.waveform([0, 1, 2])
    with pytest.raises(ValueError):
        prbs.waveform([])


def read_pwl(path):
    sources = {}
    name = None
    for line in path.read_text().splitlines():
        if line.startswith("vtx"):
            name = line.split()[0]
            sources[name] = []
        elif line.startswith("+") and name:
            sources[name] += [float(word) for word in line[1:].replace(")", " ").split()]
    return {key: (np.array(value[0::2]), np.array(value[1::2])) for key, value in sources.items()}


def test_source_levels_and_timing(tmp_path):
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 0, 1])
    path = tmp_path / "tx.sp"
    sent, centres = prbs.write_source(path, bits, start=1e-9)
    assert np.array_equal(sent, bits)
    assert np.allclose(centres, 1e-9 + (np.arange(bits.size) + 0.5) * 500e-12)

    text = path.read_text()
    assert "rtxp txp_src txp 50" in text and "rtxn txn_src txn 50" in text
    sources = read_pwl(path)
    tp, vp = sources["vtxp"]
    tn, vn = sources["vtxn"]
    assert np.all(np.diff(tp) >= 0)

    # open circuit: 1.6 Vppd, common mode 0.85 V, positive leg high on a one
    differential_at_centres = np.interp(centres, tp, vp) - np.interp(centres, tn, vn)
    assert np.allclose(differential_at_centres, np.where(bits == 1, 0.8, -0.8))
    assert np.allclose((vp + vn) / 2, 0.85)
    assert np.isclose(vp.max() - vp.min(), 0.8)

    # 60 ps 0-100 % ramp centred on the bit boundary
    rise = np.argmax(vp > vp.min() + 1e-9)
    assert np.isclose(tp[rise] - tp[rise - 1], 60e-12)
    assert np.isclose((tp[rise] + tp[rise - 1]) / 2, 1e-9 + 500e-12)
