"""Eye plot of the LA output, from a lane run or from the model"""

import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import lane, measure, spice
from channel import prbs
from model import link, params

USAGE = ("usage: python3 -m benches.plot_eye schematic|extracted RUN_FOLDER CHANNEL OUT.png\n"
         "       python3 -m benches.plot_eye model RUN_FOLDER CHANNEL OUT.png")
TRANSISTORS = ("schematic", "extracted")


def draw(traces, start, last, title, out):
    """Fold each (t, v) trace two UI at a time on the transmitter's bit grid and write the plot."""
    span = 2 * lane.UI
    step = lane.UI / 64
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for t, v in traces:
        begin = start
        while begin + span <= last:
            grid = np.arange(begin, begin + span, step)
            axes.plot((grid - begin) * 1e12, np.interp(grid, t, v) * 1e3,
                      color="tab:blue", linewidth=0.5, alpha=0.4)
            begin += span
    axes.set_xlabel("time in two UI (ps)")
    axes.set_ylabel("lap - lan (mV)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def transistors(source, folder, channel_name, out, words=lane.PIECE_WORDS, corner=None):
    """LA output of a transistor lane run, on the schematic LA or the extracted one."""
    tables = [spice.read_table(folder / f"lane_{piece}.txt", lane.WAVES)
              for piece in range(lane.LANE_PIECES)]
    first, last, _ = lane.compare_window(channel_name, words)
    print(f"folding the transistor lane's LA output from {first * 1e9:.1f} to {last * 1e9:.1f} ns "
          f"in each of {lane.LANE_PIECES} pieces")
    start = lane.TX_START + np.ceil((first - lane.TX_START) / lane.UI) * lane.UI
    draw([(table["x"], table["la"]) for table in tables], start, last,
         f"LA output, {channel_name} channel{f', {corner}' if corner else ''}, transistor lane "
         f"({source} LA)", out)


def model(folder, channel_name, out):
    """Model LA output over PRBS7 at the boost code of the corner run's training."""
    values = params.load_params(folder / "params.json")
    trained = folder / f"trained_{channel_name}.json"
    if not trained.is_file():
        raise measure.MeasureError(f"no training result {trained}; run the model bench first")
    boost = int(json.loads(trained.read_text())["boost"])
    front = link.front_end(values)
    bits = np.asarray(prbs.prbs7(127))
    t, v = link.la_output(channel_name, front, boost, bits, periods=3)
    eye = link.eye_at(channel_name, front, boost, bits)
    print(f"model at boost {boost}: eye {eye['height'] * 1e3:.1f} mVppd, {eye['width']:.3f} UI")
    draw([(t, v)], t[-1] - 127 * link.UI, t[-1],
         f"LA output, {channel_name} channel, model at {values['corner']['name']}, boost {boost}",
         out)


def main(argv):
    if len(argv) != 5 or argv[1] not in TRANSISTORS + ("model",):
        print(USAGE, file=sys.stderr)
        return 2
    source, folder, channel_name, out = argv[1], pathlib.Path(argv[2]), argv[3], pathlib.Path(argv[4])
    out.parent.mkdir(parents=True, exist_ok=True)
    if source == "model":
        model(folder, channel_name, out)
    else:
        transistors(source, folder, channel_name, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
