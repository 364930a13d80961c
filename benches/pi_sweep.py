"""Interpolator code sweep in the lane's clock tree"""

from typing import NamedTuple

import numpy as np

from benches import bench, measure, spice
from benches.corner_env import ROOT

CODES = 64
STEP_PERIODS = 3
# Without the package the clocks ran from about 12 ns at ss_cold and ss_bcs, and the phase still
# crept by 2 to 3 ps a ns at 16 ns (ss_bcs). Through the package clke at ss_cold drifts up to
# 50 ns and from 48 ns misses its code steps, so a later start does not mend it (pending row
# crossed_lane_ss_cold).
START = 22e-9
TAIL_PERIODS = STEP_PERIODS + 6
PIECES = ((0, 32), (32, 64))
ARRIVAL = 200e-12
LAUNCH_GUARD = 50e-12
BIT_SKEW = 12e-12
BIT_EDGE = 50e-12
# A looser relative tolerance than the lane's costs 29 % less run time and moves the tables by
# 0.8 ps on average and 1.7 ps at most against reltol=3e-3 (codes 0 to 32 at tt).
OPTIONS = ".options reltol=1e-2 klu\n"
# The code sequencer's XSPICE gates make ngspice lower trtol to 1; the default of 7 costs 11 %
# less run time and moves the phase tables by 0.4 to 0.8 ps rms and 1.6 ps at most (codes 0 to
# 32 at tt); a maximum step of 40 ps instead of 20 moved them by 3 to 5 ps rms.
TRTOL = "set xtrtol=7"
COLUMNS = ["ck", "cd", "cdb", "ce", "ceb", "c250"] + [f"p{bit}" for bit in range(6)]

# output, table column, phase table and code offset of each interpolator output
OUTPUTS = (("clkd", "cd", "data_rise", 0), ("clkdb", "cdb", "data_fall", 0),
           ("clke", "ce", "edge_rise", 16), ("clkeb", "ceb", "edge_fall", 16))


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
    body = [line for line in blocks["lane_rx"] if not line.lower().startswith("xfront")]
    body += [line for line in blocks["rx_front"]
             if line.lower().startswith("xs") or (line.lower().startswith("cw")
                                                   and line.split()[1] in ("lap", "lan"))]
    if not any(line.lower().startswith("xbias") for line in body):
        raise measure.MeasureError("lane_rx no longer holds the bias cell")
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


def bits(value):
    return [(value >> position) & 1 for position in range(6)]


def sequencer(first, start, vdd):
    """Bench logic that steps pid from first, and pie sixteen codes ahead, on clkd.

    clkd is sensed without load, and everything below is clocked on it. A
    ring of STEP_PERIODS flip-flops ticks once every STEP_PERIODS edges, and
    from start on each tick steps a binary counter for each interpolator.
    The Gray code drives the code pins through 100 ohm with BIT_EDGE edges,
    bit b ARRIVAL + b * BIT_SKEW after the clkd edge, as from the logic's
    flip-flops behind unmatched wires. Every code then reaches each
    interpolator at one phase of its own clock, so its latency is a whole
    number of edges. The counters step on to the end of the run, past the
    piece's last code.
    """
    flop = "d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12"
    lines = ["* code sequencer on clkd",
             f".model sense adc_bridge(in_low={vdd / 2 - 0.05:.3f} in_high={vdd / 2 + 0.05:.3f} "
             "rise_delay=1e-12 fall_delay=1e-12)",
             ".model gate_and d_and(rise_delay=1e-12 fall_delay=1e-12)",
             ".model gate_xor d_xor(rise_delay=1e-12 fall_delay=1e-12)",
             f".model drive dac_bridge(out_low=0 out_high={vdd:.3f} out_undef={vdd / 2:.3f} "
             f"t_rise={BIT_EDGE:.3e} t_fall={BIT_EDGE:.3e})",
             f".model flop_0 {flop} ic=0)", f".model flop_1 {flop} ic=1)",
             f"ven step_en 0 pwl(0 0 {start:.4e} 0 {start + 10e-12:.4e} {vdd:.3f})",
             "asense_clk [clkd] [clk_d] sense", "asense_en [step_en] [en_d] sense",
             "aen_sync en_d clk_d NULL NULL en_s NULL flop_0"]

    # ring of one tick every STEP_PERIODS edges
    for index in range(STEP_PERIODS):
        lines.append(f"aring{index} ring{(index - 1) % STEP_PERIODS} clk_d NULL NULL ring{index} "
                     f"NULL flop_{int(index == 0)}")
    lines.append("astep [ring0 en_s] step gate_and")

    for prefix, code in (("pid", first % CODES), ("pie", (first + 16) % CODES)):
        initial = bits(code)
        for position in range(6):
            lines.append(f".model {prefix}_delay{position} d_buffer(rise_delay="
                         f"{ARRIVAL + position * BIT_SKEW:.4e} fall_delay="
                         f"{ARRIVAL + position * BIT_SKEW:.4e})")

        # synchronous binary counter, stepping where step is set
        for position in range(6):
            carry = " ".join(["step"] + [f"{prefix}_b{index}" for index in range(position)])
            if position == 0:
                lines.append(f"a{prefix}_c0 [step step] {prefix}_c0 gate_and")
            else:
                lines.append(f"a{prefix}_c{position} [{carry}] {prefix}_c{position} gate_and")
            lines.append(f"a{prefix}_t{position} [{prefix}_b{position} {prefix}_c{position}] "
                         f"{prefix}_n{position} gate_xor")
            lines.append(f"a{prefix}_b{position} {prefix}_n{position} clk_d NULL NULL "
                         f"{prefix}_b{position} NULL flop_{initial[position]}")

        # Gray code to the pins
        for position in range(6):
            if position < 5:
                lines.append(f"a{prefix}_g{position} [{prefix}_b{position} "
                             f"{prefix}_b{position + 1}] {prefix}_g{position} gate_xor")
            else:
                lines.append(f"a{prefix}_g5 [{prefix}_b5 {prefix}_b5] {prefix}_g5 gate_and")
            lines.append(f"a{prefix}_d{position} {prefix}_g{position} {prefix}_s{position} "
                         f"{prefix}_delay{position}")
            lines.append(f"a{prefix}_v{position} [{prefix}_s{position}] [{prefix}{position}_v] "
                         "drive")
            lines.append(f"r{prefix}{position} {prefix}{position}_v {prefix}{position} 100")
    return "\n".join(lines) + "\n"


