import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("run_mutants_rtl", ROOT / "tests" / "rtl" / "run_mutants.py")
run_mutants = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_mutants)

PATCH = (ROOT / "tests" / "rtl" / "mutants" / "range_every_cycle.patch").read_text()


def test_mutant_without_caught_by_line_is_refused(tmp_path):
    patch = tmp_path / "bare.patch"
    patch.write_text(PATCH.replace("Caught by: range_mid_row\n", ""))
    assert run_mutants.check(patch) == "no 'Caught by:' line"


def test_mutant_naming_no_case_of_the_bench_is_refused(tmp_path):
    patch = tmp_path / "unknown.patch"
    patch.write_text(PATCH.replace("Caught by: range_mid_row", "Caught by: range_nowhere"))
    assert run_mutants.check(patch) == "not a case of the bench: range_nowhere"
