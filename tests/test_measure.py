import numpy as np
import pytest

from tomix import measure

STEP = 10e-12
TIME = np.arange(0, 300e-9 + STEP / 2, STEP)
WINDOW = (250e-9, 300e-9)


def cosine(time, amplitude, freq, phase=0.0):
    return amplitude * np.cos(2 * np.pi * freq * time + phase)


def write_data(path, columns):
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="% .15e",
               header=" ".join(columns), comments=" ")


# DATA FILES

def test_read_data_returns_named_columns(tmp_path):
    path = tmp_path / "bench.data"
    time = TIME[:4]
    write_data(path, {"time": time, "vrf": time * 2, "v(a)": time * 3, "ia": -time})

    got_time, columns = measure.read_data(path, ["ia", "v(a)"])
    assert list(columns) == ["ia", "v(a)"]
    np.testing.assert_allclose(got_time, time)
    np.testing.assert_allclose(columns["v(a)"], time * 3)
    np.testing.assert_allclose(columns["ia"], -time)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    (" time vrf\n 0 1\n 1e-11 2\n", "no column vif"),
    (" time vif\n 0 1\n 1e-11 0.5x\n 2e-11 3\n", "line 3: not a number"),
    (" time vif\n 0 1\n 1e-11\n 2e-11 3\n", "line 3: 1 values"),
    (" time vif\n 0 1\n", "1 data rows"),
    (" time vif\n 0 1\n 1e-11 2\n 2.01e-11 3\n", "not uniform"),
    (" vif time\n 0 1\n 1e-11 2\n", "starting with time"),
])
def test_read_data_rejects_bad_input(tmp_path, text, message):
    path = tmp_path / "bench.data"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=message):
        measure.read_data(path, ["vif"])


# TONES AND LEVELS

def test_tone_picks_each_component():
    x = cosine(TIME, 0.3, 100e6) + cosine(TIME, 0.05, 2.4e9, phase=1.0)
    assert measure.tone(TIME, x, 100e6, *WINDOW) == pytest.approx(0.3, abs=1e-9)
    assert measure.tone(TIME, x, 2.4e9, *WINDOW) == pytest.approx(0.05 * np.exp(1j), abs=1e-9)
    assert abs(measure.tone(TIME, x, 2.5e9, *WINDOW)) < 1e-9


def test_tone_rejects_partial_period_and_outside_data():
    x = cosine(TIME, 0.3, 100e6)
    with pytest.raises(ValueError, match="whole number"):
        measure.tone(TIME, x, 100e6, 250e-9, 295e-9)
    with pytest.raises(ValueError, match="outside the data"):
        measure.tone(TIME, x, 100e6, 260e-9, 310e-9)


def test_db20_and_dbm():
    assert measure.db20(10) == pytest.approx(20)
    assert measure.db20(-0.5) == pytest.approx(-6.0206, abs=1e-4)
    assert measure.dbm(1.0, 50) == pytest.approx(10.0)
    assert measure.dbm(1e-3, 1000) == pytest.approx(-63.0103, abs=1e-4)


# FIGURES

def test_conversion_gain():
    v_rf = cosine(TIME, 0.01, 2.4e9) + cosine(TIME, 0.004, 100e6)
    v_if = cosine(TIME, 0.0125, 100e6, phase=0.7) + cosine(TIME, 0.02, 2.4e9) + cosine(TIME, 0.05, 2.5e9)
    gain = measure.conversion_gain_db(TIME, v_rf, v_if, 2.4e9, 100e6, *WINDOW)
    assert gain == pytest.approx(1.9382, abs=0.01)


def test_average_power_and_window_edges():
    v_supply = np.full_like(TIME, 1.2)
    i_supply = -5e-3 + 1e-3 * np.sin(2 * np.pi * 100e6 * TIME)
    assert measure.average_power_mw(TIME, v_supply, i_supply, *WINDOW) == pytest.approx(6.0, rel=1e-9)

    # the row at stop is left out and the row at start is taken
    i_supply[30000] = -1.0
    assert measure.average_power_mw(TIME, v_supply, i_supply, *WINDOW) == pytest.approx(6.0, rel=1e-9)
    i_supply[25000] = -1.0
    assert measure.average_power_mw(TIME, v_supply, i_supply, *WINDOW) > 6.2


def test_average_power_rejects_wrong_sign():
    with pytest.raises(ValueError, match="negative"):
        measure.average_power_mw(TIME, np.full_like(TIME, 1.2), np.full_like(TIME, 5e-3), *WINDOW)