def schedule(first, last):
    """Codes of one piece: first stands from start-up, then one step a code up to last."""
    return [code % CODES for code in range(first, last + 1)]


def deck(corner, common_mode, first, last, start):
    """Deck of one piece of the code sweep."""
    steps = last - first
    stop = start + (steps * STEP_PERIODS + TAIL_PERIODS) * bench.CLOCK_PERIOD
    text = corner.preamble(f"interpolator phase tables at the lane's clock loads, codes {first} "
                           f"to {last}")
    text += clock_tree()
    text += bench.supply(corner.vdd, ramp=True, package=True)
    text += bench.clocks()
    text += bench.reset()
    text += (f"vlap lap_s 0 {common_mode + 0.05:.4f}\nvlan lan_s 0 {common_mode - 0.05:.4f}\n"
             "rlap lap_s lap 100\nrlan lan_s lan 100\n")
    text += sequencer(first, start, corner.vdd)
    text += ("xclocks ckip ckin ckqp ckqn iref rst_n pid5 pid4 pid3 pid2 pid1 pid0 "
             "pie5 pie4 pie3 pie2 pie1 pie0 lap lan clk250 clkd clkdb clke clkeb vdd 0 "
             "lane_clocks\n")
    text += OPTIONS
    control = [".control", TRTOL, "set wr_singlescale", "set wr_vecnames",
               "save ckip ckin clkd clkdb clke clkeb clk250 "
               + " ".join(f"pid{bit}" for bit in range(6)),
               f"tran 20p {stop:.4e} uic", "let ck = v(ckip) - v(ckin)",
               "let cd = v(clkd)", "let cdb = v(clkdb)", "let ce = v(clke)", "let ceb = v(clkeb)",
               "let c250 = v(clk250)"]
    control += [f"let p{bit} = v(pid{bit})" for bit in range(6)]
    control += [f"wrdata pi_phase_{first}.txt " + " ".join(COLUMNS), "rusage totcputime",
                ".endc", ".end"]
    path = corner.folder / f"pi_phase_{first}.sp"
    path.write_text(text + "\n".join(control) + "\n")
    return path


def decks(corner, common_mode):
    """Decks of every piece, as (path, first code, last code)."""
    return [(deck(corner, common_mode, first, last, START), first, last) for first, last in PIECES]


class Piece(NamedTuple):
    """One piece of the sweep: its table, its codes and, for each step after the first code,
    the arrival at the pins and the clkd edge that launched it; reference holds the I clock's
    rising crossings."""
    table: dict
    codes: list
    arrivals: list
    launches: np.ndarray
    reference: np.ndarray


def piece(table, codes, vdd):
    """A piece of the sweep from its table, with its arrivals, launches and reference taken once."""
    times = arrivals(table, codes, vdd)
    return Piece(table, codes, times, launches_of(table, times, vdd),
                 measure.rising_crossings(table["x"], table["ck"], 0.0))


