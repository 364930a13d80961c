"""Bench channels"""

import math
import os
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
import skrf
from skrf.media import DistributedCircuit
from skrf.vectorFitting import VectorFitting

C_LIGHT = 299792458.0
MU0 = 4e-7 * math.pi
RHO_CU = 1.72e-8
Z0 = 50.0
F_REF = 1e9

# Djordjevic-Sarkar corner frequencies: the loss tangent is flat well inside this band
F_DIELECTRIC_LOW = 1e3
F_DIELECTRIC_HIGH = 1e12

# fit grid and size
F_FIT_MAX = 20e9
FIT_POLES_REAL = 2
FIT_POLES_COMPLEX = 10


def skin_resistance(f):
    """Surface resistance of copper (ohm per square)."""
    return math.sqrt(math.pi * f * MU0 * RHO_CU)


@dataclass(frozen=True)
class Line:
    """Uniform 50 ohm line, per-metre values at F_REF."""
    length: float  # m
    rdc: float  # ohm/m
    rac: float  # ohm/m at F_REF, skin part
    er: float  # effective permittivity at F_REF
    tand: float  # loss tangent at F_REF

    def permittivity(self, f):
        """Relative permittivity (complex) on the grid f; f = inf gives the wavefront's value."""
        # Wideband Debye model of Djordjevic, Biljic, Likar-Smiljanic and Sarkar, "Wideband
        # frequency-domain characterization of FR-4 and time-domain causality", IEEE Trans. EMC,
        # 2001. It keeps tand nearly flat between the corners and stays causal, unlike G = wC tand
        # with a constant C.
        w1 = 2 * np.pi * F_DIELECTRIC_LOW
        w2 = 2 * np.pi * F_DIELECTRIC_HIGH
        at_ref = np.log10((w2 + 2j * np.pi * F_REF) / (w1 + 2j * np.pi * F_REF))
        slope = -self.er * self.tand / at_ref.imag
        eps_inf = self.er - slope * at_ref.real
        f = np.asarray(f, dtype=float)
        if np.all(np.isinf(f)):
            return np.full(f.shape, eps_inf, dtype=complex)
        omega = 2 * np.pi * f
        return eps_inf + slope * np.log10((w2 + 1j * omega) / (w1 + 1j * omega))

    def rlgc(self, f):
        """R, L, G, C per metre on the grid f (Hz, f > 0)."""
        omega = 2 * np.pi * f

        # skin: R rises as sqrt(f) above rdc, with its internal inductance, so Z stays causal
        z_internal = np.sqrt(self.rdc ** 2 + 2j * (f / F_REF) * self.rac ** 2)
        r = z_internal.real
        l = self.l_external() + z_internal.imag / omega

        # dielectric: G from the loss tangent, C from the dispersive permittivity
        eps = self.permittivity(f)
        c_ref = math.sqrt(self.er) / (C_LIGHT * Z0)
        c = c_ref * eps.real / self.er
        g = -omega * c_ref * eps.imag / self.er
        return r, l, g, c

    def l_external(self):
        return Z0 * math.sqrt(self.er) / C_LIGHT

    def front_delay(self):
        """Delay of the wavefront (external inductance, permittivity at infinite frequency)."""
        eps_inf = float(self.permittivity(np.inf).real)
        c_inf = math.sqrt(self.er) / (C_LIGHT * Z0) * eps_inf / self.er
        return self.length * math.sqrt(self.l_external() * c_inf)


@dataclass(frozen=True)
class Connector:
    """Lumped pi section: shunt C, series L, shunt C."""
    c_shunt: float
    l_series: float


# FR4 stripline, 0.127 mm (5 mil) wide, 35 um (1 oz) copper, 50 ohm.
# rdc is rho/(w t). The smooth-copper skin estimate Rs/w at 1 GHz is 65 ohm/m; the 1.73 factor
# covers the return current in the planes and copper roughness, and was fitted so that 30 cm
# gives 4 dB at 1 GHz. er 4.2 and tand 0.02 are usual for standard FR4 laminate at 1 GHz.
FR4_RDC = RHO_CU / (0.127e-3 * 35e-6)
FR4_RAC = 1.73 * skin_resistance(F_REF) / 0.127e-3
FR4_ER = 4.2
FR4_TAND = 0.02

