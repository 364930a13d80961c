"""Lane start-up and settling"""

import argparse
import math
import sys

import numpy as np

from benches import bench, lane, measure, spice
from benches.corner_env import Corner

STOP = 60e-9
# final value: the mean over the run's last 8 ns
FINAL_SPAN = 8e-9
BANDS = (0.01, 0.002)
# Levels are averaged over one clk250 period, which takes out the ripple of the clocks and
# most of the data's. A differential signal's envelope is its largest magnitude over 16 UI.
AVERAGE_WINDOW = 4e-9
ENVELOPE_WINDOW = 8e-9

# offset DAC switches by the output that each one feeds
DAC_TO_OUTN = ("xm2", "xm5", "xm8", "xm11", "xm14", "xm17")
DAC_TO_OUTP = ("xm3", "xm6", "xm9", "xm12", "xm15", "xm18", "xm21")
DAC = "xlane.xfront.xdac"
CTLE = "xlane.xfront.xctle"

# saved signals: name, ngspice expression, level or envelope, what it is
SIGNALS = [
    ("iref", "v(iref)", "level", "reference input of the bias cell"),
    ("vbn", "v(xlane.vbn)", "level", "bias cell NMOS output, every tail's gate line"),
    ("vbp", "v(xlane.vbp)", "level", "bias cell PMOS mirror line"),
    ("vbl1", f"v({CTLE}.x1.vbl)", "level", "first CTLE stage's own tail gate line"),
    ("vbl2", f"v({CTLE}.x2.vbl)", "level", "second CTLE stage's own tail gate line"),
    ("dac_vbr", f"v({DAC}.vbr)", "level", "offset DAC reference, the unit tails' gate line"),
    ("dac_current", "dac_outn + dac_outp", "level", "offset DAC output current, both outputs"),
    ("vcm", "v(xlane.xfront.xterm.vcm)", "level", "termination centre tap"),
    ("ctle_mid_cm", f"(v({CTLE}.midp) + v({CTLE}.midn)) / 2", "level",
     "first CTLE stage output common mode"),
    ("ctle_cm", "(v(xlane.xfront.ctp) + v(xlane.xfront.ctn)) / 2", "level",
     "CTLE output common mode, the LA input"),
    ("la_cm", "(v(lap) + v(lan)) / 2", "level", "LA output common mode"),
    ("rail", "v(vdd)", "level", "die supply behind the package"),
    ("ctle", "v(xlane.xfront.ctp) - v(xlane.xfront.ctn)", "envelope",
     "CTLE differential output"),
    ("la", "v(lap) - v(lan)", "envelope", "LA differential output"),
    ("slicer", "v(xlane.sd0)", "envelope", "data slicer d0 output"),
]


def final_value(t, v, span=FINAL_SPAN):
    """Mean of v over the last span of the run."""
    t, v = measure.check_waveform(t, v)
    if not span > 0 or t[-1] - t[0] <= span:
        raise measure.MeasureError("the run is not longer than the final span")
    return float(np.mean(v[t >= t[-1] - span]))


def settling_time(t, v, band, span=FINAL_SPAN):
    """Time after which v stays within band (a fraction) of its final value.

    The final value is the mean over the last span. A waveform that leaves
    the band inside that span gives inf: its settling time, if any, lies in
    the span and cannot be told from the run.
    """
    t, v = measure.check_waveform(t, v)
    if not 0 < band < 1:
        raise measure.MeasureError("the band must be a fraction between 0 and 1")
    final = final_value(t, v, span)
    if final == 0:
        raise measure.MeasureError("final value is zero, so a relative band has no width")
    error = np.abs(v - final) - band * abs(final)
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return float(t[0])
    last = outside[-1]
    if t[last] >= t[-1] - span:
        return math.inf
    # interpolate where the error comes back into the band
    share = error[last] / (error[last] - error[last + 1])
    return float(t[last] + share * (t[last + 1] - t[last]))


def windows(t, v, window):
    """Trailing windows of v, one a sample from one window after the start."""
    t, v = measure.check_waveform(t, v)
    step = np.diff(t)
    if np.ptp(step) > 1e-3 * np.mean(step):
        raise measure.MeasureError("a trailing window needs a uniform time step")
    size = int(round(window / np.mean(step)))
    if size < 2 or size >= t.size:
        raise measure.MeasureError("the window must hold 2 samples and fit the run")
    return t[size - 1:], np.lib.stride_tricks.sliding_window_view(v, size)


