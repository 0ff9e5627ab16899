import math

import numpy as np
import pytest

from tomix import fit, model, sweeps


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