# 32 AWG twinax, one leg of a 100 ohm pair. rdc is rho over the 0.202 mm wire. The bare-wire skin
# estimate Rs/(pi d) at 1 GHz is 13 ohm/m; the 1.70 factor covers stranding, proximity to the
# other leg and the shield return, and was fitted so that the long channel gives 16 dB at 1 GHz.
# er 2.1 and tand 0.0007 are those of FEP insulation.
TWINAX_RDC = RHO_CU / (math.pi / 4 * 0.202e-3 ** 2)
TWINAX_RAC = 1.70 * skin_resistance(F_REF) / (math.pi * 0.202e-3)
TWINAX_ER = 2.1
TWINAX_TAND = 0.0007

# board connector with its launch: 0.25 pF of pad and via on each side of 1 nH, a 45 ohm section
CONNECTOR = Connector(c_shunt=0.25e-12, l_series=1.0e-9)

TRACE_30CM = Line(0.30, FR4_RDC, FR4_RAC, FR4_ER, FR4_TAND)
TRACE_15CM = Line(0.15, FR4_RDC, FR4_RAC, FR4_ER, FR4_TAND)
TWINAX_6M = Line(6.0, TWINAX_RDC, TWINAX_RAC, TWINAX_ER, TWINAX_TAND)

CHANNELS = {
    "short": (TRACE_30CM,),
    "long": (TRACE_15CM, CONNECTOR, TWINAX_6M, CONNECTOR, TRACE_15CM),
}

# on-die load of the lane per leg, for the loss estimate with pads
PAD_CAPACITANCE = 200e-15
ESD_CAPACITANCE = 100e-15


def _sections(name):
    if name not in CHANNELS:
        raise ValueError(f"unknown channel {name!r}, expected one of {sorted(CHANNELS)}")
    return CHANNELS[name]


def network(name, freqs):
    """Two-port S-parameters (50 ohm) of a channel as a scikit-rf Network."""
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or freqs.size == 0 or np.any(freqs < 0) or not np.all(np.isfinite(freqs)):
        raise ValueError("frequencies must be a non-empty 1-D array of finite values >= 0")

    # clamp DC: the ladder has no capacitance to charge at f = 0
    grid = skrf.Frequency.from_f(np.maximum(freqs, 1e3), unit="hz")
    result = None
    for section in _sections(name):
        # each line is the exact distributed solution, the limit of a fine RLGC ladder
        if isinstance(section, Line):
            r, l, g, c = section.rlgc(grid.f)
            media = DistributedCircuit(grid, z0_port=Z0, C=c, L=l, R=r, G=g)
            part = media.line(section.length, unit="m")
        else:
            ideal = DistributedCircuit(grid, z0_port=Z0)
            part = (ideal.shunt_capacitor(section.c_shunt) ** ideal.inductor(section.l_series)
                    ** ideal.shunt_capacitor(section.c_shunt))
        result = part if result is None else result ** part
    return result


def s21(name, freqs):
    """Complex S21 of one leg on the grid freqs (Hz), 50 ohm reference; equal to the differential loss."""
    return network(name, freqs).s[:, 1, 0]


def loss_db(name, f=F_REF):
    return float(-20 * np.log10(abs(s21(name, [f])[0])))


@lru_cache(maxsize=None)
def delay(name):
    """Bulk delay (s) taken out before the fit and put back as a lossless line."""
    total = 0.0
    for section in _sections(name):
        if isinstance(section, Line):
            total += section.front_delay()
    return total


def transfer(name, freqs, source=Z0, load=Z0, pad_source=0.0, pad_load=0.0):
    """Load voltage over open-circuit source voltage, with resistive terminations and shunt pads."""
    freqs = np.asarray(freqs, dtype=float)
    s = network(name, freqs).s
    s11, s12, s21_, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    omega = 2 * np.pi * np.maximum(freqs, 1e3)

    # Thevenin source seen through its pad, and the load with its pad
    z_source = source / (1 + 1j * omega * source * pad_source)
    v_source = z_source / source
    z_load = load / (1 + 1j * omega * load * pad_load)
    gamma_s = (z_source - Z0) / (z_source + Z0)
    gamma_l = (z_load - Z0) / (z_load + Z0)

    loop = (1 - s11 * gamma_s) * (1 - s22 * gamma_l) - s12 * s21_ * gamma_s * gamma_l
    return v_source * Z0 / (z_source + Z0) * s21_ * (1 + gamma_l) / loop


