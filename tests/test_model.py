import math
from pathlib import Path

import numpy as np
import pytest

from meas import model_bench, model_params, model_ramp, model_sweep
from meas.wave import MeasurementError, crossings

ROOT = Path(__file__).resolve().parents[1]
GARBLED = ROOT / "tests" / "cases" / "model_params" / "garbled.params"
PERIOD = model_params.CODE_PERIOD


# ramp block run, built from the model's own equations

START, SLOPE, LAG = 0.76, 97.5e3, 65e-9
HOLD_STEP, OFFSET = -1.3e-3, -0.4e-3
BOW = 2e-3
T0 = 85.2e-9
PRE = model_params.PRE_START_CYCLE


def ramp_record(bow=BOW, lag=LAG, step=2e-9, offset=OFFSET, drift=0.0):
    codes = (model_params.INL_POINTS - 1) * model_params.INL_STEP
    stop = T0 + (628 + 40 + codes + 10) * PERIOD
    t = np.arange(0.0, stop, step)
    cycle = (t - T0) / PERIOD
    enable = np.zeros_like(t)
    ramp = np.full_like(t, START)
    for first, last in ((PRE, PRE + 60), (250, 418), (628, 10000)):
        enable[(cycle >= first) & (cycle < last)] = 3.3

    def lagged(since):
        return SLOPE * (since - lag * (1 - np.exp(-since / lag)))

    pre = (cycle >= PRE) & (cycle < PRE + 60)
    ramp[pre] = START + lagged((cycle[pre] - PRE) * PERIOD)
    held = (cycle >= PRE + 60) & (cycle < 210)
    park = SLOPE * 60 * PERIOD + HOLD_STEP
    ramp[held] = START + park + drift * np.clip((cycle[held] - 179) / 20, 0, 1)
    returning = (cycle >= 210) & (cycle < 250)
    ramp[returning] = START + (park + drift) * np.exp(-(cycle[returning] - 210) * PERIOD / lag)
    reset = (cycle >= 250) & (cycle < 418)
    ramp[reset] = START + offset + lagged((cycle[reset] - 250) * PERIOD)
    signal = cycle >= 628
    since = (cycle[signal] - 628) * PERIOD
    ramp[signal] = START + lagged(since) + bow * (np.clip(since / PERIOD - 40, 0, None) / codes) ** 2
    return {"time": t, "v(ramp)": ramp, "v(en)": enable}


def test_ramp_params_recover_the_ramp():
    found = model_params.ramp_params(ramp_record())
    assert found["ramp_start"] == pytest.approx(START, abs=1e-9)
    assert found["slope"] == pytest.approx(SLOPE + BOW / ((model_params.INL_POINTS - 1) * model_params.INL_STEP
                                                           * PERIOD), rel=2e-3)
    assert found["lag"] == pytest.approx(LAG, rel=0.05)
    assert found["reset_offset"] == pytest.approx(OFFSET, rel=0.02)
    assert found["park_drift"] == pytest.approx(0.0, abs=1e-9)
    assert found["hold_step"] == pytest.approx(HOLD_STEP, abs=0.2e-3)


@pytest.mark.parametrize("offset", [0.4e-3, -0.4e-3])
def test_reset_offset_keeps_its_sign_in_codes(offset):
    found = model_params.ramp_params(ramp_record(offset=offset))
    assert model_params.offset_codes(found) == pytest.approx(offset / (found["slope"] * PERIOD), rel=0.02)
    assert math.copysign(1, model_params.offset_codes(found)) == math.copysign(1, offset)


@pytest.mark.parametrize("drift", [0.2e-3, -0.2e-3])
def test_park_drift_before_release(drift):
    found = model_params.ramp_params(ramp_record(drift=drift))
    assert found["park_drift"] == pytest.approx(drift, rel=0.05)
    assert model_params.park_codes(found) == pytest.approx(drift / (found["slope"] * PERIOD), rel=0.05)
    assert found["hold_step"] == pytest.approx(HOLD_STEP + drift, abs=0.05e-3)


@pytest.mark.parametrize("values, pick", [((0.3, -0.5), -0.5), ((-0.5, 0.3), -0.5), ((0.6, -0.2), 0.6),
                                          ((-0.2, 0.6), 0.6)])
