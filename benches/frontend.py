"""Block runs that feed the model"""

import numpy as np

from benches import bench, measure, pi_sweep, spice
from model import link, params

AC_START = 10e6
AC_STOP = 20e9
AC_POINTS = 20
DAC_CODES = (0, 32, 63)
APERTURE_DELAYS = [(index - 12) * 5e-12 for index in range(41)]
APERTURE_RAMP = 200e-12
APERTURE_SWING = 0.2
CTLE_DC_SPAN = 0.8
CTLE_DC_STEP = 0.005
# limited as by the CTLE output eye on the long channel
LA_STEP_AMPLITUDES = {"limited": 0.36}
LA_STEP_PERIOD = 1e-9
LA_STEP_EDGE = 60e-12
LA_STEP_START = 0.5e-9
LA_STEP_SETTLE = 1.5e-9
LA_STEP_STOP = 4.5e-9
# time constants tried for the limited LA output's pole
LA_POLE_TAUS = np.arange(0.0, 400.5e-12, 5e-12)


OPERATING = ["ctle_cm_v", "bias_vbn", "bias_vbp", "bias_iref", "term_vcm", "la_cm_v",
             "ctle_in_cm_v", "ctle_mid_cm_v"]
AC_COLUMNS = ["ctle_re", "ctle_im", "ctle1_re", "ctle1_im", "la_re", "la_im", "zin_re", "zin_im",
              "ytx_im"]


def front_deck(corner, title):
    """The front end with its pads, driven at the line's common mode, at boost code 0 and DAC
    code 32.

    Only the data path is simulated, with the slicer clocks held high, where
    their inputs load the LA most.
    """
    deck = corner.preamble(title)
    deck += bench.supply(corner.vdd)
    deck += "xbias iref vbn vbp vdd 0 bias\n"
    deck += "vclk clk 0 {vdd}\n"
    deck += bench.codes(0, 32, 0, 16)

    # pads driven through 50 ohm about the line common mode
    deck += bench.pads("receive", "rxp", "rxn", "vdd")
    deck += (f"vsp sp 0 dc {bench.LINE_CM} ac 1\nvsn sn 0 dc {bench.LINE_CM} ac -1\n"
             "rsp sp rxp 50\nrsn sn rxn 50\n")

    # transmitter pad alone, for its capacitance
    deck += bench.pads("transmit", "txp", "txp2", "vddtx")
    deck += f"vtxp txp 0 dc {bench.LINE_CM} ac 1\nvtxp2 txp2 0 dc {bench.LINE_CM}\n"
    deck += ("xfront rxp rxn boost2 boost1 boost0 off5 off4 off3 off2 off1 off0 "
             "clk clk clk clk sd0 sd1 se0 se1 lap lan vbn vdd 0 rx_front\n")
    return deck


# operating point at boost 0 and DAC code 32
OPERATING_CONTROL = [
    "op", "let cm = (v(xfront.ctp) + v(xfront.ctn)) / 2", 'echo "ctle_cm_v = $&cm"',
    'echo "bias_vbn = $&v(vbn)"', 'echo "bias_vbp = $&v(vbp)"',
    'echo "bias_iref = $&v(iref)"', 'echo "term_vcm = $&v(xfront.xterm.vcm)"',
    "let lacm = (v(lap) + v(lan)) / 2", 'echo "la_cm_v = $&lacm"',
    "let incm = (v(rxp) + v(rxn)) / 2", 'echo "ctle_in_cm_v = $&incm"',
    "let midcm = (v(xfront.xctle.midp) + v(xfront.xctle.midn)) / 2",
    'echo "ctle_mid_cm_v = $&midcm"']


def run_operating(corner):
    """The front end's operating point alone, whose common modes the other block runs take."""
    path = corner.folder / "front_op.sp"
    path.write_text(front_deck(corner, "front end operating point")
                    + "\n".join([".control"] + OPERATING_CONTROL + [".endc", ".end"]) + "\n")
    return read_operating(spice.run(path, corner.folder), OPERATING)


