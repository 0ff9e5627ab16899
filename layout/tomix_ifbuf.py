import math

import gdstk

import kit

CELL = "tomix_ifbuf"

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

# ARRANGEMENT
# Drain, gate, source and bulk of every device as drawn. LVS checks them against the schematic.
EXPECTED = {
    "xc1": ("cap_cmim", ["IFXP", "GP"]),
    "xc2": ("cap_cmim", ["IFXN", "GN"]),
    "xr1": ("rppd", ["GP", "VDD", "VSS"]),
    "xr2": ("rppd", ["GN", "VDD", "VSS"]),
    "xm1": ("sg13_lv_nmos", ["VDD", "GP", "IFP", "VSS"]),
    "xm2": ("sg13_lv_nmos", ["VDD", "GN", "IFN", "VSS"]),
    "xm3": ("sg13_lv_nmos", ["IFP", "IB_SF", "FP", "VSS"]),
    "xm4": ("sg13_lv_nmos", ["IFN", "IB_SF", "FN", "VSS"]),
    "xm5": ("sg13_lv_nmos", ["FP", "ENL", "VSS", "VSS"]),
    "xm6": ("sg13_lv_nmos", ["FN", "ENL", "VSS", "VSS"]),
    "xm7": ("sg13_lv_nmos", ["IB_SF", "IB_SF", "FD", "VSS"]),
    "xm8": ("sg13_lv_nmos", ["FD", "ENL", "VSS", "VSS"]),
    "xm9": ("sg13_lv_pmos", ["ENL", "PD", "VDD", "VDD"]),
    "xm10": ("sg13_lv_nmos", ["ENL", "PD", "VSS", "VSS"]),
    "xm11": ("sg13_lv_nmos", ["IB_SF", "PD", "VSS", "VSS"]),
}

# Rows from the bottom up, each a list of units left to right ("dummy" takes the row's first
# device's unit), the Metal2 tracks bottom to top and the gate lines from the row outwards.
ROWS = [
    {"units": ["xm11", "xm10", "xm9"], "tracks": ["VSS", "IB_SF", "ENL", "VDD"], "lines": ["PD"],
     "above": True},
    {"units": ["dummy", "xm5", "xm6", "xm8", "xm6", "xm5", "dummy"], "tracks": ["VSS", "FD", "FN", "FP"],
     "lines": ["ENL"]},
    {"units": ["dummy", "xm3", "xm4", "xm3", "xm4", "xm3", "xm7", "xm4", "xm3", "xm4", "xm3", "xm4", "dummy"],
     "tracks": ["FD", "FN", "FP", "IB_SF", "IFN", "IFP"], "lines": ["IB_SF"]},
    {"units": ["dummy"] + ["xm1", "xm2", "xm2", "xm1"] * 5 + ["dummy"], "tracks": ["IFN", "IFP", "VDD"],
     "lines": ["GP", "GN"]},
]
FINGERS = {"xm1": 2, "xm2": 2, "xm3": 2, "xm4": 2, "xm5": 2, "xm6": 2, "xm7": 2, "xm8": 1, "xm9": 1,
           "xm10": 1, "xm11": 1}  # per unit

# Metal3 spines beside the rows, from the rows outwards. P nets go left, N nets right.
SPINES = {
    "left": ["IFP", "FP", "FD", "IB_SF", "VDD", "GP"],
    "right": ["IFN", "FN", "ENL", "PD", "VDD", "GN"],
}
LABELLED = ["IFP", "IFN", "IB_SF", "PD", "VDD"]  # on their spines, the first one found

# SCHEMATIC
ports, devices = kit.read_schematic(CELL)
kit.check_devices(CELL, devices, EXPECTED)
kit.check_ports(CELL, ports, {"VDD", "VSS", "IFXP", "IFXN", "IFP", "IFN", "IB_SF", "PD"})

