import numpy as np
import pytest

from meas import crosstalk_post
from meas.wave import MeasurementError

LSB = 0.977e-3
STEP = 1e-9
V0 = 1.2
PARK = V0 + 60 * LSB
NAMES = ("time", "v(cmp0)", "v(cmp1)", "v(cmp2)", "v(ramps)", "v(win)", "v(vddl)")


def record(codes, reset_codes=25.0):
    """One run of the tile: a reset and a signal window, each cmp rising at its own code."""
    t = np.arange(0, 6e-6, STEP)
    ramp = np.full_like(t, V0)
    mark = np.zeros_like(t)
    reset = (t >= 1e-6) & (t < 2.7e-6)
    ramp[reset] = V0 + (t[reset] - 1e-6) * LSB / 10e-9
    mark[reset] = 1
    signal = (t >= 3e-6) & (t < 4.5e-6)
    ramp[signal] = PARK + (t[signal] - 3e-6) * LSB / 10e-9
    mark[signal] = 2
    columns = {"time": t, "v(ramps)": ramp, "v(win)": mark, "v(vddl)": np.full_like(t, 1.2)}
    for number, code in enumerate(codes):
        cmp = np.zeros_like(t)
        trip = PARK + (reset_codes - 20) * LSB
        cmp[reset & (ramp >= trip)] = 1.2
        cmp[signal & (ramp >= trip + code * LSB)] = 1.2
        columns[f"v(cmp{number})"] = cmp
    return columns


def write(path, columns, names=NAMES):
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_shift_known_answer(tmp_path, capsys):
    write(tmp_path / crosstalk_post.SAME, record((300.0, 100.0, 300.0)))
    write(tmp_path / crosstalk_post.BRIGHT, record((800.0, 97.5, 800.0)))
    crosstalk_post.main(str(tmp_path))
    printed = figures(capsys)
    assert printed["code_same_lsb"] == pytest.approx(100.0, abs=0.05)
    assert printed["code_bright_lsb"] == pytest.approx(97.5, abs=0.05)
    assert printed["shift_lsb"] == pytest.approx(-2.5, abs=0.05)


def test_shift_sign_follows_the_bright_run(tmp_path, capsys):
    write(tmp_path / crosstalk_post.SAME, record((100.0, 97.5, 100.0)))
    write(tmp_path / crosstalk_post.BRIGHT, record((600.0, 100.0, 600.0)))
    crosstalk_post.main(str(tmp_path))
    assert figures(capsys)["shift_lsb"] == pytest.approx(2.5, abs=0.05)


def test_middle_column_is_read(tmp_path):
    write(tmp_path / "run.txt", record((150.0, 120.0, 180.0)))
    assert crosstalk_post.middle_code(str(tmp_path / "run.txt")) == pytest.approx(120.0, abs=0.05)


def test_missing_bright_run_fails(tmp_path):
    write(tmp_path / crosstalk_post.SAME, record((100.0, 100.0, 100.0)))
    with pytest.raises(MeasurementError, match="crosstalk_bright.txt"):
        crosstalk_post.main(str(tmp_path))


def test_record_without_middle_column_fails(tmp_path):
    names = tuple(name for name in NAMES if name != "v(cmp1)")
    write(tmp_path / crosstalk_post.SAME, record((100.0, 100.0, 100.0)), names)
    write(tmp_path / crosstalk_post.BRIGHT, record((100.0, 100.0, 100.0)))
    with pytest.raises(MeasurementError, match=r"missing vectors \['v\(cmp1\)'\]"):
        crosstalk_post.main(str(tmp_path))


def test_garbled_record_fails(tmp_path):
    write(tmp_path / crosstalk_post.SAME, record((100.0, 100.0, 100.0)))
    path = tmp_path / crosstalk_post.BRIGHT
    write(path, record((100.0, 100.0, 100.0)))
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace(lines[10].split()[2], "nan?", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        crosstalk_post.main(str(tmp_path))


def test_middle_column_without_a_signal_edge_fails(tmp_path):
    columns = record((100.0, 100.0, 100.0))
    columns["v(cmp1)"][columns["v(win)"] == 2] = 0.0
    write(tmp_path / crosstalk_post.SAME, columns)
    write(tmp_path / crosstalk_post.BRIGHT, record((100.0, 100.0, 100.0)))
    with pytest.raises(MeasurementError, match="window 2"):
        crosstalk_post.main(str(tmp_path))
