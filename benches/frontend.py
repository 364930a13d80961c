"""Block runs that feed the model"""

import numpy as np

from benches import bench, cache, measure, spice
from benches.corner_env import ROOT
from model import params

AC_START = 10e6
AC_STOP = 20e9
AC_POINTS = 20
DAC_CODES = (0, 32, 63)
APERTURE_DELAYS = [(index - 12) * 5e-12 for index in range(41)]
APERTURE_RAMP = 200e-12
APERTURE_SWING = 0.2
PI_START = 16e-9
PI_LATER_START = 12e-9
PI_STEP = 4.25e-9
PI_BIT_SKEW = 12e-12
PI_SETTLED_EDGES = 2
PI_TAIL = 2e-9
PI_PIECES = ((0, 32), (32, 64))
PI_COLUMNS = ["ck", "cd", "cdb", "ce", "ceb", "c250"]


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
               'echo "bias_iref = $&v(iref)"', 'echo "term_vcm = $&v(xfront.xterm.vcm)"',
               "let lacm = (v(lap) + v(lan)) / 2", 'echo "la_cm_v = $&lacm"']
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
    text = cache.run("front_ac", path, corner.folder)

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
    names = ["ctle_cm_v", "bias_vbn", "bias_vbp", "bias_iref", "term_vcm", "la_cm_v"]
    names += [f"dac_{code}_{offset}" for code in range(8) for offset in DAC_CODES]
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SpiceError("front end operating point missing: " + ", ".join(missing))
    return freqs, h_ctle, h_la, z_in, c_tx, {name: found[name] for name in names}


def dac_steps(operating):
    """DAC step (V a code, signed, at the LA input) and the LA input at code 32, per boost code."""
    low, zero, high = DAC_CODES
    step = [(operating[f"dac_{code}_{high}"] - operating[f"dac_{code}_{low}"]) / (high - low)
            for code in range(8)]
    return step, [operating[f"dac_{code}_{zero}"] for code in range(8)]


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
    cache.run("la_dc", path, corner.folder)
    table = spice.read_table(corner.folder / "la_dc.txt", ["y"])
    # differential input is twice the swept source
    return 2 * table["x"], table["y"]


