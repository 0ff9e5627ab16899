import math

import gdstk

import kit

CELL = "tomix_lobuf"

# DRAWING CHOICES (um)
UNIT_GAP = 0.42  # Activ to Activ between units
PAD = 0.21  # Metal1 over a strip under Via1
GATE_PAD = 0.3
BAR = 0.3  # poly bar joining a unit's fingers
TRACK_MAX = 1.0
TRACK_SPACE = 0.3
LINE = 0.4  # gate lines
LINE_DROP = 0.5  # row edge to the first gate line
TIE_ZONE = 0.5  # dummy tie bar above a row
ROW_SPACE = 0.6
SPINE = 0.6
SPINE_PITCH = 2.0
FIELD_GAP = 1.0
STACK = 1.7  # via stack with TopMetal1 (TM1.a)
RIM_STACK = 1.0
RIM_OVERLAP = 0.3
PLATE_SPACE = 0.6
PLATE_OVERLAP = 1.0
WELL_MARGIN = 1.0  # n-well island to the nearest NMOS
WELL_OVERHANG = 0.31  # of the PMOS PCell's own well
RING_CLEARANCE = 1.0
AXIS_GAP = 1.0  # between the mirrored halves
LOAD_TRACK = 0.5

# ARRANGEMENT
# Drain, gate, source and bulk of every device as drawn. LVS checks them against the schematic.
EXPECTED = {
    "xc1": ("cap_cmim", ["LOP", "GP"]),
    "xc2": ("cap_cmim", ["LON", "GN"]),
    "xr1": ("rppd", ["GP", "VDD", "VSS"]),
    "xr2": ("rppd", ["GN", "VDD", "VSS"]),
    "xm1": ("sg13_lv_nmos", ["OUTN", "GP", "TAIL", "VSS"]),
    "xm2": ("sg13_lv_nmos", ["OUTP", "GN", "TAIL", "VSS"]),
    "xr3": ("rppd", ["VDD", "OUTN", "VSS"]),
    "xr4": ("rppd", ["VDD", "OUTP", "VSS"]),
    "xm3": ("sg13_lv_nmos", ["TAIL", "IB_LO", "FT", "VSS"]),
    "xm4": ("sg13_lv_nmos", ["FT", "ENL", "VSS", "VSS"]),
    "xm5": ("sg13_lv_nmos", ["IB_LO", "IB_LO", "FD", "VSS"]),
    "xm6": ("sg13_lv_nmos", ["FD", "ENL", "VSS", "VSS"]),
    "xc3": ("cap_cmim", ["OUTP", "LQP"]),
    "xc4": ("cap_cmim", ["OUTN", "LQN"]),
    "xr5": ("rppd", ["LQP", "VQG", "VSS"]),
    "xr6": ("rppd", ["LQN", "VQG", "VSS"]),
    "xm7": ("sg13_lv_pmos", ["ENL", "PD", "VDD", "VDD"]),
    "xm8": ("sg13_lv_nmos", ["ENL", "PD", "VSS", "VSS"]),
    "xm9": ("sg13_lv_nmos", ["IB_LO", "PD", "VSS", "VSS"]),
}

# Rows from the bottom up, each a list of units left to right ("dummy" takes the row's first
# device's unit), the Metal2 tracks bottom to top and the gate lines from the row outwards.
ROWS = [
    {"units": ["xm9", "xm8", "xm7"], "tracks": ["VSS", "IB_LO", "ENL", "VDD"], "lines": ["PD"],
     "above": True},
    {"units": ["xm4", "xm6", "xm4"], "tracks": ["VSS", "FD", "FT"], "lines": ["ENL"]},
    {"units": ["dummy", "xm3", "xm3", "xm3", "xm5", "xm3", "xm3", "xm3", "dummy"],
     "tracks": ["FD", "FT", "IB_LO", "TAIL"], "lines": ["IB_LO"]},
    {"units": ["dummy", "xm1", "xm2", "xm2", "xm1", "dummy"], "tracks": ["TAIL", "OUTP", "OUTN"],
     "lines": ["GP", "GN"]},
]
FINGERS = {"xm1": 2, "xm2": 2, "xm3": 2, "xm4": 2, "xm5": 1, "xm6": 1, "xm7": 1, "xm8": 1, "xm9": 1}  # per unit
LOADS = {"xr3": "OUTN", "xr4": "OUTP"}  # signal end of each load
STRIP_TARGET = 1.0  # width of one parallel load strip
STRIP_GAP = 1.0