def loss_with_pads_db(name, f=F_REF, pad=PAD_CAPACITANCE + ESD_CAPACITANCE):
    """Loss between matched 50 ohm ends with a shunt pad at each end."""
    h = transfer(name, [f], pad_source=pad, pad_load=pad)[0]
    return float(-20 * np.log10(abs(2 * h)))


def pulse_spectrum(freqs, bit_time, edge):
    """Fourier transform of a unit pulse one bit wide at 50 %, linear 0-100 % edges, starting at t = 0."""
    freqs = np.asarray(freqs, dtype=float)
    return (bit_time * np.sinc(freqs * bit_time) * np.sinc(freqs * edge)
            * np.exp(-1j * np.pi * freqs * (bit_time + edge)))


def pulse_response(name, bit_time=500e-12, edge=60e-12, amplitude=1.0, source=Z0, load=Z0,
                   pad_source=0.0, pad_load=0.0, step=5e-12, span=None):
    """Load voltage for an open-circuit source pulse of one bit, by inverse FFT; returns (t, v)."""
    if span is None:
        span = delay(name) + 100e-9
    count = int(round(span / step))
    freqs = np.fft.rfftfreq(count, step)
    h = transfer(name, freqs, source, load, pad_source, pad_load)
    v = np.fft.irfft(amplitude * pulse_spectrum(freqs, bit_time, edge) * h, count) / step
    return np.arange(count) * step, v


# vector fit
def fit_grid():
    low = np.logspace(5, 8, 61)
    high = np.arange(100e6, F_FIT_MAX + 1, 50e6)
    return np.unique(np.concatenate([[0.0], low, high]))


def fit(name):
    """Vector fit of the channel with its bulk delay taken out; returns the VectorFitting object."""
    freqs = fit_grid()
    h = s21(name, freqs) * np.exp(2j * np.pi * freqs * delay(name))

    # Fit transmission only, because the far-end reflections turn with the round trip (16 MHz a
    # turn on the long channel) and would need hundreds of poles. |S11| stays below -23 dB to
    # 5 GHz. The fit is a matched attenuator at DC, so a far end left open reads S21(0) of the
    # source, 1.2 % (short) and 4.2 % (long) below the true level.
    s = np.zeros((freqs.size, 2, 2), dtype=complex)
    s[:, 1, 0] = h
    s[:, 0, 1] = h
    reduced = skrf.Network(frequency=skrf.Frequency.from_f(freqs, unit="hz"), s=s, z0=Z0,
                           name=f"channel_{name}")

    model = VectorFitting(reduced)
    model.vector_fit(n_poles_real=FIT_POLES_REAL, n_poles_cmplx=FIT_POLES_COMPLEX,
                     init_pole_spacing="log")
    if not model.is_passive():
        model.passivity_enforce(f_max=F_FIT_MAX)
    if not model.is_passive():
        raise RuntimeError(f"channel {name}: fit is not passive after enforcement")
    return model


def fit_order(model):
    """Number of states a port: one for a real pole, two for a complex pair."""
    return int(sum(1 if pole.imag == 0 else 2 for pole in model.poles))


def write_subcircuit(name, path):
    """Write .subckt channel_NAME in out (one leg, ground reference); returns the fit."""
    model = fit(name)
    error = float(model.get_rms_error(1, 0))
    with tempfile.TemporaryDirectory() as scratch:
        fitted = os.path.join(scratch, "fit.sp")
        model.write_spice_subcircuit_s(fitted, fitted_model_name=f"channel_{name}_fit")
        with open(fitted) as handle:
            fit_text = handle.read()

    sections = ", ".join(describe(section) for section in _sections(name))
    with open(path, "w") as handle:
        handle.write(f"* channel_{name}: one leg, 50 ohm, ground reference\n")
        handle.write(f"* {sections}\n")
        handle.write(f"* {loss_db(name):.2f} dB at 1 GHz, bulk delay {delay(name) * 1e9:.4f} ns, "
                     f"fit order {fit_order(model)}, rms error {error:.1e}\n")
        # The line's initial condition (its DC voltage and the current into its near end)
        # applies only in a transient with uic, because ngspice takes a T line's history
        # from IC there and not from the .ic of its nodes.
        handle.write(f".subckt channel_{name} in out vline=0 iline=0\n")
        handle.write(f"xfit in mid channel_{name}_fit\n")
        handle.write(f"t1 mid 0 out 0 z0={Z0:g} td={delay(name):.6e} rel=10 "
                     "ic={vline},{iline},{vline},{-iline}\n")
        handle.write(f".ends channel_{name}\n\n")
        handle.write(fit_text)
    return model