for name, unit_fingers in FINGERS.items():
    fingers = int(devices[name].get("ng", 1))
    count = sum(row["units"].count(name) for row in ROWS)
    if fingers != unit_fingers * count:
        raise SystemExit(f"{CELL}: {name} has ng={fingers}, the layout draws {count} units of {unit_fingers}")
    kit.check_finger(CELL, name, devices[name]["w"] * 1e6 / fingers)
sink = {(round(devices[name]["w"] / devices[name]["ng"] * 1e9), round(devices[name]["l"] * 1e9))
        for name in ("xm3", "xm4", "xm7")}
if len(sink) != 1:
    raise SystemExit(f"{CELL}: M3, M4 and M7 interdigitate only with one unit finger, the schematic has {sorted(sink)} nm")
kit.check_matched(CELL, devices, (("xm1", "xm2"), ("xm3", "xm4"), ("xm5", "xm6"), ("xr1", "xr2"), ("xc1", "xc2")))
if any(devices[name].get("b", 0) for name in ("xr1", "xr2")):
    raise SystemExit(f"{CELL}: the gate-bias resistors are drawn as one straight strip, so they need b=0")


def transistor(name):
    device = devices[name]
    fingers = FINGERS[name]
    width = device["w"] / device.get("ng", 1) * fingers
    kind = "pmos" if device["model"].endswith("pmos") else "nmos"
    return (kind, {"w": kit.um(width), "l": kit.um(device["l"]), "ng": str(fingers)})


