import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
STEP = 10e-12


def cosine(time, amplitude, freq, phase=0.0):
    return amplitude * np.cos(2 * np.pi * freq * time + phase)


def write_data(path, columns):
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="% .15e",
               header=" ".join(columns), comments=" ")


def run_post(*args, signoff_dir=None):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    env["PYTHONPATH"] = str(ROOT)
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "tomix.post", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


# BENCHES

def test_conversion(tmp_path):
    time = np.arange(0, 300e-9 + STEP / 2, STEP)
    if_amplitude = np.select([time < 50e-9, time < 70e-9], [0.05, 0.0125], 0.025)
    write_data(tmp_path / "conversion.data", {
        "time": time,
        "vrf": cosine(time, 0.01, 2.4e9),
        "vif": if_amplitude * cosine(time, 1.0, 100e6, phase=0.7) + cosine(time, 1e-3, 2.5e9),
        "vdd": np.full_like(time, 1.2),
        "isup": np.full_like(time, -5e-3),
    })

    got = figures(run_post("conversion", "--dir", str(tmp_path)))
    assert list(got) == ["cg_db", "power_mw", "lo_ft_dbm"]
    assert got["cg_db"] == pytest.approx(1.9382, abs=1e-3)
    assert got["power_mw"] == pytest.approx(6.0, rel=1e-5)
    assert got["lo_ft_dbm"] == pytest.approx(-63.0103, abs=1e-3)

    # window of the review deck that enables the mixer
    got = figures(run_post("conversion", "--dir", str(tmp_path), "--start", "250e-9", "--stop", "300e-9"))
    assert got["cg_db"] == pytest.approx(7.9588, abs=1e-3)


def tone_source(time, tone_dbm, second=1.0):
    """Open-circuit differential swing of the two-tone sources at tone_dbm per tone."""
    side = np.sqrt(800e-3 * 10 ** (tone_dbm / 10)) / 2
    return 2 * side * (cosine(time, 1.0, 2.40e9) + second * cosine(time, 1.0, 2.42e9))


@pytest.mark.parametrize("tone_dbm, im3_60, expected", [
    (-24, 0.0008, {"iip3_dbm": -7.0103, "fund_dbm": -23.0103, "im3_dbc": -33.9794}),
    (-24, 0.004, {"iip3_dbm": -10.9897, "fund_dbm": -24.9485, "im3_dbc": -26.0206}),
    (-18, 0.0008, {"iip3_dbm": -1.0103, "fund_dbm": -23.0103, "im3_dbc": -33.9794}),
])
def test_two_tone(tmp_path, tone_dbm, im3_60, expected):
    time = np.arange(0, 160e-9 + STEP / 2, STEP)
    early = np.where(time < 105e-9, 0.05, 0.0)
    vif = (cosine(time, 0.1, 100e6) + cosine(time, 0.002, 120e6) + early * cosine(time, 1.0, 120e6)
           + cosine(time, 0.08, 80e6) + cosine(time, im3_60, 60e6))
    write_data(tmp_path / "two_tone.data", {"time": time, "ptone_dbm": np.full_like(time, tone_dbm),
                                            "vsrc": tone_source(time, tone_dbm), "vif": vif})

    got = figures(run_post("two_tone", "--dir", str(tmp_path)))
    assert list(got) == [*expected, "tone_dbm"]
    assert got["tone_dbm"] == pytest.approx(tone_dbm, abs=1e-3)
    for name, value in expected.items():
        assert got[name] == pytest.approx(value, abs=1e-3)


@pytest.mark.parametrize("case, message", [
    ("second_tone", "at 2.42e[+]09 Hz, the deck sets -24"),
    ("both_tones", "gives -30.000 dBm at 2.4e[+]09 Hz"),
    ("drifting", "not constant"),
])
def test_two_tone_refuses_a_power_other_than_the_deck_sets(tmp_path, case, message):
    time = np.arange(0, 160e-9 + STEP / 2, STEP)
    power = np.full_like(time, -24.0)
    source = tone_source(time, -24)
    if case == "second_tone":
        source = tone_source(time, -24, second=0.5)
    elif case == "both_tones":
        source = tone_source(time, -30)
    else:
        power[-1] = -23.0
    write_data(tmp_path / "two_tone.data", {"time": time, "ptone_dbm": power, "vsrc": source,
                                            "vif": cosine(time, 0.1, 100e6) + cosine(time, 0.002, 120e6)})
    result = run_post("two_tone", "--dir", str(tmp_path))
    assert result.returncode != 0 and result.stdout == ""
    assert re.search(message, result.stderr), result.stderr