def read_pieces(corner, made):
    """The pieces after their runs."""
    return [piece(spice.read_table(corner.folder / f"pi_phase_{first}.txt", COLUMNS),
                  schedule(first, last), corner.vdd) for _, first, last in made]


def arrivals(table, codes, vdd):
    """Time at which each code of the piece reached the data interpolator's pins.

    The first code stands from start-up (time 0). Each step flips one Gray
    bit, and the pins must hold the Gray code of each code in turn. The
    sequencer steps on past the piece's last code, so later flips are left.
    """
    t = table["x"]
    flips = []
    for bit in range(6):
        wave = table[f"p{bit}"]
        if (wave[0] > vdd / 2) != bool(bench.gray(codes[0]) >> bit & 1):
            raise measure.MeasureError(f"pid bit {bit} does not start at code {codes[0]}")
        flips += [(time, bit) for time in measure.rising_crossings(t, wave, vdd / 2)]
        flips += [(time, bit) for time in measure.falling_crossings(t, wave, vdd / 2)]
    flips.sort()
    if len(flips) < len(codes) - 1:
        raise measure.MeasureError(f"{len(flips)} code bit changes for {len(codes) - 1} steps")
    times = [0.0]
    for (time, bit), previous, code in zip(flips, codes[:-1], codes[1:]):
        if bench.gray(previous) ^ bench.gray(code) != 1 << bit:
            raise measure.MeasureError(f"the step to code {code} flipped bit {bit}")
        times.append(float(time))
    return times


def wrap(step, period):
    """Phase step wrapped into (-period/2, period/2]."""
    return period / 2 - (period / 2 - np.asarray(step, dtype=float)) % period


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


def launched(edges, launches):
    """Index of each output's first edge after the clkd edge that launched a code.

    The other outputs' edges lie a quarter period or more from clkd's, so
    an edge later than the launching clkd edge by LAUNCH_GUARD is the next
    one whatever the output.
    """
    return np.searchsorted(edges, np.asarray(launches, dtype=float) + LAUNCH_GUARD)


def launches_of(table, arrivals, vdd):
    """The clkd rising edge before each step's arrival, which launched it."""
    clkd = measure.rising_crossings(table["x"], table["cd"], vdd / 2)
    index = np.searchsorted(clkd, arrivals[1:]) - 1
    if clkd.size == 0 or np.any(index < 0):
        raise measure.MeasureError("a code step arrives before the first clkd edge")
    return clkd[index]


def show_edges(edges, phase, period, firsts):
    """Edge that shows each step and edge that each code is read on, as indices into the edges.

    A step shows on the first edge at or after its launch's first edge that
    moves later by a quarter of a nominal code from the old code's standing
    phase, or earlier by as much on two edges in a row. Where the weights
    switch just before a crossing, that edge moves by only part of the step
    and the next edge by the rest, so the first edge that moves at all is
    taken, not the one that moves most. A code is
    read on the edge after it shows, or on the one after that where the
    phase still moves more into that edge than out of it (the 8-unit group
    can switch late at slow corners and overshoot), but never on an edge at
    which the next code can show. The piece's first code has stood since
    start-up and is read on the edge before the first step shows.
    """
    firsts = np.asarray(firsts, dtype=int)
    first = int(firsts[0])
    if first < 4 or firsts[-1] + STEP_PERIODS >= edges.size:
        raise measure.MeasureError("the run does not hold the edges around every step")
    if STEP_PERIODS < 3:
        raise measure.MeasureError("a code needs three edges to be read clear of both switchings")
    threshold = 0.25 * period / CODES
    standing = phase[first - 1]
    if np.any(np.abs(wrap(phase[first - 3:first] - standing, period)) > threshold):
        raise measure.MeasureError("the start-up code does not stand still over the three edges "
                                   "before the first step")

    # Bound each step by the earliest that the next can show, which is the piece's shortest
    # show after a launch. A first search without the bound finds it; the bound then keeps a
    # step that never shows from taking the next step's edge.
    shows, _ = search_shows(phase, period, firsts, threshold, None)
    earliest = int(np.min(shows - firsts))
    return search_shows(phase, period, firsts, threshold, earliest)


