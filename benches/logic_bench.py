"""Case groups of the logic bench"""

import ast
from collections import Counter
from pathlib import Path

CASES = ["train_long_plus", "train_long_minus", "train_long_zero", "train_short_plus",
         "train_short_minus", "cal_out_of_range", "cal_live_data", "idle_then_late_far_end",
         "steady_zero", "zeros_during_search", "payload_and_prbs31", "retrain", "no_word_clock",
         "trim_reload", "reset_outputs", "error_count", "watchdog_after_retrain", "retrain_bound",
         "idle_noise_loss", "retrain_in_calibration", "retrain_during_trim",
         "trim_kept_for_its_code", "track_plus_300", "track_minus_300"]

# Six Icarus runs side by side. The split is fixed and balanced by each case's run time on the
# model and again with the phase detector's votes swapped, where most cases run to their limits.
GROUPS = [
    ["train_short_minus", "track_minus_300", "watchdog_after_retrain", "reset_outputs"],
    ["retrain", "idle_noise_loss", "trim_reload", "no_word_clock"],
    ["train_long_plus", "track_plus_300", "retrain_during_trim", "trim_kept_for_its_code"],
    ["train_long_zero", "train_short_plus", "idle_then_late_far_end", "cal_out_of_range"],
    ["retrain_in_calibration", "train_long_minus", "zeros_during_search", "retrain_bound"],
    ["steady_zero", "payload_and_prbs31", "error_count", "cal_live_data"],
]


def module_cases(path):
    """Names of the cocotb tests of a module, read from its source."""
    tree = ast.parse(Path(path).read_text(), filename=str(path))
    names = []
    for node in tree.body:
        if not isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
            continue
        for decorator in node.decorator_list:
            target = decorator.func if isinstance(decorator, ast.Call) else decorator
            if ast.unparse(target) == "cocotb.test":
                names.append(node.name)
    return names


def check_groups(groups, cases):
    """Raise ValueError unless every case is in exactly one group."""
    counts = Counter(name for group in groups for name in group)
    problems = []
    missing = [name for name in cases if counts[name] == 0]
    if missing:
        problems.append(f"in no group: {', '.join(missing)}")
    repeated = [name for name in cases if counts[name] > 1]
    if repeated:
        problems.append(f"in more than one group: {', '.join(repeated)}")
    unknown = sorted(set(counts) - set(cases))
    if unknown:
        problems.append(f"not a case of the bench: {', '.join(unknown)}")
    if any(not group for group in groups):
        problems.append("a group is empty")
    if problems:
        raise ValueError("case groups: " + "; ".join(problems))


def merge(cases, groups, group_results):
    """Join each group's (name, passed, message) results into one list in the order of cases.

    Every group must return exactly its own cases, each once.
    """
    check_groups(groups, cases)
    if len(group_results) != len(groups):
        raise ValueError(f"{len(group_results)} group results for {len(groups)} groups")
    by_name = {}
    for number, (group, results) in enumerate(zip(groups, group_results), start=1):
        counts = Counter(name for name, _, _ in results)
        problems = []
        missing = [name for name in group if counts[name] == 0]
        if missing:
            problems.append(f"no result for {', '.join(missing)}")
        repeated = sorted(name for name, count in counts.items() if count > 1)
        if repeated:
            problems.append(f"run more than once: {', '.join(repeated)}")
        foreign = sorted(set(counts) - set(group))
        if foreign:
            problems.append(f"not of this group: {', '.join(foreign)}")
        if problems:
            raise ValueError(f"group {number}: " + "; ".join(problems))
        for name, passed, message in results:
            by_name[name] = (name, bool(passed), message)
    return [by_name[name] for name in cases]


def first_line(message):
    lines = str(message or "").strip().splitlines()
    return lines[0].strip() if lines else "no message"


def report(results):
    """Printed lines of the bench: one a case, then the counts."""
    lines = [f"{name}: pass" if passed else f"{name}: FAIL {first_line(message)}"
             for name, passed, message in results]
    failures = sum(not passed for _, passed, _ in results)
    lines.append(f"cases = {len(results)}")
    lines.append(f"failures = {failures}")
    return lines