@pytest.mark.parametrize("low_if, expected", [
    (0.00625, {"step_db": 6.0206, "cg_main_db": 1.9382, "cg_low_db": -4.0824}),
    (0.025, {"step_db": -6.0206, "cg_main_db": 1.9382, "cg_low_db": 7.9588}),
])
def test_gain_step(tmp_path, low_if, expected):
    # the main step's RF leaks to its IF and the window edges carry other levels
    time = np.arange(0, 70e-9 + STEP / 2, STEP)
    early = np.where(time < 50e-9, 4.0, 1.0)
    write_data(tmp_path / "gain_step.data", {
        "time": time,
        "vrf_main": cosine(time, 0.01, 2.4e9),
        "vif_main": early * cosine(time, 0.0125, 100e6, phase=0.7) + cosine(time, 0.02, 2.4e9),
        "vrf_low": cosine(time, 0.01, 2.4e9, phase=0.2),
        "vif_low": early * cosine(time, low_if, 100e6, phase=1.3),
    })

    got = figures(run_post("gain_step", "--dir", str(tmp_path)))
    assert list(got) == list(expected)
    for name, value in expected.items():
        assert got[name] == pytest.approx(value, abs=1e-3)


@pytest.mark.parametrize("residue_60, residue_120, expected", [
    (1e-5, 3e-5, -70.4576),
    (3e-5, 1e-5, -70.4576),
])
def test_floor(tmp_path, residue_60, residue_120, expected):
    time = np.arange(0, 160e-9 + STEP / 2, STEP)
    vif = cosine(time, 0.1, 100e6) + cosine(time, residue_60, 60e6) + cosine(time, residue_120, 120e6)
    write_data(tmp_path / "two_tone.data", {"time": time, "vif": vif})

    got = figures(run_post("floor", "--dir", str(tmp_path)))
    assert got["floor_dbc"] == pytest.approx(expected, abs=1e-3)
    assert got["fund_dbm"] == pytest.approx(-23.0103, abs=1e-3)


def test_wake_up_from_signoff_dir(tmp_path):
    time = np.arange(0, 150e-9 + STEP / 2, STEP)
    t_en = 20.005e-9
    levels = np.array([0.0, 0.1, 0.2, 0.3, 0.25] + [0.3] * 8)
    index = np.clip(np.floor((time - t_en) / 10e-9).astype(int), 0, len(levels) - 1)
    envelope = np.where(time < t_en, 0.0, levels[index])
    write_data(tmp_path / "wake_up.data", {
        "time": time,
        "ven": 1.2 * np.clip((time - t_en + 0.5e-9) / 1e-9, 0, 1),
        "vif": envelope * cosine(time, 1.0, 100e6),
        "vdd": np.full_like(time, 1.2),
    })

    got = figures(run_post("wake_up", signoff_dir=tmp_path))
    assert got == pytest.approx({"wake_ns": 60.0, "final_mv": 300.0}, abs=1e-3)


def test_quad_current_gain(tmp_path):
    # RF leaks to the output and IF to the input; only the RF bin in and the IF bin out count.
    time = np.arange(0, 80e-9 + STEP / 2, STEP)
    write_data(tmp_path / "quad_conv.data", {
        "time": time,
        "irf": cosine(time, 100e-6, 2.4e9) + cosine(time, 30e-6, 100e6),
        "iif": cosine(time, 57e-6, 100e6, phase=1.1) + cosine(time, 80e-6, 2.4e9),
    })
    got = figures(run_post("quad", "--dir", str(tmp_path)))
    assert got == pytest.approx({"current_gain": 0.57}, abs=1e-4)


def settle_data(path, low_levels, main_levels, fall=20.005e-9, rise=92.005e-9, end=165e-9):
    time = np.arange(0, end + STEP / 2, STEP)

    def ramp(edge):
        return np.clip((time - edge) / 100e-12 + 0.5, 0, 1)

    envelope = np.full_like(time, 0.3)
    for edge, levels in ((fall, low_levels), (rise, main_levels)):
        index = np.floor((time - edge) / 10e-9 + 1e-6).astype(int)
        envelope[index >= 0] = np.asarray(levels)[np.clip(index[index >= 0], 0, len(levels) - 1)]
    write_data(path, {"time": time, "vgain": 1.2 * (float(fall < rise) - ramp(fall) + ramp(rise)),
                      "vif": envelope * cosine(time, 1.0, 100e6), "vdd": np.full_like(time, 1.2)})


