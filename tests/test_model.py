import math
import re
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from tomix import fit, measure, model, sweeps


def cubic(gain, r3, name="stage"):
    return model.Stage(name, {1: gain, 3: gain * r3})


# FITS

def test_fit_odd_recovers_coefficients():
    x = np.linspace(-0.3, 0.3, 61)
    y = 2e-3 * x - 4e-3 * x ** 3 + 7e-3 * x ** 5
    coefficients = model.fit_odd(x, y, (1, 3, 5))
    assert coefficients[1] == pytest.approx(2e-3, rel=1e-9)
    assert coefficients[3] == pytest.approx(-4e-3, rel=1e-9)
    assert coefficients[5] == pytest.approx(7e-3, rel=1e-9)


def test_fit_odd_refuses_a_curve_it_cannot_follow():
    x = np.linspace(-1, 1, 41)
    with pytest.raises(ValueError, match="misses"):
        model.fit_odd(x, np.sign(x), (1, 3))


def test_fit_odd_needs_more_points_than_coefficients():
    with pytest.raises(ValueError):
        model.fit_odd([0.1, 0.2], [1, 2], (1, 3, 5))


def test_describing_factors():
    assert model.describing_factor(1) == 1
    assert model.describing_factor(3) == pytest.approx(3 / 4)
    assert model.describing_factor(5) == pytest.approx(5 / 8)


def test_fit_describing_recovers_a_cubic_from_its_fundamental():
    stage = model.Stage("known", {1: 0.5, 3: -2000.0})
    amplitudes = [1e-4, 5e-4, 1e-3, 1.5e-3]
    gains = [stage.large_signal_gain(a) for a in amplitudes]
    coefficients = model.fit_describing(amplitudes, gains, (1, 3))
    assert coefficients[1] == pytest.approx(0.5, rel=1e-6)
    assert coefficients[3] == pytest.approx(-2000.0, rel=1e-4)


def test_fundamental_of_a_clip_is_four_over_pi_at_large_drive():
    hard = model.Stage("clip", {1: 1e6}, clip=1.0)
    assert hard.large_signal_gain(1.0) == pytest.approx(4 / math.pi, rel=1e-3)


# CASCADE

def test_cascade_iip3_of_two_known_stages():
    # 1/A^2 = 1/A1^2 + g1^2/A2^2 with A1^2 = 4/3 and A2^2 = 16/3 at g1 = 2 gives A^2 = 2/3.
    first = cubic(2.0, -1.0)
    second = cubic(1.0, -0.25)
    assert model.cascade_r3([first, second]) == pytest.approx(-2.0)
    assert model.ip3_amplitude(model.cascade_r3([first, second])) ** 2 == pytest.approx(2 / 3)


def test_stage_order_matters_in_a_cascade():
    quiet = cubic(10.0, 0.0)
    bent = cubic(1.0, -1.0)
    assert model.cascade_r3([quiet, bent]) == pytest.approx(-100.0)
    assert model.cascade_r3([bent, quiet]) == pytest.approx(-1.0)


def test_p1db_lies_9_6_db_below_iip3_for_a_pure_cubic():
    stages = [cubic(1e-2, -4.0)]
    gap = model.iip3_dbm(stages, 0.5) - model.p1db_dbm(stages, 0.5)
    assert gap == pytest.approx(9.64, abs=0.01)


def test_available_power_and_pin_amplitude_agree():
    # -30 dBm from 100 ohm into a matched 100 ohm puts 14.1 mV on the pins.
    assert model.pin_amplitude(-30, 0.5) == pytest.approx(0.014142, rel=1e-4)
    assert model.available_dbm(0.014142, 0.5) == pytest.approx(-30, abs=1e-3)


def test_p1db_fails_when_the_chain_never_compresses():
    with pytest.raises(ValueError, match="does not compress"):
        model.p1db_dbm([model.Stage("linear", {1: 1.0})], 0.5)


def test_stage_refuses_to_extrapolate():
    stage = model.Stage("short", {1: 1.0, 3: -0.1}, fitted_to=1e-3)
    with pytest.raises(ValueError, match="beyond the fitted range"):
        stage.large_signal_gain(2e-3)


def test_blocker_of_a_cubic_costs_twice_its_self_compression():
    # Small-signal gain beside a blocker B is a1 + 3/2 a3 B^2.
    stage = cubic(1.0, -1.0)
    assert stage.small_signal_gain(0.1) == pytest.approx(1 - 1.5 * 0.01, rel=1e-6)