def describe(section):
    if isinstance(section, Line):
        return f"{section.length * 100:g} cm line (er {section.er:g})"
    shunt = f"{section.c_shunt * 1e12:g} pF"
    return f"connector ({shunt}, {section.l_series * 1e9:g} nH, {shunt})"


# ngspice
def read_wrdata(path, columns=2):
    """Read an ngspice wrdata file of one vector (time, value); raises on a missing or garbled file."""
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise RuntimeError(f"ngspice wrote no data to {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RuntimeError(f"garbled ngspice data in {path}: {error}") from None
    if data.shape[1] != columns or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise RuntimeError(f"garbled ngspice data in {path}: shape {data.shape}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise RuntimeError(f"garbled ngspice data in {path}: time not monotonic")
    return time, data[:, 1]


def spice_pulse_response(name, subcircuit, bit_time=500e-12, edge=60e-12, amplitude=1.0,
                         step=5e-12, span=None, workdir=None):
    """Run the written subcircuit in ngspice between 50 ohm ends; returns (t, v, cpu seconds)."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice not found")
    if not os.path.isfile(subcircuit):
        raise RuntimeError(f"no subcircuit file {subcircuit}")
    if span is None:
        span = delay(name) + 40e-9
    own = workdir is None
    workdir = workdir or tempfile.mkdtemp(prefix=f"channel_{name}_")
    output = os.path.join(workdir, "pulse.txt")
    deck = os.path.join(workdir, "pulse.cir")
    with open(deck, "w") as handle:
        handle.write(f"* channel_{name} pulse response\n")
        handle.write(f".include {os.path.abspath(subcircuit)}\n")
        handle.write(f"vs src 0 pwl(0 0 {edge:g} {amplitude:g} {bit_time:g} {amplitude:g} "
                     f"{bit_time + edge:g} 0)\n")
        handle.write(f"rs src in {Z0:g}\n")
        handle.write(f"x1 in out channel_{name}\n")
        handle.write(f"rl out 0 {Z0:g}\n")
        handle.write(".control\nset num_threads=1\nset wr_singlescale\n")
        handle.write(f"tran {step:g} {span:g} 0 {step:g}\n")
        handle.write(f"wrdata {output} v(out)\nrusage time\nquit\n.endc\n.end\n")
    try:
        run = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True, text=True,
                             timeout=600)
        if run.returncode != 0:
            raise RuntimeError(f"ngspice failed on {deck}: {run.stderr[-400:]}")
        time, value = read_wrdata(output)
        if time[-1] < 0.999 * span:
            raise RuntimeError(f"ngspice stopped at {time[-1]:.3g} s of {span:.3g} s in {deck}")
        cpu = _cpu_seconds(run.stdout)
    finally:
        if own:
            shutil.rmtree(workdir, ignore_errors=True)
    return time, value, cpu


def _cpu_seconds(log):
    for line in log.splitlines():
        if "Total analysis time" in line:
            try:
                return float(line.split("=")[-1].split()[0])
            except (ValueError, IndexError):
                pass
    return float("nan")


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m channel.rlgc OUTDIR", file=sys.stderr)
        return 2
    outdir = argv[0]
    os.makedirs(outdir, exist_ok=True)
    for name in CHANNELS:
        path = os.path.join(outdir, f"{name}.sp")
        model = write_subcircuit(name, path)
        print(f"{name}: {loss_db(name):.2f} dB at 1 GHz ({loss_with_pads_db(name):.2f} dB with "
              f"300 fF a side), bulk delay {delay(name) * 1e9:.3f} ns, fit order {fit_order(model)}, "
              f"rms error {model.get_rms_error(1, 0):.1e}, wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