# Metal3 spines beside the rows, from the rows outwards. The side that M1 drives (GP, OUTN, LQN)
# goes left, the other right. OUTN and LQN stand innermost, under the output capacitors.
SPINES = {
    "left": ["OUTN", "LQN", "TAIL", "FD", "IB_LO", "VDD", "GP"],
    "right": ["OUTP", "LQP", "FT", "ENL", "PD", "VDD", "GN"],
}
LABELLED = ["LQP", "LQN", "IB_LO", "PD", "VDD"]  # on their spines

# SCHEMATIC
ports, devices = kit.read_schematic(CELL)
kit.check_devices(CELL, devices, EXPECTED)
kit.check_ports(CELL, ports, {"VDD", "VSS", "VQG", "LOP", "LON", "LQP", "LQN", "IB_LO", "PD"})

for name, unit_fingers in FINGERS.items():
    fingers = int(devices[name].get("ng", 1))
    count = sum(row["units"].count(name) for row in ROWS)
    if fingers != unit_fingers * count:
        raise SystemExit(f"{CELL}: {name} has ng={fingers}, the layout draws {count} units of {unit_fingers}")
    kit.check_finger(CELL, name, devices[name]["w"] * 1e6 / fingers)
kit.check_matched(CELL, devices, (("xm1", "xm2"), ("xr1", "xr2"), ("xr3", "xr4"), ("xr5", "xr6"), ("xc1", "xc2"),
                                   ("xc3", "xc4")))
if any(devices[name].get("b", 0) for name in ("xr1", "xr2", "xr3", "xr4", "xr5", "xr6")):
    raise SystemExit(f"{CELL}: every resistor is drawn as straight strips, so each needs b=0")

# Each load is split into parallel strips of the full length, at least two for A B A B.
load_width, load_length = devices["xr3"]["w"], devices["xr3"]["l"]
strips = max(2, round(load_width / (STRIP_TARGET * 1e-6)))
strip_width = load_width / strips
if strip_width < 0.5e-6 or abs(strip_width / (kit.GRID * 1e-6) - round(strip_width / (kit.GRID * 1e-6))) > 1e-6:
    raise SystemExit(f"{CELL}: w={load_width * 1e6:.3f} um does not split into {strips} strips the PCell can draw")


def transistor(name):
    device = devices[name]
    fingers = FINGERS[name]
    width = device["w"] / device.get("ng", 1) * fingers
    kind = "pmos" if device["model"].endswith("pmos") else "nmos"
    return (kind, {"w": kit.um(width), "l": kit.um(device["l"]), "ng": str(fingers)})


# DEVICES
specs = {f"{CELL}_{name}": transistor(name) for name in FINGERS}
specs.update({
    f"{CELL}_gate_bias": ("rppd", {"w": kit.um(devices["xr1"]["w"]), "l": kit.um(devices["xr1"]["l"]), "b": "0"}),
    f"{CELL}_quad_bias": ("rppd", {"w": kit.um(devices["xr5"]["w"]), "l": kit.um(devices["xr5"]["l"]), "b": "0"}),
    f"{CELL}_load": ("rppd", {"w": kit.um(strip_width), "l": kit.um(load_length), "b": "0"}),
    f"{CELL}_input": ("cmim", {"w": kit.um(devices["xc1"]["w"]), "l": kit.um(devices["xc1"]["l"])}),
    f"{CELL}_output": ("cmim", {"w": kit.um(devices["xc3"]["w"]), "l": kit.um(devices["xc3"]["l"])}),
    f"{CELL}_ntap": ("ntap1", {"w": "1u", "l": "1u"}),
    f"{CELL}_tap_across": ("ptap1", {"w": kit.um(kit.TAP_TILE * 1e-6), "l": kit.um(kit.TAP * 1e-6)}),
    f"{CELL}_tap_along": ("ptap1", {"w": kit.um(kit.TAP * 1e-6), "l": kit.um(kit.TAP_TILE * 1e-6)}),
})
made = kit.pcells(specs)

