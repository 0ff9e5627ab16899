import json
import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
GDS_DIR = ROOT / "build" / "gds"
DOC_DIR = ROOT / "doc"
LAYOUT_DIR = ROOT / "layout"
KLAYOUT_TIMEOUT = 300

# LAYERS
# (layer, datatype) from the kit's sg13g2.map
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "MIM": (36, 0), "Substrate": (40, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "EXTBlock": (111, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "Vmim": (129, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
TEXT = {metal: (LAYER[metal][0], 25)
        for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")}

# RULES (um)
GRID = 0.005
CONT, CONT_SPACE, CONT_ARRAY_SPACE = 0.16, 0.18, 0.20  # Cnt.a, Cnt.b, Cnt.b1
CONT_POLY = 0.07  # GatPoly enclosure of Cont, Cnt.d
CONT_END = 0.05  # Metal1 endcap over Cont, M1.c1
VIA, VIA_SPACE, VIA_ARRAY_SPACE = 0.19, 0.22, 0.29  # V1.a, V1.b, V1.b1 and Vn.a, Vn.b, Vn.b1
VIA_END = 0.05  # metal endcap over Via1 to Via4, V1.c1 and Vn.c1
TOP_VIA = 0.42  # TV1.a, TV1.b
METAL_SPACE = 0.3  # above the wide-metal spaces M1.e and Mn.e

# Cut size and space, and the wider space for arrays with more rows and columns than the count
CUTS = {
    "Cont": (CONT, CONT_SPACE, CONT_ARRAY_SPACE, 4),
    **{layer: (VIA, VIA_SPACE, VIA_ARRAY_SPACE, 3) for layer in ("Via1", "Via2", "Via3", "Via4")},
    "TopVia1": (TOP_VIA, TOP_VIA, None, None),
}

# SUBSTRATE RING
TAP, TAP_TILE = 0.8, 2.0  # ptap1 tiles, at least 0.78 wide
TAP_GAP = 0.4  # between tiles, keeps pSD.b
TAP_INSET = 0.08  # ring Metal1 inside the tiles' edges

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# SCHEMATIC

def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_schematic(cell):
    """Ports and devices of one subcircuit, sizes in SI units."""
    lines = []
    for raw in (CIRCUITS / f"{cell}.spice").read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            devices[words[0].lower()] = {
                "nodes": positional[:-1],
                "model": positional[-1],
                **{key: value(text) for key, text in parameters.items()},
            }
    if ports is None:
        raise ValueError(f"no subcircuit {cell} in {cell}.spice")
    if not devices:
        raise ValueError(f"subcircuit {cell} holds no devices")
    return ports, devices


def um(meters):
    """A size in um as the PCells take it, on the 5 nm grid."""
    return f"{round(meters * 1e6 / GRID) * GRID:.3f}u"


# KIT PCELLS

def klayout(script, **defines):
    command = ["klayout", "-zz", "-r", str(LAYOUT_DIR / script)]
    for key, text in defines.items():
        command += ["-rd", f"{key}={text}"]
    with tempfile.TemporaryDirectory() as scratch:
        # The kit's PCell library writes its preprocessed modules under one fixed name in the
        # temporary folder and deletes them, so KLayouts started side by side (fault builds run
        # in parallel) load it half the time. Each KLayout gets a temporary folder of its own.
        environment = dict(os.environ, TMPDIR=scratch,
                           KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"))
        result = subprocess.run(command, env=environment, capture_output=True, text=True,
                                timeout=KLAYOUT_TIMEOUT)
    if result.returncode != 0:
        raise RuntimeError(f"klayout {script} failed:\n{result.stdout}{result.stderr}")


def pcells(specs):
    """Device cells from the kit's PCells, {name: (pcell, {parameter: text})} -> {name: gdstk.Cell}.
    Names that ask for the same variant share one cell."""
    with tempfile.TemporaryDirectory() as folder:
        spec_path = Path(folder) / "specs.json"
        gds_path = Path(folder) / "devices.gds"
        names_path = Path(folder) / "names.json"
        spec_path.write_text(json.dumps(specs))
        klayout("pcells.py", specs=spec_path, out=gds_path, names=names_path)
        if not gds_path.exists() or not names_path.exists():
            raise RuntimeError("klayout pcells.py wrote no devices")
        library = gdstk.read_gds(str(gds_path))
        static = json.loads(names_path.read_text())
    cells = {cell.name: cell for cell in library.cells}
    missing = sorted(name for name in specs if static.get(name) not in cells)
    if missing:
        raise RuntimeError(f"PCells not made: {missing}")
    return {name: cells[static[name]] for name in specs}


# GRID

def snap(value):
    return round(value / GRID) * GRID


# Values within float noise of a grid line stay on it.
def floor_grid(value):
    return math.floor(value / GRID + 1e-6) * GRID


def ceil_grid(value):
    return math.ceil(value / GRID - 1e-6) * GRID


# DRAWING

def boxes(cell, layer):
    """Bounding boxes of one layer's polygons in a cell, sorted."""
    number, datatype = LAYER[layer]
    return sorted(tuple(map(tuple, polygon.bounding_box()))
                  for polygon in cell.get_polygons(layer=number, datatype=datatype))


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def label(cell, metal, text, x, y):
    layer, texttype = TEXT[metal]
    cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=texttype))


def place(cell, device, x, y, rotation=0.0, x_reflection=False):
    cell.add(gdstk.Reference(device, (x, y), rotation=rotation, x_reflection=x_reflection))


def cuts(cell, layer, x0, y0, x1, y1, margin=0.0, side_margin=None):
    """Square cuts of one layer centred in a rectangle, margin inside it (side_margin left and right)."""
    x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
    side_margin = margin if side_margin is None else side_margin
    size, space, array_space, most = CUTS[layer]
    width, height = x1 - x0 - 2 * side_margin, y1 - y0 - 2 * margin

    def fit(length, space):
        return int((length + space) / (size + space) + 1e-6)

    columns, rows = fit(width, space), fit(height, space)
    if array_space and columns > most and rows > most:
        space = array_space
        columns, rows = fit(width, space), fit(height, space)
    if columns < 1 or rows < 1:
        raise SystemExit(f"{cell.name}: no room for {layer} in {x1 - x0:.3f} x {y1 - y0:.3f} um")
    pitch = size + space
    left = x0 + side_margin + floor_grid((width - columns * pitch + space) / 2)
    bottom = y0 + margin + floor_grid((height - rows * pitch + space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = snap(left + column * pitch), snap(bottom + row * pitch)
            rect(cell, layer, x, y, x + size, y + size)


def frame(cell, layer, x0, y0, x1, y1, width, inset=0.0):
    """A band of one layer, width wide, round the inside of a box and inset from its edges."""
    for x_low, y_low, x_high, y_high in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                                         (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
        rect(cell, layer, x_low + inset, y_low + inset, x_high - inset, y_high - inset)


def spread(start, end, tile):
    """Tile origins from start to end, evenly spaced and at least TAP_GAP apart."""
    count = int((end - start + TAP_GAP) / (tile + TAP_GAP) + 1e-6)
    if count < 2:
        return [start]
    step = (end - start - tile) / (count - 1)
    return [snap(start + index * step) for index in range(count)]


def tap_ring(cell, across, along, left, bottom, right, top, width=TAP, length=TAP_TILE, inset=TAP_INSET):
    """ptap1 tiles round a box, with Metal1 over the whole ring; returns the ring's outer box.
    The across tile lies along x (length by width), the along tile along y."""
    x0, y0 = floor_grid(left) - width, floor_grid(bottom) - width
    x1, y1 = ceil_grid(right) + width, ceil_grid(top) + width
    for x in spread(x0, x1, length):
        place(cell, across, x, y0)
        place(cell, across, x, y1 - width)
    for y in spread(y0 + width + TAP_GAP, y1 - width - TAP_GAP, length):
        place(cell, along, x0, y)
        place(cell, along, x1 - width, y)
    frame(cell, "Metal1", x0, y0, x1, y1, width, inset)
    return x0, y0, x1, y1


# OUTPUT

def write(top):
    """build/gds/CELL.gds and its picture doc/CELL_layout.png."""
    GDS_DIR.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    gds_path = GDS_DIR / f"{top.name}.gds"
    library.write_gds(str(gds_path))
    klayout("png.py", gds=gds_path, png=DOC_DIR / f"{top.name}_layout.png")
    return gds_path
