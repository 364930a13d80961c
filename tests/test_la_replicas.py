"""The LA bench's saturation replicas against the cells they stand for"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# replica instance in benches/la.sp and the device of each LA cell it copies
REPLICAS = {"xm3": "M3", "xm6": "M6", "xm9": "M9", "xm12": "M12", "xm13": "M13",
            "xm7": "M7", "xm8": "M8", "xm10": "M10", "xm11": "M11"}


def metres(text):
    scale = {"u": 1e-6, "n": 1e-9}.get(text[-1], 1.0)
    return float(text.rstrip("un")) * scale


def cell_fingers(path):
    """Finger width and length of every device of an xschem sheet, by name."""
    found = {}
    for match in re.finditer(r"name=(M\d+) l=(\S+) w=(\S+) ng=(\d+)", path.read_text()):
        name, length, width, fingers = match.groups()
        found[name] = (metres(width) / int(fingers), metres(length))
    return found


def replica_fingers(text):
    found = {}
    for match in re.finditer(r"^(xm\d+) \S+ \S+ \S+ \S+ sg13_lv_nmos w=(\S+) l=(\S+) ng=1$",
                             text, re.M):
        name, width, length = match.groups()
        found[name] = (metres(width), metres(length))
    return found


@pytest.mark.parametrize("cell", ["la_cell", "la_cell_out"])
def test_replicas_are_one_finger_of_each_cell_device(cell):
    cells = cell_fingers(ROOT / "cells" / f"{cell}.sch")
    replicas = replica_fingers((ROOT / "benches" / "la.sp").read_text())
    assert sorted(replicas) == sorted(REPLICAS)
    for replica, device in REPLICAS.items():
        assert replicas[replica] == pytest.approx(cells[device], rel=1e-9), (
            f"{replica} of benches/la.sp is not one finger of {device} of {cell}")


def test_a_changed_finger_is_seen():
    text = (ROOT / "benches" / "la.sp").read_text().replace(
        "xm7 dty gop df 0 sg13_lv_nmos w=3u l=0.13u", "xm7 dty gop df 0 sg13_lv_nmos w=6u l=0.13u")
    cells = cell_fingers(ROOT / "cells" / "la_cell.sch")
    assert replica_fingers(text)["xm7"] != pytest.approx(cells["M7"], rel=1e-9)