top = gdstk.Cell(CELL)
horizontals = {}  # net -> Metal2 pieces (x0, y0, x1, y1) to carry to its spines
reach = {}  # net -> extra (y0, y1) that its spines must cover


def metal2(net, x0, y0, x1, y1):
    kit.rect(top, "Metal2", x0, y0, x1, y1)
    horizontals.setdefault(net, []).append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


class Unit(kit.Placed):
    """A row member, with the schematic device whose PCell it uses."""

    def __init__(self, role, name):
        super().__init__(made[f"{CELL}_{name}"])
        self.role, self.name = role, name

    def net(self, index):
        drain, _, source = EXPECTED[self.name][1][:3]
        return source if index % 2 == 0 else drain


def gate_bar(unit, below):
    """Poly bar across the finger ends, contacted at the unit's centre; returns the contact's span."""
    edge = unit.y - kit.POLY_END if below else unit.y + unit.height + kit.POLY_END
    return kit.gate_bar(top, unit.x + unit.gates[0][0], unit.x + unit.gates[-1][1], edge, unit.centre, BAR, below)


def draw_row(row, y):
    """Places one row with its bottom at y; returns the row's record."""
    units = []
    x = 0.0
    for role in row["units"]:
        unit = Unit(role, row["units"][1] if role == "dummy" else role)
        if units and unit.cell.get_polygons(layer=kit.LAYER["NWell"][0], datatype=0):
            x = kit.snap(x - UNIT_GAP + WELL_MARGIN + WELL_OVERHANG)
        unit.x = x
        x = kit.snap(x + unit.width + UNIT_GAP)
        units.append(unit)
    shift = kit.snap(-(units[-1].x + units[-1].width) / 2)
    for unit in units:
        unit.x, unit.y = kit.snap(unit.x + shift), y
        kit.place(top, unit.cell, unit.x, unit.y)
    active = [unit for unit in units if unit.role != "dummy"]
    low_unit = min(unit.height for unit in active)
    high_unit = max(unit.height for unit in units)
    left, right = units[0].x, units[-1].x + units[-1].width

    # Tracks over the strips, or above the row where the fingers are too short
    count = len(row["tracks"])
    if row.get("above"):
        height = TRACK_MAX * 0.5
        base = kit.snap(y + high_unit + TRACK_SPACE + kit.CONT_END)
        pitch = height + TRACK_SPACE
    else:
        height = kit.snap(min(TRACK_MAX, (low_unit - (count - 1) * TRACK_SPACE) / count))
        if height < 0.3:
            raise SystemExit(f"{CELL}: fingers of {low_unit:.2f} um leave no room for {count} Metal2 tracks")
        base = y
        pitch = kit.snap((low_unit - height) / (count - 1)) if count > 1 else 0.0
    tracks = {}
    for index, net in enumerate(row["tracks"]):
        bottom = kit.snap(base + index * pitch)
        tracks[net] = (bottom, bottom + height)
        metal2(net, left, bottom, right, bottom + height)
    for unit in active:
        for index in range(len(unit.strips)):
            low, high = tracks[unit.net(index)]
            x = unit.strip(index)
            strip_bottom = low if not row.get("above") else unit.y + unit.height - 0.1
            kit.rect(top, "Metal1", x - PAD / 2, strip_bottom, x + PAD / 2, high)
            kit.cuts(top, "Via1", x - PAD / 2, low, x + PAD / 2, high, kit.VIA_END, (PAD - kit.VIA) / 2)

    # Gate lines below, one pad a unit
    lines = {}
    for index, net in enumerate(row["lines"]):
        line_top = kit.snap(y - LINE_DROP - index * (LINE + TRACK_SPACE))
        lines[net] = (line_top - LINE, line_top)
        metal2(net, left, line_top - LINE, right, line_top)
    pad_top = y - kit.POLY_END - kit.CONT_POLY + kit.CONT_END
    for unit in active:
        gate_bar(unit, below=True)
        low, high = lines[EXPECTED[unit.name][1][1]]
        x = unit.centre
        kit.rect(top, "Metal1", x - GATE_PAD / 2, low, x + GATE_PAD / 2, pad_top)
        kit.cuts(top, "Via1", x - GATE_PAD / 2, low, x + GATE_PAD / 2, high, kit.VIA_END)

    # Dummies: gate, drain and source in one Metal1 bar on top, strapped to the ring later
    ties = []
    for unit in units:
        if unit.role != "dummy":
            continue
        _, high = gate_bar(unit, below=False)
        bar = (unit.x + unit.strips[0][0], unit.y + unit.height, unit.x + unit.strips[-1][1], high + kit.CONT_END)
        kit.rect(top, "Metal1", *bar)
        ties.append((unit, bar))
    highest = max([high for _, high in tracks.values()] + [y + high_unit + kit.POLY_END + TIE_ZONE])
    return {"units": units, "tracks": tracks, "lines": lines, "ties": ties, "left": left, "right": right,
            "top": highest}