@pytest.mark.parametrize("im3_120, im3_60, expected", [
    (1e-3, 5e-5, -4.0),
    (1e-5, 5e-3, -14.0),
])
def test_iip3_takes_worse_side(im3_120, im3_60, expected):
    iip3 = measure.iip3_dbm(-24, fund_100=0.1, im3_120=im3_120, fund_80=0.05, im3_60=im3_60)
    assert iip3 == pytest.approx(expected, abs=1e-9)


def test_iip3_of_cubic_nonlinearity():
    amplitude, a3 = 0.05, -0.1
    x = cosine(TIME, amplitude, 100e6) + cosine(TIME, amplitude, 80e6)
    y = x + a3 * x ** 3
    level = {freq: abs(measure.tone(TIME, y, freq, *WINDOW)) for freq in (100e6, 120e6, 80e6, 60e6)}

    iip3 = measure.iip3_dbm(measure.dbm(amplitude, 50), fund_100=level[100e6], im3_120=level[120e6],
                            fund_80=level[80e6], im3_60=level[60e6])
    assert iip3 == pytest.approx(measure.dbm(np.sqrt(4 / 3 / abs(a3)), 50), abs=0.01)


@pytest.mark.parametrize("value", [0.0, -1e-3])
@pytest.mark.parametrize("name", ["fund_100", "im3_120", "fund_80", "im3_60"])
def test_iip3_rejects_non_positive_amplitude(name, value):
    amplitudes = {"fund_100": 0.1, "im3_120": 1e-3, "fund_80": 0.05, "im3_60": 5e-5, name: value}
    with pytest.raises(ValueError, match=name):
        measure.iip3_dbm(-24, **amplitudes)


# WAKE-UP

T_EN = 20.005e-9
WAKE_WINDOW = 10e-9


def wake_signals(levels, end=105e-9, tail=0.9):
    time = np.arange(0, end + STEP / 2, STEP)
    v_en = 1.2 * np.clip((time - T_EN + 0.5e-9) / 1e-9, 0, 1)

    # constant envelope per window after EN, a different one in the partial tail
    index = np.floor((time - T_EN) / WAKE_WINDOW).astype(int)
    envelope = np.append(levels, tail)[np.clip(index, 0, len(levels))]
    envelope[index < 0] = 0.0
    return time, v_en, envelope * cosine(time, 1.0, 100e6)


def test_enable_time_and_window_amplitudes():
    levels = [0.0, 0.1, 0.2, 0.3, 0.25, 0.3, 0.3, 0.3]
    time, v_en, v_if = wake_signals(levels)
    t_en = measure.enable_time(time, v_en, 1.2)
    assert t_en == pytest.approx(T_EN, abs=1e-15)
    amplitudes = measure.window_amplitudes(time, v_if, 100e6, t_en, WAKE_WINDOW)
    np.testing.assert_allclose(amplitudes, levels, atol=1e-9)


@pytest.mark.parametrize("levels, expected_ns", [
    ([0.0, 0.1, 0.2, 0.3, 0.25, 0.3, 0.3, 0.3], 60),
    ([0.0, 0.1, 0.2, 0.36, 0.3, 0.3, 0.3, 0.3], 50),
    ([0.0, 0.1, 0.36, 0.3, 0.25, 0.3, 0.3, 0.3], 60),
    ([0.0, 0.1, 0.25, 0.3, 0.3, 0.36, 0.3, 0.3], 70),
    ([0.0, 0.1, 0.2, 0.3 * 10 ** (0.9 / 20), 0.3 * 10 ** (-0.9 / 20), 0.3, 0.3, 0.3], 40),
])
def test_wake_time(levels, expected_ns):
    time, v_en, v_if = wake_signals(levels)
    assert measure.wake_time_ns(time, v_en, v_if, 100e6, 1.2) == pytest.approx(expected_ns)


def test_wake_time_rejects_bad_enable():
    time, v_en, v_if = wake_signals([0.0, 0.1, 0.3, 0.3])
    with pytest.raises(ValueError, match="never rises"):
        measure.wake_time_ns(time, np.zeros_like(time), v_if, 100e6, 1.2)
    with pytest.raises(ValueError, match="falls below"):
        measure.wake_time_ns(time, np.where(time < 60e-9, v_en, 0.0), v_if, 100e6, 1.2)