def run_slicer(corner, common_mode):
    """Aperture delay (s) and offset (V at its input) of a slicer, from ramps across its clock edge.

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
    cache.run("slicer", path, corner.folder)
    table = spice.read_table(corner.folder / "slicer.txt", ["vc", "vq"])
    return aperture(table["x"], table["vc"], table["vq"], corner.vdd, schedule, slope)


def aperture(t, clock, output, vdd, schedule, slope):
    """Aperture delay and input offset from a ramp schedule (see run_slicer)."""
    crossings = rising_crossings(t, clock, vdd / 2)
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


def clock_tree():
    """Subcircuit lane_clocks: the lane's clock tree and every stage that it drives.

    It is cut out of lane_rx and rx_front in the lane's own netlist, so it
    follows their changes: lane_rx without rx_front, plus rx_front's slicers
    and the wire loads on the LA output. The slicers' inputs lap and lan
    become ports. The three demuxes clocked on clkd alone load it as one
    demux of three times the size (m=3), which costs a third of their
    simulation time.
    """
    text = (ROOT / "spice/lane_rx.sp").read_text()
    blocks = {}
    for name in ("rx_front", "lane_rx"):
        start = text.index(f".subckt {name} ")
        end = text.index(f".ends {name}", start)
        blocks[name] = spice.logical_lines(text[start:end].splitlines())[1:]
    body = ["xbias iref vbn vbp vdd vss bias"]
    body += [line for line in blocks["lane_rx"] if not line.lower().startswith(("xbias", "xfront"))]
    body += [line for line in blocks["rx_front"]
             if line.lower().startswith("xs") or (line.lower().startswith("cw")
                                                   and line.split()[1] in ("lap", "lan"))]
    if not any(line.lower().startswith("xpid") for line in body) or len(
            [line for line in body if line.lower().startswith("xs")]) != 4:
        raise measure.MeasureError("lane_rx no longer holds the interpolators and four slicers")

    # fold the demuxes with equal clock pins into one of three times the size
    demuxes = [line for line in body if line.lower().startswith("xdm")]
    same = [line for line in demuxes if line.split()[2:4] == ["clkd", "clkd"]]
    if len(demuxes) != 4 or len(same) != 3:
        raise measure.MeasureError("lane_rx no longer clocks three demuxes on clkd alone")
    body = [line for line in body if line not in same[1:]]
    body[body.index(same[0])] = same[0] + " m=3"
    ports = ("ckip ckin ckqp ckqn iref rst_n pid5 pid4 pid3 pid2 pid1 pid0 "
             "pie5 pie4 pie3 pie2 pie1 pie0 lap lan clk250 clkd clkdb clke clkeb vdd vss")
    return "\n".join([f".subckt lane_clocks {ports}"] + body + [".ends lane_clocks"]) + "\n"


def gray_pwl(net, codes, arrivals, vdd, edge=50e-12, skew=PI_BIT_SKEW):
    """Gray-coded code bits as PWL sources through 100 ohm, one code from each arrival on.

    Bit b changes b * skew after the arrival, so the bits of a code spread
    over 5 * skew as they would from unmatched wires.
    """
    lines = []
    for position in range(6):
        levels = [((bench.gray(code) >> position) & 1) * vdd for code in codes]
        points = [f"0 {levels[0]:.3f}"]
        for index in range(1, len(levels)):
            if levels[index] != levels[index - 1]:
                time = arrivals[index] + position * skew
                points.append(f"{time - edge / 2:.5e} {levels[index - 1]:.3f} "
                              f"{time + edge / 2:.5e} {levels[index]:.3f}")
        name = f"{net}{position}"
        lines.append(f"v{name} {name}_s 0 pwl({' '.join(points)})")
        lines.append(f"r{name} {name}_s {name} 100")
    return "\n".join(lines) + "\n"


def code_schedule(first=0, last=64, start=PI_START):
    """Codes of the data interpolator and their arrival times, for the codes first to last - 1.

    The code a quarter turn before first stands from start-up, so the step
    to first moves the edge a quarter period later and marks the latency
    beyond doubt. The sweep then ends on code last, which is only read as
    the end of the one before it (code 64 is the wrap back to code 0).
    """
    codes = [(first - 16) % 64] + list(range(first, last)) + [last % 64]
    arrivals = [start + index * PI_STEP for index in range(len(codes))]
    return codes, arrivals


def pi_deck(corner, common_mode, first, last, start):
    """Deck of one piece of the code sweep in the lane's clock tree."""
    codes, arrivals = code_schedule(first, last, start)
    stop = arrivals[-1] + 2 * PI_STEP + PI_TAIL
    deck = corner.preamble(f"interpolator phase tables at the lane's clock loads, codes {first} "
                           f"to {last - 1}")
    deck += clock_tree()
    deck += bench.supply(corner.vdd, ramp=True)
    deck += bench.clocks()
    deck += bench.reset()
    deck += (f"vlap lap_s 0 {common_mode + 0.05:.4f}\nvlan lan_s 0 {common_mode - 0.05:.4f}\n"
             "rlap lap_s lap 100\nrlan lan_s lan 100\n")
    deck += gray_pwl("pid", codes, arrivals, corner.vdd)
    deck += gray_pwl("pie", [(code + 16) % 64 for code in codes], arrivals, corner.vdd)
    deck += ("xclocks ckip ckin ckqp ckqn iref rst_n pid5 pid4 pid3 pid2 pid1 pid0 "
             "pie5 pie4 pie3 pie2 pie1 pie0 lap lan clk250 clkd clkdb clke clkeb vdd 0 lane_clocks\n")
    deck += bench.TRAN_OPTIONS
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               "save ckip ckin clkd clkdb clke clkeb clk250",
               f"tran 20p {stop:.4e} uic", "let ck = v(ckip) - v(ckin)",
               "let cd = v(clkd)", "let cdb = v(clkdb)", "let ce = v(clke)", "let ceb = v(clkeb)",
               "let c250 = v(clk250)",
               f"wrdata pi_phase_{first}.txt " + " ".join(PI_COLUMNS), "rusage totcputime",
               ".endc", ".end"]
    path = corner.folder / f"pi_phase_{first}.sp"
    path.write_text(deck + "\n".join(control) + "\n")
    return path, codes, arrivals