# TRANSISTOR ROWS
records = []
y = 0.0
for row in ROWS:
    depth = LINE_DROP + len(row["lines"]) * (LINE + TRACK_SPACE)
    if records:
        y = kit.snap(records[-1]["top"] + ROW_SPACE + depth)
    records.append(draw_row(row, y))
control, _, _, pair = records

# Well of the enable inverter's PMOS, with its tap beside it on VDD
pmos = next(unit for unit in control["units"] if unit.name == "xm7")
ntap = made[f"{CELL}_ntap"]
ntap_x = kit.snap(pmos.x + pmos.width + 0.6)
kit.place(top, ntap, ntap_x, pmos.y)
(well_left, well_bottom), (_, well_top) = made[f"{CELL}_xm7"].bounding_box()
(_, _), (ntap_right, ntap_top) = ntap.bounding_box()
kit.rect(top, "NWell", pmos.x + well_left, pmos.y + min(well_bottom, -0.24), ntap_x + ntap_right,
         pmos.y + max(well_top, ntap_top))
(tap_metal_left, _), (tap_metal_right, tap_metal_top) = kit.boxes(ntap, "Metal1")[0]
low, high = control["tracks"]["VDD"]
kit.rect(top, "Metal1", ntap_x + tap_metal_left, pmos.y + tap_metal_top - 0.2, ntap_x + tap_metal_right, high)
kit.cuts(top, "Via1", ntap_x + tap_metal_left, low, ntap_x + tap_metal_right, high, kit.VIA_END)
metal2("VDD", control["right"], low, ntap_x + tap_metal_right, high)
control["right"] = max(control["right"], ntap_x + ntap_right)

half_width = max(max(-record["left"], record["right"]) for record in records)
spine_x = {}
for side, sign in (("left", -1), ("right", 1)):
    for index, net in enumerate(SPINES[side]):
        spine_x.setdefault(net, []).append(kit.snap(sign * (half_width + FIELD_GAP + SPINE / 2 + index * SPINE_PITCH)))
field_edge = half_width + FIELD_GAP + (len(SPINES["left"]) - 1) * SPINE_PITCH + SPINE


def rim(net, x, bottom):
    """Via stack from a spine onto a bottom plate's Metal5 rim."""
    box = (x - RIM_STACK / 2, bottom - RIM_STACK + RIM_OVERLAP, x + RIM_STACK / 2, bottom + RIM_OVERLAP)
    kit.stack(top, *box, "Metal3", "Metal5")
    reach.setdefault(net, []).extend((box[1], box[3]))