def read_operating(text, names):
    found = spice.figures(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SpiceError("front end operating point missing: " + ", ".join(missing))
    return {name: found[name] for name in names}


def ac_deck(corner):
    """Deck of the CTLE and LA responses at every boost code, loaded by the four slicers, and of
    the DAC's ends and middle at the LA input."""
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in range(8):
        for position, bit in zip((2, 1, 0), bench.bits_of(code, 3)):
            control.append(f"alter vboost{position} dc = {corner.vdd if bit else 0}")

        # DAC at both ends and at zero, read at the LA input
        for offset in DAC_CODES:
            for position, bit in zip(range(5, -1, -1), bench.bits_of(offset, 6)):
                control.append(f"alter voff{position} dc = {corner.vdd if bit else 0}")
            control += ["op", "let dv = v(xfront.ctp) - v(xfront.ctn)",
                        f'echo "dac_{code}_{offset} = $&dv"']
        for position, bit in zip(range(5, -1, -1), bench.bits_of(32, 6)):
            control.append(f"alter voff{position} dc = {corner.vdd if bit else 0}")
        control += [
            f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
            "let pad = v(rxp) - v(rxn)",
            "let ctle = (v(xfront.ctp) - v(xfront.ctn)) / pad",
            "let ctle1 = (v(xfront.xctle.midp) - v(xfront.xctle.midn)) / pad",
            "let la = (v(lap) - v(lan)) / (v(xfront.ctp) - v(xfront.ctn))",
            "let zin = pad / ((v(sp) - v(rxp)) / 50)",
            "let ytx = -i(vtxp)",
            "let ctle_re = real(ctle)", "let ctle_im = imag(ctle)",
            "let ctle1_re = real(ctle1)", "let ctle1_im = imag(ctle1)",
            "let la_re = real(la)", "let la_im = imag(la)",
            "let zin_re = real(zin)", "let zin_im = imag(zin)",
            "let ytx_im = imag(ytx)",
            f"wrdata ac{code}.txt " + " ".join(AC_COLUMNS),
        ]
    control += [".endc", ".end"]
    path = corner.folder / "front_ac.sp"
    path.write_text(front_deck(corner, "front end ac") + "\n".join(control) + "\n")
    return path


def read_ac(corner, text, operating):
    """Responses of the AC deck from its tables, and the operating point with the DAC levels
    from its log added."""
    h_ctle, h_ctle1 = {}, {}
    for code in range(8):
        table = spice.read_table(corner.folder / f"ac{code}.txt", AC_COLUMNS)
        freqs = table["x"]
        h_ctle[code] = table["ctle_re"] + 1j * table["ctle_im"]
        h_ctle1[code] = table["ctle1_re"] + 1j * table["ctle1_im"]
        if code == 0:
            h_la = table["la_re"] + 1j * table["la_im"]
            z_in = table["zin_re"] + 1j * table["zin_im"]
            low = freqs < 2e9
            c_tx = float(np.median(table["ytx_im"][low] / (2 * np.pi * freqs[low])))
    levels = read_operating(text, [f"dac_{code}_{offset}" for code in range(8)
                                   for offset in DAC_CODES])
    return freqs, (h_ctle, h_ctle1), h_la, z_in, c_tx, {**operating, **levels}


def dac_steps(operating):
    """DAC step (V a code, signed, at the LA input) and the LA input at code 32, per boost code."""
    low, zero, high = DAC_CODES
    step = [(operating[f"dac_{code}_{high}"] - operating[f"dac_{code}_{low}"]) / (high - low)
            for code in range(8)]
    return step, [operating[f"dac_{code}_{zero}"] for code in range(8)]


def la_dc_deck(corner, common_mode):
    """Deck of the LA chain's static transfer about the CTLE's output common mode."""
    deck = corner.preamble("la static transfer")
    deck += bench.supply(corner.vdd)
    deck += "xb iref vbn vbp vdd 0 bias\n"
    deck += f"vcm cm 0 {common_mode:.4f}\nvid ip cm 0\nein_n in cm ip cm -1\n"
    deck += "xla ip in outp outn vbn vdd 0 la\n"
    deck += "\n".join([".control", "set wr_singlescale", "set wr_vecnames",
                       "dc vid -0.4 0.4 0.005", "let y = v(outp) - v(outn)",
                       "wrdata la_dc.txt y", ".endc", ".end"]) + "\n"
    path = corner.folder / "la_dc.sp"
    path.write_text(deck)
    return path


def read_la_dc(corner):
    """Static transfer of the LA chain, input and output differential (V)."""
    table = spice.read_table(corner.folder / "la_dc.txt", ["y"])
    # differential input is twice the swept source
    return 2 * table["x"], table["y"]


def la_step_deck(corner, common_mode):
    """Deck of the LA chain's crossing delay on a limited 1 GHz square wave.

    The chain is loaded by four slicers. Their clocks are held high as in
    the AC run, so that the chain's linear response and this run see one
    load.
    """
    deck = corner.preamble("la crossing delay, limited")
    deck += bench.supply(corner.vdd)
    deck += "vclk clk 0 {vdd}\n"
    low_time = LA_STEP_PERIOD / 2 - LA_STEP_EDGE
    for name, amplitude in LA_STEP_AMPLITUDES.items():
        deck += f"xb_{name} iref vbn_{name} vbp_{name} vdd 0 bias\n"

        # differential square wave about the CTLE's output common mode
        deck += (f"vcm_{name} cm_{name} 0 {common_mode:.4f}\n"
                 f"vid_{name} ip_{name} cm_{name} pulse({-amplitude / 4:.5f} {amplitude / 4:.5f} "
                 f"{LA_STEP_START:.4e} {LA_STEP_EDGE:.4e} {LA_STEP_EDGE:.4e} {low_time:.4e} "
                 f"{LA_STEP_PERIOD:.4e})\n"
                 f"ein_{name} in_{name} cm_{name} ip_{name} cm_{name} -1\n")
        deck += f"xla_{name} ip_{name} in_{name} op_{name} on_{name} vbn_{name} vdd 0 la\n"
        for slicer in params.SLICERS:
            deck += (f"xs{slicer}_{name} op_{name} on_{name} clk q{slicer}_{name} "
                     f"qb{slicer}_{name} vdd 0 slicer\n")
    deck += bench.TRAN_OPTIONS
    columns = la_step_columns()
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               f"tran 20p {LA_STEP_STOP:.4e}"]
    for name in LA_STEP_AMPLITUDES:
        control += [f"let in_{name} = v(ip_{name}) - v(in_{name})",
                    f"let out_{name} = v(op_{name}) - v(on_{name})"]
    control += [f"wrdata la_step.txt {' '.join(columns)}", ".endc", ".end"]
    path = corner.folder / "la_step.sp"
    path.write_text(deck + "\n".join(control) + "\n")
    return path


