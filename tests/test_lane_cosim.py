"""Logic in Icarus under ngspice, from a folder with capitals"""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import lane_live, spice

DIVIDER = Path(__file__).parent / "cases" / "toggle.v"
CLOCK = 1e6
STOP = 10.5e-6


def compile_divider(folder):
    folder.mkdir(parents=True)
    vvp = folder / "Toggle.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(DIVIDER)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return vvp


def write_deck(folder, image):
    """Clock into the divider, both back to levels for wrdata."""
    lines = [
        "divider in Icarus through d_cosim",
        f".model clock d_osc cntl_array=[-1 1] freq_array=[{CLOCK:.1e} {CLOCK:.1e}]",
        lane_live.cosim_model("divider", image),
        ".model level dac_bridge out_low=0 out_high=1",
        "aclock 0 clk clock",
        "adivider [clk] [q] divider",
        "alevel [clk q] [clka qa] level",
        "rclk clka 0 1k",
        "rq qa 0 1k",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"tran 10n {STOP:.2e}", "wrdata levels.txt v(clka) v(qa)", ".endc", ".end",
    ]
    deck = folder / "divider.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_bounded(deck, folder, seconds=10):
    """Run ngspice in batch in folder; return its log text and exit code (None if it hung).

    ngspice can wait forever once Icarus has failed to load the logic, so
    the run is killed after a few seconds (it takes well under one) and its
    log is still returned.
    """
    log = folder / "divider.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", str(deck)], cwd=folder,
                                   stdout=handle, stderr=subprocess.STDOUT)
        try:
            code = process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            code = None
    return log.read_text(errors="replace"), code


def edges(time, level):
    high = level > 0.5
    rising = time[1:][high[1:] & ~high[:-1]]
    falling = time[1:][~high[1:] & high[:-1]]
    return rising, falling


def test_logic_runs_from_a_folder_with_capitals(tmp_path):
    print("compile the divider under Build, place it in LaneRun and run ngspice there")
    vvp = compile_divider(tmp_path / "Build")
    run = tmp_path / "LaneRun"
    run.mkdir()
    image = lane_live.place_logic(vvp, run)
    assert image == image.lower() and "/" not in image
    text, code = run_bounded(write_deck(run, image), run)
    assert code is not None, "ngspice hung"
    spice.check_log(text, code, "divider.sp", run / "divider.log")

    print("the divider output toggles once on every rising clock edge")
    table = spice.read_table(run / "levels.txt", ["clk", "q"])
    clock_rising, _ = edges(table["x"], table["clk"])
    rising, falling = edges(table["x"], table["q"])
    toggles = np.sort(np.concatenate([rising, falling]))
    assert clock_rising.size == 10
    assert toggles.size == clock_rising.size
    assert np.all(np.abs(toggles - clock_rising) < 2e-9)
    assert rising[0] < falling[0]


def test_logic_by_its_full_path_fails(tmp_path):
    print("the same deck given the capitalised full path must fail on its log, not run empty")
    vvp = compile_divider(tmp_path / "Build")
    run = tmp_path / "LaneRun"
    run.mkdir()
    text, code = run_bounded(write_deck(run, str(vvp)), run)
    print(f"ngspice {'hung and was killed' if code is None else f'exited {code}'}")
    assert "mismatched XSPICE/co-simulator input counts: 1/0" in text
    with pytest.raises(spice.SpiceError, match="Unable to open input file"):
        spice.check_log(text, 0, "divider.sp", run / "divider.log")


def test_place_logic_in_its_own_folder(tmp_path):
    print("logic already in the run folder is left in place")
    vvp = tmp_path / lane_live.LOGIC_IMAGE
    vvp.write_text("compiled\n")
    assert lane_live.place_logic(vvp, tmp_path) == lane_live.LOGIC_IMAGE
    assert vvp.read_text() == "compiled\n"


def test_place_logic_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        lane_live.place_logic(tmp_path / "Build" / "lane_live.vvp", tmp_path)


LOAD_LOGS = [
    "/tmp/run/casea/lane_live.vvp: Unable to open input file.",
    "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 20/0.",
    "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator output counts: 21/0.",
    "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator inout counts: 1/0.",
    "Cannot open shared library ivlng: ivlng: cannot open shared object file",
    "Instance: alogic   Message: d_cosim failed to load simulation binary.",
    "Instance: alogic   Message: ERROR: no entry function in ivlng",
    "Icarus shim failed to load VVP library",
    "lane_live.vvp: Unable to find module file `ivlng' or `ivlng.vpi'.",
    "lane_live.vvp: Unable to find a `ivlng.vpi' module on the search path.",
    "lane_live.vvp:`ivlng.vpi' failed to open using dlopen() because:",
    "Instance: arst   Message: \nERROR **\n D_SOURCE: source.in file was not read successfully. ",
]


@pytest.mark.parametrize("message", LOAD_LOGS)
def test_check_log_load_failures(message):
    print(f"a log holding '{message.strip()[:50]}' fails the run")
    text = f"Circuit: lane\n\n{message}\n\nNo. of Data Rows : 1008\n"
    with pytest.raises(spice.SpiceError):
        spice.check_log(text, 0, "lane_live_long.sp", "lane_live_long.log")


def test_check_log_clean():
    print("a clean XSPICE log passes, and a non-zero exit still fails")
    text = ("Circuit: lane\n\nReducing trtol to 1 for xspice 'A' devices\n\n"
            "No. of Data Rows : 1008\nNote: Simulation executed from .control section \n")
    spice.check_log(text, 0, "lane_live_long.sp", "lane_live_long.log")
    with pytest.raises(spice.SpiceError):
        spice.check_log(text, 1, "lane_live_long.sp", "lane_live_long.log")
