from pathlib import Path

import numpy as np
import pytest

from meas import ramp, ramp_post
from meas.wave import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
GARBLED = ROOT / "tests" / "cases" / "ramp_garbled" / "ramp_inl.dat"

PERIOD = ramp.CODE_PERIOD
START = 150e-9
FIRST = START + ramp.LEAD_CODES * PERIOD


def record(values_at, stop, step=2e-9, high=3.3):
    t = np.arange(0.0, stop, step)
    enable = np.where(t < START, 0.0, high)
    return t, values_at(t), enable


def linear(slope, offset=1.0):
    return lambda t: offset + slope * np.clip(t - START, 0.0, None)


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# line fit
def test_fit_line_recovers_slope_and_intercept():
    x = np.linspace(0.0, 1e-6, 11)
    slope, intercept, residual = ramp.fit_line(x, 0.5 + 2e5 * x)
    assert slope == pytest.approx(2e5)
    assert intercept == pytest.approx(0.5)
    assert np.max(np.abs(residual)) < 1e-12


def test_fit_line_needs_three_points():
    with pytest.raises(MeasurementError):
        ramp.fit_line([0.0, 1.0], [0.0, 1.0])


# linearity over the 1.0 V span
def test_straight_ramp_spans_one_volt_at_its_slope():
    t, v, enable = record(linear(1e5), 12e-6)
    figures = ramp.linearity(t, v, FIRST)
    assert figures["slope_mv_us"] == pytest.approx(100.0, rel=1e-6)
    assert 1000.0 <= figures["span_mv"] < 1000.2
    assert figures["codes"] == 1001
    assert figures["inl_mv"] < 1e-6


def test_bowed_ramp_reads_a_sixth_of_its_bow():
    # A bow of k*x^2 over the span leaves k/6 at both ends of the best-fit line, k/12 in the middle.
    bow = 3.6e-3
    duration = 1000 * PERIOD

    def bowed(t):
        x = np.clip(t - FIRST, 0.0, None) / duration
        return linear(1e5)(t) + bow * x**2

    t, v, enable = record(bowed, 12e-6)
    figures = ramp.linearity(t, v, FIRST)
    assert figures["inl_mv"] == pytest.approx(0.6, rel=0.02)
    assert figures["start_error_mv"] == pytest.approx(0.6, rel=0.02)

    t, v, enable = record(lambda t: 2 * linear(1e5)(t) - bowed(t), 12e-6)
    figures = ramp.linearity(t, v, FIRST)
    assert figures["start_error_mv"] == pytest.approx(-0.6, rel=0.02)


def test_lagging_start_leaves_a_positive_start_error():
    tau = 100e-9

    def lagging(t):
        since = np.clip(t - START, 0.0, None)
        return 1.0 + 1e5 * (since - tau * (1.0 - np.exp(-since / tau)))

    t, v, enable = record(lagging, 12e-6)
    figures = ramp.linearity(t, v, FIRST)
    assert 0.12 < figures["start_error_mv"] < 0.25
    assert figures["inl_mv"] == pytest.approx(abs(figures["start_error_mv"]))


def test_short_ramp_fails():
    t, v, enable = record(linear(1e5), 8e-6)
    with pytest.raises(MeasurementError):
        ramp.linearity(t, v, FIRST)


def test_falling_ramp_fails():
    t, v, enable = record(linear(-1e5, offset=2.5), 12e-6)
    with pytest.raises(MeasurementError):
        ramp.linearity(t, v, FIRST)


# ramp starts, ratio and bias check
def test_ramp_start_is_the_enable_edge():
    t, v, enable = record(linear(1e5), 1e-6)
    starts = ramp.ramp_starts(t, enable, 3.3, count=1)
    assert starts[0] == pytest.approx(START, abs=2e-9)


def test_enable_that_never_rises_fails():
    t = np.arange(0.0, 1e-6, 1e-9)
    with pytest.raises(MeasurementError):
        ramp.ramp_starts(t, np.zeros_like(t), 3.3)


