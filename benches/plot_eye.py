"""Eye plot of the LA output from a lane run"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import bench, lane, spice

NAMES = ["la", "clk250", "clkd", "idd"] + bench.WORD_LINES


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m benches.plot_eye RUN_FOLDER CHANNEL OUT.png", file=sys.stderr)
        return 2
    folder, channel_name, out = pathlib.Path(argv[1]), argv[2], pathlib.Path(argv[3])
    table = spice.read_table(folder / "lane.txt", NAMES)
    first, last, _ = lane.compare_window(channel_name)
    print(f"folding the LA output from {first * 1e9:.1f} to {last * 1e9:.1f} ns")

    # fold two UI a trace on the transmitter's bit grid
    start = lane.TX_START + np.ceil((first - lane.TX_START) / lane.UI) * lane.UI
    span = 2 * lane.UI
    step = lane.UI / 64
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    t = start
    while t + span <= last:
        grid = np.arange(t, t + span, step)
        axes.plot((grid - t) * 1e12, np.interp(grid, table["x"], table["la"]) * 1e3,
                  color="tab:blue", linewidth=0.5, alpha=0.4)
        t += span
    axes.set_xlabel("time in two UI (ps)")
    axes.set_ylabel("lap - lan (mV)")
    axes.set_title(f"LA output, {channel_name} channel, transistor lane")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
