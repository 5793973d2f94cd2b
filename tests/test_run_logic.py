import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("run_logic", ROOT / "tests" / "rtl" / "run_logic.py")
run_logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_logic)

NAMES = ["ordinary_w256", "clamp_w256", "reset_inputs_low"]
SCENARIOS = ["inputs_low", "inputs_unknown"]

LOG = """RESULT ordinary_w256 pass expected=102 got=102 counts=46,148
UNKNOWN or azb wrong at 120 ns
RESULT clamp_w256 fail expected=256 got=255 counts=0,256
RESET inputs_low unknown=0
RESULT reset_inputs_low pass converted=1 expected=100 got=100 rng=1
RESET inputs_unknown unknown=2 rng code[3]
DONE
"""


def test_known_log_gives_its_verdicts_and_unknowns():
    results = run_logic.parse_results(LOG, NAMES)
    assert results["ordinary_w256"] == (True, "expected=102 got=102 counts=46,148")
    assert results["clamp_w256"][0] is False
    assert run_logic.parse_unknowns(LOG, SCENARIOS) == {"inputs_low": 0, "inputs_unknown": 2}


def test_listed_miss_is_counted_apart_from_failures():
    results = run_logic.parse_results(LOG, NAMES)
    assert run_logic.count_failures(results, set()) == (1, 0)
    assert run_logic.count_failures(results, {"clamp_w256"}) == (0, 1)
    assert run_logic.count_failures(results, {"ordinary_w256"}) == (1, 0)


def test_missing_case_fails():
    with pytest.raises(run_logic.BenchError, match="no result for clamp_w256"):
        run_logic.parse_results(LOG.replace("RESULT clamp_w256", "clamp_w256"), NAMES)


def test_garbled_result_fails():
    with pytest.raises(run_logic.BenchError, match="unparsed result line"):
        run_logic.parse_results(LOG.replace("clamp_w256 fail", "clamp_w256 maybe"), NAMES)


def test_repeated_or_unexpected_case_fails():
    with pytest.raises(run_logic.BenchError, match="reported twice"):
        run_logic.parse_results(LOG + "RESULT ordinary_w256 pass\n", NAMES)
    with pytest.raises(run_logic.BenchError, match="unexpected result ordinary_w256"):
        run_logic.parse_results(LOG, NAMES[1:])


def test_unfinished_or_timed_out_bench_fails():
    with pytest.raises(run_logic.BenchError, match="did not finish"):
        run_logic.parse_results(LOG.replace("DONE\n", ""), NAMES)
    with pytest.raises(run_logic.BenchError, match="TIMEOUT"):
        run_logic.parse_results(LOG + "TIMEOUT at 5 ns\n", NAMES)


def test_garbled_or_missing_reset_line_fails():
    with pytest.raises(run_logic.BenchError, match="unparsed reset line"):
        run_logic.parse_unknowns(LOG.replace("unknown=0", "unknown=x"), SCENARIOS)
    with pytest.raises(run_logic.BenchError, match="2 unknown outputs but 1 named"):
        run_logic.parse_unknowns(LOG.replace(" code[3]", ""), SCENARIOS)
    with pytest.raises(run_logic.BenchError, match="no reset result for inputs_unknown"):
        run_logic.parse_unknowns(LOG.replace("RESET inputs_unknown", "inputs_unknown"), SCENARIOS)


def test_misses_file_reads_names_without_comments(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# comment\nclamp_w1024  reads 1022\n\n")
    assert run_logic.read_misses(path) == {"clamp_w1024"}
    assert run_logic.read_misses(tmp_path / "none.txt") == set()