# NOISE

def bands(value):
    frequencies = [k * 2.5e9 + side * 100e6 for k in (1, 3, 5) for side in (-1, 1)]
    return model.Bands({f: value for f in frequencies}, 2.5e9, 100e6)


def test_noise_figure_of_a_noiseless_mixer_folds_every_band():
    # Both sidebands at each odd harmonic, weighted 1/k^2: 2 (1 + 1/9 + 1/25) over the signal band.
    nf = model.nf_ssb_db(transimpedance=100.0, rf_noise=bands(0.0), rf_source=bands(1e-23),
                         switch_noise=0.0, switch_share=0.3, if_noise=0.0)
    assert nf == pytest.approx(10 * math.log10(2 * (1 + 1 / 9 + 1 / 25)), abs=1e-9)


def test_noise_figure_adds_output_noise_referred_to_the_source():
    plain = model.nf_ssb_db(transimpedance=100.0, rf_noise=bands(0.0), rf_source=bands(1e-23),
                            switch_noise=0.0, switch_share=0.3, if_noise=0.0)
    extra = model.nf_ssb_db(transimpedance=100.0, rf_noise=bands(0.0), rf_source=bands(1e-23),
                            switch_noise=1e-19, switch_share=0.5, if_noise=1e-19)
    factor = 10 ** (plain / 10) + (0.5 * 1e-19 + 1e-19) / (100.0 ** 2 * 1e-23)
    assert extra == pytest.approx(10 * math.log10(factor), abs=1e-9)


def test_source_noise_of_100_ohm_at_290_k():
    assert model.source_noise(1.0) == pytest.approx(4 * 1.380649e-23 * 290 * 100, rel=1e-12)


def test_bands_need_every_point():
    with pytest.raises(ValueError, match="no noise point"):
        model.Bands({2.4e9: 1.0, 2.6e9: 1.0}, 2.5e9, 100e6)


def test_switch_share():
    assert model.switch_share(0.2, 0.4) == pytest.approx(1 / 3)
    assert model.switch_share(0.5, 0.4) == pytest.approx(1.0)


# WORST OF TWO

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worse_side_of_a_blocker_is_picked_in_either_order(order):
    stages = [cubic(1e-2, -4.0), cubic(1.0, -1e4)]
    rejections = [1.0, 0.2]
    sides = [rejections[k] for k in order]
    loss = model.worst_desensitisation_db(stages, 0.5, -15.0, sides)
    assert loss == pytest.approx(model.desensitisation_db(stages, 0.5, -15.0, 1.0))


@pytest.mark.parametrize("values", [[-3.0, 1.0], [1.0, -3.0]])
def test_worst_corner_is_picked_in_either_order(values):
    assert sweeps.worst({"tt": values[0], "ff_hot": values[1]}, low_is_worse=True) == -3.0
    assert sweeps.worst({"tt": values[0], "ff_hot": values[1]}, low_is_worse=False) == 1.0


# SIMULATION OUTPUT

def test_missing_output_fails(tmp_path):
    with pytest.raises(fit.BenchError, match="cannot read"):
        fit.read_table(tmp_path / "gm_dc.data", ["vin", "idiff"])


