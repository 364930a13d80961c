"""Channel loss plot"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from channel import rlgc


def main(argv):
    path = argv[0] if argv else "doc/channel_loss.png"
    freqs = np.linspace(0, 5e9, 501)

    # draw both legs' |S21|
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name, color in (("short", "tab:blue"), ("long", "tab:red")):
        loss = 20 * np.log10(np.abs(rlgc.s21(name, freqs)))
        at_reference = -rlgc.loss_db(name)
        axes.plot(freqs / 1e9, loss, color=color, label=f"{name}: {at_reference:.1f} dB at 1 GHz")
        axes.plot([1.0], [at_reference], "o", color=color, markersize=4)
        print(f"{name}: |S21| {at_reference:.2f} dB at 1 GHz")

    # mark the reference frequency
    axes.axvline(1.0, color="0.5", linewidth=0.8, linestyle="--")
    axes.set_xlim(0, 5)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title("Channel loss, one leg (equal to differential)")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