@pytest.mark.parametrize("low_levels, main_levels, expected", [
    ([0.3, 0.2, 0.16, 0.15, 0.15, 0.15, 0.15, 0.15], [0.2, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3],
     {"settle_ns": 40, "settle_low_ns": 40, "settle_main_ns": 20}),
    ([0.3, 0.15, 0.15, 0.15, 0.15, 0.15, 0.15, 0.15], [0.1, 0.2, 0.25, 0.3, 0.3, 0.3, 0.3, 0.3],
     {"settle_ns": 40, "settle_low_ns": 20, "settle_main_ns": 40}),
    ([0.15, 0.3, 0.15, 0.3, 0.15, 0.3, 0.15, 0.15], [0.2, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3],
     {"settle_ns": 70, "settle_low_ns": 70, "settle_main_ns": 20}),
])
def test_step_settle(tmp_path, low_levels, main_levels, expected):
    settle_data(tmp_path / "step_settle.data", low_levels, main_levels)
    got = figures(run_post("step_settle", "--dir", str(tmp_path)))
    assert list(got) == [*expected, "final_low_mv", "final_main_mv"]
    assert got == pytest.approx({**expected, "final_low_mv": 150.0, "final_main_mv": 300.0}, abs=1e-3)


def overload_data(path, gains, burst_gain=0.25, end=322e-9):
    """A burst of 0.5 V at the pins until 100.05 ns, then 0.016 V, with a constant conversion
    ratio in each 10 ns window after it."""
    time = np.arange(80e-9, end + STEP / 2, STEP)
    burst_end = 100.05e-9
    index = np.floor((time - burst_end) / 10e-9 + 1e-6).astype(int)
    ratio = np.where(index < 0, burst_gain, np.asarray(gains)[np.clip(index, 0, len(gains) - 1)])
    rf = np.where(index < 0, 0.5, 0.016)
    write_data(path, {
        "time": time,
        "venv": np.interp(time, [0, 100e-9, 100.1e-9, 1], [0.32, 0.32, 0.01, 0.01]),
        "vrf": rf * cosine(time, 1.0, 2.4e9),
        "vif": ratio * rf * cosine(time, 1.0, 100e6, phase=0.4) + cosine(time, 0.01, 2.5e9),
    })


@pytest.mark.parametrize("gains, expected_ns", [
    ([0.5, 0.6, 0.9, 1.0, 1.0] + [1.0] * 17, 30),
    ([2.0, 1.0, 1.05] + [1.0] * 19, 20),
    ([1.13, 1.1, 1 / 1.1] + [1.0] * 19, 20),
    ([1.0] * 9 + [0.5] + [1.0] * 12, 110),
    ([0.5, 1.0] * 11, 220),
])
def test_overload(tmp_path, gains, expected_ns):
    overload_data(tmp_path / "overload.data", gains)
    got = figures(run_post("overload", "--dir", str(tmp_path)))
    assert list(got) == ["recovery_ns", "burst_gain_db", "final_gain_db"]
    assert got["recovery_ns"] == pytest.approx(expected_ns)
    assert got["burst_gain_db"] == pytest.approx(-12.0412, abs=1e-3)
    assert got["final_gain_db"] == pytest.approx(float(20 * np.log10(gains[-1])), abs=1e-3)


# ERRORS

CASES = ["garbled", "flat_enable", "missing", "no_dir", "no_rf", "no_source", "gain_column",
         "gain_garbled", "settle_swapped", "settle_short", "settle_column", "overload_short",
         "overload_no_burst"]


