import math
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))
import rules  # noqa: E402


def draw(tmp_path, shapes, name="cell"):
    """Write one top cell of rectangles (layer name, x0, y0, x1, y1 in um)."""
    library = gdstk.Library()
    cell = library.new_cell("TOP")
    for layer, *corners in shapes:
        number, datatype = rules.LAYER[layer]
        cell.add(gdstk.rectangle(corners[:2], corners[2:], layer=number, datatype=datatype))
    path = tmp_path / f"{name}.gds"
    library.write_gds(path)
    return path


def run(capsys, *paths):
    status = rules.main([str(path) for path in paths])
    out = capsys.readouterr().out
    values = dict(re.findall(r"^\S+ (\w+) = (\S+)$", out, re.M))
    return status, values, out


def tie(x0, y0, x1, y1):
    return [("Activ", x0, y0, x1, y1), ("pSD", x0, y0, x1, y1)]


# LU.B

@pytest.mark.parametrize("far, status", [(15, 0), (25, 1)])
def test_lu_b_distance_to_one_tie(tmp_path, capsys, far, status):
    path = draw(tmp_path, tie(-1, 0, 0, 2) + [("Activ", far - 2, 0, far, 2)])
    got, values, out = run(capsys, path)
    assert got == status
    assert float(values["lu_b_max_um"]) == pytest.approx(far, abs=0.01)
    assert ("LU.b" in out) == bool(status)


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_takes_the_farthest_area(tmp_path, capsys, order):
    areas = [("Activ", 10, 0, 12, 2), ("Activ", 16, 8, 18, 10)]
    path = draw(tmp_path, tie(-1, 0, 0, 2) + areas[::order])
    status, values, _ = run(capsys, path)
    assert status == 0
    assert float(values["lu_b_max_um"]) == pytest.approx(math.hypot(18, 8), abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_reports_each_area_beyond_the_rule(tmp_path, capsys, order):
    areas = [("Activ", 21, 0, 22, 1), ("Activ", 28, 0, 30, 1)]
    path = draw(tmp_path, tie(-1, 0, 0, 1) + areas[::order])
    status, values, out = run(capsys, path)
    assert status == 1
    assert float(values["lu_b_max_um"]) == pytest.approx(30, abs=0.01)
    assert out.count("LU.b") == 2


def test_lu_b_point_between_two_ties(tmp_path, capsys):
    strip = [("Activ", 1, 0, 31, 1)]
    path = draw(tmp_path, tie(-1, 0, 0, 1) + tie(32, 0, 33, 1) + strip)
    status, values, _ = run(capsys, path)
    assert status == 0
    assert float(values["lu_b_max_um"]) == pytest.approx(16, abs=0.01)

    path = draw(tmp_path, tie(-1, 0, 0, 1) + strip, name="one_tie")
    status, values, _ = run(capsys, path)
    assert status == 1
    assert float(values["lu_b_max_um"]) == pytest.approx(31, abs=0.01)


def test_lu_b_far_corners_of_a_long_device(tmp_path, capsys):
    # Manhattan distance would be 25 um and fail
    path = draw(tmp_path, tie(14, 0, 16, 1) + [("Activ", 0, 2, 30, 12)])
    status, values, _ = run(capsys, path)
    assert status == 0
    assert float(values["lu_b_max_um"]) == pytest.approx(math.hypot(14, 11), abs=0.01)


def test_lu_b_guard_ring(tmp_path, capsys):
    ring = tie(-1, -1, 51, 0) + tie(-1, 50, 51, 51) + tie(-1, 0, 0, 50) + tie(50, 0, 51, 50)
    path = draw(tmp_path, ring + [("Activ", 1, 1, 49, 49)])
    status, values, out = run(capsys, path)
    assert status == 1
    assert float(values["lu_b_max_um"]) == pytest.approx(25, abs=0.01)
    assert "LU.b: N+ Activ beyond 20 um of a substrate tie at (20.000, 20.000) to (30.000, 30.000)" in out


@pytest.mark.parametrize("length, status", [(16, 0), (30, 1)])
def test_lu_b_butted_tie_splits_activ(tmp_path, capsys, length, status):
    path = draw(tmp_path, [("Activ", 0, 0, length, 2), ("pSD", 0, 0, 1, 2)])
    got, values, _ = run(capsys, path)
    assert got == status
    assert float(values["lu_b_max_um"]) == pytest.approx(length - 1, abs=0.01)


def test_lu_b_ignores_nwell(tmp_path, capsys):
    well_tie = tie(9, 0, 10, 2) + [("NWell", 8, -1, 11, 3)]
    well_n = [("Activ", 40, 0, 42, 2), ("NWell", 39, -1, 43, 3)]
    path = draw(tmp_path, tie(-1, 0, 0, 2) + well_tie + well_n + [("Activ", 23, 0, 25, 2)])
    status, values, _ = run(capsys, path)
    assert status == 1
    assert float(values["lu_b_max_um"]) == pytest.approx(25, abs=0.01)


def test_lu_b_blocks(tmp_path, capsys):
    blocked_tie = tie(26, 0, 27, 2) + [("PWell:block", 25.5, -0.5, 27.5, 2.5)]
    path = draw(tmp_path, tie(-1, 0, 0, 2) + blocked_tie + [("Activ", 23, 0, 25, 2)])
    status, values, _ = run(capsys, path)
    assert status == 1
    assert float(values["lu_b_max_um"]) == pytest.approx(25, abs=0.01)

    path = draw(tmp_path, tie(-1, 0, 0, 2) + [("Activ", 23, 0, 25, 2), ("nSD:block", 22, -1, 26, 3)],
                name="nsd_block")
    status, values, out = run(capsys, path)
    assert status == 0 and "no N+ Activ" in out


def test_lu_b_without_n_active_or_ties(tmp_path, capsys):
    path = draw(tmp_path, tie(0, 0, 1, 1) + [("Activ", 10, 0, 12, 2), ("NWell", 9, -1, 13, 3)])
    status, values, out = run(capsys, path)
    assert status == 0
    assert "no N+ Activ" in out and "lu_b_max_um" not in values

    path = draw(tmp_path, [("Activ", 0, 0, 2, 2)], name="untied")
    status, values, out = run(capsys, path)
    assert status == 1
    assert values["lu_b_max_um"] == "inf" and "LU.b" in out


# WIDE-METAL SPACING

def pair(layer, width, space, run=5.0, wide_length=5.0, neighbour=0.2):
    """A wide line at the origin and a narrow neighbour to its right."""
    return [(layer, 0, 0, width, wide_length),
            (layer, width + space, 0, width + space + neighbour, run)]


@pytest.mark.parametrize("space, status", [(0.25, 0), (0.2, 1)])
def test_metal1_wide_space(tmp_path, capsys, space, status):
    path = draw(tmp_path, pair("Metal1", 0.5, space))
    got, values, out = run(capsys, path)
    assert got == status
    assert float(values["metal1_wide_space_min_um"]) == pytest.approx(space)
    assert ("M1.e: space 0.2 um under 0.22 um" in out) == bool(status)


@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])
def test_metal_width_threshold_per_layer(tmp_path, capsys, layer):
    # 0.23 um beside a 0.35 um line: no rule on Metal2 to Metal5, legal on Metal1
    path = draw(tmp_path, pair(layer, 0.35, 0.23))
    status, values, out = run(capsys, path)
    assert status == 0
    key = layer.lower()
    if layer == "Metal1":
        assert float(values[f"{key}_wide_space_min_um"]) == pytest.approx(0.23)
    else:
        assert f"{key} has no line wider than 0.39 um" in out

    # 0.23 um beside a 0.45 um line: fails Mn.e only
    path = draw(tmp_path, pair(layer, 0.45, 0.23), name="wider")
    status, values, out = run(capsys, path)
    assert status == (0 if layer == "Metal1" else 1)
    assert (f"M{layer[-1]}.e:" in out) == (layer != "Metal1")


