import os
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


@pytest.mark.parametrize("im3_60, expected", [
    (0.0008, {"iip3_dbm": -7.0103, "fund_dbm": -23.0103, "im3_dbc": -33.9794}),
    (0.004, {"iip3_dbm": -10.9897, "fund_dbm": -24.9485, "im3_dbc": -26.0206}),
])
def test_two_tone(tmp_path, im3_60, expected):
    time = np.arange(0, 160e-9 + STEP / 2, STEP)
    early = np.where(time < 105e-9, 0.05, 0.0)
    vif = (cosine(time, 0.1, 100e6) + cosine(time, 0.002, 120e6) + early * cosine(time, 1.0, 120e6)
           + cosine(time, 0.08, 80e6) + cosine(time, im3_60, 60e6))
    write_data(tmp_path / "two_tone.data", {"time": time, "vif": vif})

    got = figures(run_post("two_tone", "--dir", str(tmp_path), "--pin-dbm", "-24"))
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


# ERRORS

@pytest.mark.parametrize("case", ["garbled", "flat_enable", "missing", "no_dir", "no_pin", "no_rf"])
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
    elif case == "no_pin":
        write_data(tmp_path / "two_tone.data", {"time": time, "vif": cosine(time, 0.1, 100e6)})
        args = ["two_tone", "--dir", str(tmp_path)]

    result = run_post(*args)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()