def la_step_columns():
    return [f"{side}_{name}" for name in LA_STEP_AMPLITUDES for side in ("in", "out")]


def read_la_step(corner, inverting=False):
    """Crossing delays (rising, falling) of the LA chain at each amplitude, after settling,
    and the limited output's waveform (t, v)."""
    table = spice.read_table(corner.folder / "la_step.txt", la_step_columns())
    delays = {name: link.crossing_delays(table["x"], table[f"in_{name}"], table[f"out_{name}"],
                                         start=LA_STEP_SETTLE, inverting=inverting)
              for name in LA_STEP_AMPLITUDES}
    return delays, (table["x"], table["out_limited"])


def la_output_pole(front, t, v_out, measured, taus=LA_POLE_TAUS):
    """Pole of the limited LA output, fitted to the transistors' limited square wave.

    For each time constant tau the model's limited output (normalised
    response, static curve, then the pole) is moved so that its mean
    crossing delay is the transistors' (measured, rising and falling), and
    compared with the transistors' output from LA_STEP_SETTLE on. Returns the
    tau of the least rms difference, the delay after the pole, and that rms.
    """
    t, v_out = np.asarray(t, dtype=float), np.asarray(v_out, dtype=float)
    if t.ndim != 1 or v_out.shape != t.shape or not np.all(np.isfinite(v_out)):
        raise measure.MeasureError("the limited LA output needs a finite waveform on its time grid")
    settled = t >= LA_STEP_SETTLE
    if np.count_nonzero(settled) < 10 or np.ptp(v_out[settled]) <= 0:
        raise measure.MeasureError("the limited LA output holds no settled square wave")
    # the transistors' input square rises at LA_STEP_START, as the model's rises at phase 0
    phase = (t[settled] - LA_STEP_START) % LA_STEP_PERIOD
    best = None
    for tau in taus:
        t_m, v_in_m, v_out_m = link.la_square(front, LA_STEP_AMPLITUDES["limited"],
                                              LA_STEP_PERIOD, LA_STEP_EDGE, tau=tau)
        delay = float(np.mean(measured) - np.mean(
            link.crossing_delays(t_m, v_in_m, v_out_m, inverting=link.la_inverts(front))))
        half = t_m.size // 2
        model = np.interp(phase - delay, t_m[:half], v_out_m[:half], period=LA_STEP_PERIOD)
        rms = float(np.sqrt(np.mean((model - v_out[settled]) ** 2)))
        if best is None or rms < best[2]:
            best = (float(tau), delay, rms)
    return best


