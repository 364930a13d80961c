"""Shared ngspice runs keyed by their whole deck"""

import fcntl
import hashlib
import os
import pathlib
import re
import shutil
import tempfile

from benches import spice
from benches.corner_env import ROOT

CACHE = ROOT / "build/cache/ngspice"
FORMAT = "flatgain_rx cached ngspice run 1"


def _blocks(text):
    """Subcircuits of a netlist by lower-case name, and the lines outside them."""
    subckts, outside, current = {}, [], None
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            current = line.split()[1].lower()
            subckts[current] = [line]
        elif current is not None:
            subckts[current].append(line)
            if word == ".ends":
                current = None
        else:
            outside.append(line)
    if current is not None:
        raise spice.SpiceError(f"subcircuit {current} has no .ends")
    return subckts, outside


def _called(lines):
    """Subcircuit names that instance lines call."""
    names = set()
    for line in spice.logical_lines(lines):
        if line[0].lower() != "x":
            continue
        words = [word for word in line.split()[1:] if "=" not in word]
        if words:
            names.add(words[-1].lower())
    return names


def self_contained(deck, project=ROOT):
    """Deck text with the project's include files inlined and only the subcircuits it reaches.

    Includes that lie outside the project (the kit's models and cells) stay
    as they are. Subcircuits are kept in a fixed order, so two decks that
    simulate the same circuit give the same text wherever they were written.
    """
    project = pathlib.Path(project).resolve()
    library, top = {}, []
    for line in pathlib.Path(deck).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            path = pathlib.Path(words[1].strip("\"'")).resolve()
            inside = project in path.parents or pathlib.Path(deck).resolve().parent in path.parents
            if inside:
                if not path.is_file():
                    raise spice.SpiceError(f"{deck}: no include file {path}")
                subckts, outside = _blocks(path.read_text())
                library.update(subckts)
                top += [entry for entry in outside if entry.strip()
                        and not entry.lstrip().startswith("*")]
                continue
        top.append(line)

    reached, pending = set(), _called(top)
    while pending:
        name = pending.pop()
        if name in reached or name not in library:
            continue
        reached.add(name)
        pending |= _called(library[name])
    body = [top[0]]
    for name in sorted(reached):
        body += library[name]
    body += top[1:]
    return "\n".join(body) + "\n"


def key(text, folder):
    """Hash of the self-contained deck and the simulator's start-up file."""
    init = pathlib.Path(folder, ".spiceinit")
    if not init.is_file():
        raise spice.SpiceError(f"no .spiceinit in {folder}")
    digest = hashlib.sha256()
    for part in (FORMAT, init.read_text(), text):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:20]


def _outputs(text):
    """Files that wrdata writes in the deck."""
    return sorted(set(re.findall(r"^\s*wrdata\s+(\S+)", text, flags=re.MULTILINE)))


def run_many(jobs, folder):
    """Run decks (name, path) of folder, several at once, reusing identical earlier runs.

    Each deck is made self-contained and hashed. A run with that hash that
    finished before is copied in, output files and log; otherwise the deck
    runs in the cache under a lock, so that benches of one corner running at
    the same time simulate it once. Returns the log text of each deck.
    """
    folder = pathlib.Path(folder)
    CACHE.mkdir(parents=True, exist_ok=True)
    entries = []
    for name, path in jobs:
        text = self_contained(path)
        entries.append((name, path, text, key(text, folder)))

    # take the locks in one order so that benches sharing decks never wait on each other in a ring
    locks = []
    try:
        for digest in sorted({entry[3] for entry in entries}):
            handle = open(CACHE / f"{digest}.lock", "w")
            fcntl.flock(handle, fcntl.LOCK_EX)
            locks.append(handle)

        running = []
        for name, path, text, digest in entries:
            place = CACHE / digest
            if (place / "done").is_file():
                print(f"{name}: identical deck already simulated, run {digest} reused", flush=True)
                continue
            if place.exists():
                shutil.rmtree(place)
            work = pathlib.Path(tempfile.mkdtemp(prefix=digest + ".", dir=CACHE))
            shutil.copy(folder / ".spiceinit", work / ".spiceinit")
            (work / "deck.sp").write_text(text)
            running.append((digest, work, ("deck.sp", work, work / "deck.log",
                                           f"{name} (run {digest})")))
            print(f"{name}: simulating as run {digest}", flush=True)

        failures = []
        outcomes = spice.side_by_side([job for _, _, job in running])
        for (digest, work, _), outcome in zip(running, outcomes):
            if isinstance(outcome, spice.SpiceError):
                failures.append(str(outcome))
                continue
            (work / "done").write_text(digest + "\n")
            work.rename(CACHE / digest)
        if failures:
            raise spice.SpiceError("; ".join(failures))

        logs = []
        for name, path, text, digest in entries:
            place = CACHE / digest
            for output in _outputs(text):
                if not (place / output).is_file():
                    raise spice.SpiceError(f"{name}: run {digest} wrote no {output}")
                shutil.copy(place / output, folder / output)
            shutil.copy(place / "deck.log", folder / f"{name}.log")
            logs.append((place / "deck.log").read_text(errors="replace"))
        return logs
    finally:
        for handle in locks:
            fcntl.flock(handle, fcntl.LOCK_UN)
            handle.close()


def run(name, path, folder):
    """One deck through run_many."""
    return run_many([(name, path)], folder)[0]


def clear():
    """Remove every cached run."""
    if CACHE.exists():
        shutil.rmtree(CACHE)
    os.makedirs(CACHE, exist_ok=True)