def test_garbled_output_fails(tmp_path):
    path = tmp_path / "gm_dc.data"
    path.write_text(" v-sweep vin idiff\n-0.3 -0.3 -1e-3\n-0.29 -0.29\n")
    with pytest.raises(fit.BenchError, match="values where"):
        fit.read_table(path, ["vin", "idiff"])
    path.write_text(" v-sweep vin idiff\n-0.3 -0.3 -1e-3\n-0.29 -0.29 nan\n")
    with pytest.raises(fit.BenchError):
        fit.read_table(path, ["vin", "idiff"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "gm_ac.data"
    path.write_text(" frequency vpin\n2.4e9 0.5\n2.6e9 0.5\n")
    with pytest.raises(fit.BenchError, match="no column ydiff"):
        fit.read_table(path, ["frequency", "vpin", "ydiff"])


def test_garbled_raw_noise_fails(tmp_path):
    path = tmp_path / "if_noise.raw"
    path.write_text("Title: x\nNo. Variables: 2\nVariables:\n\t0\tfrequency\tfrequency\n")
    with pytest.raises(fit.BenchError, match="raw"):
        fit.read_raw_noise(path, 100e6)


def test_raw_noise_keeps_device_totals():
    table = {"frequency": 1e8, "onoise_spectrum": 5.0,
             "onoise_n.xquad.xm1.nsg13_lv_nmos": 3.0,
             "onoise_n.xquad.xm1.nsg13_lv_nmos_idid": 2.9,
             "onoise_n.xload.xr1.nr1": 4.0,
             "onoise_n.xload.xr1.nr1_body thermal noise": 4.0}
    totals = fit.device_noise(table)
    assert totals == {"n.xquad.xm1.nsg13_lv_nmos": 9.0, "n.xload.xr1.nr1": 16.0}
    assert {fit.block_of(name) for name in totals} == {"xquad", "xload"}


def test_sink_current_far_from_its_working_value_is_a_figure():
    # An off bias is returned to be judged by a row, not raised.
    for sink in (922.0, 0.0, 378.0, 1350.0):
        assert fit.sink_current({"sink_ua": sink}, "gm") == sink
    with pytest.raises(fit.BenchError, match="no sink current"):
        fit.sink_current({"cg_db": 1.0}, "gm")
    with pytest.raises(fit.BenchError, match="sink current of nan"):
        fit.sink_current({"sink_ua": float("nan")}, "gm")


@pytest.mark.parametrize("values", [[1100.0, 850.0, 1200.0, 700.0], [700.0, 1200.0, 850.0, 1100.0]])
def test_worst_sink_below_1_ma_is_picked_in_either_order(values):
    # 100 and 200 uA above, 150 and 300 below: 700 is the worst, neither the largest value nor the
    # farthest above.
    sinks = dict(zip(("gm", "quad", "ifpath", "chain"), values))
    assert fit.worst_sink(sinks) == 700.0


@pytest.mark.parametrize("values", [[1350.0, 700.0], [700.0, 1350.0]])
def test_worst_sink_above_1_ma_is_picked_in_either_order(values):
    # 350 uA above beats 300 below; a swapped sign or a working value of 2 mA would pick 700.
    assert fit.worst_sink(dict(zip(("gm", "quad"), values))) == 1350.0
    assert fit.worst_sink({"gm": 1000.0}) == 1000.0


def test_worst_sink_of_no_run_fails():
    with pytest.raises(fit.BenchError, match="no block run"):
        fit.worst_sink({})


def test_printed_figure_that_is_not_a_number_fails():
    assert fit.printed("sink_ua = 922.1\nother text\n", "gm") == {"sink_ua": 922.1}
    with pytest.raises(fit.BenchError, match="not a number"):
        fit.printed("sink_ua = abc\n", "gm")


# RECORDS

def test_record_comparison(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("$ signoff sim ...\n"
                    "model tt: cg_db=1.04, iip3_dbm=1.93\n"
                    "two_tone tt: iip3_dbm=1.34, fund_dbm=-29\n"
                    "model ff_hot: iip3_dbm=3.0\n"
                    "two_tone ff_hot: iip3_dbm=4.5\n")
    rows = sweeps.compare(sweeps.read_record(path), "model.iip3_dbm", "two_tone.iip3_dbm", 1.0)
    assert [(corner, round(difference, 3), within) for corner, _, _, difference, within in rows] == \
        [("tt", 0.59, True), ("ff_hot", -1.5, False)]


def test_record_comparison_in_another_unit(tmp_path, capsys):
    path = tmp_path / "record.txt"
    path.write_text("conversion tt: power_mw=8.3285\n"
                    "conversion_enable tt: power_mw=8.3085\n")
    assert sweeps.main(["compare", "--tolerance", "0.01", "--unit", "mW",
                        "conversion.power_mw", "conversion_enable.power_mw", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].endswith("held to 0.01 mW")
    assert "diff_mw" in lines[1]
    assert lines[2].split() == ["tt", "8.329", "8.309", "+0.020", "OUTSIDE"]
    assert lines[3] == "largest difference = 0.020 mW"


def test_record_without_the_other_figure_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("model tt: iip3_dbm=1.93\n")
    with pytest.raises(ValueError, match="no model.iip3_dbm or two_tone.iip3_dbm at tt"):
        sweeps.compare(sweeps.read_record(path), "model.iip3_dbm", "two_tone.iip3_dbm", 1.0)


def test_least_figure_over_corners(tmp_path, capsys):
    for order in ((0.9, -0.4), (-0.4, 0.9)):
        path = tmp_path / "record.txt"
        path.write_text("$ signoff sim ...\n"
                        f"conversion sf_lv_hot_bcs: cg_db={order[0]}, power_mw=7.1\n"
                        "gain_step sf_lv_hot_bcs: step_db=5.5\n"
                        f"conversion fs_lv_hot_wcs: cg_db={order[1]}, power_mw=7.3\n")
        expected = "fs_lv_hot_wcs" if order[1] < order[0] else "sf_lv_hot_bcs"
        assert sweeps.least(sweeps.read_record(path), "conversion.cg_db") == (expected, -0.4)
        assert sweeps.main(["least", "conversion.cg_db", str(path)]) == 0
        assert capsys.readouterr().out == f"least conversion.cg_db = -0.4 at {expected}, over 2 corners\n"


def test_least_figure_missing_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("conversion tt: cg_db=0.78\nconversion ss_cold: power_mw=6.4\n")
    with pytest.raises(ValueError, match="no conversion.cg_db at ss_cold"):
        sweeps.least(sweeps.read_record(path), "conversion.cg_db")
    path.write_text("gain_step tt: step_db=5.7\n")
    with pytest.raises(ValueError, match="no conversion.cg_db in the record"):
        sweeps.least(sweeps.read_record(path), "conversion.cg_db")
    assert sweeps.main(["least", "conversion.cg_db", str(tmp_path / "none.txt")]) == 1


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("model tt: iip3_dbm=abc\n")
    with pytest.raises(ValueError, match="not a number"):
        sweeps.read_record(path)


def test_parameter_file_round_trip(tmp_path):
    stages = [model.Stage("gm", {1: 8e-3, 3: -0.03}, clip=1.8e-3, fitted_to=0.3),
              model.Stage("quad", {1: 0.54, 3: -2500.0})]
    sweeps.save(tmp_path / "model.json", {"cg_db": 1.0}, stages, 0.5, {1e8: 1.0, 2e8: 0.8})
    figures, loaded, h_in, response = sweeps.load(tmp_path / "model.json")
    assert figures == {"cg_db": 1.0} and h_in == 0.5
    assert loaded[0].clip == 1.8e-3 and math.isinf(loaded[1].clip)
    assert loaded[1].coefficients == {1: 0.54, 3: -2500.0}
    assert response.tolist() == [[1e8, 1.0], [2e8, 0.8]]


def test_garbled_parameter_file_fails(tmp_path):
    (tmp_path / "model.json").write_text("{\"figures\": 1")
    with pytest.raises(ValueError, match="not a model parameter file"):
        sweeps.load(tmp_path / "model.json")


def test_p1db_search_shortens_its_step_near_the_end_of_a_fit():
    stage = cubic(1e-2, -4.0)
    free = model.p1db_dbm([stage], 0.5)
    amplitude = model.pin_amplitude(free, 0.5)
    stage.fitted_to = 1.0 * amplitude
    assert model.p1db_dbm([stage], 0.5) == pytest.approx(free, abs=2e-3)
    stage.fitted_to = 0.8 * amplitude
    with pytest.raises(ValueError, match="within the fitted range"):
        model.p1db_dbm([stage], 0.5)


def test_device_noise_that_does_not_add_up_fails():
    table = {"frequency": 1e8, "onoise_spectrum": 6.0, "onoise_n.xquad.xm1.nsg13_lv_nmos": 3.0,
             "onoise_n.xload.xr1.nr1": 4.0}
    with pytest.raises(fit.BenchError, match="adds up"):
        fit.device_noise(table)



# LOW-GAIN STEP

def two_tones(amplitude, transfer, step=5e-12):
    """Time, input and output of a memoryless transfer driven by the low step's two tones."""
    first, second = fit.LOW_TONES
    time = np.arange(round(fit.LOW_TONES_WINDOW[1] / step)) * step
    x = amplitude * (np.cos(2 * np.pi * first * time + 0.3) + np.cos(2 * np.pi * second * time - 1.1))
    return time, x, transfer(x)


@pytest.mark.parametrize("a3", [-0.4e-3, 0.4e-3])
def test_two_tone_r3_of_a_known_cubic_with_its_sign(a3):
    a1 = 3e-3
    first, second = fit.LOW_TONES
    time, x, y = two_tones(0.05, lambda v: a1 * v + a3 * v ** 3)
    frequencies = (first, second, 2 * first - second, 2 * second - first)
    vin = {f: measure.tone(time, x, f, *fit.LOW_TONES_WINDOW) for f in frequencies}
    out = {f: measure.tone(time, y, f, *fit.LOW_TONES_WINDOW) for f in frequencies}
    r3 = model.two_tone_r3(vin[first], vin[second], out[first], out[second],
                           out[2 * first - second], out[2 * second - first])
    assert r3 == pytest.approx(a3 / a1, rel=5e-3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_two_tone_r3_takes_the_worse_side_in_either_order(order):
    # IM3 of 2e-6 on one side and 1e-6 on the other, against 1e-3 at each tone and 0.1 V in
    products = [-2e-6, -1e-6]
    low, high = (products[k] for k in order)
    r3 = model.two_tone_r3(0.1, 0.1, 1e-3, 1e-3, low, high)
    assert r3 == pytest.approx(-4 / 3 * 2e-6 / (1e-3 * 0.01))


def test_two_tone_r3_refuses_a_product_in_quadrature_or_no_tone():
    with pytest.raises(ValueError, match="quadrature"):
        model.two_tone_r3(0.1, 0.1, 1e-3, 1e-3, 2e-6j, 1e-6j)
    with pytest.raises(ValueError, match="no tone"):
        model.two_tone_r3(0.1, 0.0, 1e-3, 1e-3, 2e-6, 1e-6)


def write_columns(path, time, columns):
    names = " ".join(f"{name:>20}" for name in columns)
    rows = np.column_stack([time, *columns.values()])
    path.write_text(f"{'time':>20} {names}\n" + "\n".join(" ".join(f"{v:.15e}" for v in row) for row in rows) + "\n")


def test_low_step_two_tone_run_gives_the_known_r3(tmp_path):
    time, x, y = two_tones(0.06, lambda v: 3e-3 * v - 1.2e-3 * v ** 3)
    write_columns(tmp_path / "gm_tones_low.data", time, {"vrf": x, "idiff": y})
    assert fit.tones_low(tmp_path) == pytest.approx(-0.4, rel=1e-2)


def stepped_run(path, stage, h_in, full, step=5e-12):
    """gm_steps_low.data of a memoryless stage, at the deck's times and steps of the pins' full
    scale."""
    fractions = [0.05, 0.4, 0.6, 0.75, 0.85, 0.95, 1.05, 1.15, 1.25, 1.4]
    assert len(fractions) == fit.LOW_STEP_COUNT
    time = np.arange(round(fit.LOW_STEP_COUNT * fit.LOW_STEP_LENGTH / step)) * step
    index = np.minimum((time / fit.LOW_STEP_LENGTH + 1e-9).astype(int), fit.LOW_STEP_COUNT - 1)
    vsrc = full / h_in * np.array(fractions)[index] * np.sin(2 * np.pi * fit.RF_FREQ * time)
    vrf = h_in * vsrc
    write_columns(path, time, {"vsrc": vsrc, "vrf": vrf, "idiff": stage.transfer(vrf)})


def test_low_step_stepped_run_gives_the_known_compression(tmp_path):
    known = model.Stage("known", {1: 3e-3, 3: -1.2e-3, 5: -0.3e-3})
    stepped_run(tmp_path / "gm_steps_low.data", known, 0.52, full=0.6)
    stage, h_in = fit.steps_low(tmp_path)
    assert h_in == pytest.approx(0.52, rel=1e-6)
    assert stage.gain == pytest.approx(3e-3, rel=1e-4)
    assert model.p1db_dbm([stage], h_in) == pytest.approx(model.p1db_dbm([known], 0.52), abs=0.01)
    # fitted up to the first step more than 1.5 dB down, 125 % of full scale here
    assert 20 * math.log10(known.large_signal_gain(0.6 * 1.15) / 3e-3) > -1.5
    assert stage.fitted_to == pytest.approx(0.6 * 1.25, rel=1e-6)


def test_low_step_stepped_run_that_never_compresses_fails(tmp_path):
    stepped_run(tmp_path / "gm_steps_low.data", model.Stage("soft", {1: 3e-3, 3: -1e-4}), 0.52, full=0.6)
    with pytest.raises(ValueError, match="compresses by only"):
        fit.steps_low(tmp_path)


def test_low_step_stepped_run_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        fit.steps_low(tmp_path)
    (tmp_path / "gm_steps_low.data").write_text(" time vsrc vrf\n0 0 0\n5e-12 0 0\n")
    with pytest.raises(ValueError, match="no column idiff"):
        fit.steps_low(tmp_path)


def low_transconductor_files(folder, span):
    vin = np.arange(-span, span + 1e-9, 0.01)
    (folder / "gm_low_dc.data").write_text(" v-sweep vin idiff\n" + "".join(
        f"{v:.6f} {v:.6f} {2.3e-3 * v - 1e-3 * v ** 3:.12e}\n" for v in vin))
    frequencies = np.linspace(2.4e9, 12.6e9, 52)
    (folder / "gm_low_ac.data").write_text(" frequency vpin ydiff\n" + "".join(
        f"{f:.6e} 0.52 {0.52 * 3.1e-3:.12e}\n" for f in frequencies))
    (folder / "gm_low_noise.data").write_text(" frequency onoise_spectrum\n" + "".join(
        f"{f:.6e} 1e-11\n" for f in frequencies))


def test_low_step_transconductor_gain_at_rf_and_dc(tmp_path):
    low_transconductor_files(tmp_path, 0.6)
    g_rf, g_dc, h_in, rf_noise, rf_source = fit.transconductor_low(tmp_path)
    assert (g_rf, g_dc, h_in) == (pytest.approx(3.1e-3), pytest.approx(2.3e-3, rel=1e-6), 0.52)
    assert rf_noise[2.4e9] == pytest.approx(1e-22)
    assert rf_source[2.6e9] == pytest.approx(model.source_noise(0.52 * 3.1e-3))


def test_low_step_dc_sweep_short_of_0_6_v_fails(tmp_path):
    low_transconductor_files(tmp_path, 0.3)
    with pytest.raises(fit.BenchError, match="spans"):
        fit.transconductor_low(tmp_path)


def test_low_step_p1db_needs_the_quad_fitted_to_its_output():
    gm = cubic(3e-3, -0.4)
    if_path = model.Stage("IF path", {1: 240.0})
    reach = model.Stage("quad", {1: 0.56}, fitted_to=10e-3)
    p1db, output = fit.compression_low(gm, 0.52, reach, if_path)
    assert p1db == pytest.approx(model.p1db_dbm([gm], 0.52), abs=2e-3)
    amplitude = model.pin_amplitude(p1db, 0.52)
    assert output == pytest.approx(amplitude * gm.large_signal_gain(amplitude))
    short = model.Stage("quad", {1: 0.56}, fitted_to=0.98 * output)
    with pytest.raises(ValueError, match="falls short"):
        fit.compression_low(gm, 0.52, short, if_path)


def test_chain_deck_runs_in_each_step():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    for low_gain, value, data in ((False, "0", "chain.data"), (True, "1", "chain_low.data")):
        text = fit.deck_text("chain", env, low_gain)
        assert text.index(f".param low_gain={value}") > text.index("model/core.inc")
        assert f"wrdata {data} " in text and "$" + "RUN" not in text


def test_transconductor_deck_runs_in_each_step():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    for low_gain, value, run, span in ((False, "0", "gm", "0.3"), (True, "1", "gm_low", "0.6")):
        text = fit.deck_text("gm", env, low_gain)
        assert text.index(f".param low_gain={value}") > text.index("model/core.inc")
        assert f"dc vdc -{span} {span} 0.01" in text
        for data in ("dc", "ac", "noise"):
            assert f"wrdata {run}_{data}.data " in text
        assert "$" not in text.replace("$&", "")


@pytest.mark.parametrize("name", ["gm_tones_low", "gm_steps_low"])
def test_low_step_decks_set_the_low_step_after_the_core(name):
    text = fit.deck_text(name, {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"})
    assert text.index(".param low_gain=1") > text.index("model/core.inc")


def test_low_step_decks_agree_with_the_fit():
    tones = (fit.DECKS / "gm_tones_low.sp").read_text()
    assert "sin(0 {vtone} 2.40g)" in tones and "sin(0 {vtone} 2.44g)" in tones
    assert "tran 5p 30n 5n 10p" in tones
    steps = (fit.DECKS / "gm_steps_low.sp").read_text()
    pwl = steps[steps.index("venv env 0 pwl("):steps.index("brfp")].replace("\n+", "")
    times = [float(time) for time in re.findall(r"([\d.]+)n", pwl)]
    assert len(times) == 2 * fit.LOW_STEP_COUNT - 1
    assert times[0::2] == pytest.approx([k * fit.LOW_STEP_LENGTH * 1e9 for k in range(1, fit.LOW_STEP_COUNT + 1)])
    assert f"tran 5p {fit.LOW_STEP_COUNT * fit.LOW_STEP_LENGTH * 1e9:g}n 0 10p" in steps


# LOW-GAIN STEP IN THE BENCH

MAIN = {"cg_db": 1.51, "iip3_dbm": 1.94, "p1db_dbm": -7.65, "nf_ssb_db": 15.8, "lo_ft_dbm": -60.1,
        "cg_error_db": 0.12}


def shared_stages():
    return [model.Stage("quad", {1: 0.56, 3: -2000.0}, fitted_to=1.8e-3),
            model.Stage("IF path", {1: 240.0, 3: -4e5}, fitted_to=1.1e-3)]


def bench_env(monkeypatch, tmp_path):
    """The main step as fitted, and the environment of the model bench."""
    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "27"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)
    quad, if_path = shared_stages()
    shared = {"quad": quad, "if_path": if_path,
              "noise": {"switch_noise": 1e-17, "switch_share": 0.2, "if_noise": 7e-18}}
    parameters = {"stages": [cubic(8.9e-3, -3.6), quad, if_path], "h_in": 0.52, "response": {1e8: 1.0}}
    monkeypatch.setattr(fit, "fit", lambda folder, env: (dict(MAIN), parameters, {"gm": 922.0}, shared))

    # No ngspice here: a test that needs the decks patches run_deck itself.
    def not_run(name, folder, env, low_gain=False):
        raise fit.BenchError(f"{fit.run_name(name, low_gain)}.sp is not run in the tests")
    monkeypatch.setattr(fit, "run_deck", not_run)


def test_a_failed_low_step_fit_leaves_every_main_figure(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path)
    monkeypatch.setattr(fit, "run_deck", lambda name, folder, env, low_gain=False:
                        {"sink_ua": 1350.0 if low_gain else 930.0})
    monkeypatch.setattr(fit, "transconductor_low", lambda folder: (3.1e-3, 2.3e-3, 0.52, bands(1e-24), bands(1e-23)))
    monkeypatch.setattr(fit, "tones_low", lambda folder: -0.35)
    monkeypatch.setattr(fit, "chain", lambda folder, run: (0.0141, 4.4e-5, 2.5e-5, 5.8e-3))

    def misses(folder):
        raise ValueError("the fit misses by 0.02 of the gain, more than 0.01")
    monkeypatch.setattr(fit, "steps_low", misses)

    assert fit.main() == 0
    out, err = capsys.readouterr()
    figures = fit.printed(out, "model")
    assert {name: figures[name] for name in MAIN} == pytest.approx(MAIN)
    assert "p1db_low_dbm" not in figures and "p1db_low_dbm" in err and "misses" in err
    cg_low = 20 * math.log10(3.1e-3 * 0.56 * 240.0)
    assert figures["cg_low_db"] == pytest.approx(cg_low, abs=1e-4)
    assert figures["cg_error_low_db"] == pytest.approx(abs(cg_low - 20 * math.log10(5.8e-3 / 0.0141)), abs=1e-4)
    assert "iip3_low_dbm" in figures and "nf_ssb_low_db" in figures
    # the low step's runs join the worst-of check: 1350 uA is 350 from 1 mA, 922 only 78
    assert figures["sink_ua"] == 1350.0


def test_failed_low_step_runs_leave_every_main_figure(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path)

    def fails(name, folder, env, low_gain=False):
        raise fit.BenchError(f"{fit.run_name(name, low_gain)}.sp failed (exit 1): timestep too small")
    monkeypatch.setattr(fit, "run_deck", fails)

    assert fit.main() == 0
    out, err = capsys.readouterr()
    figures = fit.printed(out, "model")
    assert {name: figures[name] for name in MAIN} == pytest.approx(MAIN)
    for name in ("cg_low_db", "iip3_low_dbm", "p1db_low_dbm", "nf_ssb_low_db", "cg_error_low_db"):
        assert name not in figures and name in err
    assert "chain_low.sp failed" in err and figures["sink_ua"] == 922.0


def test_a_low_step_figure_that_raises_leaves_the_others(monkeypatch, tmp_path, capsys):
    # No gain at 2.4 GHz: its logarithm raises, and only the figures built on it go.
    bench_env(monkeypatch, tmp_path)
    monkeypatch.setattr(fit, "run_deck", lambda name, folder, env, low_gain=False: {"sink_ua": 930.0})
    monkeypatch.setattr(fit, "transconductor_low", lambda folder: (0.0, 2.3e-3, 0.52, bands(1e-24), bands(1e-23)))
    monkeypatch.setattr(fit, "tones_low", lambda folder: -0.35)
    monkeypatch.setattr(fit, "steps_low", lambda folder: (cubic(3e-3, -0.4), 0.52))
    monkeypatch.setattr(fit, "chain", lambda folder, run: (0.0141, 4.4e-5, 2.5e-5, 5.8e-3))
    assert fit.main() == 0
    out, err = capsys.readouterr()
    figures = fit.printed(out, "model")
    assert {name: figures[name] for name in MAIN} == pytest.approx(MAIN)
    assert "cg_low_db" not in figures and "cg_error_low_db" not in figures
    assert figures["p1db_low_dbm"] == pytest.approx(
        model.p1db_dbm([cubic(3e-3, -0.4), *shared_stages()], 0.52), abs=1e-4)
    assert "cg_low_db: math domain error" in err and "iip3_low_dbm: ZeroDivisionError" in err


def test_a_failed_main_step_fails_the_bench(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path)

    def fails(folder, env):
        raise fit.BenchError("quad.sp failed (exit 1): timestep too small")
    monkeypatch.setattr(fit, "fit", fails)
    assert fit.main() == 1
    out, err = capsys.readouterr()
    assert out == "" and "quad.sp failed" in err
    assert fit.started == {}


def test_record_of_runs_at_other_settings(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("$ signoff sim signoff/tomix.toml two_tone --corner tt --at low_gain=1 --at ptone_dbm=-18\n"
                    "model tt: iip3_low_dbm=11.91, iip3_dbm=1.94\n"
                    "two_tone tt low_gain=1.0 ptone_dbm=-18.0: iip3_dbm=11.12, tone_dbm=-18\n")
    rows = sweeps.compare(sweeps.read_record(path), "model.iip3_low_dbm", "two_tone.iip3_dbm", 1.0)
    assert [(corner, round(difference, 3), within) for corner, _, _, difference, within in rows] == \
        [("tt", 0.79, True)]


def test_record_with_a_bench_twice_at_a_corner_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("two_tone tt: iip3_dbm=1.33\ntwo_tone tt low_gain=1.0 ptone_dbm=-18.0: iip3_dbm=11.12\n")
    with pytest.raises(ValueError, match="twice"):
        sweeps.read_record(path)


def test_record_line_cut_short_keeps_its_figures(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("model tt: cg_db=1.05, iip3_low_dbm=7.14 and 3 more\n")
    assert sweeps.read_record(path) == {("model", "tt"): {"cg_db": 1.05, "iip3_low_dbm": 7.14}}
    with pytest.raises(ValueError, match="no model.p1db_low_dbm"):
        sweeps.compare(sweeps.read_record(path), "model.p1db_low_dbm", "compression.p1db_dbm", 1.0)


def test_every_deck_runs_once_side_by_side(monkeypatch, tmp_path):
    calls, lock, active = [], threading.Lock(), [0, 0]

    def run(name, folder, env, low_gain=False):
        with lock:
            calls.append((name, low_gain))
            active[0] += 1
            active[1] = max(active)
        time.sleep(0.05)
        with lock:
            active[0] -= 1
        if name == "quad":
            raise fit.BenchError("quad.sp failed (exit 1): timestep too small")
        return {"sink_ua": 1350.0 if low_gain else 930.0}
    monkeypatch.setattr(fit, "run_deck", run)

    with ThreadPoolExecutor(fit.DECK_WORKERS) as pool:
        fit.start(tmp_path, {}, pool)
        assert fit.deck("chain", tmp_path, {}, low_gain=True) == {"sink_ua": 1350.0}
        assert fit.deck("gm", tmp_path, {}) == {"sink_ua": 930.0}
        with pytest.raises(fit.BenchError, match="quad.sp failed"):
            fit.deck("quad", tmp_path, {})
    assert sorted(calls) == sorted(fit.DECK_RUNS) and len(calls) == 8
    assert active[1] == fit.DECK_WORKERS

    # a deck that was not started runs on its own
    fit.started.clear()
    assert fit.deck("gm", tmp_path, {}, low_gain=True) == {"sink_ua": 1350.0}
    assert calls[-1] == ("gm", True) and len(calls) == 9