def envelope(t, v, window=ENVELOPE_WINDOW):
    """Largest magnitude of v over the trailing window."""
    t, rows = windows(t, np.abs(np.asarray(v, dtype=float)), window)
    return t, rows.max(axis=1)


def average(t, v, window=AVERAGE_WINDOW):
    """Mean of v over the trailing window."""
    t, rows = windows(t, v, window)
    return t, rows.mean(axis=1)


def settling_table(table, bands=BANDS, signals=SIGNALS):
    """Final value and settling times of every saved signal, slowest at 1 % first."""
    rows = []
    for name, _, kind, about in signals:
        if name not in table:
            raise measure.MeasureError(f"no waveform {name}")
        t, v = table["x"], table[name]
        if kind == "envelope":
            t, v = envelope(t, v)
        elif kind == "level":
            t, v = average(t, v)
        else:
            raise measure.MeasureError(f"unknown kind {kind} of {name}")
        last = t >= t[-1] - FINAL_SPAN
        spread = float(np.ptp(v[last]) / abs(final_value(t, v)))
        rows.append({"name": name, "kind": kind, "about": about, "final": final_value(t, v),
                     "spread": spread, "times": [settling_time(t, v, band) for band in bands]})
    return sorted(rows, key=lambda row: row["times"], reverse=True)


def window_spans(table, first, signals=SIGNALS, window=AVERAGE_WINDOW):
    """Span of each averaged level over the compared words, from first to the end of the run.

    Only the averages whose window lies wholly at or after first count.
    Returns {name: (span, final value)}.
    """
    spans = {}
    for name, _, kind, _ in signals:
        if kind != "level":
            continue
        if name not in table:
            raise measure.MeasureError(f"no waveform {name}")
        t, v = average(table["x"], table[name], window)
        inside = t >= first + window - (t[1] - t[0]) / 2
        if np.count_nonzero(inside) < 2:
            raise measure.MeasureError(f"the run ends before {window * 1e9:g} ns into the "
                                       f"compared words from {first * 1e9:g} ns")
        spans[name] = (float(np.ptp(v[inside])), final_value(t, v))
    return spans


def show_spans(spans, first):
    """Print each level's span over the compared words as a figure."""
    print(f"span of the levels over the compared words from {first * 1e9:.1f} ns to the end of "
          f"the run, averaged over {AVERAGE_WINDOW * 1e9:.0f} ns:", flush=True)
    for name, (span, _) in spans.items():
        unit, scale = ("na", 1e9) if name == "dac_current" else ("mv", 1e3)
        print(f"{name}_window_span_{unit} = {span * scale:.3g}", flush=True)


def write_deck(corner, channel, boost, offset, pid, pie, stop=STOP):
    """The lane deck as the lane bench writes it, run to stop with the start-up saves."""
    path, _, _ = lane.write_deck(corner, channel, boost, offset, pid, pie)
    text = path.read_text()
    deck = text[:text.index(".control")]
    dac = [f"@n.{DAC}.{device}.nsg13_lv_nmos[ids]" for device in DAC_TO_OUTN + DAC_TO_OUTP]
    names = [name for name, _, _, _ in SIGNALS]
    control = [".control", "set wr_singlescale", "set wr_vecnames", "save all " + " ".join(dac),
               f"tran {lane.STEP:.3e} {stop:.4e} uic",
               "let dac_outn = " + " + ".join(dac[:len(DAC_TO_OUTN)]),
               "let dac_outp = " + " + ".join(dac[len(DAC_TO_OUTN):])]
    control += [f"let {name} = {expression}" for name, expression, _, _ in SIGNALS]
    control += ["linearize " + " ".join(names), "wrdata startup.txt " + " ".join(names),
                ".endc", ".end"]
    startup = corner.folder / f"startup_{channel}.sp"
    startup.write_text(deck + "\n".join(control) + "\n")
    path.unlink()
    return startup, names


