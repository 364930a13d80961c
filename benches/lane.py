"""Transistor lane through pads and channel"""

import numpy as np

from benches import bench, frontend, measure, spice
from channel import prbs, rlgc
from benches.corner_env import ROOT

UI = 500e-12
WORD = 8 * UI
TX_START = 1e-9
SETTLE = 8e-9
# The CTLE stages' own tail lines (vbl) are the slowest bias lines after the supply ramp, and the
# CTLE output envelope follows them. On the short channel the envelope comes within 1 % of its
# final value at 53.4 ns at tt, 70.4 ns at ss and 47.3 ns at ff (make startup CORNER=C
# STARTUP_STOP_NS=100 on commit e724275); the window starts at the slowest, rounded up to a word.
CTLE_SETTLED = 72e-9
COMPARE_WORDS = 32
LANE_PIECES = 1
PIECE_WORDS = COMPARE_WORDS // LANE_PIECES
WORD_BITS = 8
FLUSH = 4e-9
STEP = 20e-12

# demux lines from oldest to newest bit of a word
ORDER_OLDEST_FIRST = (0, 1, 2, 3)


# waveforms that a lane deck writes, in the order of its columns
WAVES = ["la", "ctle", "clk250", "clkd", "idd", "rail"] + bench.WORD_LINES

def compare_window(channel_name, window_words=PIECE_WORDS):
    """Start and stop of one piece's compared words, and the end of its run.

    The first word follows both the channel's delay with SETTLE of the
    pattern behind it and the CTLE's settling from the supply ramp.
    """
    first = max(TX_START + rlgc.delay(channel_name) + SETTLE, CTLE_SETTLED)
    last = first + window_words * WORD
    return first, last, last + FLUSH


def write_deck(corner, channel_name, boost, offset, pid, pie, piece=0,
               window_words=PIECE_WORDS, pattern=prbs.prbs7, skip=None):
    """Whole lane deck of one piece with the transmitter, pads, channel legs and codes.

    The compared words are cut into LANE_PIECES runs of the same window,
    side by side. Piece k's transmitter starts k * PIECE_WORDS words into
    the PRBS7 stream, so its window holds the bits that one long run would
    compare k * PIECE_WORDS words later, on the same word clock. The sweeps
    set the window's words, the pattern and the bits skipped themselves.
    """
    first, last, stop = compare_window(channel_name, window_words)
    if skip is None:
        skip = piece * PIECE_WORDS * WORD_BITS
    bit_count = int(np.ceil((stop - TX_START) / UI)) + 8
    bits = pattern(bit_count + skip)[skip:]
    tx_file = corner.folder / f"tx_{piece}.sp"
    sent, centres = prbs.write_source(tx_file, bits, start=TX_START)

    deck = corner.preamble(f"flatgain_rx lane, {channel_name} channel, piece {piece}")
    deck += f".include {tx_file}\n"
    channel_file = ROOT / "build/channel" / (channel_name + ".sp")
    deck += f".include {channel_file}\n"
    deck += bench.supply(corner.vdd, ramp=True, package=True)
    deck += bench.clocks()
    deck += bench.codes(boost, offset, pid, pie)
    deck += bench.reset()
    deck += bench.pads("transmit", "txp", "txn", "vddtx")
    deck += bench.channel_legs(corner.folder, channel_name, channel_file, corner.vdd)
    deck += bench.pads("receive", "rxp", "rxn", "vdd")
    deck += bench.lane()
    deck += bench.TRAN_OPTIONS

    names = WAVES
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               f"tran {STEP:.3e} {stop:.4e} uic",
               "let la = v(lap) - v(lan)", "let ctle = v(xlane.xfront.ctp) - v(xlane.xfront.ctn)",
               "let idd = -i(vdd)", "let rail = v(vdd)", "let clkd = v(xlane.clkd)"]
    control += [f"let {line} = v({line})" for line in bench.WORD_LINES]
    control += ["linearize la ctle clk250 clkd idd rail " + " ".join(bench.WORD_LINES),
                f"wrdata lane_{piece}.txt " + " ".join(names), ".endc", ".end"]
    path = corner.folder / f"lane_{channel_name}_{piece}.sp"
    path.write_text(deck + "\n".join(control) + "\n")
    return path, names, sent