def test_range_ratio_keeps_its_order():
    assert ramp.range_ratio(2e5, 1e5) == pytest.approx(2.0)
    assert ramp.range_ratio(1e5, 2e5) == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        ramp.range_ratio(2e5, -1e5)


def test_moving_bias_fails():
    t = np.linspace(0.0, 1e-6, 101)
    assert ramp.check_settled(t, 2.26 + 1e-4 * t / 1e-6, 0.0, 1e-6, 1e-3) == pytest.approx(1e-4)
    with pytest.raises(MeasurementError):
        ramp.check_settled(t, 2.26 + 5e-3 * t / 1e-6, 0.0, 1e-6, 1e-3)


# post script on written files
def ratio_record(full_first):
    t = np.arange(0.0, 3.5e-6, 2e-9)
    second = 2.05e-6
    enable = np.where(((t >= START) & (t < 1.6e-6)) | (t >= second), 3.3, 0.0)
    first_range = np.where(t < 1.75e-6, 3.3, 0.0)
    rng = first_range if full_first else 3.3 - first_range
    slope_first = 1e5 if full_first else 0.5e5
    slope_second = 1.5e5 - slope_first
    v = np.where(
        t < 1.7e-6,
        1.0 + slope_first * np.clip(t - START, 0.0, 1.45e-6),
        1.0 + slope_second * np.clip(t - second, 0.0, None),
    )
    return {"time": t, "v(ramp)": v, "v(en)": enable, "v(rng)": rng, "v(vbr)": np.full_like(t, 2.26)}


@pytest.mark.parametrize("full_first", [True, False])
def test_post_ratio_in_either_order(tmp_path, full_first):
    path = tmp_path / "ramp_ratio.dat"
    write(path, ratio_record(full_first))
    figures = ramp_post.measure(str(path))
    assert figures["ratio"] == pytest.approx(2.0, rel=1e-6)
    assert figures["slope_full_mv_us"] == pytest.approx(100.0, rel=1e-6)


def test_post_finds_the_inl_file(tmp_path, monkeypatch, capsys):
    t, v, enable = record(linear(1e5), 12e-6)
    write(tmp_path / "ramp_inl.dat", {"time": t, "v(ramp)": v, "v(en)": enable, "v(vbr)": np.full_like(t, 2.26)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ramp_post.main(["ramp_post"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["slope_mv_us"]) == pytest.approx(100.0, rel=1e-6)
    assert float(printed["inl_mv"]) < 1e-6


def test_post_without_a_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match=r"expected one of \['ramp_inl.dat', 'ramp_ratio.dat'\], found \[\]"):
        ramp_post.main(["ramp_post"])


def test_post_on_a_garbled_file_fails():
    with pytest.raises(MeasurementError, match=r"ramp_inl.dat:121: could not convert string to float: '2.2.6'"):
        ramp_post.measure(str(GARBLED))


def test_garbled_case_is_whole_but_for_its_one_line(tmp_path):
    text = GARBLED.read_text()
    assert text.count(" 2.2.6 ") == 1
    repaired = tmp_path / "ramp_inl.dat"
    repaired.write_text(text.replace(" 2.2.6 ", " 2.26 "))
    figures = ramp_post.measure(str(repaired))
    assert figures["inl_mv"] == pytest.approx(0.6, rel=0.02)
    assert figures["slope_mv_us"] == pytest.approx(100.36, rel=1e-3)


def test_post_without_the_bias_vector_fails(tmp_path):
    t, v, enable = record(linear(1e5), 12e-6)
    write(tmp_path / "ramp_inl.dat", {"time": t, "v(ramp)": v, "v(en)": enable})
    with pytest.raises(MeasurementError, match=r"missing vectors \['v\(vbr\)'\]"):
        ramp_post.measure(str(tmp_path / "ramp_inl.dat"))


def test_post_ratio_with_one_ramp_fails(tmp_path):
    data = ratio_record(True)
    data["v(en)"] = np.where(data["time"] >= START, 3.3, 0.0)
    write(tmp_path / "ramp_ratio.dat", data)
    with pytest.raises(MeasurementError):
        ramp_post.measure(str(tmp_path / "ramp_ratio.dat"))