def plate_feed(x, bottom, plate_edge):
    """Via stack below a capacitor with TopMetal1 up onto its top plate; returns the stack."""
    box = (x - STACK / 2, bottom - PLATE_SPACE - STACK, x + STACK / 2, bottom - PLATE_SPACE)
    kit.stack(top, *box, "Metal3", "TopMetal1")
    kit.rect(top, "TopMetal1", box[0], box[1], box[2], plate_edge + PLATE_OVERLAP)
    return box


# TIE BAND
# A band of ties across the cell above the rows keeps every NMOS within LU.b of a tie.
band_bottom = kit.snap(pair["top"] + ROW_SPACE)

# LOAD STRIPS
# Dummy, A B A B ..., dummy across the axis, standing along y. The signal ends drop to two
# Metal2 tracks below, the VDD ends share one bar above.
load = made[f"{CELL}_load"]
load_low, load_high = kit.boxes(load, "Metal1")[0], kit.boxes(load, "Metal1")[-1]
(_, _), (_, load_top) = load.bounding_box()
order = [None] + list(LOADS) * strips + [None]
strip_um = kit.snap(strip_width * 1e6)
strip_pitch = kit.snap(strip_um + STRIP_GAP)
first_x = kit.snap(-(len(order) * strip_pitch - STRIP_GAP) / 2)
track_top = {}
upper = kit.snap(band_bottom + kit.TAP + ROW_SPACE + 2 * LOAD_TRACK + TRACK_SPACE)
for index, net in enumerate(LOADS.values()):
    track_top[net] = kit.snap(upper - index * (LOAD_TRACK + TRACK_SPACE))
strips_y = kit.snap(upper + LINE_DROP - load_low[0][1])
signal_x = [first_x + index * strip_pitch for index, name in enumerate(order) if name]
for index, name in enumerate(order):
    x = first_x + index * strip_pitch
    kit.place(top, load, x, strips_y)
    if name is None:
        continue
    net = LOADS[name]
    middle = x + (load_low[0][0] + load_low[1][0]) / 2
    kit.rect(top, "Metal1", middle - GATE_PAD / 2, track_top[net] - LOAD_TRACK, middle + GATE_PAD / 2,
             strips_y + load_low[1][1])
    kit.cuts(top, "Via1", middle - GATE_PAD / 2, track_top[net] - LOAD_TRACK, middle + GATE_PAD / 2,
             track_top[net], kit.VIA_END)
for net in LOADS.values():
    metal2(net, min(signal_x), track_top[net] - LOAD_TRACK, max(signal_x) + strip_um, track_top[net])
load_bar = (min(signal_x) + load_high[0][0], strips_y + load_high[0][1],
            max(signal_x) + load_high[1][0], strips_y + load_high[1][1])
kit.rect(top, "Metal1", *load_bar)
kit.cuts(top, "Via1", *load_bar, kit.VIA_END)
metal2("VDD", *load_bar)
load_dummies = [(first_x, first_x + strip_um), (first_x + (len(order) - 1) * strip_pitch,
                                                first_x + (len(order) - 1) * strip_pitch + strip_um)]

