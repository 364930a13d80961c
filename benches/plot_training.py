"""Training trace plot"""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

COLUMNS = ("time_us", "state", "boost", "offset", "pid", "pie", "prbs_lock")


class TraceError(ValueError):
    pass


def read_trace(path):
    """Columns of a training trace written by the logic loop, as arrays."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TraceError(f"no training trace {path}")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise TraceError(f"{path.name}: header is not {', '.join(COLUMNS)}")
    if len(rows) < 3:
        raise TraceError(f"{path.name}: too few samples")
    if any(len(row) != len(COLUMNS) for row in rows[1:]):
        raise TraceError(f"{path.name}: ragged samples")
    states = [row[1] for row in rows[1:]]
    numbers = [row[:1] + row[2:] for row in rows[1:]]
    try:
        data = np.array([[float(item) for item in row] for row in numbers])
    except ValueError as error:
        raise TraceError(f"{path.name}: unreadable sample ({error})") from None
    if np.any(np.diff(data[:, 0]) < 0):
        raise TraceError(f"{path.name}: time runs back")
    trace = {name: data[:, index] for index, name in enumerate(COLUMNS[:1] + COLUMNS[2:])}
    trace["state"] = states
    return trace


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m benches.plot_training TRACE.csv OUT.png", file=sys.stderr)
        return 2
    trace = read_trace(argv[1])
    print(f"plotting {trace['time_us'].size} samples up to {trace['time_us'][-1]:.1f} us", flush=True)
    time = trace["time_us"]

    # codes on top, state and lock below
    figure, (codes, status) = plt.subplots(2, 1, figsize=(7, 4.5), dpi=100, sharex=True,
                                           gridspec_kw={"height_ratios": [3, 1]})
    codes.step(time, trace["pid"], where="post", label="pid")
    codes.step(time, trace["pie"], where="post", label="pie")
    codes.step(time, trace["offset"], where="post", label="offset")
    codes.step(time, 8 * trace["boost"], where="post", label="8 x boost")
    codes.set_ylabel("code")
    codes.set_ylim(-2, 66)
    codes.legend(loc="upper right", ncol=4, fontsize=8)
    codes.grid(alpha=0.3)
    # states in the order they were entered
    order = list(dict.fromkeys(trace["state"]))
    level = [order.index(state) for state in trace["state"]]
    status.step(time, level, where="post", label="state")
    status.step(time, np.asarray(trace["prbs_lock"]) * (len(order) - 1), where="post",
                label="PRBS lock")
    status.set_yticks(range(len(order)), order, fontsize=7)
    status.set_xlabel("time from reset (us)")
    status.legend(loc="lower right", fontsize=8)
    status.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[2])
    print(f"wrote {argv[2]}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
