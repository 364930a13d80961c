"""Case groups and merged printout of the logic bench"""

import random
import re
from pathlib import Path

import pytest

from benches.logic_bench import CASES, GROUPS, check_groups, merge, module_cases, report
from benches.train import case_filter

ROOT = Path(__file__).resolve().parent.parent


def passing(group):
    return [(name, True, None) for name in group]


def holding(name):
    """Index of the group that runs a case."""
    return next(number for number, group in enumerate(GROUPS) if name in group)


def test_every_case_in_exactly_one_group():
    check_groups(GROUPS, CASES)
    names = [name for group in GROUPS for name in group]
    assert sorted(names) == sorted(CASES)
    assert len(names) == len(set(names)) == 24
    assert len(GROUPS) == 6


def test_bench_list_matches_the_cocotb_module():
    assert sorted(module_cases(ROOT / "tests" / "logic" / "logic_cases.py")) == sorted(CASES)


def test_group_lists_with_a_case_missing_repeated_or_unknown_fail():
    short = [list(group) for group in GROUPS]
    short[holding("payload_and_prbs31")].remove("payload_and_prbs31")
    with pytest.raises(ValueError, match="in no group: payload_and_prbs31"):
        check_groups(short, CASES)
    twice = [list(group) for group in GROUPS]
    twice[0].append("retrain")
    with pytest.raises(ValueError, match="more than one group: retrain"):
        check_groups(twice, CASES)
    extra = [list(group) for group in GROUPS]
    extra[3].append("train_medium")
    with pytest.raises(ValueError, match="not a case of the bench: train_medium"):
        check_groups(extra, CASES)
    with pytest.raises(ValueError, match="empty"):
        check_groups([*GROUPS, []], CASES)


def test_merge_prints_in_bench_order_from_any_result_order():
    generator = random.Random(3)
    group_results = []
    for group in GROUPS:
        results = [(name, name not in ("steady_zero", "retrain"),
                    None if name not in ("steady_zero", "retrain")
                    else f"{name} check failed\nTraceback line")
                   for name in group]
        generator.shuffle(results)
        group_results.append(list(reversed(results)))
    lines = report(merge(CASES, GROUPS, group_results))
    assert lines[:len(CASES)] == [
        f"{name}: FAIL {name} check failed" if name in ("steady_zero", "retrain")
        else f"{name}: pass" for name in CASES]
    assert lines[len(CASES):] == ["cases = 24", "failures = 2"]


def test_merge_fails_on_a_missing_case():
    group_results = [passing(group) for group in GROUPS]
    number = holding("steady_zero")
    group_results[number] = [result for result in group_results[number]
                             if result[0] != "steady_zero"]
    with pytest.raises(ValueError, match=f"group {number + 1}: no result for steady_zero"):
        merge(CASES, GROUPS, group_results)


def test_merge_fails_on_a_duplicated_case():
    group_results = [passing(group) for group in GROUPS]
    number = holding("retrain")
    group_results[number].append(("retrain", True, None))
    with pytest.raises(ValueError, match=f"group {number + 1}: run more than once: retrain"):
        merge(CASES, GROUPS, group_results)


def test_merge_fails_on_a_case_run_in_two_groups():
    group_results = [passing(group) for group in GROUPS]
    number = (holding("retrain") + 1) % len(GROUPS)
    group_results[number].append(("retrain", True, None))
    with pytest.raises(ValueError, match=f"group {number + 1}: not of this group: retrain"):
        merge(CASES, GROUPS, group_results)


def test_merge_fails_on_an_empty_or_lost_group():
    group_results = [passing(group) for group in GROUPS]
    group_results[2] = []
    with pytest.raises(ValueError, match="group 3: no result"):
        merge(CASES, GROUPS, group_results)
    with pytest.raises(ValueError, match=f"3 group results for {len(GROUPS)} groups"):
        merge(CASES, GROUPS, group_results[:3])


def test_failure_without_a_message_still_counts():
    lines = report([("reset_outputs", False, "  \n"), ("no_word_clock", True, None)])
    assert lines == ["reset_outputs: FAIL no message", "no_word_clock: pass",
                     "cases = 2", "failures = 1"]


def test_module_cases_reads_only_cocotb_tests(tmp_path):
    source = tmp_path / "cases.py"
    source.write_text("import cocotb\n\n"
                      "async def helper(dut):\n    pass\n\n"
                      "@cocotb.test()\nasync def first(dut):\n    pass\n\n"
                      "@cocotb.test\nasync def second(dut):\n    pass\n")
    assert module_cases(source) == ["first", "second"]


def test_module_cases_refuses_a_garbled_module(tmp_path):
    source = tmp_path / "cases.py"
    source.write_text("@cocotb.test()\nasync def first(dut)\n")
    with pytest.raises(SyntaxError):
        module_cases(source)
    with pytest.raises(OSError):
        module_cases(tmp_path / "missing.py")


def test_case_filter_selects_whole_names_only():
    pattern = re.compile(case_filter(["retrain", "steady_zero"]))
    selected = [name for name in CASES if pattern.search(f"logic_cases.{name}")]
    assert selected == ["steady_zero", "retrain"]
    assert not pattern.search("logic_cases.watchdog_after_retrain")
    assert not pattern.search("logic_cases.retrain_bound")
    assert re.compile(case_filter("retrain_bound")).search("logic_cases.retrain_bound")


def test_case_filter_refuses_no_names():
    with pytest.raises(ValueError):
        case_filter([])
    with pytest.raises(ValueError):
        case_filter(["retrain", ""])


def logic_run():
    import importlib.util
    spec = importlib.util.spec_from_file_location("logic_run", ROOT / "tests" / "logic" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SIGNOFF_NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                 "SIGNOFF_VDD", "SIGNOFF_TEMP")


def test_parameters_named_in_the_environment_are_taken(monkeypatch, tmp_path):
    path = tmp_path / "params.json"
    path.write_text("{}")
    monkeypatch.setenv("LOGIC_PARAMS", str(path))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert logic_run().model_parameters() == path


def test_parameters_named_in_a_signoff_run_fail(monkeypatch, tmp_path):
    path = tmp_path / "params.json"
    path.write_text("{}")
    monkeypatch.setenv("LOGIC_PARAMS", str(path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(ValueError, match="signoff run"):
        logic_run().model_parameters()


def test_parameters_named_but_missing_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("LOGIC_PARAMS", str(tmp_path / "none.json"))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(FileNotFoundError):
        logic_run().model_parameters()


def test_parameters_outside_signoff_fail(monkeypatch):
    monkeypatch.delenv("LOGIC_PARAMS", raising=False)
    for name in SIGNOFF_NAMES:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RuntimeError, match="through signoff"):
        logic_run().model_parameters()


def test_parameters_at_another_corner_fail(monkeypatch, tmp_path):
    monkeypatch.delenv("LOGIC_PARAMS", raising=False)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    values = {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice",
              "SIGNOFF_DIR": tmp_path, "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "1.14",
              "SIGNOFF_TEMP": "105"}
    for name, value in values.items():
        monkeypatch.setenv(name, str(value))
    with pytest.raises(ValueError, match="ss"):
        logic_run().model_parameters()
