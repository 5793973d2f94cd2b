#!/usr/bin/env python3
"""Apply each RTL mutant to a copy of the logic and its bench, and require its named cases to fail."""

import importlib.util
import pathlib
import re
import shutil
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests"))

from mutation import apply_patch, run_all  # noqa: E402

MUTANTS = ROOT / "tests" / "rtl" / "mutants"
CAUGHT_BY = re.compile(r"^Caught by: (\S+)$", re.M)


def copy_project(folder):
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    (folder / "meas").mkdir()
    shutil.copy(ROOT / "meas" / "sync_latency.svh", folder / "meas")
    shutil.copytree(ROOT / "tests" / "rtl", folder / "tests" / "rtl",
                    ignore=shutil.ignore_patterns("__pycache__", "mutants"))


def load_runner(folder):
    spec = importlib.util.spec_from_file_location(f"run_rtl_{folder.name}",
                                                  folder / "tests" / "rtl" / "run_rtl.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.BUILD.mkdir(parents=True, exist_ok=True)
    return module


def verdicts(runner, cases):
    """{case_wN: passed} for the named cases at every width, and the bench's problems."""
    seen, problems = {}, []
    for width in runner.WIDTHS:
        results, width_problems = runner.run_width(width)
        problems += width_problems
        for case in cases:
            name = f"{case}_w{width}"
            if name in results:
                seen[name] = results[name][0]
    return seen, problems


def check(patch):
    """None when the mutant is caught, else the reason it is not."""
    cases = CAUGHT_BY.findall(patch.read_text())
    if not cases:
        return "no 'Caught by:' line"
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        copy_project(folder)
        runner = load_runner(folder)
        unknown = [case for case in cases if case not in runner.CASES]
        if unknown:
            return f"not a case of the bench: {' '.join(unknown)}"

        clean, problems = verdicts(runner, cases)
        if problems or not all(clean.values()):
            return f"its cases do not pass on the clean copy: {clean} {problems}"

        failed = apply_patch(folder, patch)
        if failed:
            return failed

        # a bench that stops or loses a case is no catch
        mutated, problems = verdicts(runner, cases)
        if problems:
            return "the bench did not run to its end\n" + "\n".join(problems)
        survivors = [name for name, passed in mutated.items() if passed]
        if survivors:
            return f"still passing: {' '.join(survivors)}"
    return None


def main():
    return run_all(MUTANTS, check, "rtl mutants", ("patch", "iverilog", "vvp"))


if __name__ == "__main__":
    sys.exit(main())
