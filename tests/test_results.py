import csv

import pytest

from doc import results


def write_values(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(lines)


def full_build(tmp_path, change=None):
    """A build folder with a value for every row of both configurations."""
    for config in results.CONFIGS:
        lines = []
        for index, row in enumerate(results.load_rows(config)):
            lines.append([row["name"], "tt", str(index + 0.5), row.get("unit", ""), "schematic"])
        if change:
            lines = change(config, lines)
        write_values(tmp_path / config / "spec" / "values.csv", lines)
    return tmp_path


def test_table_holds_every_row_with_its_value_and_limit(tmp_path):
    text = results.results_table(full_build(tmp_path))
    for config in results.CONFIGS:
        for row in results.load_rows(config):
            assert row["name"] in text
    line = next(line for line in text.splitlines() if line.startswith("column_power "))
    assert "at most 100" in line
    assert "core extracted" in line


def test_value_is_printed_as_read(tmp_path):
    def set_power(config, lines):
        return [[name, where, "20.37" if name == "column_power" else value, unit, netlist]
                for name, where, value, unit, netlist in lines]

    text = results.results_table(full_build(tmp_path, set_power))
    line = next(line for line in text.splitlines() if line.startswith("column_power "))
    assert " 20.37 " in line


def test_limits_read_both_ways():
    assert results.limit_text({"min": -2, "max": 2}) == "-2 to 2"
    assert results.limit_text({"min": 60}) == "at least 60"
    assert results.limit_text({"max": 0.5}) == "at most 0.5"
    assert results.limit_text({"max": 7, "stretch": True}) == "at most 7 (stretch)"


def test_missing_row_fails(tmp_path):
    build = full_build(tmp_path, lambda config, lines: [line for line in lines if line[0] != "column_power"])
    with pytest.raises(results.ResultsError, match="no value of column_power"):
        results.results_table(build)


def test_unknown_row_fails(tmp_path):
    build = full_build(tmp_path, lambda config, lines: lines + [["stray_row", "tt", "1", "V", "schematic"]])
    with pytest.raises(results.ResultsError, match="stray_row"):
        results.results_table(build)


def test_garbled_value_fails(tmp_path):
    def garble(config, lines):
        return [[line[0], line[1], "n/a", *line[3:]] for line in lines]

    with pytest.raises(results.ResultsError, match="unparsed value"):
        results.results_table(full_build(tmp_path, garble))


def test_missing_file_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="missing"):
        results.results_table(tmp_path)


def test_block_is_replaced_once(tmp_path):
    text = f"a\n{results.BEGIN}\nold\n{results.END}\nb\n"
    assert results.replace_block(text, "new") == f"a\n{results.BEGIN}\n\nnew\n\n{results.END}\nb\n"
    with pytest.raises(results.ResultsError):
        results.replace_block("no markers", "new")


def test_samples_join_into_least_to_greatest_in_either_order():
    for order in ([1.99, 2.01, 2.0], [2.01, 1.99, 2.0]):
        values = [(f"tt sample {index + 1}", value, "ratio") for index, value in enumerate(order)]
        values.append(("slow_cold sample 1", 1.98, "ratio"))
        assert results.grouped(values) == [("tt, 3 samples", "1.99 to 2.01", "ratio"),
                                           ("slow_cold, 1 samples", "1.98 to 1.98", "ratio")]


def test_plain_rows_pass_through():
    assert results.grouped([("tt temp=105", 0.1946, "mV rms")]) == [("tt temp=105", "0.1946", "mV rms")]
