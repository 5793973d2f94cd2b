"""Shared steps of the mutant runners: patching a copy, and the loop over every mutant of a folder."""

import shutil
import subprocess


def apply_patch(folder, patch):
    """None when the patch applies to the copy in folder, else the reason it does not."""
    applied = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch", "-i", str(patch)],
                             cwd=folder, capture_output=True, text=True)
    if applied.returncode != 0:
        return f"patch does not apply\n{applied.stdout}{applied.stderr}"
    return None


def run_all(mutants, check, label, tools=("patch",)):
    """Check every patch in mutants, print a line each and a summary, and return the exit code."""
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        print(f"{' '.join(missing)} not found")
        print("0 passed, 1 failed")
        return 1
    patches = sorted(mutants.glob("*.patch"))
    if not patches:
        print(f"no mutants in {mutants}")
        print("0 passed, 1 failed")
        return 1
    missed = 0
    for patch in patches:
        reason = check(patch)
        print(f"{patch.stem:24s} {'caught' if reason is None else 'MISSED'}")
        if reason is not None:
            missed += 1
            print(reason)
    print(f"{label}: {len(patches) - missed} passed, {missed} failed")
    return 1 if missed else 0