def pi_pieces(corner, common_mode):
    """Edge times of both interpolators, every code, at their own loads in the lane.

    pid steps one code every PI_STEP with pie sixteen codes ahead, and the
    step is a quarter of an input period longer than four periods, so
    successive codes arrive at four phases of the input clock. The clock
    tree is the lane's (lane_clocks), and the slicers' inputs are held
    100 mV apart about the LA output's common mode, so the slicers and the
    demuxes switch and load the clocks as they do in the lane. The sweep is
    cut into pieces that run side by side, each from its own start-up, and
    only the first piece starts early enough to show the word clock.
    Returns (table, codes, arrivals, codes read) for each piece.
    """
    pieces = []
    for index, (first, last) in enumerate(PI_PIECES):
        start = PI_START if index == 0 else PI_LATER_START
        pieces.append((first, last) + pi_deck(corner, common_mode, first, last, start))
    cache.run_many([(f"pi_phase_{first}", path) for first, last, path, _, _ in pieces],
                   corner.folder)

    tables = []
    for first, last, path, codes, arrivals in pieces:
        table = spice.read_table(corner.folder / f"pi_phase_{first}.txt", PI_COLUMNS)
        tables.append((table, codes, arrivals, range(first, last)))
    return tables


def run_pi(corner, common_mode):
    """Phase tables and latencies of both interpolators, and the word clock (see pi_pieces)."""
    pieces = pi_pieces(corner, common_mode)
    result = pi_tables(pieces, corner.vdd)
    first_table, _, first_arrivals, _ = pieces[0]
    result.update(word_clock(first_table, corner.vdd, first_arrivals[1]))
    return result


def word_clock(table, vdd, before):
    """clk250 against clkd while the first code stands: delay, and clkd edges from reset.

    clk250_phase counts the clkd rising edges after reset release up to the
    one that makes the first clk250 rising edge, less one.
    """
    t = table["x"]
    clkd = rising_crossings(t, table["cd"], vdd / 2)
    words = rising_crossings(t, table["c250"], vdd / 2)
    release = bench.RESET_RELEASE + 50e-12
    words = words[(words > release) & (words < before)]
    if words.size < 2:
        raise measure.MeasureError("clk250 has fewer than two rising edges before the code sweep")
    delays = []
    for word in words:
        previous = clkd[clkd < word]
        if previous.size == 0:
            raise measure.MeasureError("clk250 rises before the first clkd edge")
        delays.append(word - previous[-1])
    if np.ptp(delays) > 20e-12 or not 0 < np.median(delays) < 0.8 * bench.CLOCK_PERIOD:
        raise measure.MeasureError("clk250 does not follow clkd by one steady delay")
    first = clkd[clkd < words[0]][-1]
    count = int(np.count_nonzero((clkd > release) & (clkd <= first)))
    return {"clk250_delay_s": float(np.median(delays)), "clk250_phase": count - 1}


PI_OUTPUTS = (("data_rise", "cd", 0), ("data_fall", "cdb", 0), ("edge_rise", "ce", 16),
              ("edge_fall", "ceb", 16))