# BIAS RESISTORS
# One straight strip each side along x. R1 and R2 meet on the axis at VDD, R5 and R6 at VQG;
# GP, GN, LQN and LQP are the outer ends.
gate_bias, quad_bias = made[f"{CELL}_gate_bias"], made[f"{CELL}_quad_bias"]
resistor_rows = {}
row_y = kit.snap(strips_y + load_top + ROW_SPACE)
for cell, inner, left_net, right_net in ((gate_bias, "VDD", "GP", "GN"), (quad_bias, "VQG", "LQN", "LQP")):
    low_pad, high_pad = kit.boxes(cell, "Metal1")[0], kit.boxes(cell, "Metal1")[-1]
    (_, _), (body_right, _) = cell.bounding_box()
    (body_left, _), (_, _) = cell.bounding_box()
    row_y = kit.snap(row_y + body_right + ROW_SPACE)
    left_x = kit.snap(-AXIS_GAP / 2 - high_pad[1][1])
    right_x = kit.snap(AXIS_GAP / 2 - low_pad[0][1])
    kit.place(top, cell, left_x, row_y, rotation=-math.pi / 2)
    kit.place(top, cell, right_x, row_y, rotation=-math.pi / 2)
    pads = {"left": (kit.quarter_turn(high_pad, left_x, row_y), kit.quarter_turn(low_pad, left_x, row_y)),
            "right": (kit.quarter_turn(low_pad, right_x, row_y), kit.quarter_turn(high_pad, right_x, row_y))}
    for side, net in (("left", left_net), ("right", right_net)):
        outer = pads[side][1]
        kit.cuts(top, "Via1", *outer, kit.VIA_END, 0.05)
        metal2(net, *outer)
    bar = (pads["left"][0][0], pads["left"][0][1], pads["right"][0][2], pads["left"][0][3])
    kit.rect(top, "Metal1", *bar)
    resistor_rows[inner] = bar
    row_y = kit.snap(row_y - body_left)

# VDD of R1 and R2 rises on the axis from the load bar on Metal3.
bar = resistor_rows["VDD"]
kit.cuts(top, "Via1", *bar, kit.VIA_END)
kit.rect(top, "Metal2", *bar)
kit.cuts(top, "Via2", -SPINE / 2, bar[1], SPINE / 2, bar[3], kit.VIA_END)
kit.rect(top, "Metal3", -SPINE / 2, load_bar[1], SPINE / 2, bar[3])
kit.cuts(top, "Via2", -SPINE / 2, load_bar[1], SPINE / 2, load_bar[3], kit.VIA_END)

# CAPACITORS
# Mirrored about the axis: output capacitors inside, input capacitors outside. Each bottom plate
# is reached on its Metal5 rim by its spine, each top plate from a stack below it.
cap_bottom = kit.snap(resistor_rows["VQG"][3] + 2 * ROW_SPACE + STACK + PLATE_SPACE)
feeds = {}
for side, sign in (("left", -1), ("right", 1)):
    edge = AXIS_GAP / 2
    inner_cap, outer_cap = (("xc4", "xc1") if sign < 0 else ("xc3", "xc2"))
    for name, variant in ((inner_cap, "output"), (outer_cap, "input")):
        cell = made[f"{CELL}_{variant}"]
        (plate_left, plate_bottom), (plate_right, _) = kit.boxes(cell, "Metal5")[0]
        (_, mim_bottom), (_, _) = kit.boxes(cell, "MIM")[0]
        cap_x = kit.snap(-edge - plate_right) if sign < 0 else kit.snap(edge - plate_left)
        cap_y = kit.snap(cap_bottom - plate_bottom)
        kit.place(top, cell, cap_x, cap_y)
        span = sorted((cap_x + plate_left, cap_x + plate_right))
        top_net, bottom_net = EXPECTED[name][1]
        plate_edge = cap_y + mim_bottom
        rim_x = spine_x[bottom_net][0]
        if not span[0] + RIM_STACK < rim_x < span[1] - RIM_STACK:
            raise SystemExit(f"{CELL}: the {bottom_net} spine misses the bottom plate of {name}")
        rim(bottom_net, rim_x, cap_bottom)
        if top_net in spine_x:
            feed_x = spine_x[top_net][0]
            if not span[0] + STACK < feed_x < span[1] - STACK:
                raise SystemExit(f"{CELL}: the {top_net} spine misses the top plate of {name}")
            box = plate_feed(feed_x, cap_bottom, plate_edge)
            reach.setdefault(top_net, []).extend((box[1], box[3]))
        else:
            feed_x = kit.snap(span[0] + 2.0 + STACK / 2) if sign < 0 else kit.snap(span[1] - 2.0 - STACK / 2)
            if abs(feed_x) < field_edge + 1.0:
                raise SystemExit(f"{CELL}: the {top_net} stack has no room beside the spines")
            feeds[top_net] = plate_feed(feed_x, cap_bottom, plate_edge)
        edge = abs(span[0] if sign < 0 else span[1]) + AXIS_GAP

