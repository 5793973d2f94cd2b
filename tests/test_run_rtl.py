import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("run_rtl", ROOT / "tests" / "rtl" / "run_rtl.py")
run_rtl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_rtl)


def test_case_error_is_code_less_expected():
    assert run_rtl.case_error("expected=-23 got=-23") == 0
    assert run_rtl.case_error("expected=-23 got=1023") == 1046
    assert run_rtl.case_error("expected=100 got=98") == -2


def test_worst_takes_the_larger_size_in_either_order():
    assert run_rtl.worst([1, -3]) == -3
    assert run_rtl.worst([-3, 1]) == -3
    assert run_rtl.worst([0, 2]) == 2


def test_garbled_result_fails():
    with pytest.raises(ValueError):
        run_rtl.case_error("expected=-23 got=x")
    with pytest.raises(ValueError):
        run_rtl.case_error("")
