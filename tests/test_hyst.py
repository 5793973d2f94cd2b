import numpy as np
import pytest

from meas import hyst
from meas.wave import MeasurementError

STEP = 2e-9


def sweeps(width, lag_per_slope=0.3e-3):
    """Six sweeps of 12 mV at 0.25, 0.5 and 1 mV/us through a comparator with a known static width.

    The model trips up at trip + width/2 + lag and down at trip - width/2 - lag, where the lag grows
    with the slope as a s + c s^2.
    """
    trip = 1.26
    low, high = trip - 5e-3, trip + 7e-3
    pieces_t, pieces_v, pieces_cmp, pieces_mark = [], [], [], []
    start = 0.0
    state = 0.0
    for number, slope in enumerate([0.25e3, 0.25e3, 0.5e3, 0.5e3, 1e3, 1e3], start=1):
        duration = (high - low) / slope
        t = start + np.arange(0, duration, STEP)
        rising = number % 2 == 1
        v = low + slope * (t - start) if rising else high - slope * (t - start)
        scale = slope / 1e3
        lag = lag_per_slope * scale + 0.1e-3 * scale**2
        cmp = np.empty_like(t)
        for index, level in enumerate(v):
            if rising and level >= trip + width / 2 + lag:
                state = 1.2
            if not rising and level <= trip - width / 2 - lag:
                state = 0.0
            cmp[index] = state
        pieces_t.append(t)
        pieces_v.append(v)
        pieces_cmp.append(cmp)
        pieces_mark.append(np.full_like(t, number))
        start = t[-1] + STEP
    return (np.concatenate(pieces_t), np.concatenate(pieces_cmp), np.concatenate(pieces_v),
            np.concatenate(pieces_mark))


def static_width(record):
    t, cmp, ramp, mark = record
    widths = hyst.sweep_widths(t, cmp, ramp, mark, 0.6)
    return hyst.static_hysteresis([1.0, 2.0, 4.0], widths), widths


def test_lag_alone_extrapolates_to_zero():
    static, widths = static_width(sweeps(0.0))
    assert widths[0] == pytest.approx(2 * (0.3e-3 * 0.25 + 0.1e-3 * 0.25**2), abs=2e-6)
    assert static == pytest.approx(0.0, abs=3e-6)


def test_known_hysteresis_is_found():
    static, _ = static_width(sweeps(0.4e-3))
    assert static == pytest.approx(0.4e-3, abs=3e-6)


def test_fit_keeps_the_sign():
    assert hyst.static_hysteresis([1, 2, 4], [-0.5 + 0.3, -0.5 + 0.6, -0.5 + 1.2]) == pytest.approx(-0.5)
    assert hyst.static_hysteresis([1, 2, 4], [0.5 + 0.3, 0.5 + 0.6, 0.5 + 1.2]) == pytest.approx(0.5)


def test_slopes_must_differ():
    with pytest.raises(MeasurementError, match="three distinct slopes"):
        hyst.static_hysteresis([1, 1, 4], [0.1, 0.1, 0.2])


def test_missing_sweep_fails():
    t, cmp, ramp, mark = sweeps(0.0)
    mark[mark == 6] = 0
    with pytest.raises(MeasurementError, match="window 6 is not marked"):
        hyst.sweep_widths(t, cmp, ramp, mark, 0.6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="hyst_wave.txt: .*No such file"):
        hyst.main(str(tmp_path))
