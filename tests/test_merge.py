import json
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))
import merge  # noqa: E402

CELL = """\
* cell, extracted by Magic
.subckt cell D S G B
X0 D G S B sg13_lv_nmos ad=1p pd=4u as=2p ps=5u w=4u l=0.13u pre_layout=0
X1 S G D B sg13_lv_nmos ad=3p pd=6u as=4p ps=7u w=4u l=0.13u pre_layout=0
X2 D G S B sg13_lv_nmos ad=5p pd=8u as=6p ps=9u
+ w=4u l=0.13u pre_layout=0
X3 D G S B sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.5u pre_layout=0
X4 D B S B sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.13u pre_layout=0
X5 D G B B sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.13u pre_layout=0
X6 D G S B sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X7 D G S B sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=0.13u pre_layout=0
C0 D S 1.5e-15
C1 G B 2e-15
.ends
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] == "X":
            found[fields[0]] = (fields[1:5], fields[5], dict(field.split("=") for field in fields[6:]))
    return found


def test_fingers_sum_on_their_own_nets():
    text, fingers, instances = merge.merge_netlist(CELL)
    merged = devices(text)
    assert (fingers, instances) == (8, 6)
    nets, model, values = merged["X0"]
    assert nets == ["D", "G", "S", "B"] and model == "sg13_lv_nmos"
    assert merge.number(values["w"]) == pytest.approx(12e-6)
    assert values["ng"] == "3"
    assert values["l"] == "0.13u" and values["pre_layout"] == "0"

    # X1 has drain and source swapped, so its as lies on D and its ad on S
    assert merge.number(values["ad"]) == pytest.approx((1 + 4 + 5) * 1e-12)
    assert merge.number(values["as"]) == pytest.approx((2 + 3 + 6) * 1e-12)
    assert merge.number(values["pd"]) == pytest.approx((4 + 7 + 8) * 1e-6)
    assert merge.number(values["ps"]) == pytest.approx((5 + 6 + 9) * 1e-6)


def test_other_length_nets_width_or_model_stay_apart():
    text, _, _ = merge.merge_netlist(CELL)
    merged = devices(text)
    assert set(merged) == {"X0", "X3", "X4", "X5", "X6", "X7"}
    for name in ("X3", "X4", "X5", "X6", "X7"):
        assert "ng" not in merged[name][2]
    assert merged["X3"][2]["l"] == "0.5u"
    assert merged["X6"][2]["w"] == "2u"


def test_capacitors_and_ports_are_untouched():
    text, _, _ = merge.merge_netlist(CELL)
    lines = text.splitlines()
    assert "C0 D S 1.5e-15" in lines and "C1 G B 2e-15" in lines
    assert lines[:2] == CELL.splitlines()[:2]
    assert lines[-1] == ".ends"


def test_merging_twice_changes_nothing():
    once, _, _ = merge.merge_netlist(CELL)
    twice, fingers, instances = merge.merge_netlist(once)
    assert devices(twice) == devices(once)
    assert (fingers, instances) == (6, 6)


def test_a_multiplier_is_not_a_finger():
    text, _, instances = merge.merge_netlist(CELL.replace("w=4u l=0.13u pre_layout=0\nX3", "w=4u l=0.13u pre_layout=0 m=2\nX3"))
    assert instances == 7
    assert devices(text)["X0"][2]["ng"] == "2"


@pytest.mark.parametrize("broken", [
    "",
    "* nothing here\n",
    CELL.replace(".ends\n", ""),
    CELL.replace(".subckt cell D S G B\n", ""),
    CELL.replace("X0 D G S B", "X0 D G S"),
    CELL.replace("w=2u", "w=wide"),
    CELL.replace("w=2u", "w="),
    CELL.replace("X7 D G S B sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=4u", "X7 D G S B sg13_lv_pmos ad=1p pd=4u as=1p ps=4u"),
    "+ w=4u\n" + CELL,
])
def test_garbled_netlists_fail(tmp_path, broken):
    with pytest.raises(merge.NetlistError):
        merge.merge_netlist(broken)
    source = tmp_path / "cell.spice"
    source.write_text(broken)
    assert merge.main([str(source), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_a_missing_netlist_fails(tmp_path):
    assert merge.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_the_command_writes_the_merged_netlist(tmp_path, capsys):
    source = tmp_path / "cell.spice"
    source.write_text(CELL)
    assert merge.main([str(source), str(tmp_path / "out.spice")]) == 0
    assert "8 MOS fingers into 6 instances" in capsys.readouterr().out
    assert devices((tmp_path / "out.spice").read_text())["X0"][2]["ng"] == "3"


def test_units_keep_each_drawn_device_apart(tmp_path):
    text, fingers, instances = merge.merge_netlist(CELL, {"G": 1})
    merged = devices(text)
    assert (fingers, instances) == (8, 8)
    assert [merged[name][2]["ng"] for name in ("X0", "X0_2", "X0_3")] == ["1", "1", "1"]
    assert merge.number(merged["X0_2"][2]["w"]) == pytest.approx(4e-6)
    assert merge.number(merged["X0_3"][2]["ad"]) == pytest.approx(10e-12 / 3)

    four = "\n".join([".subckt pair D S G B"] + [
        f"X{index} D G S B sg13_lv_nmos ad={index + 1}p pd=4u as=1p ps=4u w=4u l=0.13u" for index in range(4)] + [".ends"])
    merged = devices(merge.merge_netlist(four, {"G": 2})[0])
    assert set(merged) == {"X0", "X0_2"}
    assert merged["X0"][2]["ng"] == "2" and merged["X0_2"][2]["ng"] == "2"
    assert merge.number(merged["X0"][2]["w"]) == pytest.approx(8e-6)
    assert merge.number(merged["X0"][2]["ad"]) == pytest.approx(10e-12 / 2)

    with pytest.raises(merge.NetlistError):
        merge.merge_netlist(CELL, {"G": 2})
    source = tmp_path / "cell.spice"
    source.write_text(CELL)
    assert merge.main([str(source), str(tmp_path / "out.spice"), "--unit", "G=two"]) == 1
    assert not (tmp_path / "out.spice").exists()


DRAWN = {
    "xm1": {"model": "sg13_lv_nmos", "nodes": ["d", "g", "s", "b"], "l": 0.13e-6, "finger_w": 4e-6, "pcells": [2, 1]},
    "xm2": {"model": "sg13_lv_pmos", "nodes": ["D", "G", "S", "B"], "l": 0.13e-6, "finger_w": 4e-6, "pcells": [1]},
}


def test_drawn_pcells_set_the_instances(tmp_path):
    drawn = merge.read_drawn(json.dumps(DRAWN))
    text, fingers, instances = merge.merge_netlist(CELL, drawn=drawn)
    merged = devices(text)
    assert (fingers, instances) == (8, 7)

    # three fingers on D G S B in PCells of two and one, shares by fingers
    assert [merged[name][2]["ng"] for name in ("X0", "X0_2")] == ["2", "1"]
    assert merge.number(merged["X0"][2]["w"]) == pytest.approx(8e-6)
    assert merge.number(merged["X0_2"][2]["w"]) == pytest.approx(4e-6)
    assert merge.number(merged["X0"][2]["ad"]) == pytest.approx(10e-12 * 2 / 3)
    assert merge.number(merged["X0_2"][2]["as"]) == pytest.approx(11e-12 / 3)

    # fingers of no listed device stay as Magic wrote them
    for name in ("X3", "X4", "X5", "X6"):
        assert "ng" not in merged[name][2]
    assert merged["X7"][2]["ng"] == "1"

    source, listing = tmp_path / "cell.spice", tmp_path / "cell.drawn.json"
    source.write_text(CELL)
    listing.write_text(json.dumps(DRAWN))
    assert merge.main([str(source), str(tmp_path / "out.spice"), "--drawn", str(listing)]) == 0
    assert devices((tmp_path / "out.spice").read_text()) == merged


@pytest.mark.parametrize("change", [
    lambda drawn: drawn["xm1"].update(pcells=[2, 2]),
    lambda drawn: drawn["xm1"].update(pcells=[3, 0]),
    lambda drawn: drawn["xm1"].update(nodes=["d", "g", "x", "b"]),
    lambda drawn: drawn["xm2"].update(finger_w=2e-6),
    lambda drawn: drawn["xm2"].pop("model"),
])
def test_a_drawing_that_disagrees_fails(tmp_path, change):
    drawn = json.loads(json.dumps(DRAWN))
    change(drawn)
    with pytest.raises(merge.NetlistError):
        merge.merge_netlist(CELL, drawn=merge.read_drawn(json.dumps(drawn)))
    source, listing = tmp_path / "cell.spice", tmp_path / "cell.drawn.json"
    source.write_text(CELL)
    listing.write_text(json.dumps(drawn))
    assert merge.main([str(source), str(tmp_path / "out.spice"), "--drawn", str(listing)]) == 1
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("text", ["", "{", "[]", "{}", '{"xm1": 3}'])
def test_a_garbled_drawing_fails(tmp_path, text):
    with pytest.raises(merge.NetlistError):
        merge.read_drawn(text)
    source, listing = tmp_path / "cell.spice", tmp_path / "cell.drawn.json"
    source.write_text(CELL)
    listing.write_text(text)
    assert merge.main([str(source), str(tmp_path / "out.spice"), "--drawn", str(listing)]) == 1
    assert merge.main([str(source), str(tmp_path / "out.spice"), "--drawn", str(tmp_path / "none.json")]) == 1
    assert not (tmp_path / "out.spice").exists()
