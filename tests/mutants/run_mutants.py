#!/usr/bin/env python3
"""Apply each measurement mutant to a copy of meas/ and tests/, and require its named test to fail."""

import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests"))

from mutation import apply_patch, run_all  # noqa: E402

MUTANTS = ROOT / "tests" / "mutants"
CAUGHT_BY = re.compile(r"^Caught by: (\S+::\S+)$", re.M)


def copy_project(folder):
    shutil.copytree(ROOT / "meas", folder / "meas", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "tests", folder / "tests",
                    ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache", "mutants"))


def pytest(folder, nodes):
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", *nodes],
                          cwd=folder, env=environment, capture_output=True, text=True)


def check(patch):
    """None when the mutant is caught, else the reason it is not."""
    nodes = CAUGHT_BY.findall(patch.read_text())
    if not nodes:
        return "no 'Caught by:' line"
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        copy_project(folder)
        clean = pytest(folder, nodes)
        if clean.returncode != 0:
            return f"its tests do not pass on the clean copy\n{clean.stdout}{clean.stderr}"
        failed = apply_patch(folder, patch)
        if failed:
            return failed
        mutated = pytest(folder, nodes)
        # exit code 1 is failed tests; anything else (no test, collection error) is no catch
        if mutated.returncode != 1:
            return f"pytest exited {mutated.returncode}\n{mutated.stdout}{mutated.stderr}"
    return None


def main():
    return run_all(MUTANTS, check, "mutants", ("patch",))


if __name__ == "__main__":
    sys.exit(main())
