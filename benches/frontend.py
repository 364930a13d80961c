"""Block runs that feed the model"""

import numpy as np

from benches import bench, measure, spice
from model import link

AC_START = 10e6
AC_STOP = 20e9
AC_POINTS = 20
PI_CODES = list(range(0, 64, 8))
PI_DWELL = 5e-9
PI_SETTLE = 20e-9


def run_ac(corner):
    """CTLE and LA responses at every boost code, loaded by the four slicers.

    Only the data path is simulated, with the slicer clocks held high, where
    their inputs load the LA most.
    """
    deck = corner.preamble("front end ac")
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

    control = [".control", "set wr_singlescale", "set wr_vecnames", "op",
               "let cm = (v(xfront.ctp) + v(xfront.ctn)) / 2", 'echo "ctle_cm_v = $&cm"',
               'echo "bias_vbn = $&v(vbn)"', 'echo "bias_vbp = $&v(vbp)"',
               'echo "bias_iref = $&v(iref)"', 'echo "term_vcm = $&v(xfront.xterm.vcm)"']
    for code in range(8):
        for position, bit in zip((2, 1, 0), bench.bits_of(code, 3)):
            control.append(f"alter vboost{position} dc = {corner.vdd if bit else 0}")
        control += [
            f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
            "let pad = v(rxp) - v(rxn)",
            "let ctle = (v(xfront.ctp) - v(xfront.ctn)) / pad",
            "let la = (v(lap) - v(lan)) / (v(xfront.ctp) - v(xfront.ctn))",
            "let zin = pad / ((v(sp) - v(rxp)) / 50)",
            "let ytx = -i(vtxp)",
            "let ctle_re = real(ctle)", "let ctle_im = imag(ctle)",
            "let la_re = real(la)", "let la_im = imag(la)",
            "let zin_re = real(zin)", "let zin_im = imag(zin)",
            "let ytx_im = imag(ytx)",
            f"wrdata ac{code}.txt ctle_re ctle_im la_re la_im zin_re zin_im ytx_im",
        ]
    control += [".endc", ".end"]
    path = corner.folder / "front_ac.sp"
    path.write_text(deck + "\n".join(control) + "\n")
    text = spice.run(path, corner.folder)

    h_ctle = {}
    for code in range(8):
        table = spice.read_table(corner.folder / f"ac{code}.txt",
                                 ["ctle_re", "ctle_im", "la_re", "la_im", "zin_re", "zin_im", "ytx_im"])
        freqs = table["x"]
        h_ctle[code] = table["ctle_re"] + 1j * table["ctle_im"]
        if code == 0:
            h_la = table["la_re"] + 1j * table["la_im"]
            z_in = table["zin_re"] + 1j * table["zin_im"]
            low = freqs < 2e9
            c_tx = float(np.median(table["ytx_im"][low] / (2 * np.pi * freqs[low])))
    found = spice.figures(text)
    names = ("ctle_cm_v", "bias_vbn", "bias_vbp", "bias_iref", "term_vcm")
    if any(name not in found for name in names):
        raise spice.SpiceError("front end operating point missing")
    return freqs, h_ctle, h_la, z_in, c_tx, {name: found[name] for name in names}


def run_la_dc(corner, common_mode):
    """Static transfer of the LA chain about the CTLE's output common mode."""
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
    spice.run(path, corner.folder)
    table = spice.read_table(corner.folder / "la_dc.txt", ["y"])
    # differential input is twice the swept source
    return 2 * table["x"], table["y"]


def run_pi(corner):
    """Sampling-edge times of both interpolators at their loads in the lane.

    The pid code steps through PI_CODES with pie sixteen codes ahead; after
    each dwell the last rising edges of clkd and clke are taken against the
    I clock.
    """
    deck = corner.preamble("interpolator phase in the lane")
    deck += bench.supply(corner.vdd, ramp=True)
    deck += bench.clocks()
    deck += bench.reset()
    deck += f"vrxp rxp 0 {bench.LINE_CM}\nvrxn rxn 0 {bench.LINE_CM}\n"

    # codes stepped through Gray-coded PWL sources
    stop = PI_SETTLE + (len(PI_CODES) - 1) * PI_DWELL + 0.2e-9
    for prefix, offset in (("pid", 0), ("pie", 16)):
        for position in range(6):
            levels = [((bench.gray((code + offset) % 64) >> position) & 1) * corner.vdd
                      for code in PI_CODES]
            points = [f"0 {levels[0]:.3f}"]
            for index in range(1, len(levels)):
                change = PI_SETTLE + (index - 1) * PI_DWELL + 0.5e-9
                points.append(f"{change:.4e} {levels[index - 1]:.3f} "
                              f"{change + 50e-12:.4e} {levels[index]:.3f}")
            net = f"{prefix}{position}"
            deck += f"v{net} {net}_s 0 pwl({' '.join(points)})\nr{net} {net}_s {net} 100\n"
    deck += "vboost2 boost2 0 0\nvboost1 boost1 0 0\nvboost0 boost0 0 0\n"
    for position, bit in zip(range(5, -1, -1), bench.bits_of(32, 6)):
        deck += f"voff{position} off{position} 0 {bit * corner.vdd:.3f}\n"
    deck += bench.lane()

    control = [".control", "set wr_singlescale", "set wr_vecnames",
               f"tran 20p {stop:.4e} uic", "let ck = v(ckip) - v(ckin)",
               "let cd = v(xlane.clkd)", "let ce = v(xlane.clke)",
               "linearize", f"wrdata pi_phase.txt ck cd ce", ".endc", ".end"]
    path = corner.folder / "pi_phase.sp"
    path.write_text(deck + "\n".join(control) + "\n")
    spice.run(path, corner.folder)
    table = spice.read_table(corner.folder / "pi_phase.txt", ["ck", "cd", "ce"])
    half = corner.vdd / 2
    data, edge = [], []
    for index in range(len(PI_CODES)):
        end = PI_SETTLE + index * PI_DWELL
        data.append(last_rise(table["x"], table["cd"], half, end) % bench.CLOCK_PERIOD)
        edge.append(last_rise(table["x"], table["ce"], half, end) % bench.CLOCK_PERIOD)
    return np.array(data), np.array(edge)


def rising_crossings(t, v, level):
    t = np.asarray(t)
    v = np.asarray(v)
    above = v > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if index.size == 0:
        return np.array([])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def last_rise(t, v, level, before):
    crossings = rising_crossings(t, v, level)
    crossings = crossings[crossings < before]
    if crossings.size == 0:
        raise measure.MeasureError(f"no rising edge before {before:.3e} s")
    return float(crossings[-1])


def characterise(corner):
    """Run the block runs and return the front end for the model."""
    print("front end ac at 8 boost codes", flush=True)
    freqs, h_ctle, h_la, z_in, c_tx, operating = run_ac(corner)
    print("la static transfer", flush=True)
    la_x, la_y = run_la_dc(corner, operating["ctle_cm_v"])
    front = link.FrontEnd(freqs=freqs, h_ctle=h_ctle, h_la=h_la, z_in=z_in,
                          c_tx=c_tx, la_x=la_x, la_y=la_y)
    return front, operating