def la_limited_delay(front, measured):
    """Delay of the limited chain over the model's linear path on the same square wave.

    Returns the delay and the model's crossing delays (rising, falling) at
    each amplitude.
    """
    linear = {name: link.la_linear_delays(front, amplitude, LA_STEP_PERIOD, LA_STEP_EDGE)
              for name, amplitude in LA_STEP_AMPLITUDES.items()}
    delay = float(np.mean(measured["limited"]) - np.mean(linear["limited"]))
    return delay, linear


def ctle_dc_deck(corner, operating):
    """Deck of each CTLE stage's static transfer at the eight boost codes.

    Every code has its own pair of stages on one swept input: the first
    about the pads' common mode, the second about the first stage's output
    common mode and loaded by the offset DAC at code 32, as in the lane.
    """
    deck = corner.preamble("ctle static transfer")
    deck += bench.supply(corner.vdd)
    deck += "xb iref vbn vbp vdd 0 bias\nvhi hi 0 {vdd}\n"
    deck += f"vid ip 0 0\nvcm1 cm1 0 {operating['ctle_in_cm_v']:.4f}\n"
    deck += f"vcm2 cm2 0 {operating['ctle_mid_cm_v']:.4f}\n"
    deck += "ep1 p1 cm1 ip 0 1\nen1 n1 cm1 ip 0 -1\nep2 p2 cm2 ip 0 1\nen2 n2 cm2 ip 0 -1\n"
    dac = " ".join(["hi"] + ["0"] * 5)
    for code in range(8):
        lines = " ".join("hi" if bit else "0" for bit in bench.bits_of(code, 3))
        deck += (f"xs1_{code} p1 n1 o1p_{code} o1n_{code} {lines} vbn vdd 0 ctle_stage\n"
                 f"xs2_{code} p2 n2 o2p_{code} o2n_{code} {lines} vbn vdd 0 ctle_stage\n"
                 f"xdac_{code} o2p_{code} o2n_{code} {dac} vbn vdd 0 offset_dac\n")
    outputs = [f"y{stage}_{code}" for stage in (1, 2) for code in range(8)]
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               f"dc vid {-CTLE_DC_SPAN / 2} {CTLE_DC_SPAN / 2} {CTLE_DC_STEP}"]
    control += [f"let y{stage}_{code} = v(o{stage}p_{code}) - v(o{stage}n_{code})"
                for stage in (1, 2) for code in range(8)]
    control += [f"wrdata ctle_dc.txt {' '.join(outputs)}", ".endc", ".end"]
    path = corner.folder / "ctle_dc.sp"
    path.write_text(deck + "\n".join(control) + "\n")
    return path


def read_ctle_dc(corner):
    """Static transfer of each CTLE stage: differential input (V) and output rows by code."""
    names = [f"y{stage}_{code}" for stage in (1, 2) for code in range(8)]
    table = spice.read_table(corner.folder / "ctle_dc.txt", names)
    # differential input is twice the swept source
    return (2 * table["x"], [table[f"y1_{code}"] for code in range(8)],
            [table[f"y2_{code}"] for code in range(8)])


