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
VIA_SIDE = 0.01  # Metal1 side enclosure of Via1, V1.c
TOP_VIA = 0.42  # TV1.a, TV1.b
TOP_VIA_END = 0.42  # TopMetal1 over TopVia1, TV1.d
ACTIV_SPACE = 0.21  # Act.b
POLY_END = 0.18  # Gat.c
MIN_FINGER = 0.3  # the PCells draw narrower fingers without contacts
FINGER_STEP = 0.01
MIN_STRIP = 0.5  # the rppd PCell's least width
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


def check_devices(cell, devices, expected):
    """Refuse a schematic whose devices, models or nodes differ from the expected {name: (model, nodes)}."""
    if set(devices) != set(expected):
        raise SystemExit(f"{cell}: the layout draws {sorted(expected)}, the schematic holds {sorted(devices)}")
    for name, (model, nodes) in expected.items():
        device = devices[name]
        if device["model"] != model or [node.upper() for node in device["nodes"]] != nodes:
            raise SystemExit(f"{cell}: {name} is {device['model']} {device['nodes']}, "
                             f"the layout draws {model} {nodes}")


def check_ports(cell, ports, drawn):
    """Refuse a schematic whose ports differ from the drawn ones."""
    if set(ports) != set(drawn):
        raise SystemExit(f"{cell}: the schematic's ports {ports} are not the drawn {sorted(drawn)}")


def check_matched(cell, devices, pairs):
    """Refuse pairs drawn as mirror images unless their w, l and ng are equal."""
    for first, second in pairs:
        if any(devices[first].get(key) != devices[second].get(key) for key in ("w", "l", "ng")):
            raise SystemExit(f"{cell}: {first} and {second} are drawn as mirror images and need equal sizes")


def check_finger(cell, name, width):
    """Refuse a finger width in um that the MOS PCells would draw broken."""
    if width < MIN_FINGER - 1e-9 or abs(width / FINGER_STEP - round(width / FINGER_STEP)) > 1e-6:
        raise SystemExit(f"{cell}: {name} gives fingers of {width:.4f} um, which the PCell draws broken "
                         f"(needs a multiple of {FINGER_STEP} um, at least {MIN_FINGER} um)")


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


def largest(cell, layer):
    """The largest box of one layer in a cell."""
    return max(boxes(cell, layer), key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))


def quarter_turn(box, x, y):
    """A box of a cell placed at (x, y) with a quarter turn clockwise, as (x0, y0, x1, y1)."""
    (x0, y0), (x1, y1) = box
    return (x + y0, y - x1, x + y1, y - x0)


class Placed:
    """A MOS PCell at (x, y), with its Activ size, strips and gate stripes relative to its origin."""

    def __init__(self, cell, x=0.0, y=0.0):
        self.cell, self.x, self.y = cell, x, y
        (self.activ_left, bottom), (self.activ_right, upper) = largest(cell, "Activ")
        self.width, self.height = self.activ_right - self.activ_left, upper - bottom
        self.strips = sorted({(box[0][0], box[1][0]) for box in boxes(cell, "Metal1")})
        self.gates = sorted({(box[0][0], box[1][0]) for box in boxes(cell, "GatPoly")})
        self.poly_bottom = min(box[0][1] for box in boxes(cell, "GatPoly"))
        self.poly_top = max(box[1][1] for box in boxes(cell, "GatPoly"))

    def strip(self, index):
        """Centre of one source or drain strip."""
        low, high = self.strips[index]
        return snap(self.x + (low + high) / 2)

    @property
    def centre(self):
        return snap(self.x + self.width / 2)

    @property
    def top(self):
        return self.y + self.height

    @property
    def left(self):
        return self.x + self.activ_left

    @property
    def right(self):
        return self.x + self.activ_right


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


def via(cell, layer, x, y):
    """One Via1 to Via4 cut centred on (x, y), y snapped to the grid."""
    y = snap(y)
    rect(cell, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


STACK_METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
STACK_CUTS = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4", "TopMetal1": "TopVia1"}


def stack(cell, x0, y0, x1, y1, lowest, highest):
    """Every metal from lowest to highest on one rectangle, with full cut arrays between."""
    rect(cell, lowest, x0, y0, x1, y1)
    for metal in STACK_METALS[STACK_METALS.index(lowest) + 1:STACK_METALS.index(highest) + 1]:
        rect(cell, metal, x0, y0, x1, y1)
        cuts(cell, STACK_CUTS[metal], x0, y0, x1, y1, TOP_VIA_END if metal == "TopMetal1" else VIA_END)


def gate_bar(cell, left, right, edge, middle, height, below):
    """A poly bar of height beyond edge with one contact at middle; returns the contact's span."""
    least = CONT / 2 + CONT_POLY
    left, right = snap(min(left, middle - least)), snap(max(right, middle + least))
    if below:
        rect(cell, "GatPoly", left, edge - height, right, edge)
        low, high = edge - CONT_POLY - CONT, edge - CONT_POLY
    else:
        rect(cell, "GatPoly", left, edge, right, edge + height)
        low, high = edge + CONT_POLY, edge + CONT_POLY + CONT
    rect(cell, "Cont", middle - CONT / 2, low, middle + CONT / 2, high)
    return low, high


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

def drawn(cell, pcells):
    """Each schematic MOS with the fingers of every PCell that draws it, {name: [fingers, ...]},
    checked against the schematic, for the merged netlist of tools/merge.py."""
    _, devices = read_schematic(cell)
    transistors = {name: device for name, device in devices.items() if device["model"].startswith("sg13_")
                   and device["model"].endswith(("nmos", "pmos"))}
    if set(pcells) != set(transistors):
        raise SystemExit(f"{cell}: the PCells list {sorted(pcells)}, the schematic's MOS are {sorted(transistors)}")
    listing = {}
    for name, device in transistors.items():
        fingers = round(device.get("ng", 1))
        if sum(pcells[name]) != fingers or min(pcells[name]) < 1:
            raise SystemExit(f"{cell}: {name} is drawn as PCells of {pcells[name]} fingers, the schematic asks ng={fingers}")
        listing[name] = {"model": device["model"], "nodes": device["nodes"], "l": device["l"],
                         "finger_w": device["w"] / fingers, "pcells": pcells[name]}
    return listing


def write(top, pcells=None):
    """build/gds/CELL.gds, the PCells of each MOS in build/gds/CELL.drawn.json where given, and the
    picture doc/CELL_layout.png."""
    GDS_DIR.mkdir(parents=True, exist_ok=True)
    if pcells is not None:
        listing = drawn(top.name, pcells)
        (GDS_DIR / f"{top.name}.drawn.json").write_text(json.dumps(listing, indent=1) + "\n")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    gds_path = GDS_DIR / f"{top.name}.gds"
    library.write_gds(str(gds_path))
    klayout("png.py", gds=gds_path, png=DOC_DIR / f"{top.name}_layout.png")
    return gds_path