def pi_edges(pieces, vdd):
    """Rising edges of each output and of the I clock in each piece, as (edges, reference)."""
    found = []
    for table, codes, arrivals, read in pieces:
        reference = rising_crossings(table["x"], table["ck"], 0.0)
        found.append([(rising_crossings(table["x"], table[column], vdd / 2), reference)
                      for _, column, _ in PI_OUTPUTS])
    return found


def pi_latencies(pieces, vdd, found=None):
    """Shortest latency of each output over all pieces, as one whole turn would give it.

    found holds the pieces' edges from pi_edges where they are already taken.
    """
    found = pi_edges(pieces, vdd) if found is None else found
    latencies = {}
    for number, (name, _, offset) in enumerate(PI_OUTPUTS):
        samples = []
        for (table, codes, arrivals, read), outputs in zip(pieces, found):
            own = [(code + offset) % 64 for code in codes]
            samples += latency_samples(*outputs[number], own, arrivals)
        latencies[name] = shortest_latency(samples, name)
    return latencies


def pi_tables(pieces, vdd, latencies=None):
    """Phase tables of both interpolators on both edges, and their latencies, from the pieces.

    pieces holds (table, codes, arrivals, read) for each piece of the sweep.
    Every piece is read with the output's latency over all pieces (from
    pi_latencies, taken here unless given). A code that one piece ends on,
    settled, is read there rather than after the next piece's start-up jump.
    """
    found = pi_edges(pieces, vdd)
    latencies = pi_latencies(pieces, vdd, found) if latencies is None else latencies
    result = {}
    for number, (name, _, offset) in enumerate(PI_OUTPUTS):
        latency = latencies[name]
        phases, finals = {}, {}
        for (table, codes, arrivals, read), outputs in zip(pieces, found):
            own = [(code + offset) % 64 for code in codes]
            expected = [(code + offset) % 64 for code in read]
            phases.update(zip(expected, read_phases(*outputs[number], own, arrivals, latency,
                                                    expected=expected)))
            final = final_phase(*outputs[number], arrivals, latency)
            if final is not None:
                finals[own[-1]] = final

        # each piece's first code follows its start-up jump, the last code of the piece before
        # one step
        phases.update(finals)
        missing = sorted(set(range(64)) - set(phases))
        if missing:
            raise measure.MeasureError(f"{name}: no phase for codes {missing}")
        result[name + "_s"] = [phases[code] for code in range(64)]
        result[name + "_latency_s"] = latency
    return result


def phase_table(edges, reference, codes, arrivals, settled_edges=PI_SETTLED_EDGES,
                expected=range(64)):
    """Settled edge phase of every code, and the shortest retiming latency (s).

    codes[i] arrives at arrivals[i] and changes an edge some time later; in
    the lane's interpolators that time varies with the code by about a
    period. The first code has stood since start-up and the second lies a
    quarter period later, so the first two edges after arrivals[1] that lie
    within 1/16 period of that new phase anchor the search. A jump of 16
    codes, with its bits skewed, can throw the edges about for a few cycles
    before they settle there.
    Each later code whose edge steps later by more than 2/3 of a nominal
    code, from 1.5 periods before to a period after the anchor, gives one
    latency sample: the time from arrival to where the changed edge would
    have come at the old phase (the edge two before it plus two periods).
    A settling edge moves by less, and the sample does not depend on the
    size of the step. The edge just before a change can come up to 35 ps
    early (at ss) as the weights start to switch, so it neither counts as a
    step nor dates one, and no code is read on it.
    The latency is the shortest sample. Each code is read two edges before
    the next code's change where that is seen within two edges of its
    earliest place, and two edges before that place where it is not, so
    never on a changed edge unless its step is too small to see, and at
    least settled_edges edges after its own earliest change, because the
    first edges after a change have not settled. A code read twice keeps its later reading. Phases are
    in s after the reference's rising crossing, in [0, period), one for
    each code of expected in its order.
    """
    latency = shortest_latency(latency_samples(edges, reference, codes, arrivals))
    return read_phases(edges, reference, codes, arrivals, latency, settled_edges, expected), latency


