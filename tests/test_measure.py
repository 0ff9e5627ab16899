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


# COMPRESSION

def test_compression_point_interpolates_between_steps():
    steps = [(-20, 1.0), (-10, 0.8), (-8, 0.3), (-6, -0.5)]
    figures = measure.compression_point(steps)
    assert figures["p1db_dbm"] == pytest.approx(-7.25)
    assert figures["gain_8_db"] == pytest.approx(0.3)


def test_compression_point_needs_a_1_db_drop():
    with pytest.raises(ValueError, match="never falls"):
        measure.compression_point([(-20, 1.0), (-10, 0.5)])


def test_compression_point_needs_rising_steps():
    with pytest.raises(ValueError, match="do not rise"):
        measure.compression_point([(-10, 1.0), (-20, -1.0)])