def test_worst_of_a_generator_keeps_the_sign(values, pick):
    assert model_params.worst(value for value in values) == pick


def test_worst_needs_a_value():
    with pytest.raises(MeasurementError, match="no value"):
        model_params.worst(value for value in ())


def test_ramp_table_rebuilds_the_ramp_at_its_points():
    record = ramp_record()
    found = model_params.ramp_params(record)
    signal = crossings(record["time"], record["v(en)"], 1.65, "rise")[2]
    for index, deviation in enumerate(found["inl"]):
        code = index * model_params.INL_STEP
        when = signal + (40 + code) * PERIOD
        model = found["ramp_start"] + found["slope"] * ((40 + code) * PERIOD - found["lag"]) + deviation
        assert model == pytest.approx(np.interp(when, record["time"], record["v(ramp)"]), abs=2e-6)


def test_ramp_table_keeps_the_sign_of_a_bow():
    up = model_params.ramp_params(ramp_record(bow=BOW))["inl"]
    down = model_params.ramp_params(ramp_record(bow=-BOW))["inl"]
    middle = len(up) // 2
    assert up[middle] - (up[0] + up[-1]) / 2 < -0.4 * BOW / 2
    assert down[middle] - (down[0] + down[-1]) / 2 > 0.4 * BOW / 2


def test_ramp_params_need_three_enables():
    record = ramp_record()
    record["v(en)"] = np.where(record["time"] < T0 + 200 * PERIOD, 0.0, record["v(en)"])
    with pytest.raises(MeasurementError, match="2 ramp enables"):
        model_params.ramp_params(record)


def test_ramp_params_need_the_long_signal_ramp():
    record = ramp_record()
    keep = record["time"] < T0 + (628 + 40 + 1000) * PERIOD
    with pytest.raises(MeasurementError, match="codes short"):
        model_params.ramp_params({name: values[keep] for name, values in record.items()})


# core block run

def test_delay_fit_recovers_level_delay_and_power():
    slope, level, delay, power = 97.6e3, 1.16, 200e-9, 0.25
    slopes = (slope, slope / 2, slope / 8)
    levels = [level + s * delay * (s / slope) ** -power for s in slopes]
    found = model_params.delay_fit(levels, slopes)
    assert found == pytest.approx((level, delay, power), rel=1e-6)


def test_delay_fit_refuses_a_negative_delay():
    slope = 97.6e3
    levels = [1.16 - s * 200e-9 for s in (slope, slope / 2, slope / 8)]
    with pytest.raises(MeasurementError, match="do not fall"):
        model_params.delay_fit(levels, (slope, slope / 2, slope / 8))


def core_record(gain_ramp=0.488, ratio=1.001, pedestal=-0.3e-3, trip=1.3e-3, delay=200e-9, power=0.25):
    """The core deck's stimulus with INP and cmp as the model writes them."""
    lsb, v0, swing = 0.9766e-3, 1.1, 0.5
    slope = lsb / PERIOD
    step = 0.2e-9
    t = np.arange(0.0, 15.4e-6, step)
    park = v0 + 60 * lsb
    ramp = np.full_like(t, park)
    pix = np.where((t >= 12.32e-6) & (t < 15.2e-6), 2.0 - swing, 2.0)
    win = np.zeros_like(t)
    ramp[t >= 1.27e-6] = v0
    for number, (start, rate, low, high) in enumerate(((1.5e-6, slope, v0, v0 + 168 * lsb),
                                                       (3.5e-6, slope / 2, v0, v0 + 168 * lsb),
                                                       (7.22e-6, slope / 8, v0 + 40 * lsb, v0 + 100 * lsb),
                                                       (13.02e-6, slope, v0 + swing - 0.05, v0 + swing + 0.2)),
                                                      start=1):
        stop = start + (high - low) / rate
        inside = (t >= start) & (t < stop)
        ramp[inside] = low + rate * (t[inside] - start)
        win[(t >= start - 20e-9) & (t < stop + 30e-9)] = number
    az = np.where(t < 1e-6, 3.3, 0.0)
    above = pedestal + gain_ramp * (ramp - park) + ratio * gain_ramp * (pix - 2.0) - trip
    inp = np.where(az > 0, 0.8, 0.8 + above + trip)
    cmp = np.zeros_like(t)
    crossing = np.nonzero((above[:-1] < 0) & (above[1:] >= 0) & (az[1:] == 0))[0]
    falling = np.nonzero((above[:-1] >= 0) & (above[1:] < 0))[0]
    for index in crossing:
        rate = (above[index + 1] - above[index]) / step
        late = delay * (rate / (gain_ramp * slope)) ** -power
        after = falling[falling > index]
        end = t[after[0]] if len(after) else t[-1] + 1
        cmp[(t >= t[index] + late) & (t < end)] = 1.2
    return {"time": t, "v(ramp)": ramp, "v(pix)": pix, "v(win)": win, "v(az)": az, "v(xcore.inp)": inp,
            "v(cmp)": cmp}