# DEVICES
specs = {f"{CELL}_{name}": transistor(name) for name in FINGERS}
specs.update({
    f"{CELL}_bias": ("rppd", {"w": kit.um(devices["xr1"]["w"]), "l": kit.um(devices["xr1"]["l"]), "b": "0"}),
    f"{CELL}_coupling": ("cmim", {"w": kit.um(devices["xc1"]["w"]), "l": kit.um(devices["xc1"]["l"])}),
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
control, _, _, followers = records

# Well of the enable inverter's PMOS, with its tap beside it on VDD
pmos = next(unit for unit in control["units"] if unit.name == "xm9")
ntap = made[f"{CELL}_ntap"]
ntap_x = kit.snap(pmos.x + pmos.width + 0.6)
kit.place(top, ntap, ntap_x, pmos.y)
(well_left, well_bottom), (_, well_top) = made[f"{CELL}_xm9"].bounding_box()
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

# GATE-BIAS RESISTORS
# One straight strip each side along x, VDD ends meeting on the signal axis, GP and GN ends outside.
bias = made[f"{CELL}_bias"]
low_pad, high_pad = kit.boxes(bias, "Metal1")[0], kit.boxes(bias, "Metal1")[-1]
(_, _), (body_right, _) = bias.bounding_box()
band_bottom = kit.snap(followers["top"] + ROW_SPACE)
resistor_y = kit.snap(band_bottom + kit.TAP + 2 * ROW_SPACE + body_right)
left_x = kit.snap(-AXIS_GAP / 2 - high_pad[1][1])
right_x = kit.snap(AXIS_GAP / 2 - low_pad[0][1])
kit.place(top, bias, left_x, resistor_y, rotation=-math.pi / 2)
kit.place(top, bias, right_x, resistor_y, rotation=-math.pi / 2)
resistor_pads = {
    "left": (kit.quarter_turn(high_pad, left_x, resistor_y), kit.quarter_turn(low_pad, left_x, resistor_y)),
    "right": (kit.quarter_turn(low_pad, right_x, resistor_y), kit.quarter_turn(high_pad, right_x, resistor_y)),
}

pad_bottom, pad_top = resistor_pads["left"][0][1], resistor_pads["left"][0][3]
for side, net in (("left", "GP"), ("right", "GN")):
    outer = resistor_pads[side][1]
    kit.cuts(top, "Via1", *outer, kit.VIA_END, 0.05)
    metal2(net, *outer)
# VDD joins both inner pads across the axis, and a Metal3 riser on the axis takes it to the followers' track.
vdd_bar = (resistor_pads["left"][0][0], pad_bottom, resistor_pads["right"][0][2], pad_top)
kit.rect(top, "Metal1", *vdd_bar)
kit.cuts(top, "Via1", *vdd_bar, kit.VIA_END)
kit.rect(top, "Metal2", *vdd_bar)
kit.cuts(top, "Via2", -SPINE / 2, pad_bottom, SPINE / 2, pad_top, kit.VIA_END)
low, high = followers["tracks"]["VDD"]
kit.rect(top, "Metal3", -SPINE / 2, low, SPINE / 2, pad_top)
kit.cuts(top, "Via2", -SPINE / 2, low, SPINE / 2, high, kit.VIA_END)

# COUPLING CAPACITORS
# Mirrored about the axis. The gate node is the bottom plate, reached on its Metal5 rim by the
# GP or GN spine; the IF input lands on the top plate from a stack beside the spines.
coupling = made[f"{CELL}_coupling"]
(plate_left, plate_bottom), (plate_right, _) = kit.boxes(coupling, "Metal5")[0]
(_, mim_bottom), (_, _) = kit.boxes(coupling, "MIM")[0]
cap_bottom = kit.snap(pad_top + 2 * ROW_SPACE + STACK + PLATE_SPACE)
inputs = {}
for sign, gate, source in ((-1, "GP", "IFXP"), (1, "GN", "IFXN")):
    cap_x = kit.snap(-AXIS_GAP / 2 - plate_right) if sign < 0 else kit.snap(AXIS_GAP / 2 - plate_left)
    cap_y = kit.snap(cap_bottom - plate_bottom)
    kit.place(top, coupling, cap_x, cap_y)
    x = spine_x[gate][0]
    if not cap_x + plate_left + RIM_STACK < x < cap_x + plate_right - RIM_STACK:
        raise SystemExit(f"{CELL}: the {gate} spine misses the bottom plate")
    rim = (x - RIM_STACK / 2, cap_bottom - RIM_STACK + RIM_OVERLAP, x + RIM_STACK / 2, cap_bottom + RIM_OVERLAP)
    kit.stack(top, *rim, "Metal3", "Metal5")
    reach[gate] = (rim[1], rim[3])
    outer_plate = cap_x + (plate_left if sign < 0 else plate_right)
    stack_x = kit.snap(outer_plate - sign * (2.0 + STACK / 2))
    if sign * stack_x < field_edge + 1.0:
        raise SystemExit(f"{CELL}: the {source} stack has no room beside the spines")
    box = (stack_x - STACK / 2, cap_bottom - PLATE_SPACE - STACK, stack_x + STACK / 2, cap_bottom - PLATE_SPACE)
    kit.stack(top, *box, "Metal3", "TopMetal1")
    kit.rect(top, "TopMetal1", box[0], box[1], box[2], cap_y + mim_bottom + PLATE_OVERLAP)
    inputs[source] = box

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
        ends = [y for piece in pieces for y in (piece[1], piece[3])] + list(reach.get(net, ()))
        spans[x] = (min(ends), max(ends))
        kit.rect(top, "Metal3", x - SPINE / 2, min(ends), x + SPINE / 2, max(ends))

# SUBSTRATE RING
# A band of ties across the cell above the rows keeps every NMOS within LU.b of a tie.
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

# PORT LABELS
for net in LABELLED:
    x = spine_x[net][0]
    kit.label(top, "Metal3", net, x, sum(spans[x]) / 2)
for net, (x0, y0, x1, y1) in inputs.items():
    kit.label(top, "Metal3", net, (x0 + x1) / 2, (y0 + y1) / 2)
kit.label(top, "Metal1", "VSS", ring_left + kit.TAP / 2, (ring_bottom + ring_top) / 2)

kit.write(top, {name: [fingers] * sum(row["units"].count(name) for row in ROWS) for name, fingers in FINGERS.items()})