@pytest.mark.parametrize("width, status", [(0.3, 0), (0.31, 1)])
def test_metal1_width_threshold(tmp_path, capsys, width, status):
    path = draw(tmp_path, pair("Metal1", width, 0.2))
    got, _, out = run(capsys, path)
    assert got == status
    assert ("metal1 has no line wider than 0.3 um" in out) == (status == 0)


@pytest.mark.parametrize("run_um, status", [(0.95, 0), (1.05, 1)])
def test_metal_run_threshold(tmp_path, capsys, run_um, status):
    path = draw(tmp_path, pair("Metal2", 0.5, 0.22, run=run_um))
    got, _, out = run(capsys, path)
    assert got == status
    assert ("M2.e:" in out) == bool(status)


@pytest.mark.parametrize("space, status", [(0.25, 0), (0.23, 1)])
def test_metal_two_wide_lines(tmp_path, capsys, space, status):
    path = draw(tmp_path, [("Metal2", 0, 0, 5, 0.8), ("Metal2", 0, 0.8 + space, 5, 1.6 + space)])
    got, values, out = run(capsys, path)
    assert got == status
    assert float(values["metal2_wide_space_min_um"]) == pytest.approx(space)
    assert ("M2.e: space 0.23 um under 0.24 um" in out) == bool(status)