def search_shows(phase, period, firsts, threshold, earliest):
    """Show and read edges of every step, each show searched up to earliest edges past the next
    step's launch, or 3 * STEP_PERIODS + 2 edges past its own where earliest is None."""
    shows, reads = [], [int(firsts[0]) - 1]
    for index, launch in enumerate(firsts):
        launch = int(launch)
        standing = phase[reads[-1]]
        start = max(launch, reads[-1] + 1)
        following = int(firsts[index + 1]) if index + 1 < len(firsts) else launch + STEP_PERIODS
        stop = launch + 3 * STEP_PERIODS + 2 if earliest is None else following + earliest
        stop = min(stop, phase.size)

        # An edge can come early just before a change, so an edge that moves back shows a step
        # only where the edge after it stays back too.
        move = wrap(phase[start:stop + 1] - standing, period)
        moved = [start + place for place in range(stop - start)
                 if move[place] > threshold
                 or (move[place] < -threshold and place + 1 < move.size
                     and move[place + 1] < -threshold)]
        if not moved:
            raise measure.MeasureError(f"step {index + 1} of the piece does not show before the "
                                       "next step can")
        show = moved[0]
        if show + 2 >= phase.size:
            raise measure.MeasureError("the run ends before the last code has settled")
        shows.append(show)

        # read one edge later only where that edge is clear of the next step
        into = abs(wrap(phase[show + 1] - phase[show], period))
        out = abs(wrap(phase[show + 2] - phase[show + 1], period))
        clear = index + 1 == len(firsts) or show + 2 < following + (earliest or 0)
        reads.append(show + 1 + int(into > out and clear))
    reads[0] = shows[0] - 1
    return np.asarray(shows), np.asarray(reads)


class Reads(NamedTuple):
    """Edges of one output over a piece, their phases, the reference period, and for each step
    the first edge after its launch, the edge that shows it and the edge it is read on (reads
    starts with the start-up code's)."""
    edges: np.ndarray
    phase: np.ndarray
    period: float
    firsts: np.ndarray
    shows: np.ndarray
    reads: np.ndarray


def read_edges(edges, reference, launches):
    """Where each code of a piece shows and is read, as indices into the output's edges."""
    edges, phase, period = edge_phases(edges, reference)
    firsts = launched(edges, launches)
    shows, reads = show_edges(edges, phase, period, firsts)
    if shows[-1] + STEP_PERIODS - 1 >= edges.size:
        raise measure.MeasureError("the run ends before the last code has settled")
    return Reads(edges, phase, period, firsts, shows, reads)


def tables(pieces, vdd):
    """Phase tables of both interpolators on both edges and their latencies, from the pieces.

    Every code is read after a one-code step. The code a piece starts on
    has stood since start-up and is read at the end of the piece before.
    A code's latency is the time from its arrival to the first clkd or clke
    edge that shows it, less half a period: the model applies a code on the
    first edge at least that long after it arrives, so an arrival up to half
    a period either side of the bench's takes effect on the same edge. The
    edges from launch to show may differ between codes by less than a step,
    or a step's show could be the next step's.
    """
    result = {}
    for output, column, key, offset in OUTPUTS:
        phases, latencies, counts = {}, {}, []
        for part in pieces:
            own = [(code + offset) % CODES for code in part.codes]
            edges = measure.rising_crossings(part.table["x"], part.table[column], vdd / 2)
            found = read_edges(edges, part.reference, part.launches)
            delays = found.edges[found.shows] - np.asarray(part.arrivals[1:], dtype=float)
            phases.update((code, float(found.phase[read]))
                          for code, read in zip(own[1:], found.reads[1:]))
            latencies.update((code, float(delay) - bench.CLOCK_PERIOD / 2)
                             for code, delay in zip(own[1:], delays))
            counts += list(found.shows - found.firsts)
        if counts and max(counts) - min(counts) >= STEP_PERIODS:
            raise measure.MeasureError(f"{output}: codes show {min(counts)} to {max(counts)} "
                                       f"edges after their launch, a spread of a whole step of "
                                       f"{STEP_PERIODS} edges")
        missing = sorted(set(range(CODES)) - set(phases))
        if missing:
            raise measure.MeasureError(f"{output}: no phase for codes {missing}")
        result[key + "_s"] = [phases[code] for code in range(CODES)]
        result[key + "_latency_s"] = [latencies[code] for code in range(CODES)]
    return result


def word_clock(table, vdd, before):
    """clk250 against clkd while the first code stands: delay, and clkd edges from reset.

    clk250_phase counts the clkd rising edges after reset release up to the
    one that makes the first clk250 rising edge, less one. The delay is that
    of the last three clk250 edges, which must agree within 20 ps.
    """
    t = table["x"]
    clkd = measure.rising_crossings(t, table["cd"], vdd / 2)
    words = measure.rising_crossings(t, table["c250"], vdd / 2)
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
    # the first edges come while the clocks still start up, so the delay is taken on the last ones
    steady = delays[-3:]
    if np.ptp(steady) > 20e-12 or not 0 < np.median(steady) < 0.8 * bench.CLOCK_PERIOD:
        raise measure.MeasureError("clk250 does not follow clkd by one steady delay")
    first = clkd[clkd < words[0]][-1]
    count = int(np.count_nonzero((clkd > release) & (clkd <= first)))
    return {"clk250_delay_s": float(np.median(steady)), "clk250_phase": count - 1}