def test_wake_time_rejects_short_record_and_silent_output():
    time, v_en, v_if = wake_signals([0.0, 0.1], end=45e-9)
    with pytest.raises(ValueError, match="2 windows"):
        measure.wake_time_ns(time, v_en, v_if, 100e6, 1.2)
    time, v_en, v_if = wake_signals([0.0] * 8, tail=0.0)
    with pytest.raises(ValueError, match="zero"):
        measure.wake_time_ns(time, v_en, v_if, 100e6, 1.2)


# EDGES AND SETTLING

def test_crossings_interpolate_both_edges():
    time = np.arange(0, 100e-9 + STEP / 2, STEP)
    level = np.interp(time, [0, 30.001e-9, 30.101e-9, 70.003e-9, 70.103e-9, 100e-9],
                      [-0.6, -0.6, 0.6, 0.6, -0.6, -0.6])
    rises, falls = measure.crossings(time, level)
    np.testing.assert_allclose(rises, [30.051e-9], atol=1e-16)
    np.testing.assert_allclose(falls, [70.053e-9], atol=1e-16)

    rises, falls = measure.crossings(time, -level)
    np.testing.assert_allclose(rises, [70.053e-9], atol=1e-16)
    np.testing.assert_allclose(falls, [30.051e-9], atol=1e-16)


def test_window_starts_stop_at_the_next_edge():
    time = np.arange(0, 100e-9 + STEP / 2, STEP)
    assert len(measure.window_starts(time, 20e-9, 10e-9)) == 8
    assert len(measure.window_starts(time, 20e-9, 10e-9, stop=90e-9)) == 7
    assert len(measure.window_starts(time, 20e-9, 10e-9, stop=89.9e-9)) == 6


@pytest.mark.parametrize("values, expected", [
    ([1.0, 2.0, 2.0, 2.0], 2),
    ([2.0, 2.0, 1.0, 2.0, 2.0], 4),
    ([2.0, 2.0, 2.0], 1),
    ([4.0, 1.0, 4.0, 1.0], 4),
    ([2.0 * 10 ** (0.45 / 20), 2.0 * 10 ** (-0.45 / 20), 2.0], 1),
    ([2.0 * 10 ** (0.55 / 20), 2.0, 2.0], 2),
    ([2.0 * 10 ** (-0.55 / 20), 2.0, 2.0], 2),
])
def test_settled_windows(values, expected):
    assert measure.settled_windows(values, 0.5) == expected


def test_settled_windows_rejects_zero_final():
    with pytest.raises(ValueError, match="zero"):
        measure.settled_windows([1.0, 0.0], 0.5)


def test_window_ratios_per_window():
    time = np.arange(0, 60e-9 + STEP / 2, STEP)
    gain = np.where(time < 30e-9, 0.5, 2.0)
    x_in = cosine(time, 0.01, 2.4e9)
    x_out = gain * cosine(time, 0.01, 100e6, phase=0.3) + cosine(time, 0.01, 2.4e9)
    np.testing.assert_allclose(measure.window_ratios(time, x_in, x_out, 2.4e9, 100e6, 10e-9, 10e-9),
                               [0.5, 0.5, 2.0, 2.0, 2.0], atol=1e-6)


def test_burst_end():
    time = np.arange(0, 200e-9 + STEP / 2, STEP)
    envelope = np.interp(time, [0, 100e-9, 100.1e-9, 200e-9], [0.3, 0.3, 0.01, 0.01])
    assert measure.burst_end(time, envelope) == pytest.approx(100.05e-9, abs=1e-16)
    with pytest.raises(ValueError, match="falls 0"):
        measure.burst_end(time, np.full_like(time, 0.3))
    with pytest.raises(ValueError, match="rises 1"):
        measure.burst_end(time, np.where(time > 150e-9, 0.3, envelope))


GAIN_FALL = 20.005e-9
GAIN_RISE = 92.005e-9


def gain_signals(low_levels, main_levels, end=165e-9, fall=GAIN_FALL, rise=GAIN_RISE):
    """GAIN falls at fall and rises at rise, the IF envelope constant in each 10 ns window from
    each edge, 0.3 before the first."""
    time = np.arange(0, end + STEP / 2, STEP)
    first, second = sorted((fall, rise))

    def ramp(edge):
        return np.clip((time - edge) / 100e-12 + 0.5, 0, 1)

    v_gain = 1.2 * (float(fall < rise) + ramp(rise) - ramp(fall))
    envelope = np.full_like(time, 0.3)
    for edge, levels in ((first, low_levels), (second, main_levels)):
        index = np.floor((time - edge) / 10e-9 + 1e-6).astype(int)
        inside = index >= 0
        envelope[inside] = np.asarray(levels)[np.clip(index[inside], 0, len(levels) - 1)]
    return time, v_gain, envelope * cosine(time, 1.0, 100e6)


