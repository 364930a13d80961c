"""Saturation margin read by the CTLE and LA benches"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def margin_block(bench):
    """The bench's control lines from the headroom loop to the printed figure."""
    text = (ROOT / "benches" / bench).read_text()
    start = re.search(r"^\* \w+ headroom", text, re.M).start()
    stop = text.index("figure void", start)
    stop = text.index("\nend\n", stop) + len("\nend\n")
    return text[start:stop]


def tails(prefix, cells, names, drains, missing=()):
    """Devices with their drains held by sources, under the bench's instance names.

    A prefix ending in a dot is a subcircuit instance that holds the cells (xctle.x1.xm3);
    otherwise each cell is an instance of its own at the top, named prefix and cell (xsat1.xm3).
    """
    def path(cell, name):
        return f"{prefix}{cell}.{name}"

    lines = []
    for cell in cells:
        devices = [name for name in names if path(cell, name) not in missing]
        ports = " ".join(f"d{name}" for name in devices)
        lines.append(f".subckt tails_{cell} {ports} g")
        lines += [f"{name} d{name} g 0 0 sg13_lv_nmos w=10u l=0.5u" for name in devices]
        lines.append(".ends")
    kept = [(cell, name) for cell in cells for name in names if path(cell, name) not in missing]
    sources = [f"v{cell}{name} h{cell}{name} 0 {drains.get(path(cell, name), 0.45)}"
               for cell, name in kept]
    if prefix.endswith("."):
        outer = prefix[:-1]
        top = [f".subckt {outer}_fake g " + " ".join(f"n{cell}{name}" for cell, name in kept)]
        for cell in cells:
            nets = " ".join(f"n{cell}{name}" for name in names if path(cell, name) not in missing)
            top.append(f"{cell} {nets} g tails_{cell}")
        top.append(".ends")
        top.append(f"{outer} g " + " ".join(f"h{cell}{name}" for cell, name in kept)
                   + f" {outer}_fake")
    else:
        top = [f"{prefix}{cell} "
               + " ".join(f"h{cell}{name}" for name in names if path(cell, name) not in missing)
               + f" g tails_{cell}" for cell in cells]
    return lines + top + sources


def run_block(tmp_path, bench, prefix, cells, names, drains, missing=()):
    assert (KIT / "osdi" / "psp103.osdi").is_file(), f"no PSP model under {KIT}"
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        f"osdi {KIT}/osdi/psp103.osdi\nosdi {KIT}/osdi/psp103_nqs.osdi\n")
    deck = ["tail margin test", f".lib {KIT}/models/cornerMOSlv.lib mos_tt",
            ".param vdd=1.2 b2v=0 b1v=0 b0v=0 bv=0 rtx=50 vdiff=0 dhv=1 dlv=0",
            "vg g 0 0.5", "vp inp 0 0.85", "vn inn 0 0.85", "vrp rxp 0 0.85", "vrn rxn 0 0.85"]
    deck += tails(prefix, cells, names, drains, missing)
    deck += [".control", margin_block(bench),
             f"op\nlet vdsat = @n.{prefix}{cells[0]}.{names[0]}.nsg13_lv_nmos[vdss]",
             'echo "reference vdsat = $&vdsat"', ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    print(f"running the {bench} margin block on {len(cells) * len(names) - len(missing)} devices")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]
    return result.stdout


def figure(output, name):
    found = re.findall(rf"^{name} = (\S+)$", output, re.M)
    return float(found[-1]) if found else None


# bench, instance, cells, devices read in each cell, reads over every case, what a read counts
BENCHES = [
    ("ctle.sp", "xctle.", ["x1", "x2"], ["xm3", "xm4"], 72, "tails"),
    ("la.sp", "xsat", ["1", "2", "3"],
     ["xm3", "xm6", "xm9", "xm12", "xm13", "xm7", "xm8", "xm10", "xm11"], 486, "devices"),
]


@pytest.mark.parametrize("bench, prefix, cells, names, count, kind", BENCHES)
@pytest.mark.parametrize("low", ["first", "last"])
def test_least_margin_in_mv(tmp_path, bench, prefix, cells, names, count, kind, low):
    target = f"{prefix}{cells[0]}.{names[0]}" if low == "first" else f"{prefix}{cells[-1]}.{names[-1]}"
    output = run_block(tmp_path, bench, prefix, cells, names, {target: 0.30})
    vdsat = figure(output, "reference vdsat")
    assert vdsat is not None and 0.05 < vdsat < 0.4
    margin = figure(output, "tail_margin_mv")
    assert margin == pytest.approx(1000 * (0.30 - vdsat), abs=0.5)
    cell, name = target[len(prefix):].split(".")
    assert re.search(rf"least \w+ margin at .*{name}\b.*{cell}\b|least \w+ margin at {re.escape(target)}\b",
                     output)


@pytest.mark.parametrize("bench, prefix, cells, names, count, kind", BENCHES)
def test_missing_device_voids(tmp_path, bench, prefix, cells, names, count, kind):
    missing = {f"{prefix}{cells[-1]}.{names[-1]}"}
    output = run_block(tmp_path, bench, prefix, cells, names, {}, missing)
    assert figure(output, "tail_margin_mv") is None
    assert f"of {count} {kind}, figure void" in output