def word_bits(table, vdd, first, last):
    """Bits of the data lines at each clk250 rising edge in [first, last)."""
    edges = measure.rising_crossings(table["x"], table["clk250"], vdd / 2)
    edges = edges[(edges >= first) & (edges < last)]
    if edges.size < 2:
        raise measure.MeasureError("clk250 has fewer than two rising edges in the window")
    stream = []
    for edge in edges:
        sample = {line: float(np.interp(edge, table["x"], table[line])) > vdd / 2
                  for line in bench.WORD_LINES}
        for position in ORDER_OLDEST_FIRST:
            stream.append(int(sample[f"d0_{position}"]))
            stream.append(int(sample[f"d1_{position}"]))
    return np.array(stream), edges


def word_lines(table, vdd, first, last):
    """The 16 lines (bench.WORD_LINES order) at each clk250 rising edge in [first, last)."""
    edges = measure.rising_crossings(table["x"], table["clk250"], vdd / 2)
    edges = edges[(edges >= first) & (edges < last)]
    if edges.size < 2:
        raise measure.MeasureError("clk250 has fewer than two rising edges in the window")
    lines = np.array([[int(np.interp(edge, table["x"], table[line]) > vdd / 2)
                       for line in bench.WORD_LINES] for edge in edges])
    return edges, lines


def edge_order_violations(lines):
    """Edge bits that match neither data bit beside them in the demux order.

    e0_k lies between d0_k and d1_k, e1_k between d1_k and d0_(k+1), and
    e1_3 before the next word's d0_0. An edge sample on a transition takes
    one of its neighbours and elsewhere both, so any other value means the
    edge lines are out of order.
    """
    lines = np.asarray(lines)
    if lines.ndim != 2 or lines.shape[1] != 16 or lines.shape[0] < 2:
        raise measure.MeasureError("need two or more words of 16 lines")
    index = {name: position for position, name in enumerate(bench.WORD_LINES)}
    count = 0
    for word, following in zip(lines[:-1], lines[1:]):
        for k in range(4):
            after = word[index[f"d0_{k + 1}"]] if k < 3 else following[index["d0_0"]]
            pairs = ((word[index[f"e0_{k}"]], word[index[f"d0_{k}"]], word[index[f"d1_{k}"]]),
                     (word[index[f"e1_{k}"]], word[index[f"d1_{k}"]], after))
            count += sum(1 for edge, before, later in pairs if edge not in (before, later))
    return count