SETTLING = (10, 0.5, 7)  # window in ns, tolerance in dB, windows in each phase
LOW_SETTLED = [0.2, 0.155, 0.15, 0.15, 0.15, 0.15, 0.15, 0.15]
MAIN_SETTLED = [0.2, 0.29, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3]


@pytest.mark.parametrize("low_levels, main_levels, low_ns, main_ns", [
    (LOW_SETTLED, MAIN_SETTLED, 20, 20),
    ([0.3, 0.25, 0.2, 0.155, 0.15, 0.15, 0.15, 0.15], MAIN_SETTLED, 40, 20),
    (LOW_SETTLED, [0.15, 0.2, 0.25, 0.3, 0.35, 0.3, 0.3, 0.3], 20, 60),
    ([0.15, 0.075, 0.15, 0.15, 0.15, 0.15, 0.15, 0.15], MAIN_SETTLED, 30, 20),
])
def test_step_settling(low_levels, main_levels, low_ns, main_ns):
    time, v_gain, v_if = gain_signals(low_levels, main_levels)
    steps = measure.step_settling(time, v_gain, v_if, 100e6, 1.2, *SETTLING)
    assert steps["low"] == pytest.approx((low_ns, 0.15), abs=1e-6)
    assert steps["main"] == pytest.approx((main_ns, 0.3), abs=1e-6)


def test_step_settling_unsettled_phase_reads_past_the_limit():
    time, v_gain, v_if = gain_signals([0.15, 0.3] * 4, MAIN_SETTLED)
    assert measure.step_settling(time, v_gain, v_if, 100e6, 1.2, *SETTLING)["low"][0] == pytest.approx(70)


@pytest.mark.parametrize("case, message", [
    ("swapped", "rises before it falls"),
    ("no_edge", "falls 0 and rises 0"),
    ("short_low", "6 windows of 10 ns fit in the low"),
    ("short_main", "6 windows of 10 ns fit in the main"),
])
def test_step_settling_rejects_bad_records(case, message):
    fall, rise, end = GAIN_FALL, GAIN_RISE, 165e-9
    if case == "swapped":
        fall, rise = rise, fall
    elif case == "short_low":
        rise = 85e-9
    elif case == "short_main":
        end = 155e-9
    time, v_gain, v_if = gain_signals(LOW_SETTLED, MAIN_SETTLED, end=end, fall=fall, rise=rise)
    if case == "no_edge":
        v_gain = np.full_like(time, 1.2)
    with pytest.raises(ValueError, match=message):
        measure.step_settling(time, v_gain, v_if, 100e6, 1.2, *SETTLING)


# COMPRESSION

def test_compression_point_interpolates_between_steps():
    steps = [(-20, 1.0), (-10, 0.8), (-8, 0.3), (-6, -0.5)]
    figures = measure.compression_point(steps)
    assert figures["p1db_dbm"] == pytest.approx(-7.25)
    assert figures["gain_8_db"] == pytest.approx(0.3)


def test_compression_point_names_steps_above_0_dbm_apart():
    steps = [(-20, 1.0), (-2, 0.8), (-1, 0.6), (1, 0.2), (2, -0.5)]
    figures = measure.compression_point(steps)
    assert figures["gain_2_db"] == pytest.approx(0.8)
    assert figures["gain_plus_2_db"] == pytest.approx(-0.5)
    assert figures["gain_1_db"] == pytest.approx(0.6)
    assert figures["gain_plus_1_db"] == pytest.approx(0.2)
    with pytest.raises(ValueError, match="round to -2"):
        measure.compression_point([(-20, 1.0), (-2.2, 0.8), (-1.8, -0.5)])


def test_compression_point_needs_a_1_db_drop():
    with pytest.raises(ValueError, match="never falls"):
        measure.compression_point([(-20, 1.0), (-10, 0.5)])


def test_compression_point_needs_rising_steps():
    with pytest.raises(ValueError, match="do not rise"):
        measure.compression_point([(-10, 1.0), (-20, -1.0)])