def slicer_deck(corner, common_mode):
    """Deck of a slicer's aperture and offset, with its ramp schedule and slope.

    Cycle i of the 1 GHz clock carries a differential ramp of APERTURE_SWING
    over APERTURE_RAMP that crosses zero APERTURE_DELAYS[i // 2] after the
    clock's rising crossing; even cycles rise, odd ones fall. The clock
    comes from a kit inverter, as it does from the interpolator's driver.
    """
    period = bench.CLOCK_PERIOD
    first = 2e-9
    slope = APERTURE_SWING / APERTURE_RAMP
    points, level = ["0 0"], -APERTURE_SWING / 2
    schedule = []
    for index in range(2 * len(APERTURE_DELAYS)):
        clock = first + index * period
        delay = APERTURE_DELAYS[index // 2]
        rising = index % 2 == 0
        cross = clock + delay
        start, end = cross - APERTURE_RAMP / 2, cross + APERTURE_RAMP / 2
        points.append(f"{start:.5e} {level / 2:.4f} {end:.5e} {-level / 2:.4f}")
        level = -level
        schedule.append((clock, delay, rising))
    points[0] = f"0 {-APERTURE_SWING / 4:.4f}"
    stop = first + len(schedule) * period + period

    deck = corner.preamble("slicer aperture and offset")
    deck += "vdd vdd 0 {vdd}\n"
    deck += f"vcm cm 0 {common_mode:.4f}\n"
    deck += f"vhp hp cm pwl({' '.join(points)})\nvhn cm hn pwl({' '.join(points)})\n"
    deck += "rinp hp inp 100\nrinn hn inn 100\n"
    deck += (f"vclk clk_s 0 pulse({corner.vdd:.3f} 0 {first - 100e-12:.4e} 40p 40p "
             f"{period / 2 - 40e-12:.4e} {period:.4e})\nrclk clk_s clka 100\n")
    deck += "xinv clk clka vdd 0 sg13g2_inv_4\ncwclk clk 0 30f\n"
    deck += "xs inp inn clk q qb vdd 0 slicer\n"
    deck += "\n".join([".control", "set wr_singlescale", "set wr_vecnames",
                       f"tran 5p {stop:.4e}", "let vc = v(clk)", "let vq = v(q) - v(qb)",
                       "wrdata slicer.txt vc vq", ".endc", ".end"]) + "\n"
    path = corner.folder / "slicer.sp"
    path.write_text(deck)
    return path, schedule, slope


def read_slicer(corner, schedule, slope):
    """Aperture delay (s) and offset (V at its input) of the slicer run."""
    table = spice.read_table(corner.folder / "slicer.txt", ["vc", "vq"])
    return aperture(table["x"], table["vc"], table["vq"], corner.vdd, schedule, slope)


def aperture(t, clock, output, vdd, schedule, slope):
    """Aperture delay and input offset from a ramp schedule (see run_slicer)."""
    crossings = measure.rising_crossings(t, clock, vdd / 2)
    flips = {}
    for rising in (True, False):
        delays, decisions = [], []
        for clock_time, delay, ramp_up in schedule:
            if ramp_up != rising:
                continue
            near = crossings[np.abs(crossings - clock_time) < 0.4 * bench.CLOCK_PERIOD]
            if near.size != 1:
                raise measure.MeasureError(f"no clock edge near {clock_time:.3e} s")
            read = near[0] + 0.6 * bench.CLOCK_PERIOD
            level = float(np.interp(read, t, output))
            if abs(level) < vdd / 2:
                raise measure.MeasureError(f"slicer undecided at {read:.3e} s")
            delays.append(delay - (near[0] - clock_time))
            decisions.append(int(level > 0))
        flips[rising] = flip_point(delays, decisions, rising)
    return (flips[True] + flips[False]) / 2, slope * (flips[True] - flips[False]) / 2


def flip_point(delays, decisions, rising):
    """Delay at which the decision flips: ones below it on a rising ramp, above it on a falling one."""
    order = np.argsort(delays)
    delays = np.asarray(delays, dtype=float)[order]
    decisions = np.asarray(decisions)[order]
    changes = np.nonzero(np.diff(decisions))[0]
    if changes.size != 1 or decisions[0] != (1 if rising else 0):
        raise measure.MeasureError("slicer decisions do not flip exactly once along the ramp delays")
    index = changes[0]
    return float((delays[index] + delays[index + 1]) / 2)


def parameters(corner, swept=None):
    """Run every block run of the corner; return the model's parameters.

    swept, where given, is called with the code sweep's pieces before the
    phase tables are read from them, since a lost edge can leave a table
    unreadable.
    """
    print("front end operating point", flush=True)
    operating = run_operating(corner)
    print("front end ac at 8 boost codes with the DAC at codes 0, 32 and 63, la static transfer "
          "and crossing delay, ctle static transfers, slicer aperture and the interpolator code "
          f"sweep in {len(pi_sweep.PIECES)} pieces, side by side", flush=True)
    la_deck = la_dc_deck(corner, operating["ctle_cm_v"])
    step_deck = la_step_deck(corner, operating["ctle_cm_v"])
    ctle_deck = ctle_dc_deck(corner, operating)
    slicer_path, schedule, slope = slicer_deck(corner, operating["la_cm_v"])
    made = pi_sweep.decks(corner, operating["la_cm_v"])
    logs = spice.run_many([ac_deck(corner), la_deck, step_deck, ctle_deck, slicer_path]
                          + [path for path, _, _ in made], corner.folder)
    freqs, (h_ctle, h_ctle1), h_la, z_in, c_tx, operating = read_ac(corner, logs[0], operating)
    la_x, la_y = read_la_dc(corner)
    ctle_x, ctle_y1, ctle_y2 = read_ctle_dc(corner)
    aperture_s, offset_v = read_slicer(corner, schedule, slope)
    pieces = pi_sweep.read_pieces(corner, made)
    if swept is not None:
        swept(pieces)
    pi = pi_sweep.tables(pieces, corner.vdd)
    pi.update(pi_sweep.word_clock(pieces[0].table, corner.vdd, pieces[0].arrivals[1]))
    step, zero = dac_steps(operating)

    # limited delay of the LA over the model's linear path
    shape = link.FrontEnd(freqs=freqs, h_ctle=h_ctle, h_ctle1=h_ctle1, h_la=h_la, z_in=z_in,
                          c_tx=c_tx, la_x=la_x, la_y=la_y, ctle_x=ctle_x,
                          ctle_y=(ctle_y1, ctle_y2))
    measured, (step_t, step_out) = read_la_step(corner, link.la_inverts(shape))
    limited_delay, linear = la_limited_delay(shape, measured)
    tau, output_delay, pole_rms = la_output_pole(shape, step_t, step_out, measured["limited"])
    for name, amplitude in LA_STEP_AMPLITUDES.items():
        print(f"la crossing delay at {amplitude * 1e3:.0f} mVppd, rising and falling: "
              f"transistors {measured[name][0] * 1e12:.1f} and {measured[name][1] * 1e12:.1f} ps, "
              f"model's linear path {linear[name][0] * 1e12:.1f} and "
              f"{linear[name][1] * 1e12:.1f} ps", flush=True)
    print(f"la limited delay over the linear path: {limited_delay * 1e12:.1f} ps", flush=True)
    print(f"la limited output's pole: {tau * 1e12:.0f} ps, then {output_delay * 1e12:.1f} ps "
          f"of delay, {pole_rms * 1e3:.1f} mV rms from the transistors' square wave", flush=True)
    values = {
        "format": params.FORMAT,
        "generated": (f"generated by python3 -m benches.corner from the block runs at corner "
                      f"{corner.name}; make params copies the tt file"),
        "corner": {"name": corner.name, "vdd_v": corner.vdd, "temp_c": corner.temp},
        "ac": {"freqs_hz": freqs,
               "ctle_re": [h_ctle[code].real for code in range(8)],
               "ctle_im": [h_ctle[code].imag for code in range(8)],
               "la_re": h_la.real, "la_im": h_la.imag,
               "zin_re": z_in.real, "zin_im": z_in.imag, "c_tx_f": c_tx,
               "ctle1_re": [h_ctle1[code].real for code in range(8)],
               "ctle1_im": [h_ctle1[code].imag for code in range(8)]},
        "la_static": {"x_v": la_x, "y_v": la_y},
        "la_delay": {
            "limited_delay_s": limited_delay,
            "output_tau_s": tau,
            "output_delay_s": output_delay,
            "output_fit_rms_v": pole_rms,
            "source": (f"mean crossing delay of the LA chain into four slicers on a 1 GHz "
                       f"square wave of {LA_STEP_AMPLITUDES['limited'] * 1e3:.0f} mVppd with "
                       f"{LA_STEP_EDGE * 1e12:.0f} ps edges, less that of the model's linear "
                       "response and static curve on the same wave; the output's pole is the "
                       "time constant whose limited square wave, moved to the transistors' "
                       "crossings, is nearest theirs in rms, and its delay is that move"),
            "amplitudes_vppd": list(LA_STEP_AMPLITUDES.values()),
            "transistor_delays_s": [list(measured[name]) for name in LA_STEP_AMPLITUDES],
            "linear_delays_s": [list(linear[name]) for name in LA_STEP_AMPLITUDES]},
        "ctle_static": {"x_v": ctle_x, "y1_v": ctle_y1, "y2_v": ctle_y2},
        "slicer": {"names": list(params.SLICERS), "aperture_s": [aperture_s] * 4,
                   "offset_v": [offset_v] * 4},
        "dac": {"step_v": step, "zero_v": zero},
        "pi": {key: pi[key] for key in ("data_rise_s", "data_fall_s", "edge_rise_s", "edge_fall_s")}
        | {"data_latency_s": pi["data_rise_latency_s"], "edge_latency_s": pi["edge_rise_latency_s"]},
        "word": {"clk250_delay_s": pi["clk250_delay_s"], "clk250_phase": pi["clk250_phase"]},
        "operating": operating,
    }
    return values