def test_core_params_recover_gains_trip_and_delay():
    found = model_params.core_params(core_record(), 0.9766e-3 / PERIOD)
    assert found["gain_ramp"] == pytest.approx(0.488, rel=1e-3)
    assert found["gain_ratio"] == pytest.approx(1.001, abs=1e-4)
    assert found["inp_pedestal"] == pytest.approx(-0.3e-3, abs=1e-6)
    assert found["cmp_trip"] == pytest.approx(1.3e-3, abs=0.05e-3)
    assert found["cmp_delay"] == pytest.approx(200e-9, rel=0.05)
    assert found["cmp_delay_power"] == pytest.approx(0.25, abs=0.05)


def test_core_params_keep_the_sign_of_the_trip():
    found = model_params.core_params(core_record(trip=-1.3e-3), 0.9766e-3 / PERIOD)
    assert found["cmp_trip"] == pytest.approx(-1.3e-3, abs=0.05e-3)


def test_core_params_need_every_window():
    record = core_record()
    record["v(win)"] = np.where(record["v(win)"] == 4, 0.0, record["v(win)"])
    with pytest.raises(MeasurementError, match="window 4"):
        model_params.core_params(record, 0.9766e-3 / PERIOD)


# parameter files

def test_params_round_trip(tmp_path):
    values = {"time_step": 1e-9, "ramp_start": 0.761, "gain_pix": 0.48817}
    model_params.write_params(tmp_path / "a.params", values, "test set")
    assert model_params.read_params(tmp_path / "a.params") == pytest.approx(values)


def test_garbled_params_fail():
    with pytest.raises(MeasurementError, match="garbled.params:4"):
        model_params.read_params(GARBLED)


def test_missing_params_fail(tmp_path):
    with pytest.raises(MeasurementError, match="No such file"):
        model_params.read_params(tmp_path / "absent.params")


def test_repeated_param_fails(tmp_path):
    (tmp_path / "twice.params").write_text("gain_pix 0.48\ngain_pix 0.49\n")
    with pytest.raises(MeasurementError, match="given twice"):
        model_params.read_params(tmp_path / "twice.params")


def test_nominal_params_read_and_hold_both_tables():
    values = model_params.read_params(ROOT / "model" / "nominal.params")
    for name in ("full", "half"):
        codes, table = model_params.inl_table(values, name)
        assert len(table) == int(values["ramp_inl_points"])


# worst-of pick and the model's output

def compared(*errors):
    return [model_bench.Compared(f"row{index}", 0.1, 100, 100 + error) for index, error in enumerate(errors)]


@pytest.mark.parametrize("errors, worst", [((0.5, -1.5), -1.5), ((-1.5, 0.5), -1.5), ((2, -1), 2), ((-1, 2), 2)])
def test_worst_error_is_the_largest_in_size_with_its_sign(errors, worst):
    assert model_bench.worst_error(compared(*errors)).error == worst


def test_worst_error_needs_a_row():
    with pytest.raises(MeasurementError, match="no row"):
        model_bench.worst_error([])


def test_error_is_model_minus_transistor():
    assert model_bench.Compared("row", 0.1, transistor=170, model=172).error == 2


MODEL_OUTPUT = """row 0 range 0 az 1.690576 reset 1.693505 signal 1.608889 code 170 flips 49.9470 220.4633
row 1 range 1 az 1.690000 reset 1.690000 signal 0.780000 code 931 flips 48.6716 none
model/hosramp_rows_tb.sv:105: $finish called at 34006000 (1ps)
"""


