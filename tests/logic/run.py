"""Logic bench: every case of the lane logic around the bit-by-bit model"""

import multiprocessing
import os
import sys
from multiprocessing.connection import wait
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))

from benches import train  # noqa: E402
from benches.logic_bench import CASES, GROUPS, check_groups, merge, module_cases, report  # noqa: E402


def run_group(connection, runner, folder, build_dir, names, params):
    # The runner ends with SystemExit when the simulator fails, so every exception goes back
    # to the parent as text.
    try:
        results = train.run_tests(runner, folder, "logic_cases", {"LOGIC_PARAMS": str(params)},
                                  testcase=list(names), path=[HERE], build_dir=build_dir)
        connection.send(("done", results))
    except BaseException as error:
        connection.send(("error", f"{type(error).__name__}: {error}, see {folder / 'sim.log'}"))
    finally:
        connection.close()


def model_parameters():
    """Parameter file of the cases: the typical corner's block runs made by this run.

    A file named in LOGIC_PARAMS is taken instead, for a run outside signoff.
    """
    named = os.environ.get("LOGIC_PARAMS")
    if named and os.environ.get("SIGNOFF_CORNER"):
        raise ValueError(f"LOGIC_PARAMS ({named}) is set in a signoff run, whose cases must run "
                         "on the block runs that it makes")
    if named:
        path = Path(named)
        if not path.is_file():
            raise FileNotFoundError(f"LOGIC_PARAMS names no file: {path}")
        print(f"model parameters from {path}, named in LOGIC_PARAMS", flush=True)
        return path
    from benches import corner
    from benches.corner_env import Corner
    try:
        typical = Corner()
    except RuntimeError as error:
        raise RuntimeError(f"{error}; run the bench through signoff (make logic) or name a "
                           "parameter file in LOGIC_PARAMS") from error
    if typical.name != "tt":
        raise ValueError(f"the cases hold the typical corner's margins, not those of {typical.name}")
    print(f"block runs of the typical corner in {typical.folder}", flush=True)
    path, _ = corner.block_runs(typical)
    return Path(path)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        params = model_parameters()
    except (OSError, RuntimeError, ValueError) as error:
        print(f"no model parameters: {error}", file=sys.stderr)
        return 1

    # check the groups against the bench's list and the cocotb module
    try:
        check_groups(GROUPS, CASES)
        defined = module_cases(HERE / "logic_cases.py")
    except (OSError, SyntaxError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    if sorted(defined) != sorted(CASES):
        print(f"cases of logic_cases.py {defined} differ from the bench's list {CASES}",
              file=sys.stderr)
        return 1

    print(f"building the logic for Icarus in {folder}", flush=True)
    runner = train.build(folder)

    # start one process a group, all on the one build
    print(f"running {len(CASES)} cases in {len(GROUPS)} groups on the model with {params.name}",
          flush=True)
    context = multiprocessing.get_context("fork")
    processes, readers = [], {}
    for number, names in enumerate(GROUPS, start=1):
        group_folder = folder / f"group{number}"
        group_folder.mkdir(exist_ok=True)
        reader, writer = context.Pipe(duplex=False)
        process = context.Process(target=run_group, name=f"logic group {number}",
                                  args=(writer, runner, group_folder, folder / "sim", names,
                                        params.resolve()))
        process.start()
        writer.close()
        processes.append(process)
        readers[reader] = number
        print(f"group {number} in {group_folder}: {', '.join(names)}", flush=True)

    # collect each group as it ends
    outcomes = {}
    while readers:
        for reader in wait(list(readers)):
            number = readers.pop(reader)
            try:
                outcomes[number] = reader.recv()
            except EOFError:
                outcomes[number] = ("error", "the process ended without results")
            reader.close()
            status, value = outcomes[number]
            if status == "done":
                failed = sum(not passed for _, passed, _ in value)
                print(f"group {number} done: {len(value)} cases, {failed} failed", flush=True)
            else:
                print(f"group {number} did not finish: {value}", flush=True)
    for process in processes:
        process.join()

    # merge in the bench's order
    errors = [f"group {number}: {value}" for number, (status, value) in sorted(outcomes.items())
              if status != "done"]
    errors += [f"group {number}: process exit code {process.exitcode}"
               for number, process in enumerate(processes, start=1) if process.exitcode != 0]
    if errors:
        print("\n".join(errors), file=sys.stderr)
        return 1
    try:
        results = merge(CASES, GROUPS, [outcomes[number][1] for number in range(1, len(GROUPS) + 1)])
    except ValueError as error:
        print(error, file=sys.stderr)
        return 1
    print("\n".join(report(results)), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
