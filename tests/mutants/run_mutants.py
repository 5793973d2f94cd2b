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
        applied = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch", "-i", str(patch)],
                                 cwd=folder, capture_output=True, text=True)
        if applied.returncode != 0:
            return f"patch does not apply\n{applied.stdout}{applied.stderr}"
        mutated = pytest(folder, nodes)
        # exit code 1 is failed tests; anything else (no test, collection error) is no catch
        if mutated.returncode != 1:
            return f"pytest exited {mutated.returncode}\n{mutated.stdout}{mutated.stderr}"
    return None


def main():
    if shutil.which("patch") is None:
        print("patch not found")
        print("0 passed, 1 failed")
        return 1
    patches = sorted(MUTANTS.glob("*.patch"))
    if not patches:
        print(f"no mutants in {MUTANTS}")
        print("0 passed, 1 failed")
        return 1
    missed = 0
    for patch in patches:
        reason = check(patch)
        print(f"{patch.stem:24s} {'caught' if reason is None else 'MISSED'}")
        if reason is not None:
            missed += 1
            print(reason)
    print(f"mutants: {len(patches) - missed} passed, {missed} failed")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