def test_model_codes_in_order():
    assert model_bench.model_codes(MODEL_OUTPUT, 2) == [170, 931]


def test_model_rows_read_the_flips():
    rows = model_bench.model_rows(MODEL_OUTPUT, 2)
    assert rows[0] == (170, pytest.approx(49.947), pytest.approx(220.4633))
    assert rows[1][2] is None


def test_flip_error_is_model_minus_transistor():
    row = model_bench.Compared("row", 0.1, 170, 170, transistor_codes=160.57, model_codes=160.25)
    assert row.flip_error == pytest.approx(-0.32)


def test_model_codes_count_must_match():
    with pytest.raises(MeasurementError, match="2 rows printed, 3 expected"):
        model_bench.model_codes(MODEL_OUTPUT, 3)


def test_model_codes_garbled_line_fails():
    with pytest.raises(MeasurementError, match="unparsed"):
        model_bench.model_codes(MODEL_OUTPUT.replace("code 931", "code x931"), 2)


# decks

def test_deck_overrides_a_param_and_drops_the_cells(tmp_path):
    text = model_bench.deck(ROOT / "benches" / "model_core.sp", "/h.spice", "/n.spice", {"swing": "0.4"})
    assert ".param swing = 0.4" in text
    assert "spice/col_core.spice" not in text
    assert text.splitlines()[1] == ".include /h.spice"


def test_deck_refuses_an_unknown_param():
    with pytest.raises(MeasurementError, match="no .param line"):
        model_bench.deck(ROOT / "benches" / "model_core.sp", "/h.spice", "/n.spice", {"absent": "1"})


def test_deck_refuses_an_unfilled_word():
    with pytest.raises(MeasurementError, match="not filled in"):
        model_bench.deck(ROOT / "benches" / "model_rows.sp", "/h.spice", "/n.spice", {}, {"SIGNAL_CODES": "256"})


# model ramp INL and sweeps

def test_code_linearity_reads_a_sixth_of_a_bow():
    codes = np.arange(1200)
    values = 0.8 + 1e-3 * codes + 3e-3 * (codes / 1000.0) ** 2
    inl, span, count = model_ramp.code_linearity(values)
    assert 1000.0 <= span < 1002.0
    assert inl == pytest.approx(3.0 / 6.0 * (count - 1) ** 2 / 1e6, rel=0.05)


def test_code_linearity_needs_the_span():
    with pytest.raises(MeasurementError, match="short of"):
        model_ramp.code_linearity(0.8 + 1e-3 * np.arange(500))


def test_model_ramp_lines_garbled_fail():
    with pytest.raises(MeasurementError, match="unparsed"):
        model_ramp.model_ramp_codes("code 0 v_ramp 0.79\ncode 1 v_ramp nan?\n", 2)


def staircase(widths, steps=8):
    """Codes of a sweep over codes whose widths in LSB are given, from code 0."""
    edges = np.concatenate(([0.0], np.cumsum(widths)))
    swings = np.arange(0.0, edges[-1], 1.0 / steps) + 0.5 / steps
    codes = np.searchsorted(edges, swings, side="right") - 1
    return swings, codes, edges


def test_linearity_finds_a_wide_and_a_narrow_code():
    widths = np.ones(40)
    widths[10], widths[20] = 1.5, 0.5
    swings, codes, edges = staircase(widths)
    levels = model_sweep.transitions(swings, codes, 1, 38)
    assert levels == pytest.approx(edges[1:39], abs=0.07)
    lsb, dnl, inl = model_sweep.linearity(levels)
    assert lsb == pytest.approx(1.0, abs=0.01)
    assert dnl[9] == pytest.approx(0.5, abs=0.15)
    assert dnl[19] == pytest.approx(-0.5, abs=0.15)
    assert inl[10] == pytest.approx(0.5, abs=0.15)
    assert inl[25] == pytest.approx(0.0, abs=0.15)