def crossings(t, v, level):
    """Times where v crosses level in either direction."""
    t = np.asarray(t)
    v = np.asarray(v) - level
    index = np.nonzero(np.signbit(v[:-1]) != np.signbit(v[1:]))[0]
    fraction = v[index] / (v[index] - v[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def word_timing(table, vdd, first, last):
    """Least setup and hold of the 16 lines about clk250's rising edges (s).

    Setup runs from a line's change to the next rising edge, hold from the
    previous rising edge to the change.
    """
    edges = measure.rising_crossings(table["x"], table["clk250"], vdd / 2)
    if edges.size < 2:
        raise measure.MeasureError("clk250 has fewer than two rising edges")
    setup, hold = [], []
    for line in bench.WORD_LINES:
        for change in crossings(table["x"], table[line], vdd / 2):
            if not first <= change < last:
                continue
            after = edges[edges > change]
            before = edges[edges <= change]
            if after.size and before.size:
                setup.append(after[0] - change)
                hold.append(change - before[-1])
    if not setup:
        raise measure.MeasureError("no line changed inside the window")
    return min(setup), min(hold)


def word_change_delays(table, vdd, first, last):
    """Least and greatest delay from clk250's falling edge to a change of the 16 lines (s).

    Each change inside [first, last) is timed from the falling edge nearest
    to it, so a line that changes just ahead of the edge gives a negative
    delay.
    """
    falls = measure.falling_crossings(table["x"], table["clk250"], vdd / 2)
    if falls.size < 2:
        raise measure.MeasureError("clk250 has fewer than two falling edges")
    delays = []
    for line in bench.WORD_LINES:
        for change in crossings(table["x"], table[line], vdd / 2):
            if first <= change < last:
                delays.append(change - falls[np.argmin(np.abs(falls - change))])
    if not delays:
        raise measure.MeasureError("no line changed inside the window")
    return min(delays), max(delays)


def evaluate(corner, tables, sents, channel_name, window_words=PIECE_WORDS):
    """Errors, bits, eye and energy from the finished pieces of a lane run."""
    first, last, _ = compare_window(channel_name, window_words)
    start = TX_START + np.ceil((first - TX_START) / UI) * UI
    n_ui = int((last - start) / UI) - 1
    errors = bits = words = violations = 0
    la_rows, ctle_rows, supply, clock, setups, holds, pieces = [], [], [], [], [], [], []
    rails, peaks = [], []
    changes = []
    for table, sent in zip(tables, sents):
        received, edges = word_bits(table, corner.vdd, first, last)
        result = measure.compare_bits(np.asarray(sent[:127]), received)
        errors += result["errors"]
        bits += result["bits"]
        words += int(edges.size)

        # LA and CTLE output on the transmitter's bit grid, for one eye over the pieces
        la_rows.append(measure.fold(table["x"], table["la"], start, n_ui))
        ctle_rows.append(measure.fold(table["x"], table["ctle"], start, n_ui))

        inside = (table["x"] >= first) & (table["x"] < last)
        supply.append(table["idd"][inside])

        # die rail behind the package: over the window, and its peak from the ramp on
        rails.append(measure.supply_span(table["x"], table["rail"], first, last))
        peaks.append(measure.supply_span(table["x"], table["rail"], 0.0, last)[1])

        setup, hold = word_timing(table, corner.vdd, first, last)
        setups.append(setup)
        holds.append(hold)
        changes.extend(word_change_delays(table, corner.vdd, first, last))
        line_edges, lines = word_lines(table, corner.vdd, first, last)
        violations += edge_order_violations(lines)
        data_clock = measure.rising_crossings(table["x"], table["clkd"], corner.vdd / 2)
        word_clkd = [float(data_clock[data_clock < edge][-1]) for edge in line_edges]
        pieces.append({"line_edges": line_edges, "word_clkd": np.array(word_clkd),
                       "lines": lines})

        # data-clock rising edges inside the window, in the UI
        inside_clock = data_clock[(data_clock >= first) & (data_clock < last)]
        if inside_clock.size < 2:
            raise measure.MeasureError("clkd has fewer than two rising edges in the window")
        clock.append(inside_clock)

    # every piece's transmitter runs the same PRBS7 period from its own start
    period = np.asarray(sents[0][:127])
    eye = measure.eye_of(la_rows, sent=period)
    ctle = measure.eye_of(ctle_rows, sent=period)
    energy = corner.vdd * float(np.mean(np.concatenate(supply))) * UI
    clock = np.concatenate(clock)
    sample = float(np.angle(np.mean(np.exp(2j * np.pi * (clock - TX_START) / UI)))) / (2 * np.pi) * UI % UI

    return {
        "word_setup_ns": min(setups) * 1e9,
        "word_hold_ns": min(holds) * 1e9,
        "word_change_min_ns": min(changes) * 1e9,
        "word_change_max_ns": max(changes) * 1e9,
        "errors": errors,
        "bits": bits,
        "eye_height_mvppd": eye["height"] * 1e3,
        "eye_width_ui": eye["width"],
        "ctle_eye_height_mvppd": ctle["height"] * 1e3,
        "ctle_eye_width_ui": ctle["width"],
        "eye_centre": (start + eye["centre"] - TX_START) % UI,
        "sample": sample,
        "energy_pj_per_bit": energy * 1e12,
        "vdd_ripple_mvpp": max(high - low for low, high in rails) * 1e3,
        "vdd_min_v": min(low for low, _ in rails),
        "vdd_peak_v": max(peaks),
        "words": words,
        "edge_order_violations": violations,
        "pieces": pieces,
    }


def run(corner, channel_name, boost, offset, pid, pie):
    """The lane deck's pieces side by side, then their evaluation."""
    decks = [write_deck(corner, channel_name, boost, offset, pid, pie, piece)
             for piece in range(LANE_PIECES)]
    print(f"lane run: {channel_name} channel, boost {boost}, offset {offset}, pid {pid}, pie {pie}, "
          f"{LANE_PIECES} pieces of {PIECE_WORDS} words side by side", flush=True)
    spice.run_many([path for path, _, _ in decks], corner.folder)
    tables = [spice.read_table(corner.folder / f"lane_{piece}.txt", names)
              for piece, (_, names, _) in enumerate(decks)]
    return evaluate(corner, tables, [sent for _, _, sent in decks], channel_name)