def shortest_latency(samples, name="the edge"):
    """Latency from its samples, of which eight or more are needed."""
    if len(samples) < 8:
        raise measure.MeasureError(f"{name}: too few codes step visibly to find the latency")
    return float(min(samples))


def edge_phases(edges, reference):
    """Edges after the first reference edge, their phase (s) and the reference period."""
    edges = np.asarray(edges, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if edges.size < 4 or reference.size < 4:
        raise measure.MeasureError("too few clock edges to read a phase table")
    period = float(np.median(np.diff(reference)))
    edges = edges[edges > reference[0]]
    index = np.searchsorted(reference, edges, side="right") - 1
    return edges, (edges - reference[index]) % period, period


def wrap(step, period):
    """Phase step wrapped into (-period/2, period/2]."""
    return period / 2 - (period / 2 - np.asarray(step, dtype=float)) % period


def stepped_later(phase, period):
    """Edges that come more than 2/3 of a nominal code later than the edge before."""
    return np.concatenate(([False], wrap(np.diff(phase), period) > period / 96))


def seen_change(stepped, earliest, otherwise):
    """Index of a change seen within two edges of its earliest place, else earliest + otherwise."""
    seen = np.nonzero(stepped[earliest:earliest + 3])[0]
    return int(earliest + (seen[0] if seen.size else otherwise))


def settled_anchor(edges, phase, arrivals, period):
    """Index of the first of two edges after arrivals[1] within 1/16 period of the new phase."""
    standing = np.nonzero(edges <= arrivals[1])[0]
    if standing.size == 0:
        raise measure.MeasureError("no edge before the first code step")
    target = (phase[standing[-1]] + period / 4) % period
    near = np.abs(wrap(phase - target, period)) < period / 16
    first = np.nonzero(near[:-1] & near[1:] & (edges[:-1] > arrivals[1]))[0]
    if first.size == 0:
        raise measure.MeasureError("the edge never settled a quarter period after the first code")
    return int(first[0])


def latency_samples(edges, reference, codes, arrivals):
    """Retiming latency samples of a stepped-code run (see phase_table)."""
    if len(codes) != len(arrivals) or len(codes) < 3:
        raise measure.MeasureError("codes and arrivals must match, three or more")
    edges, phase, period = edge_phases(edges, reference)
    stepped = stepped_later(phase, period)
    arrivals = np.asarray(arrivals, dtype=float)

    # quarter-period step out of the first code, which has stood since start-up
    anchor = edges[settled_anchor(edges, phase, arrivals, period)] - arrivals[1]

    # codes that step visibly
    samples = []
    for arrival in arrivals[2:]:
        window = (edges > arrival + anchor - 1.5 * period) & (edges < arrival + anchor + period)
        visible = np.nonzero(stepped & window)[0]
        if visible.size and visible[0] >= 2:
            samples.append(float(edges[visible[0] - 2] + 2 * period - arrival))
    return samples


def change_indices(edges, arrivals, latency, period):
    """Index of the first edge that can show each code; the first code's is 0.

    An edge can show a code when the edge two before it, plus two periods,
    lies at or after the code's arrival plus the latency, as the latency
    samples are taken. The edge just before is not used, because it can
    come early as the weights start to switch. Edges a period apart differ
    by a period here, so a quarter period of margin takes in a few ps of
    settling on the edge that set the shortest latency.
    """
    times = np.asarray(arrivals, dtype=float) + latency - 2 * period - period / 4
    changes = np.searchsorted(edges, times) + 2
    changes[0] = 0
    return changes


def read_indices(phase, changes, period):
    """Edge on which each code but the last is read (see phase_table).

    A code is read two edges before the next code's change, so never on the
    early edge before it. Where the next change is not seen within two
    edges of its earliest place, its earliest place stands for it.
    """
    stepped = stepped_later(phase, period)
    return [seen_change(stepped, following, 0) - 2 for following in changes[1:]]


def read_phases(edges, reference, codes, arrivals, latency, settled_edges=PI_SETTLED_EDGES,
                expected=range(64)):
    """Phase of each code of expected, read with the given latency (see phase_table)."""
    edges, phase, period = edge_phases(edges, reference)
    changes = change_indices(edges, arrivals, latency, period)
    reads = read_indices(phase, changes, period)
    phases = {}
    for position in range(len(codes) - 1):
        read = reads[position]
        if read - changes[position] < settled_edges or changes[position + 1] >= edges.size:
            raise measure.MeasureError(f"code {codes[position]}: fewer than {settled_edges} "
                                       "edges between its change and the next")
        phases[codes[position]] = float(phase[read])
    missing = sorted(set(expected) - set(phases))
    if missing:
        raise measure.MeasureError(f"no phase for codes {missing}")
    return [phases[code] for code in expected]


def final_phase(edges, reference, arrivals, latency, settled_edges=PI_SETTLED_EDGES):
    """Phase of the last code of a run on its last whole edge, or None if it may not have settled.

    The last code is one step from the code before it, so this reading is
    cleaner than the one after a piece's start-up jump.
    """
    edges, phase, period = edge_phases(edges, reference)
    last = edges.size - 2
    if last < last_change(edges, phase, arrivals, latency, period) + settled_edges:
        return None
    return float(phase[last])


def last_change(edges, phase, arrivals, latency, period):
    """Index of the last code's change: seen within two edges of its earliest place, or the latest."""
    earliest = change_indices(edges, arrivals, latency, period)[-1]
    return seen_change(stepped_later(phase, period), earliest, 2)


def rising_crossings(t, v, level):
    t = np.asarray(t)
    v = np.asarray(v)
    above = v > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if index.size == 0:
        return np.array([])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def falling_crossings(t, v, level):
    return rising_crossings(t, -np.asarray(v), -level)


def parameters(corner):
    """Run every block run of the corner and return the model's parameters."""
    print("front end ac at 8 boost codes, DAC at codes 0, 32 and 63", flush=True)
    freqs, h_ctle, h_la, z_in, c_tx, operating = run_ac(corner)
    print("la static transfer", flush=True)
    la_x, la_y = run_la_dc(corner, operating["ctle_cm_v"])
    print("slicer aperture and offset", flush=True)
    aperture_s, offset_v = run_slicer(corner, operating["la_cm_v"])
    print("interpolator phase tables, 64 codes on both edges", flush=True)
    pi = run_pi(corner, operating["la_cm_v"])
    step, zero = dac_steps(operating)
    return {
        "format": params.FORMAT,
        "generated": (f"generated by python3 -m benches.corner from the block runs at corner "
                      f"{corner.name}; make params copies the tt file"),
        "corner": {"name": corner.name, "vdd_v": corner.vdd, "temp_c": corner.temp},
        "ac": {"freqs_hz": freqs,
               "ctle_re": [h_ctle[code].real for code in range(8)],
               "ctle_im": [h_ctle[code].imag for code in range(8)],
               "la_re": h_la.real, "la_im": h_la.imag,
               "zin_re": z_in.real, "zin_im": z_in.imag, "c_tx_f": c_tx},
        "la_static": {"x_v": la_x, "y_v": la_y},
        "slicer": {"names": list(params.SLICERS), "aperture_s": [aperture_s] * 4,
                   "offset_v": [offset_v] * 4},
        "dac": {"step_v": step, "zero_v": zero},
        "pi": {key: pi[key] for key in ("data_rise_s", "data_fall_s", "edge_rise_s", "edge_fall_s")}
        | {"data_latency_s": pi["data_rise_latency_s"], "edge_latency_s": pi["edge_rise_latency_s"]},
        "word": {"clk250_delay_s": pi["clk250_delay_s"], "clk250_phase": pi["clk250_phase"]},
        "operating": operating,
    }