def test_refined_transitions_find_a_bow_below_the_sweep_step():
    # Continuous codes with a bow of 0.1 LSB, counted with an offset of 0.3; four swings a code
    lsb = 1e-3
    swings = np.arange(0.0, 102.0 * lsb, lsb / 4)
    between = swings / lsb + 0.4 * (swings / (100 * lsb)) * (1 - swings / (100 * lsb))
    codes = np.floor(between - 0.3).astype(int)
    levels, spread = model_sweep.refined_transitions(swings, codes, between, 1, 99)
    lsb_found, dnl, inl = model_sweep.linearity(levels)
    assert spread < 0.05
    assert np.max(np.abs(inl)) == pytest.approx(0.1, abs=0.01)
    assert inl[49] < 0


def test_refined_transitions_need_every_flip():
    swings, codes, _ = staircase(np.ones(20))
    with pytest.raises(MeasurementError, match="needs its flips"):
        model_sweep.refined_transitions(swings, codes, swings[:-1], 1, 18)


def test_transitions_refuse_a_falling_code():
    swings, codes, _ = staircase(np.ones(20))
    codes[50] = 0
    with pytest.raises(MeasurementError, match="code falls"):
        model_sweep.transitions(swings, codes, 1, 18)


def test_transitions_refuse_a_sweep_that_misses_the_codes():
    swings, codes, _ = staircase(np.ones(20))
    with pytest.raises(MeasurementError, match="not around"):
        model_sweep.transitions(swings, codes, 1, 30)


def test_drawn_columns_follow_the_samples():
    generator = np.random.default_rng(5)
    samples = [{name: 0.5 + 1e-3 * generator.standard_normal() if name == "gain_pix" else 0.3
                for name in model_sweep.SPREAD_NAMES} for _ in range(30)]
    columns = model_sweep.draw_columns(samples, 256, seed=1)
    drawn = np.array([column["gain_pix"] for column in columns])
    spread = np.std([sample["gain_pix"] for sample in samples], ddof=1)
    assert np.std(drawn) == pytest.approx(spread, rel=0.2)
    assert columns == model_sweep.draw_columns(samples, 256, seed=1)


def test_drawn_columns_need_every_name():
    samples = [{"gain_pix": 0.5} for _ in range(5)]
    with pytest.raises(MeasurementError, match="lacks"):
        model_sweep.draw_columns(samples, 4, seed=1)


# the model's own reader, in Icarus

@pytest.fixture(scope="module")
def ramp_image(tmp_path_factory):
    image = model_bench.build_model(tmp_path_factory.mktemp("model"), "hosramp_ramp_tb", model_ramp.RAMP_SOURCES)
    return image


def run_ramp(image, params):
    import subprocess
    return subprocess.run(["vvp", "-n", str(image), f"+model_params={params}", "+codes=50", "+full=1"],
                          capture_output=True, text=True)


def test_model_reads_the_nominal_params(ramp_image):
    done = run_ramp(ramp_image, ROOT / "model" / "nominal.params")
    values = model_ramp.model_ramp_codes(done.stdout, 50)
    nominal = model_params.read_params(ROOT / "model" / "nominal.params")
    slope = nominal["ramp_slope_full"] * PERIOD
    assert np.diff(values) == pytest.approx(slope, rel=1e-3)
    assert values[0] == pytest.approx(nominal["ramp_start"] + nominal["ramp_slope_full"]
                                      * (40 * PERIOD - nominal["ramp_lag_full"]), abs=2e-5)


def test_model_stops_on_a_garbled_line(ramp_image, tmp_path):
    text = (ROOT / "model" / "nominal.params").read_text().replace("ramp_lag_full 50e-9", "ramp_lag_full 50e-9x")
    (tmp_path / "garbled.params").write_text(text)
    done = run_ramp(ramp_image, tmp_path / "garbled.params")
    assert done.returncode != 0 and "unparsed line" in done.stdout + done.stderr


def test_model_stops_on_a_missing_key(ramp_image, tmp_path):
    text = (ROOT / "model" / "nominal.params").read_text().replace("ramp_lag_half 50e-9\n", "")
    (tmp_path / "short.params").write_text(text)
    done = run_ramp(ramp_image, tmp_path / "short.params")
    assert done.returncode != 0 and "has no ramp_lag_half" in done.stdout + done.stderr


def test_model_stops_on_a_missing_file(ramp_image, tmp_path):
    done = run_ramp(ramp_image, tmp_path / "absent.params")
    assert done.returncode != 0 and "can't open" in done.stdout + done.stderr
