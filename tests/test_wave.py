import numpy as np
import pytest

from meas.wave import MeasurementError, crossings, read_wrdata, report

GOOD = """ time v(ramp) v(en)
 0.0e+00 1.000 0.0
 1.0e-08 1.001 3.3
 2.0e-08 1.002 3.3
 3.0e-08 1.003 3.3
"""


def written(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_good_file_reads(tmp_path):
    data = read_wrdata(written(tmp_path, GOOD), required=("v(ramp)", "v(en)"))
    assert list(data["time"]) == pytest.approx([0.0, 1e-8, 2e-8, 3e-8])
    assert data["v(ramp)"][3] == pytest.approx(1.003)


def test_other_scale_is_also_time(tmp_path):
    data = read_wrdata(written(tmp_path, GOOD.replace(" time ", " frequency ", 1)))
    assert data["time"][1] == pytest.approx(1e-8)


# one defect in each file
def test_value_not_finite_fails(tmp_path):
    with pytest.raises(MeasurementError, match=r"wave.txt:4: value not finite"):
        read_wrdata(written(tmp_path, GOOD.replace("1.002", "nan")))
    with pytest.raises(MeasurementError, match=r"wave.txt:3: value not finite"):
        read_wrdata(written(tmp_path, GOOD.replace("1.001", "inf")))


def test_time_going_back_fails(tmp_path):
    with pytest.raises(MeasurementError, match="scale is not monotonic"):
        read_wrdata(written(tmp_path, GOOD.replace("2.0e-08", "0.5e-08")))


def test_repeated_names_fail(tmp_path):
    text = GOOD.replace(" time v(ramp) v(en)", " time v(ramp) time")
    with pytest.raises(MeasurementError, match=r"repeated column names .* \(set wr_singlescale\)"):
        read_wrdata(written(tmp_path, text))


def test_missing_header_fails(tmp_path):
    text = GOOD.split("\n", 1)[1]
    with pytest.raises(MeasurementError, match=r"no header line \(set wr_vecnames\)"):
        read_wrdata(written(tmp_path, text))


def test_short_row_fails(tmp_path):
    with pytest.raises(MeasurementError, match="wave.txt:3: 2 fields, expected 3"):
        read_wrdata(written(tmp_path, GOOD.replace("1.001 3.3", "1.001")))


def test_unparsed_field_fails(tmp_path):
    with pytest.raises(MeasurementError, match="wave.txt:5: could not convert string to float: '1.0o3'"):
        read_wrdata(written(tmp_path, GOOD.replace("1.003", "1.0o3")))


def test_missing_vector_fails(tmp_path):
    with pytest.raises(MeasurementError, match=r"missing vectors \['v\(vbr\)'\]"):
        read_wrdata(written(tmp_path, GOOD), required=("v(ramp)", "v(vbr)"))


def test_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="No such file"):
        read_wrdata(tmp_path / "absent.txt")
    with pytest.raises(MeasurementError, match="fewer than two data rows"):
        read_wrdata(written(tmp_path, GOOD.split("\n", 1)[0] + "\n 0.0 1.0 0.0\n"))


# crossings and figures
def test_crossings_keep_their_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert list(crossings(t, v, 0.5, "rise")) == pytest.approx([0.5, 2.5])
    assert list(crossings(t, v, 0.5, "fall")) == pytest.approx([1.5])


def test_figure_not_finite_fails(capsys):
    report("gain", 2.5)
    assert capsys.readouterr().out == "gain = 2.5\n"
    with pytest.raises(MeasurementError, match="figure gain is not finite"):
        report("gain", float("nan"))
