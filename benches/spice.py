"""ngspice runs and their output"""

import os
import pathlib
import subprocess

import numpy as np


class SpiceError(RuntimeError):
    pass


def spiceinit(folder):
    """Write the kit's OSDI loads and one thread a run beside a deck."""
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    osdi = pdk / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {osdi / name}")
    pathlib.Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, log_name=None):
    """Run a deck in batch in folder; raise on any ngspice error."""
    folder = pathlib.Path(folder)
    deck = pathlib.Path(deck)
    log = folder / (log_name or deck.with_suffix(".log").name)
    outcome = side_by_side([(deck, folder, log, deck.name)])[0]
    if isinstance(outcome, SpiceError):
        raise outcome
    return outcome


def run_many(decks, folder):
    """Run decks side by side in batch in folder; raise on any ngspice error in any of them."""
    folder = pathlib.Path(folder)
    jobs = [(deck, folder, folder / pathlib.Path(deck).with_suffix(".log").name,
             pathlib.Path(deck).name) for deck in decks]
    outcomes = side_by_side(jobs)
    failures = [str(outcome) for outcome in outcomes if isinstance(outcome, SpiceError)]
    if failures:
        raise SpiceError("; ".join(failures))
    return outcomes


def side_by_side(jobs):
    """Run (deck, folder, log, label) jobs at once in batch.

    Returns each job's log text, or the SpiceError that its run gave, so
    that the caller can keep the runs that finished.
    """
    running = []
    for deck, folder, log, label in jobs:
        handle = open(log, "w")
        # Run with stdout line-buffered, because ngspice's notes on the unbuffered stderr
        # otherwise land inside an echoed value wherever a block of stdout ends
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", str(deck)], cwd=folder,
                                   stdout=handle, stderr=subprocess.STDOUT)
        running.append((log, label, handle, process))
    outcomes = []
    for log, label, handle, process in running:
        code = process.wait()
        handle.close()
        text = pathlib.Path(log).read_text(errors="replace")
        try:
            check_log(text, code, label, log)
            outcomes.append(text)
        except SpiceError as error:
            outcomes.append(error)
    return outcomes


# Co-simulation and XSPICE source load failures. ngspice reports each one and then runs on
# with the device's outputs held at their initial state, so the run looks complete.
LOAD_FAILURES = (
    "Unable to open input file",
    "Unable to find module file",
    "module on the search path",
    "failed to open using dlopen()",
    "mismatched XSPICE/co-simulator",
    "Cannot open shared library",
    "d_cosim failed to load simulation binary",
    "ERROR: no entry function",
    "Icarus shim failed",
    "file was not read successfully",
)


def check_log(text, returncode, label, log):
    """Raise on a non-zero exit or an error that ngspice only reports in its output."""
    if returncode != 0:
        raise SpiceError(f"ngspice exited {returncode} on {label}; see {log}")
    for marker in ("Error:", "error:", "no such vector", "Transient solution failed",
                   "simulation(s) aborted", "doAnalyses: ") + LOAD_FAILURES:
        if marker in text:
            raise SpiceError(f"ngspice reported '{marker.strip()}' on {label}; see {log}")


def logical_lines(lines):
    """Netlist lines with continuation lines joined, and blanks and comments dropped."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpiceError(f"no ngspice output {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if len(header) != len(columns) + 1:
        raise SpiceError(f"{path.name}: {len(header)} columns, expected {len(columns) + 1}")
    try:
        data = np.array([[float(item) for item in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SpiceError(f"{path.name}: unreadable line ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(columns) + 1:
        raise SpiceError(f"{path.name}: too short or ragged")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path.name}: holds a non-finite value")
    table = {"x": data[:, 0]}
    for index, name in enumerate(columns):
        table[name] = data[:, index + 1]
    return table


def figures(text):
    """Pick `name = number` lines out of ngspice's output."""
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name = parts[0].strip()
        if not name.replace("_", "").isalnum():
            continue
        try:
            found[name] = float(parts[1].split()[0])
        except (ValueError, IndexError):
            continue
    return found
