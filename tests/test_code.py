import numpy as np
import pytest

from meas import code_post
from meas.code import decode, measure_rows
from meas.wave import MeasurementError, read_wrdata

PERIOD = 10e-9
STEP = 0.5e-9
LSB = 0.5e-3
SIGNAL_CODES = 256


def square(time, start, stop):
    return ((time >= start) & (time < stop)).astype(float)


def synthetic(rows, delay_codes=3.3, invert_cmp=False, agg_lead=2):
    """A whole-circuit record with rows of (swing in codes, extra reset offset in codes, code read out)."""
    row_cycles = 1000
    time = np.arange(0, row_cycles * len(rows) * PERIOD + 50 * PERIOD, STEP)
    cycle = time / PERIOD
    data = {"time": time, "clk": 1.2 * ((cycle % 1.0) < 0.5)}
    ramp = np.full_like(time, 1.0)
    pix = np.full_like(time, 1.4)
    az = np.zeros_like(time)
    ramp_en = np.zeros_like(time)
    cmp = np.zeros_like(time)
    agg = np.zeros_like(time)
    valid = np.zeros_like(time)
    bits = np.zeros((11, len(time)))

    for index, (swing, offset, readout) in enumerate(rows):
        base = index * row_cycles
        c = cycle - base
        az += 3.3 * square(c, 0, 220)
        park = 60 + offset
        ramp_en += 1.2 * (square(c, 10, 10 + park) + square(c, 250.1, 418) + square(c, 628.1, 628 + 40 + SIGNAL_CODES))
        ramp = np.where((c >= 10) & (c < 240), 1.0 + LSB * np.clip(c - 10, 0, park), ramp)
        ramp = np.where((c >= 250.1) & (c < 418), 1.0 + LSB * (c - 250.1), ramp)
        ramp = np.where((c >= 628.1) & (c < 628 + 40 + SIGNAL_CODES), 1.0 + LSB * (c - 628.1), ramp)
        pix = np.where((c >= 500) & (c < row_cycles), 1.4 - swing * LSB, pix)
        reset_cross = 250.1 + park
        signal_cross = 628.1 + park + swing
        cmp += 1.2 * (square(c, reset_cross + delay_codes, 418) + square(c, signal_cross + delay_codes, 940))
        agg += 1.2 * (square(c, reset_cross + delay_codes - agg_lead, 418)
                      + square(c, signal_cross + delay_codes - agg_lead, 940))
        valid += 1.2 * square(c, 930, 960)
        value = readout & 0x7FF
        for bit in range(11):
            if (value >> bit) & 1:
                bits[bit] += 1.2 * square(c, 929, 1000)

    if invert_cmp:
        cmp = 1.2 - cmp
    data.update(ramp=ramp, pix=pix, az=az, ramp_en=ramp_en, cmp=cmp, agg_cmp=agg, valid=valid)
    for bit in range(11):
        data[f"code{bit}"] = bits[bit]
    return data


def test_known_row():
    row, = measure_rows(synthetic([(40, 0, 40)]), SIGNAL_CODES)
    assert row.predicted == pytest.approx(40, abs=0.05)
    assert row.error == pytest.approx(0, abs=0.05)
    assert row.reset_flip == pytest.approx(20.1 + 3.3, abs=0.1)
    assert row.codes_left == pytest.approx(SIGNAL_CODES - 63.4, abs=0.1)
    assert row.lsb_mv == pytest.approx(0.5, rel=0.01)


def test_code_twice_too_large_is_an_error_of_the_swing():
    row, = measure_rows(synthetic([(40, 0, 80)]), SIGNAL_CODES)
    assert row.error == pytest.approx(40, abs=0.05)


def test_negative_code_reads_negative():
    assert decode([1, 1, 0, 1, 1, 1, 1, 1, 1, 1, 1]) == -5
    assert decode([1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 0]) == 1023
    row, = measure_rows(synthetic([(40, 0, -5)]), SIGNAL_CODES)
    assert row.code == -5


def test_inverted_comparator_is_not_read_as_a_flip():
    with pytest.raises(MeasurementError):
        measure_rows(synthetic([(40, 0, 40)], invert_cmp=True), SIGNAL_CODES)


def test_reset_margin_takes_the_worse_row_in_either_order():
    late = (40, 88, 40)  # reset flip near code 111, 17 codes from the end
    early = (40, 0, 40)  # reset flip near code 23
    for order in ([late, early], [early, late]):
        figures = dict(code_post.figures(synthetic(order), SIGNAL_CODES, [40, 41]))
        assert figures["rst_margin_codes"] == pytest.approx(128 - 20.1 - 88 - 3.3, abs=0.1)


def test_kick_of_a_clean_ramp_is_small():
    row, = measure_rows(synthetic([(40, 0, 40)]), SIGNAL_CODES)
    assert row.kick_mv < 0.01


def test_missing_vector_fails():
    data = synthetic([(40, 0, 40)])
    del data["agg_cmp"]
    with pytest.raises(MeasurementError):
        measure_rows(data, SIGNAL_CODES)


def test_row_count_must_match_swings():
    with pytest.raises(MeasurementError):
        code_post.figures(synthetic([(40, 0, 40)]), SIGNAL_CODES, [40, 80])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "code.txt"
    path.write_text("time ramp\n0 1.0\n1e-9 zz\n2e-9 1.0\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path)
    path.write_text("")
    with pytest.raises(MeasurementError):
        read_wrdata(path)


def test_post_fails_without_its_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert code_post.main(["256", "40"]) == 1
