"""Shared ngspice runs: self-contained decks, keys and reuse"""

import pathlib

import pytest

from benches import cache, spice

CELLS = """* cells of one bench
.subckt top_cell a b
xinner a m inner
r1 m b 1k
.ends top_cell

.subckt inner a b
r2 a b 2k
.ends inner

.subckt unused a b
r3 a b 3k
.ends unused
"""

DECK = """divider
.include {cells}
.include /opt/kit/models.lib
v1 in 0 1
xtop in out top_cell
rload out 0 3k
.control
set wr_singlescale
set wr_vecnames
dc v1 1 2 1
let vo = v(out)
wrdata out.txt vo
.endc
.end
"""


def write_run(folder, cells=CELLS, deck=DECK):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "cells.spice").write_text(cells)
    path = folder / "deck.sp"
    path.write_text(deck.format(cells=folder / "cells.spice"))
    return path


def test_self_contained_keeps_what_the_deck_reaches(tmp_path):
    print("the deck reaches top_cell and inner, not unused; the kit include stays a line")
    text = cache.self_contained(write_run(tmp_path / "a"), project=tmp_path / "elsewhere")
    assert text.splitlines()[0] == "divider"
    assert ".subckt top_cell" in text and ".subckt inner" in text
    assert "unused" not in text
    assert ".include /opt/kit/models.lib" in text
    assert "cells.spice" not in text


def test_key_follows_the_circuit_not_the_folder(tmp_path):
    print("two folders with the same circuit share a key; a changed used cell changes it, "
          "a changed unused cell does not")
    first = write_run(tmp_path / "a")
    second = write_run(tmp_path / "b", cells=CELLS.replace("* cells of one bench", "* other bench"))
    key_a = cache.key(cache.self_contained(first), first.parent)
    key_b = cache.key(cache.self_contained(second), second.parent)
    assert key_a == key_b
    changed = write_run(tmp_path / "c", cells=CELLS.replace("r2 a b 2k", "r2 a b 2.2k"))
    assert cache.key(cache.self_contained(changed), changed.parent) != key_a
    unused = write_run(tmp_path / "d", cells=CELLS.replace("r3 a b 3k", "r3 a b 4k"))
    assert cache.key(cache.self_contained(unused), unused.parent) == key_a


def test_missing_include_fails(tmp_path):
    path = write_run(tmp_path / "a")
    (tmp_path / "a" / "cells.spice").unlink()
    with pytest.raises(spice.SpiceError):
        cache.self_contained(path)


def test_missing_spiceinit_fails(tmp_path):
    path = write_run(tmp_path / "a")
    (tmp_path / "a" / ".spiceinit").unlink()
    with pytest.raises(spice.SpiceError):
        cache.key(cache.self_contained(path), path.parent)


def test_run_once_then_reuse(tmp_path, monkeypatch, capsys):
    print("the first bench simulates, the second copies the output in")
    monkeypatch.setattr(cache, "CACHE", tmp_path / "cache")
    deck = DECK.replace(".include /opt/kit/models.lib\n", "")
    first = write_run(tmp_path / "a", deck=deck)
    cache.run("divider", first, first.parent)
    assert "simulating" in capsys.readouterr().out
    value = spice.read_table(first.parent / "out.txt", ["vo"])["vo"][0]
    # 1 V into 3k over 3k + 2k + 1k
    assert value == pytest.approx(0.5, abs=1e-6)

    second = write_run(tmp_path / "b", deck=deck)
    cache.run("divider", second, second.parent)
    assert "reused" in capsys.readouterr().out
    assert (second.parent / "out.txt").read_text() == (first.parent / "out.txt").read_text()
    assert (second.parent / "divider.log").is_file()


def test_unfinished_entry_runs_again(tmp_path, monkeypatch, capsys):
    print("a cached folder without its done mark is simulated again")
    monkeypatch.setattr(cache, "CACHE", tmp_path / "cache")
    deck = DECK.replace(".include /opt/kit/models.lib\n", "")
    first = write_run(tmp_path / "a", deck=deck)
    cache.run("divider", first, first.parent)
    capsys.readouterr()
    done = next((tmp_path / "cache").glob("*/done"))
    done.unlink()
    cache.run("divider", first, first.parent)
    assert "simulating" in capsys.readouterr().out


def test_failed_run_raises_and_is_not_kept(tmp_path, monkeypatch):
    monkeypatch.setattr(cache, "CACHE", tmp_path / "cache")
    deck = DECK.replace(".include /opt/kit/models.lib\n", "").replace("rload out 0 3k",
                                                                        "rload out 0 badvalue")
    path = write_run(tmp_path / "a", deck=deck)
    with pytest.raises(spice.SpiceError):
        cache.run("divider", path, path.parent)
    assert not list((tmp_path / "cache").glob("*/done"))
