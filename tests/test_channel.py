"""Channel model tests"""

import shutil

import numpy as np
import pytest

from channel import rlgc

ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    outdir = tmp_path_factory.mktemp("channel")
    assert rlgc.main([str(outdir)]) == 0
    return outdir


def test_loss_at_1ghz():
    short = rlgc.loss_db("short")
    long = rlgc.loss_db("long")
    print(f"short {short:.2f} dB, long {long:.2f} dB at 1 GHz")
    assert abs(short - 4.0) < 0.3
    assert abs(long - 16.0) < 0.5


def test_loss_grows_with_frequency():
    freqs = np.array([0.0, 0.1e9, 0.5e9, 1e9, 2e9, 5e9])
    for name in rlgc.CHANNELS:
        loss = -20 * np.log10(abs(rlgc.s21(name, freqs)))
        assert np.all(np.diff(loss) > 0), name
    assert rlgc.loss_db("long", 2e9) > 1.3 * rlgc.loss_db("long")


def test_delay():
    print(f"short {rlgc.delay('short') * 1e9:.3f} ns, long {rlgc.delay('long') * 1e9:.3f} ns")
    assert 1.8e-9 < rlgc.delay("short") < 2.2e-9
    assert 30e-9 < rlgc.delay("long") < 32e-9

    # the bulk delay must not cut into the response
    for name in rlgc.CHANNELS:
        t, v = rlgc.pulse_response(name)
        assert np.max(np.abs(v[t < rlgc.delay(name)])) < 1e-3 * v.max()


def test_pads_add_loss():
    for name in rlgc.CHANNELS:
        bare = rlgc.loss_db(name)
        padded = rlgc.loss_with_pads_db(name)
        assert bare < padded < bare + 0.3, name


def test_matched_transfer_is_half_s21():
    freqs = np.array([1e6, 1e9, 3e9])
    for name in rlgc.CHANNELS:
        assert np.allclose(2 * rlgc.transfer(name, freqs), rlgc.s21(name, freqs))


def test_pulse_response_area():
    # the area of the pulse response is the DC transfer times the bit
    bit_time = 500e-12
    for name in rlgc.CHANNELS:
        t, v = rlgc.pulse_response(name, bit_time=bit_time)
        step = t[1] - t[0]
        dc = rlgc.transfer(name, [0.0])[0].real
        assert abs(v.sum() * step / bit_time - dc) < 0.01 * dc, name


def test_unknown_channel_fails():
    with pytest.raises(ValueError):
        rlgc.s21("medium", [1e9])
    with pytest.raises(ValueError):
        rlgc.s21("short", [-1.0])


def test_fit_size(written):
    for name in rlgc.CHANNELS:
        text = (written / f"{name}.sp").read_text()
        assert f".subckt channel_{name} in out vline=0 iline=0\n" in text
        assert "rel=10 ic={vline},{iline},{vline},{-iline}\n" in text
        assert not any(" eq " in f" {line} " for line in text.lower().splitlines())
    model = rlgc.fit("long")
    assert rlgc.fit_order(model) <= 40
    assert model.is_passive()


@ngspice
@pytest.mark.parametrize("name", ["short", "long"])
def test_spice_matches_ifft(written, name):
    # peak within 1 %, its time within 10 ps, rms error within 0.5 % of the peak
    t_spice, v_spice, cpu = rlgc.spice_pulse_response(name, str(written / f"{name}.sp"))
    t, v = rlgc.pulse_response(name)
    window = t <= t_spice[-1]
    t, v = t[window], v[window]
    v_interp = np.interp(t, t_spice, v_spice)

    peak = np.argmax(v)
    peak_spice = np.argmax(v_spice)
    peak_error = v_spice[peak_spice] / v[peak] - 1
    time_error = t_spice[peak_spice] - t[peak]
    rms = np.sqrt(np.mean((v_interp - v) ** 2)) / v[peak]
    print(f"{name}: peak {v[peak] * 1e3:.2f} mV at {t[peak] * 1e9:.3f} ns (IFFT), "
          f"{v_spice[peak_spice] * 1e3:.2f} mV at {t_spice[peak_spice] * 1e9:.3f} ns (ngspice), "
          f"rms error {rms * 100:.3f} % of peak, {cpu:.2f} s")
    assert abs(peak_error) < 0.01
    assert abs(time_error) < 10e-12
    assert rms < 0.005


def test_missing_spice_output_fails(tmp_path):
    with pytest.raises(RuntimeError):
        rlgc.read_wrdata(str(tmp_path / "none.txt"))


def test_garbled_spice_output_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("0 0.1\n1e-12 nan\n")
    with pytest.raises(RuntimeError):
        rlgc.read_wrdata(str(path))
    path.write_text("time v(out)\n0 oops\n")
    with pytest.raises(RuntimeError):
        rlgc.read_wrdata(str(path))
    path.write_text("".join(f"{(9 - index) * 1e-12:g} 0.1\n" for index in range(10)))
    with pytest.raises(RuntimeError):
        rlgc.read_wrdata(str(path))


@ngspice
def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(RuntimeError):
        rlgc.spice_pulse_response("short", str(tmp_path / "short.sp"))


@ngspice
def test_broken_subcircuit_fails(tmp_path):
    path = tmp_path / "short.sp"
    path.write_text(".subckt channel_other in out\nr1 in out 50\n.ends channel_other\n")
    with pytest.raises(RuntimeError):
        rlgc.spice_pulse_response("short", str(path))