@pytest.mark.parametrize("order", [1, -1])
def test_metal_least_of_two_spaces(tmp_path, capsys, order):
    spaces = [("Metal3", 0.8, 0, 1.0, 5), ("Metal3", -0.45, 0, -0.25, 5)]
    path = draw(tmp_path, [("Metal3", 0, 0, 0.5, 5)] + spaces[::order])
    status, values, _ = run(capsys, path)
    assert status == 0
    assert float(values["metal3_wide_space_min_um"]) == pytest.approx(0.25)


@pytest.mark.parametrize("order", [1, -1])
def test_metal_lists_every_violation(tmp_path, capsys, order):
    spaces = [("Metal4", 0.72, 0, 0.92, 5), ("Metal4", -0.41, 0, -0.21, 5)]
    path = draw(tmp_path, [("Metal4", 0, 0, 0.5, 5)] + spaces[::order])
    status, values, out = run(capsys, path)
    assert status == 1
    assert float(values["metal4_wide_space_min_um"]) == pytest.approx(0.21)
    assert "M4.e: space 0.21 um" in out and "M4.e: space 0.22 um" in out


@pytest.mark.parametrize("layer, width, run_um, status", [
    ("Metal1", 10.5, 10.5, 1), ("Metal1", 9.5, 10.5, 0), ("Metal1", 10.5, 9.5, 0),
    ("Metal5", 10.5, 10.5, 1), ("Metal5", 9.5, 10.5, 0), ("Metal5", 10.5, 9.5, 0),
])
def test_metal_ten_micron_threshold(tmp_path, capsys, layer, width, run_um, status):
    path = draw(tmp_path, pair(layer, width, 0.5, run=run_um, wide_length=12))
    got, values, out = run(capsys, path)
    assert got == status
    assert float(values[f"{layer.lower()}_wide_space_min_um"]) == pytest.approx(0.5)
    assert (".f: space 0.5 um under 0.6 um" in out) == bool(status)


@pytest.mark.parametrize("space, run_um, status", [(5.5, 55, 0), (4.5, 55, 1), (4.5, 45, 0)])
def test_topmetal2_wide_space(tmp_path, capsys, space, run_um, status):
    path = draw(tmp_path, pair("TopMetal2", 6, space, run=run_um, wide_length=60, neighbour=2))
    got, values, out = run(capsys, path)
    assert got == status
    assert ("TM2.bR: space 4.5 um under 5 um" in out) == bool(status)
    if run_um > 50:
        assert float(values["topmetal2_wide_space_min_um"]) == pytest.approx(space)
    else:
        assert "topmetal2 has no neighbour within 20 um of a wide line" in out


def test_topmetal2_inductor_is_not_wide(tmp_path, capsys):
    shapes = pair("TopMetal2", 6, 4.5, run=55, wide_length=60, neighbour=2)
    path = draw(tmp_path, shapes + [("IND", -1, -1, 7, 61)])
    status, _, out = run(capsys, path)
    assert status == 0
    assert "topmetal2 has no line wider than 5 um" in out


def test_empty_cell_reports_nothing_drawn(tmp_path, capsys):
    status, values, out = run(capsys, draw(tmp_path, []))
    assert status == 0 and values == {}
    assert "no N+ Activ" in out and "topmetal2 has no line wider" in out


# BAD FILES

def test_bad_files_fail(tmp_path, capsys):
    library = gdstk.Library()
    library.new_cell("A")
    library.new_cell("B")
    library.write_gds(tmp_path / "two_tops.gds")
    gdstk.Library().write_gds(tmp_path / "no_cell.gds")
    (tmp_path / "empty.gds").write_bytes(b"")
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(7, 250)))
    (tmp_path / "text.gds").write_text("not a layout\n")
    good = draw(tmp_path, tie(-1, 0, 0, 2))

    for name in ("missing", "empty", "garbled", "text", "two_tops", "no_cell"):
        assert rules.main([str(good), str(tmp_path / f"{name}.gds")]) == 2, name
    capsys.readouterr()


def test_command_line_exit_codes(tmp_path):
    good = draw(tmp_path, tie(-1, 0, 0, 2) + [("Activ", 5, 0, 7, 2)])
    command = [sys.executable, str(TOOLS / "rules.py")]
    result = subprocess.run(command + [str(good)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "cell lu_b_max_um = 7.00" in result.stdout

    result = subprocess.run(command + [str(good), str(tmp_path / "missing.gds")],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "missing.gds" in result.stderr
