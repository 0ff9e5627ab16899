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