# SPINES
# Every Metal2 piece of a net runs out to that net's spines, with Via2 where they cross.
spans = {}
for net, pieces in horizontals.items():
    if net == "VSS":
        continue
    if net not in spine_x:
        raise SystemExit(f"{CELL}: {net} has no spine")
    for x in spine_x[net]:
        for x0, y0, x1, y1 in pieces:
            if x < x0:
                kit.rect(top, "Metal2", x - SPINE / 2, y0, x0, y1)
            elif x > x1:
                kit.rect(top, "Metal2", x1, y0, x + SPINE / 2, y1)
            kit.cuts(top, "Via2", x - SPINE / 2, y0, x + SPINE / 2, y1, kit.VIA_END)
        ends = [y for piece in pieces for y in (piece[1], piece[3])] + reach.get(net, [])
        spans[x] = (min(ends), max(ends))
        kit.rect(top, "Metal3", x - SPINE / 2, min(ends), x + SPINE / 2, max(ends))

# SUBSTRATE RING
(content_left, content_bottom), (content_right, content_top) = top.bounding_box()
tap_across, tap_along = made[f"{CELL}_tap_across"], made[f"{CELL}_tap_along"]
ring_left, ring_bottom, ring_right, ring_top = kit.tap_ring(
    top, tap_across, tap_along, content_left - RING_CLEARANCE, content_bottom - RING_CLEARANCE,
    content_right + RING_CLEARANCE, content_top + RING_CLEARANCE)
for x in kit.spread(ring_left + kit.TAP + kit.TAP_GAP, ring_right - kit.TAP - kit.TAP_GAP, kit.TAP_TILE):
    kit.place(top, tap_across, x, band_bottom)
kit.rect(top, "Metal1", ring_left, band_bottom + kit.TAP_INSET, ring_right, band_bottom + kit.TAP - kit.TAP_INSET)

# VSS tracks into both sides of the ring, dummies strapped to the nearer side
band_inner = (ring_left + kit.TAP_INSET, ring_right - kit.TAP + kit.TAP_INSET)
for x0, y0, x1, y1 in horizontals["VSS"]:
    kit.rect(top, "Metal2", ring_left + kit.TAP_INSET, y0, ring_right - kit.TAP_INSET, y1)
    for x in band_inner:
        kit.cuts(top, "Via1", x, y0, x + kit.TAP - 2 * kit.TAP_INSET, y1, kit.VIA_END)
for record in records:
    for unit, (x0, y0, x1, y1) in record["ties"]:
        if unit.x < 0:
            kit.rect(top, "Metal1", ring_left + kit.TAP_INSET, y0 + 0.1, x1, y1)
        else:
            kit.rect(top, "Metal1", x0, y0 + 0.1, ring_right - kit.TAP_INSET, y1)
for x0, x1 in load_dummies:
    for pad in (load_low, load_high):
        (px0, py0), (px1, py1) = pad
        if x0 < 0:
            kit.rect(top, "Metal1", ring_left + kit.TAP_INSET, strips_y + py0, x0 + px1, strips_y + py1)
        else:
            kit.rect(top, "Metal1", x0 + px0, strips_y + py0, ring_right - kit.TAP_INSET, strips_y + py1)

# PORT LABELS
for net in LABELLED:
    x = spine_x[net][0]
    kit.label(top, "Metal3", net, x, sum(spans[x]) / 2)
for net, (x0, y0, x1, y1) in feeds.items():
    kit.label(top, "Metal3", net, (x0 + x1) / 2, (y0 + y1) / 2)
vqg = resistor_rows["VQG"]
kit.label(top, "Metal1", "VQG", (vqg[0] + vqg[2]) / 2, (vqg[1] + vqg[3]) / 2)
kit.label(top, "Metal1", "VSS", ring_left + kit.TAP / 2, (ring_bottom + ring_top) / 2)

kit.write(top, {name: [fingers] * sum(row["units"].count(name) for row in ROWS) for name, fingers in FINGERS.items()})