def show_table(rows, bands=BANDS):
    """Print the settling table, slowest first."""
    head = " ".join(f"{band * 100:g} % (ns)".rjust(12) for band in bands)
    print(f"{'signal':<12} {'final':>10} {'final spread':>13} {head}  what", flush=True)
    for row in rows:
        unit = 1e6 if row["name"] == "dac_current" else 1
        final = f"{row['final'] * unit:.4g} {'uA' if unit > 1 else 'V'}"
        times = " ".join(("final span" if math.isinf(time) else f"{time * 1e9:.1f}").rjust(12)
                         for time in row["times"])
        print(f"{row['name']:<12} {final:>10} {row['spread'] * 100:>11.2f} % {times}  "
              f"{row['about']}", flush=True)
    if any(math.isinf(time) for row in rows for time in row["times"]):
        print(f"final span: not settled before the last {FINAL_SPAN * 1e9:.0f} ns of the run, "
              "which give the final value, so the run cannot tell when it settles", flush=True)


def report(rows, bands=BANDS):
    """Print what settles last in each band, and each settled time as a figure."""
    for index, band in enumerate(bands):
        open_rows = [row["name"] for row in rows if math.isinf(row["times"][index])]
        settled = [row for row in rows if not math.isinf(row["times"][index])]
        if settled:
            last = max(settled, key=lambda row: row["times"][index])
            print(f"settles last at {band * 100:g} %: {last['name']} ({last['about']}) at "
                  f"{last['times'][index] * 1e9:.1f} ns", flush=True)
        if open_rows:
            print(f"not settled within {band * 100:g} % before the final span (the last "
                  f"{FINAL_SPAN * 1e9:.0f} ns of the run), so the run cannot tell when: "
                  f"{', '.join(open_rows)}", flush=True)

    # figures of the settled signals
    for row in rows:
        for band, time in zip(bands, row["times"]):
            if not math.isinf(time):
                label = f"{band * 100:g}".replace(".", "p")
                print(f"{row['name']}_within_{label}pct_ns = {time * 1e9:.1f}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="lane start-up and settling")
    parser.add_argument("--channel", default="short", choices=("short", "long"))
    parser.add_argument("--codes", nargs=4, type=int, required=True,
                        metavar=("BOOST", "OFFSET", "PID", "PIE"))
    parser.add_argument("--stop-ns", type=float, default=STOP * 1e9)
    args = parser.parse_args(argv)
    stop = args.stop_ns * 1e-9
    if not FINAL_SPAN + ENVELOPE_WINDOW < stop <= lane.compare_window(args.channel)[2]:
        parser.error("the run must outlast the final span and envelope window, and end "
                     "before the transmitter's bits do")
    corner = Corner()
    spice.spiceinit(corner.folder)
    boost, offset, pid, pie = args.codes
    print(f"lane start-up: corner {corner.name}, {args.channel} channel, boost {boost}, offset "
          f"{offset}, pid {pid}, pie {pie}, 0 to {stop * 1e9:.0f} ns with the supply rising "
          f"over {bench.SUPPLY_RAMP * 1e9:.0f} ns through the package", flush=True)

    # run the deck
    deck, names = write_deck(corner, args.channel, boost, offset, pid, pie, stop)
    spice.run(deck, corner.folder)
    table = spice.read_table(corner.folder / "startup.txt", names)

    # settle each signal
    rows = settling_table(table)
    print(f"settling to within {', '.join(f'{band * 100:g} %' for band in BANDS)} of the "
          f"final value (mean over the last {FINAL_SPAN * 1e9:.0f} ns), levels averaged over "
          f"{AVERAGE_WINDOW * 1e9:.0f} ns and envelopes over {ENVELOPE_WINDOW * 1e9:.0f} ns; "
          f"the final spread is their span over the last {FINAL_SPAN * 1e9:.0f} ns", flush=True)
    show_table(rows)
    report(rows)

    # span over the compared words
    first = lane.compare_window(args.channel)[0]
    if stop >= first + 2 * AVERAGE_WINDOW:
        show_spans(window_spans(table, first), first)
    else:
        print(f"no span over the compared words: the run stops before "
              f"{(first + 2 * AVERAGE_WINDOW) * 1e9:.0f} ns", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
