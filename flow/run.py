"""Lane logic through the stock flow"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
CORES = 8
PLATFORM = "ihp-sg13g2"
DESIGN = "rx_logic"
SLOW_LIB = "sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIB = "sg13g2_stdcell_fast_1p32V_m40C.lib"


class FlowError(Exception):
    pass


def folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: work / name / tail for name in ("logs", "reports", "results")}


def last_count(log_text, marker, pattern):
    """The count on the last line that holds marker; every such line must read."""
    counts = []
    for line in log_text.splitlines():
        if marker in line:
            match = re.fullmatch(pattern, line.strip())
            if not match:
                raise FlowError(f"unreadable line: {line!r}")
            counts.append(int(match.group(1)))
    if not counts:
        raise FlowError(f"the log holds no line with {marker}")
    return counts[-1]


def route_violations(log_text):
    """Design-rule and antenna violations left after detailed routing, from its log."""
    if "Design has unrouted nets" in log_text:
        raise FlowError("the detailed-route log reports unrouted nets")
    rules = last_count(log_text, "DRT-0199", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
    antennas = last_count(log_text, "ANT-0002", r"\[INFO ANT-0002\] Found (\d+) net violations\.")
    return rules, antennas


def corner_slacks(report_text):
    """Setup and hold slack (ns) at each corner, from the lines the timing script writes."""
    found = {}
    for line in report_text.splitlines():
        if not line.startswith("slack "):
            continue
        parts = line.split()
        if len(parts) != 4 or parts[1] not in CORNERS or parts[2] not in CHECKS:
            raise FlowError(f"unreadable slack line: {line!r}")
        try:
            value = float(parts[3])
        except ValueError:
            raise FlowError(f"unreadable slack line: {line!r}") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"no constrained path behind: {line!r}")
        key = (parts[1], parts[2])
        if key in found:
            raise FlowError(f"slack given twice: {line!r}")
        found[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in found]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    return found


def unconstrained(report_text):
    """Warnings of check_setup in the timing report (empty when every path is constrained)."""
    start = report_text.find("check_setup")
    end = report_text.find("Startpoint:")
    if start < 0 or end < 0:
        raise FlowError("the timing report has no check_setup section or no path")
    return [line for line in report_text[start:end].splitlines() if line.startswith("Warning")]


def worst(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


def run_flow(work, flow_home):
    """Synthesis to detailed routing in a fresh work folder."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", "route"]
    print("flow: " + " ".join(command), flush=True)
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT).returncode
    if status:
        raise FlowError(f"the flow stopped with status {status}; see {work / 'flow.log'}")


def run_timing(work, flow_home):
    """OpenSTA on the routed design at the slow and fast corners, derate from the SDC."""
    paths = folders(work)
    report = paths["reports"] / "timing_corners.rpt"
    libs = flow_home / "platforms" / PLATFORM / "lib"
    environment = dict(os.environ, FLOW_RESULTS=str(paths["results"]),
                       FLOW_TIMING_REPORT=str(report), SLOW_LIB_FILES=str(libs / SLOW_LIB),
                       FAST_LIB_FILES=str(libs / FAST_LIB),
                       RCX_RULES=str(flow_home / "platforms" / PLATFORM / "rcx_patterns.rules"))
    print("timing: extraction and OpenSTA at the slow and fast corners", flush=True)
    with open(paths["logs"] / "timing_corners.log", "w") as log:
        status = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit",
                                 str(FLOW / "timing.tcl")], cwd=work, env=environment,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status or not report.exists():
        raise FlowError(f"the timing run stopped with status {status}; see {paths['logs']}")
    return report.read_text()


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "Makefile").is_file():
        print("FLOW_HOME must point at the stock flow", file=sys.stderr)
        return 1
    # signoff's run folder when run as its bench, else build/flow
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow" if os.environ.get("SIGNOFF_DIR") else WORK
    start = time.monotonic()
    try:
        run_flow(work, flow_home)
        rules, antennas = route_violations((folders(work)["logs"] / "5_2_route.log").read_text())
        report = run_timing(work, flow_home)
        slacks = corner_slacks(report)
        warnings = unconstrained(report)
        if warnings:
            raise FlowError("constraints leave paths out: " + "; ".join(warnings))
    except (FlowError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.monotonic() - start:.0f} s of wall time, "
          f"{usage.ru_utime + usage.ru_stime:.0f} s of CPU time", flush=True)
    for corner in CORNERS:
        print(f"{corner} corner: setup slack {slacks[(corner, 'setup')]:.3f} ns, "
              f"hold slack {slacks[(corner, 'hold')]:.3f} ns", flush=True)
    print(f"detailed route: {rules} design-rule violations, {antennas} nets with antenna violations",
          flush=True)
    print(f"route_violations = {rules + antennas}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.3f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
