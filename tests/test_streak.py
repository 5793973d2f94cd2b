import numpy as np
import pytest

from meas import streak_post
from meas.wave import MeasurementError

LSB = 0.488e-3
CODE = 10e-9
STEP = 2e-9
PARK = 1.2 + 60 * LSB
NAMES = ("time", "v(cmp)", "v(agg_cmp)", "v(ramps)", "v(win)", "v(vddl_pad)")


def record(code, offset, others_late=0.0):
    """One point: reset window from 1.3 us, signal window from 2.82 us, the column flipping 36 codes
    past each balance point and the others offset codes from it in the signal window."""
    t = np.arange(0, 5.9e-6, STEP)
    ramp = np.full_like(t, 1.2)
    mark = np.zeros_like(t)
    reset = (t >= 1.3e-6) & (t < 2.4e-6)
    ramp[reset] = PARK - 40 * LSB + (t[reset] - 1.3e-6) * LSB / CODE
    mark[reset] = 1
    signal = t >= 2.82e-6
    ramp[signal] = PARK + code * LSB - 140 * LSB + (t[signal] - 2.82e-6) * LSB / CODE
    mark[signal] = 2

    cmp = np.zeros_like(t)
    cmp[reset & (ramp >= PARK + 36 * LSB)] = 1.2
    column_flip = PARK + (code + 36) * LSB
    cmp[signal & (ramp >= column_flip)] = 1.2
    others = np.zeros_like(t)
    others[reset & (ramp >= PARK + 34 * LSB)] = 1.2
    others[signal & (ramp >= column_flip + (offset + others_late) * LSB)] = 1.2
    return {"time": t, "v(cmp)": cmp, "v(agg_cmp)": others, "v(ramps)": ramp, "v(win)": mark,
            "v(vddl_pad)": np.full_like(t, 1.2)}


def write(path, columns, names=NAMES):
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_points(folder, codes):
    for offset, code in zip(streak_post.OFFSETS, codes):
        write(folder / streak_post.record_name(offset), record(code, offset))


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_code_of_one_point(tmp_path):
    path = tmp_path / "point.txt"
    write(path, record(164.3, -30))
    assert streak_post.measure_point(str(path), -30) == pytest.approx(164.3, abs=0.02)


def test_spread_known_answer(tmp_path, capsys):
    codes = [164.0] * len(streak_post.OFFSETS)
    codes[1] = 164.6
    codes[8] = 163.8
    write_points(tmp_path, codes)
    streak_post.main(str(tmp_path))
    printed = figures(capsys)
    assert printed["spread_lsb"] == pytest.approx(0.8, abs=0.03)
    assert printed["code_before_30"] == pytest.approx(164.6, abs=0.02)
    assert printed["code_after_5"] == pytest.approx(163.8, abs=0.02)
    assert printed["code_together"] == pytest.approx(164.0, abs=0.02)


@pytest.mark.parametrize("codes", [[164.5, 164.0, 163.7, 164.1], [163.7, 164.1, 164.5, 164.0]])
def test_spread_in_both_orders(codes):
    assert streak_post.spread(codes) == pytest.approx(0.8)


def test_spread_of_one_point_fails():
    with pytest.raises(MeasurementError):
        streak_post.spread([164.0])


def test_others_in_the_wrong_place_fail(tmp_path):
    path = tmp_path / "point.txt"
    write(path, record(164.0, 10, others_late=4.0))
    with pytest.raises(MeasurementError, match="flipped 14"):
        streak_post.measure_point(str(path), 10)


def test_missing_point_fails(tmp_path):
    write_points(tmp_path, [164.0] * len(streak_post.OFFSETS))
    (tmp_path / streak_post.record_name(2)).unlink()
    with pytest.raises(MeasurementError, match="streak_2.txt"):
        streak_post.main(str(tmp_path))


def test_garbled_point_fails(tmp_path):
    write_points(tmp_path, [164.0] * len(streak_post.OFFSETS))
    path = tmp_path / streak_post.record_name(-5)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[1], "1.2.0", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        streak_post.main(str(tmp_path))


def test_record_without_the_others_fails(tmp_path):
    path = tmp_path / "point.txt"
    write(path, record(164.0, 0), tuple(name for name in NAMES if name != "v(agg_cmp)"))
    with pytest.raises(MeasurementError, match="agg_cmp"):
        streak_post.measure_point(str(path), 0)
