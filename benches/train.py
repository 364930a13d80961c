"""Training of the lane logic on the bit-by-bit model"""

import argparse
import json
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["sync.sv", "deser2.sv", "cdr.sv", "prbs_check.sv", "offset_cal.sv", "boost_search.sv",
       "sequencer.sv", "rx_logic.sv"]
CODES = 64
TIMESCALE = ("1ns", "1ps")

# model time a training or a retrain may take before it counts as not locked
WINDOW_US = 150


def circular_mean(codes, period=CODES):
    """Mean of phase codes on a circle of the given period, as a code in [0, period)."""
    values = [float(code) for code in codes]
    if not values:
        raise ValueError("no phase codes to average")
    if any(not math.isfinite(value) for value in values):
        raise ValueError("phase codes must be finite")
    x = sum(math.cos(2 * math.pi * value / period) for value in values)
    y = sum(math.sin(2 * math.pi * value / period) for value in values)
    if math.hypot(x, y) < 1e-6 * len(values):
        raise ValueError("phase codes have no defined mean")
    return (math.atan2(y, x) * period / (2 * math.pi)) % period


def build(folder):
    """Compile the logic for Icarus into folder/sim."""
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / name for name in RTL], hdl_toplevel="rx_logic",
                 build_dir=Path(folder) / "sim", timescale=TIMESCALE, always=True,
                 log_file=Path(folder) / "build.log")
    return runner


def case_filter(names):
    """Test filter that selects exactly the named cases of a module.

    The runner's own testcase argument matches names by their ending, so retrain would also
    select watchdog_after_retrain.
    """
    names = [names] if isinstance(names, str) else list(names)
    if not names or not all(isinstance(name, str) and name for name in names):
        raise ValueError(f"case names must be non-empty strings: {names}")
    return r"\.(" + "|".join(re.escape(name) for name in names) + r")$"


def run_tests(runner, folder, module, environment, testcase=None, path=(), build_dir=None):
    """Run a cocotb module and return its test cases as (name, passed, message)."""
    folder = Path(folder)
    build_dir = folder / "sim" if build_dir is None else Path(build_dir)
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    # the runner takes the environment and the search path from this process
    saved_environment, saved_path = dict(os.environ), list(sys.path)
    os.environ.update(environment)
    sys.path[:0] = [str(entry) for entry in path] + [str(ROOT)]
    try:
        runner.test(test_module=module, hdl_toplevel="rx_logic", build_dir=build_dir,
                    test_dir=folder, results_xml=str(results),
                    test_filter=None if testcase is None else case_filter(testcase),
                    timescale=TIMESCALE, log_file=folder / "sim.log")
    finally:
        os.environ.clear()
        os.environ.update(saved_environment)
        sys.path[:] = saved_path
    if not results.exists():
        raise RuntimeError(f"simulation wrote no results, see {folder / 'sim.log'}")
    cases = []
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        message = None if failure is None else (failure.get("message") or failure.text or "failed")
        cases.append((case.get("name"), failure is None, message))
    return cases


def train(params_path, channel, ppm, folder, seed=1, case="train", noise_v=0.0, jitter_ui=0.0):
    """Train the logic against the model, return codes, times and the trace path.

    noise_v (rms at the pads) and jitter_ui (rms) are drawn from seed, which
    changes nothing while both are zero.
    """
    if channel not in ("short", "long"):
        raise ValueError("channel must be short or long")
    if case not in ("train", "retrain"):
        raise ValueError("case must be train or retrain")
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise FileNotFoundError(params_path)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / "train.json"
    trace_path = folder / "trace.csv"
    if result_path.exists():
        result_path.unlink()

    runner = build(folder)
    environment = {
        "TRAIN_PARAMS": str(params_path), "TRAIN_CHANNEL": channel, "TRAIN_PPM": repr(float(ppm)),
        "TRAIN_SEED": str(int(seed)), "TRAIN_CASE": case, "TRAIN_RESULT": str(result_path),
        "TRAIN_TRACE": str(trace_path), "TRAIN_NOISE_V": repr(float(noise_v)),
        "TRAIN_JITTER_UI": repr(float(jitter_ui)),
    }
    cases = run_tests(runner, folder, "benches.train_test", environment)
    if len(cases) != 1 or not cases[0][1]:
        raise RuntimeError(f"training simulation failed: {cases}, see {folder / 'sim.log'}")
    with open(result_path) as handle:
        result = json.load(handle)
    result["trace"] = str(trace_path)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="train the lane logic on the bit-by-bit model")
    parser.add_argument("--params", default=str(ROOT / "tests" / "cases" / "params_tt.json"))
    parser.add_argument("--channel", default="long", choices=("short", "long"))
    parser.add_argument("--ppm", type=float, nargs="+", default=[200.0, -200.0])
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--case", default="train", choices=("train", "retrain"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "train"))
    args = parser.parse_args(argv)

    failed = 0
    for ppm in args.ppm:
        folder = Path(args.folder) / f"{args.channel}_{args.case}_{ppm:+.0f}ppm"
        print(f"training on the {args.channel} channel at {ppm:+.0f} ppm in {folder}", flush=True)
        result = train(args.params, args.channel, ppm, folder, seed=args.seed, case=args.case)
        print(f"  locked = {result['locked']}")
        for name in ("train_us", "retrain_us") if args.case == "retrain" else ("train_us",):
            value = result[name]
            print(f"  {name} = {'none' if value is None else f'{value:.2f}'}")
        print(f"  boost = {result['boost']}, offset = {result['offset']}, trims = {result['trims']}")
        print(f"  pid = {result['pid']}, pie = {result['pie']}, pid_mean = {result['pid_mean']:.2f}")
        print(f"  trace = {result['trace']}", flush=True)
        failed += not result["locked"]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
