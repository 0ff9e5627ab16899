import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import kit  # noqa: E402

# Replica in benches/headroom.sp and the device whose V_DSsat it stands for
REPLICAS = {
    "xq1": ("tomix_quad", "xm1"), "xq2": ("tomix_quad", "xm2"),
    "xq3": ("tomix_quad", "xm3"), "xq4": ("tomix_quad", "xm4"),
    "xp5": ("tomix_gm", "xm5"), "xp6": ("tomix_gm", "xm6"),
    "xs7": ("tomix_gm", "xm7"), "xs8": ("tomix_gm", "xm8"),
}


def bench_devices(path):
    devices = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in REPLICAS:
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            devices[words[0].lower()] = {key: kit.value(text) for key, text in sizes.items()}
            devices[words[0].lower()]["model"] = [word for word in words if "=" not in word][-1]
    return devices


def test_headroom_replicas_match_the_schematic():
    replicas = bench_devices(ROOT / "benches" / "headroom.sp")
    assert sorted(replicas) == sorted(REPLICAS)
    for name, (cell, device) in REPLICAS.items():
        _, devices = kit.read_schematic(cell)
        original = devices[device]
        assert replicas[name]["model"] == original["model"], f"{name} is not a {original['model']}"
        for key in ("w", "l", "ng"):
            assert replicas[name][key] == pytest.approx(original[key]), f"{name} {key} differs from {cell} {device}"


# MODEL DECKS
# model/core.inc builds the mixer from its blocks, with ammeters between them, and must connect
# them as the top level does, wire loads included.

def instances(text):
    lines = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0].lower() == "x":
            lines[words[0].lower()] = [word.lower() for word in words[1:]]
    return lines


def test_model_core_connects_the_blocks_as_the_top_level():
    top = (ROOT / "circuits" / "tomix.spice").read_text()
    top = top[top.index(".subckt tomix "):top.index(".ends tomix")]
    core = instances((ROOT / "model" / "core.inc").read_text())
    # the 0 V ammeters split these nets in the core
    joined = {"dpg": "dp", "dng": "dn", "ifqp": "ifxp", "ifqn": "ifxn", "0": "vss"}
    expected = instances(top)
    assert sorted(core) == sorted(expected)
    for name, words in expected.items():
        assert [joined.get(word, word) for word in core[name]] == words, name


def test_model_sink_area_is_the_schematic_sink():
    from tomix import fit
    _, devices = kit.read_schematic("tomix_gm")
    for name in ("xm7", "xm8"):
        area = devices[name]["w"] * devices[name]["l"] * 1e12
        assert fit.SINK_AREA_UM2 == pytest.approx(area), f"{name} is {area} um2"


# GAIN-STEP AND OVERLOAD DECKS
# Each record must hold the windows that its post asks for, with a nanosecond to spare for the
# GAIN inverter's delay.

def deck_lines(path):
    return [line.split() for line in path.read_text().splitlines() if line.strip()]


def tran_stop(lines):
    (tran,) = [words for words in lines if words[0] == "tran"]
    return kit.value(tran[2]), kit.value(tran[3])


def edge_middles(times):
    return [(kit.value(a) + kit.value(b)) / 2 for a, b in zip(times[0::2], times[1::2])]


def test_step_settle_phases_hold_the_windows():
    from tomix import post
    lines = deck_lines(ROOT / "benches" / "step_settle.sp")
    (wave,) = [words for words in lines if words[:2] == ["alter", "@vgainb[pwl]"]]
    points = wave[wave.index("[") + 1:wave.index("]")]
    times = points[0::2]
    assert points[1::2][:2] == ["0", "0"] and points[1::2][-1] == "0", "GAIN must start and end in the main step"
    fall, rise = edge_middles(times[1:])
    stop, _ = tran_stop(lines)
    needed = post.SETTLE_WINDOWS * post.WAKE_WINDOW_NS * 1e-9 + 1e-9
    assert rise - fall >= needed
    assert stop - rise >= needed


def test_overload_record_holds_the_windows():
    from tomix import post
    lines = deck_lines(ROOT / "review" / "overload.sp")
    (envelope,) = [words for words in lines if words[0] == "venv"]
    times = " ".join(envelope[3:]).replace("pwl(", "").split()[0::2]
    (end,) = edge_middles(times[1:])
    stop, start = tran_stop(lines)
    assert start <= end - post.WINDOW
    assert stop - end >= post.RECOVERY_WINDOWS * post.WINDOW + 1e-9


def test_gain_step_costs_two_conversion_runs():
    conversion = [words for words in deck_lines(ROOT / "benches" / "conversion.sp") if words[0] == "tran"]
    gain_step = [words for words in deck_lines(ROOT / "benches" / "gain_step.sp") if words[0] == "tran"]
    assert gain_step == conversion * 2


def test_ci_benches_probe_no_device_inside_the_ip():
    for path in sorted((ROOT / "benches").glob("*.sp")):
        assert not re.search(r"@\w+\.xdut\.", path.read_text(), re.IGNORECASE), path.name
