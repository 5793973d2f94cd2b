from pathlib import Path

import numpy as np
import pytest

from meas import fpn, fpn_post
from meas.wave import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
NO_INN = ROOT / "tests" / "cases" / "fpn_no_inn"

LSB = 0.977e-3
STEP = 1e-9


def row(signal_codes, reset_codes=25.0, cmp_high_at_signal_start=False):
    """A reset window ramp and a jumped signal window ramp, with cmp rising at known ramp levels."""
    t = np.arange(0, 6e-6, STEP)
    v0 = 1.2
    park = v0 + 60 * LSB
    ramp = np.full_like(t, v0)
    mark = np.zeros_like(t)

    reset = (t >= 1e-6) & (t < 2.7e-6)
    ramp[reset] = v0 + (t[reset] - 1e-6) * LSB / 10e-9
    mark[reset] = 1

    jump = park + (signal_codes - 40) * LSB
    signal = (t >= 3e-6) & (t < 4.5e-6)
    ramp[signal] = jump + (t[signal] - 3e-6) * LSB / 10e-9
    mark[signal] = 2

    cmp = np.zeros_like(t)
    reset_trip = park + (reset_codes - 20) * LSB
    cmp[reset & (ramp >= reset_trip)] = 1.2
    cmp[signal & (ramp >= park + (reset_codes - 20 + signal_codes) * LSB)] = 1.2
    if cmp_high_at_signal_start:
        early = signal & (t < 3.1e-6)
        cmp[early] = 1.2
    return t, cmp, ramp, mark


def test_code_known_answer():
    t, cmp, ramp, mark = row(300.0)
    assert fpn.cds_code(t, cmp, ramp, mark, 0.6, LSB) == pytest.approx(300.0, abs=0.2)


def test_code_other_swing_and_reset():
    t, cmp, ramp, mark = row(819.0, reset_codes=45.0)
    assert fpn.cds_code(t, cmp, ramp, mark, 0.6, LSB) == pytest.approx(819.0, abs=0.2)
    assert fpn.reset_codes(t, cmp, ramp, mark, 0.6, LSB) == pytest.approx(45.0, abs=0.2)


def test_cmp_high_at_window_start_is_ignored():
    t, cmp, ramp, mark = row(300.0, cmp_high_at_signal_start=True)
    assert fpn.cds_code(t, cmp, ramp, mark, 0.6, LSB) == pytest.approx(300.0, abs=0.2)


def test_swapped_windows_change_sign():
    t, cmp, ramp, mark = row(300.0)
    swapped = np.where(mark == 1, 2, np.where(mark == 2, 1, 0))
    assert fpn.cds_code(t, cmp, ramp, swapped, 0.6, LSB) == pytest.approx(-300.0, abs=0.2)


def test_no_edge_in_window_fails():
    t, cmp, ramp, mark = row(300.0)
    cmp[mark == 2] = 0
    with pytest.raises(MeasurementError):
        fpn.cds_code(t, cmp, ramp, mark, 0.6, LSB)


def test_missing_window_fails():
    t, cmp, ramp, mark = row(300.0)
    mark[mark == 2] = 0
    with pytest.raises(MeasurementError):
        fpn.cds_code(t, cmp, ramp, mark, 0.6, LSB)


def test_edge_point_at_the_reset_level_is_not_a_window():
    t, cmp, ramp, mark = row(300.0)
    end = np.nonzero(mark == 2)[0][-1]
    mark[end + 1] = 0.75
    mark[np.nonzero(mark == 2)[0][0] - 3:np.nonzero(mark == 2)[0][0]] = 1.1
    assert fpn.window_span(t, mark, fpn.RESET_WINDOW) == pytest.approx((1e-6, 2.7e-6 - STEP))
    assert fpn.cds_code(t, cmp, ramp, mark, 0.6, LSB) == pytest.approx(300.0, abs=0.2)


def test_window_marked_twice_fails():
    t, cmp, ramp, mark = row(300.0)
    mark[(t >= 5.0e-6) & (t < 5.1e-6)] = 1
    with pytest.raises(MeasurementError, match="window 1 is marked more than once"):
        fpn.cds_code(t, cmp, ramp, mark, 0.6, LSB)


def test_droop_sign_and_size():
    t = np.linspace(0, 20e-6, 201)
    inn = np.full_like(t, 0.8)
    inp = 0.8 - 0.05e-3 * t / 20e-6
    assert fpn.droop_mv(t, inp, inn, 1e-6, 18e-6) == pytest.approx(-0.0425, rel=1e-6)
    assert fpn.droop_mv(t, inn, inp, 1e-6, 18e-6) == pytest.approx(0.0425, rel=1e-6)


def test_slope_read_from_the_ramp():
    t, cmp, ramp, mark = row(300.0)
    assert fpn_post.lsb_from_ramp(t, ramp, mark) == pytest.approx(LSB, rel=1e-4)


def test_post_on_a_record_without_inn_fails():
    with pytest.raises(MeasurementError, match=r"fpn_wave.txt: missing vectors \['v\(xcore.inn\)'\]"):
        fpn_post.main(str(NO_INN))


def test_record_without_inn_is_whole_but_for_that_vector(tmp_path, capsys):
    lines = (NO_INN / fpn_post.WAVE).read_text().splitlines()
    assert "v(xcore.inn)" not in lines[0]
    repaired = [lines[0] + " v(xcore.inn)"] + [line + " 8.0e-01" for line in lines[1:]]
    (tmp_path / fpn_post.WAVE).write_text("\n".join(repaired) + "\n")
    fpn_post.main(str(tmp_path))
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["code_lsb"] == pytest.approx(819.0, abs=0.02)
    # the window mark opens 1 ns, a tenth of a code, after the ramp starts
    assert printed["nreset_codes"] == pytest.approx(24.9, abs=0.02)
    assert printed["droop_mv"] == pytest.approx(-0.02, abs=1e-4)


def test_post_without_its_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="fpn_wave.txt: .*No such file"):
        fpn_post.main(str(tmp_path))