@pytest.mark.parametrize("case", CASES)
def test_errors_print_no_figure(tmp_path, case):
    time = np.arange(0, 100e-9 + STEP / 2, STEP)
    args = ["wake_up", "--dir", str(tmp_path)]
    if case == "garbled":
        (tmp_path / "wake_up.data").write_text(" time ven vif vdd\n 0 0 0 1.2\n 1e-11 0 nan? 1.2\n")
    elif case == "flat_enable":
        write_data(tmp_path / "wake_up.data", {"time": time, "ven": np.zeros_like(time),
                                               "vif": cosine(time, 0.3, 100e6), "vdd": np.full_like(time, 1.2)})
    elif case == "no_dir":
        args = ["wake_up"]
    elif case == "no_rf":
        write_data(tmp_path / "quad_conv.data", {"time": time, "irf": np.zeros_like(time),
                                                 "iif": cosine(time, 1e-4, 100e6)})
        args = ["quad", "--dir", str(tmp_path)]
    elif case == "no_source":
        write_data(tmp_path / "two_tone.data", {"time": time, "ptone_dbm": np.full_like(time, -24.0),
                                                "vif": cosine(time, 0.1, 100e6)})
        args = ["two_tone", "--dir", str(tmp_path)]
    elif case.startswith("gain"):
        columns = {"time": time, "vrf_main": cosine(time, 0.01, 2.4e9), "vif_main": cosine(time, 0.01, 100e6),
                   "vrf_low": cosine(time, 0.01, 2.4e9), "vif_low": cosine(time, 0.005, 100e6)}
        if case == "gain_column":
            del columns["vrf_low"]
        write_data(tmp_path / "gain_step.data", columns)
        if case == "gain_garbled":
            text = (tmp_path / "gain_step.data").read_text().splitlines()
            text[3000] = text[3000][:20]
            (tmp_path / "gain_step.data").write_text("\n".join(text))
        args = ["gain_step", "--dir", str(tmp_path)]
    elif case.startswith("settle"):
        settled = [0.3] * 8
        if case == "settle_swapped":
            settle_data(tmp_path / "step_settle.data", settled, settled, fall=92.005e-9, rise=20.005e-9)
        elif case == "settle_short":
            settle_data(tmp_path / "step_settle.data", settled, settled, end=155e-9)
        else:
            write_data(tmp_path / "step_settle.data", {"time": time, "vif": cosine(time, 0.3, 100e6),
                                                       "vdd": np.full_like(time, 1.2)})
        args = ["step_settle", "--dir", str(tmp_path)]
    elif case == "overload_short":
        overload_data(tmp_path / "overload.data", [1.0] * 22, end=312e-9)
        args = ["overload", "--dir", str(tmp_path)]
    elif case == "overload_no_burst":
        overload_data(tmp_path / "overload.data", [1.0] * 22)
        text = (tmp_path / "overload.data").read_text().splitlines()
        header = text[0].split()
        rows = [line.split() for line in text[1:]]
        column = header.index("venv")
        for row in rows:
            row[column] = "3.2e-01"
        (tmp_path / "overload.data").write_text("\n".join([text[0], *(" ".join(row) for row in rows)]))
        args = ["overload", "--dir", str(tmp_path)]

    result = run_post(*args)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


# POWER SWEEP

def compression_data(path, pins, gains_db):
    """Stepped RF source as in review/compression.sp: a 30 ns first step, then 15 ns steps."""
    time = np.arange(0, 30e-9 + 15e-9 * (len(pins) - 1) + STEP / 2, STEP)
    index = np.maximum(0, np.ceil((time - 30e-9) / 15e-9)).astype(int)
    source = np.sqrt(8 * 100 * 1e-3 * 10 ** (np.array(pins) / 10))[index]
    gain = 10 ** (np.array(gains_db) / 20)[index]
    write_data(path / "compression.data", {
        "time": time,
        "vsrc": cosine(time, 1.0, 2.4e9) * source,
        "vrf": cosine(time, 0.5, 2.4e9) * source,
        "vif": cosine(time, 0.5, 100e6, phase=0.3) * source * gain,
    })


def test_compression(tmp_path):
    compression_data(tmp_path, [-20, -14, -12, -10], [1.0, 0.8, 0.5, -1.0])
    got = figures(run_post("compression", "--dir", str(tmp_path)))
    assert got["gain_20_db"] == pytest.approx(1.0, abs=1e-3)
    assert got["gain_10_db"] == pytest.approx(-1.0, abs=1e-3)
    # 1 dB below the first step's gain, a third of the way from -12 to -10 dBm
    assert got["p1db_dbm"] == pytest.approx(-12.0 + 2 / 3, abs=1e-2)


def test_gain_steps_keeps_each_step_to_its_own_sweep(tmp_path):
    from tomix import sweeps
    main, low = tmp_path / "main", tmp_path / "low"
    main.mkdir()
    low.mkdir()
    compression_data(main, [-20, -14, -12, -10], [1.0, 0.8, 0.5, -1.0])
    compression_data(low, [-20, -8, -6, -4], [-5.0, -5.5, -6.5, -7.0])

    curves = sweeps.gain_steps(main, low)
    assert [pin for pin, _ in curves["main"][0]] == pytest.approx([-20, -14, -12, -10], abs=1e-3)
    assert curves["main"][1] == pytest.approx(-12.0 + 2 / 3, abs=1e-2)
    assert curves["low"][1] == pytest.approx(-8.0 + 2 * 0.5 / 1.0, abs=1e-2)

    sweeps.write_gain_steps(curves, "test", tmp_path / "steps.txt", tmp_path / "steps.png")
    text = (tmp_path / "steps.txt").read_text()
    assert "main step: p1db_dbm = -11.33" in text
    assert "low step: p1db_dbm = -7.00" in text
    assert (tmp_path / "steps.png").stat().st_size > 0


def test_gain_steps_needs_both_sweeps(tmp_path):
    from tomix import sweeps
    compression_data(tmp_path, [-20, -14, -12, -10], [1.0, 0.8, 0.5, -1.0])
    with pytest.raises(ValueError):
        sweeps.gain_steps(tmp_path, tmp_path / "missing")
