"""Logic bench: every case of the lane logic around the bit-by-bit model"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import train  # noqa: E402

CASES = ["train_long_plus", "train_long_minus", "train_short_plus", "train_short_minus",
         "cal_out_of_range", "cal_live_data", "idle_then_late_far_end", "steady_zero",
         "zeros_during_search",
         "payload_and_prbs31", "retrain", "no_word_clock", "trim_reload", "reset_outputs"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = Path(os.environ.get("LOGIC_PARAMS", ROOT / "tests" / "cases" / "params_tt.json"))
    if not params.is_file():
        print(f"missing model parameters {params}", file=sys.stderr)
        return 1
    print(f"building the logic for Icarus in {folder}", flush=True)
    runner = train.build(folder)
    print(f"running {len(CASES)} cases on the model with {params.name}", flush=True)
    results = train.run_tests(runner, folder, "logic_cases", {"LOGIC_PARAMS": str(params.resolve())},
                              path=[Path(__file__).resolve().parent])
    names = [name for name, _, _ in results]
    if sorted(names) != sorted(CASES):
        print(f"cases run {names} differ from the bench's list {CASES}", file=sys.stderr)
        return 1
    failures = 0
    for name, passed, message in results:
        first_line = str(message).strip().splitlines()[0] if message else ""
        print(f"{name}: {'pass' if passed else 'FAIL ' + first_line}", flush=True)
        failures += not passed
    print(f"cases = {len(results)}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
