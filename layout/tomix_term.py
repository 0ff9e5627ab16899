import math

import gdstk

import kit

CELL = "tomix_term"

# RULES (um)
WELL_ENCLOSURE = 0.31  # NW.c
WELL_SPACE = 1.8  # NW.b1, wells on different nets
PSD_ENCLOSURE, PSD_END = 0.18, 0.3  # as the pmos PCell draws it

# DRAWING CHOICES (um)
DEVICE_GAP = 0.6  # Activ to Activ within a row
WELL_GAP = 2.6  # Activ to Activ across two wells
NTAP_WIDTH = 1.0  # NBL.a
RISER = 0.21  # Metal1 over a source or drain strip
PAD_RISER = 0.3  # Metal1 over a resistor end
GATE_DROP = 0.26
BAR = 0.3
TRACK, WIDE_TRACK = 0.32, 0.8
TRACK_SPACE = 0.3
SPINE, WIDE_SPINE = 0.5, 1.0
SPINE_SPACE = 0.5
WIDE_NETS = {"VDD", "VSS", "CT"}  # 0.65 mA or more
GATE_ROOM = 0.8  # row bottom to the first track, past the gate bars
RISER_ROOM = 0.4  # last track to the row below
RESISTOR_GAP = 1.5
STRIP_TARGET = 1.0  # width of one termination strip
STRIP_GAP = 1.0
BUS = 1.0
STACK = 1.7  # via stack under a cap link, wide enough for TopMetal1 (TM1.a)
CAP_GAP = 3.0
ROW_MARGIN = 1.0  # spines to rows
RING_CLEARANCE = 1.0

# ARRANGEMENT
# Rows from the top, each a list of wells (one group for NMOS and resistors). A MOS item is
# (device, share): share 2 draws half of its fingers. The termination array sits above them all.
TERMINATION = {"xr1": "RFP", "xr2": "RFN"}
MOS_ROWS = [
    ("pmos", [["ntap", "dummy", ("xm2", 2), ("xm1", 1), ("xm2", 2), ("xm11", 1), "dummy", "ntap"]]),
    ("pmos", [["ntap", "dummy", ("xm10", 1), ("xm5", 1), "dummy", "ntap"]]),
    ("pmos", [["ntap", "dummy", ("xm6", 1), "dummy"], ["dummy", ("xm13", 1), "dummy", "ntap"]]),
    ("nmos", [["dummy", ("xm3", 2), ("xm9", 1), ("xm3", 2), "dummy"]]),
    ("nmos", [["dummy", ("xm14", 1), ("xm12", 1), ("xm4", 1), ("xm7", 1), "dummy"]]),
    ("nmos", [["dummy", ("xm8", 1), "dummy"]]),
]
RESISTOR_ROWS = [["xr5"], ["xr6"], ["xr4", "xr3"], ["xr7", "xr8"]]
CAPS = ["xc1", "xc2"]  # from the top, left of the spines
CAP_NETS = ["CT", "VSS", "VDD", "FA"]  # leftmost spines
LABELLED_SPINES = ["VDD", "VSS", "IB_CT", "PD", "VQG"]

# SCHEMATIC
ports, devices = kit.read_schematic(CELL)
drawn = {item[0] for _, groups in MOS_ROWS for group in groups for item in group if isinstance(item, tuple)}
drawn |= {name for row in RESISTOR_ROWS for name in row} | set(TERMINATION) | set(CAPS)
if set(devices) != drawn:
    raise SystemExit(f"{CELL}: the layout draws {sorted(drawn)}, the schematic holds {sorted(devices)}")
kit.check_ports(CELL, ports, {"VDD", "VSS", "RFP", "RFN", "IB_CT", "PD", "VQG"})
for name in devices:
    devices[name]["nodes"] = [node.upper() for node in devices[name]["nodes"]]
for name, row in TERMINATION.items():
    if devices[name]["nodes"][0] != row or devices[name]["nodes"][2] != "VSS":
        raise SystemExit(f"{CELL}: {name} is drawn from {row} to the centre tap, the schematic has "
                         f"{devices[name]['nodes']}")
centre_tap = {devices[name]["nodes"][1] for name in TERMINATION}
if len(centre_tap) != 1:
    raise SystemExit(f"{CELL}: the termination halves meet at {sorted(centre_tap)}, not one centre tap")
centre_tap = centre_tap.pop()


def fingers(name, share):
    """Finger width and length in um, and the fingers of one share of a device."""
    device = devices[name]
    count = int(round(device.get("ng", 1)))
    if count % share:
        raise SystemExit(f"{CELL}: {name} has ng={count}, which does not split into {share} equal parts")
    width = device["w"] * 1e6 / count
    kit.check_finger(CELL, name, width)
    return round(width, 3), round(device["l"] * 1e6, 3), count // share


for name in (*TERMINATION, *(name for row in RESISTOR_ROWS for name in row)):
    if devices[name].get("b", 0):
        raise SystemExit(f"{CELL}: {name} is drawn as one straight strip, so it needs b=0")
sizes = {(devices[name]["w"], devices[name]["l"]) for name in TERMINATION}
if len(sizes) != 1:
    raise SystemExit(f"{CELL}: interleaving needs two equal termination halves, the schematic has {sorted(sizes)}")
term_width, term_length = sizes.pop()
strips = max(2, round(term_width / (STRIP_TARGET * 1e-6)))
strip_width = term_width / strips
if strip_width < kit.MIN_STRIP * 1e-6 or abs(strip_width / 5e-9 - round(strip_width / 5e-9)) > 1e-6:
    raise SystemExit(f"{CELL}: w={term_width * 1e6:.3f} um does not split into {strips} strips of at "
                     f"least {kit.MIN_STRIP} um on the 5 nm grid")

# DEVICES
# One PCell variant for each MOS share and for its dummies, the dummies taking the finger of
# the row's outermost device on their side.
specs = {
    f"{CELL}_term": ("rppd", {"w": kit.um(strip_width), "l": kit.um(term_length), "b": 0}),
    f"{CELL}_tap_across": ("ptap1", {"w": kit.um(kit.TAP_TILE * 1e-6), "l": kit.um(kit.TAP * 1e-6)}),
    f"{CELL}_tap_along": ("ptap1", {"w": kit.um(kit.TAP * 1e-6), "l": kit.um(kit.TAP_TILE * 1e-6)}),
}
for name in (name for row in RESISTOR_ROWS for name in row):
    specs[f"{CELL}_{name}"] = ("rppd", {"w": kit.um(devices[name]["w"]), "l": kit.um(devices[name]["l"]), "b": 0})
for name in CAPS:
    specs[f"{CELL}_{name}"] = ("cmim", {"w": kit.um(devices[name]["w"]), "l": kit.um(devices[name]["l"])})

row_items = []  # per row: [(kind, variant, name, share, group)]
for model, groups in MOS_ROWS:
    row = []
    height = max(fingers(item[0], 1)[0] for group in groups for item in group if isinstance(item, tuple))
    for group_index, group in enumerate(groups):
        named = [item for item in group if isinstance(item, tuple)]
        for index, item in enumerate(group):
            if isinstance(item, tuple):
                name, share = item
                if devices[name]["model"] != f"sg13_lv_{model}":
                    raise SystemExit(f"{CELL}: {name} is {devices[name]['model']}, drawn in a {model} row")
                width, length, count = fingers(name, share)
                variant = f"{CELL}_{name}_{share}"
                specs[variant] = (model, {"w": kit.um(width * count * 1e-6), "l": kit.um(length * 1e-6),
                                          "ng": str(count)})
                row.append(("mos", variant, name, share, group_index))
            elif item == "dummy":
                beside = named[0][0] if index < group.index(named[0]) else named[-1][0]
                width, length, _ = fingers(beside, 1)
                variant = f"{CELL}_dummy_{model}_{width:g}_{length:g}"
                specs[variant] = (model, {"w": kit.um(width * 1e-6), "l": kit.um(length * 1e-6), "ng": "1"})
                row.append(("dummy", variant, beside, 1, group_index))
            else:
                variant = f"{CELL}_ntap_{height:g}"
                specs[variant] = ("ntap1", {"w": kit.um(NTAP_WIDTH * 1e-6), "l": kit.um(height * 1e-6)})
                row.append(("ntap", variant, None, 1, group_index))
    row_items.append((model, row))

made = kit.pcells(specs)


def spans(cell, layer):
    return sorted({(round(x0, 4), round(x1, 4)) for (x0, _), (x1, _) in kit.boxes(cell, layer)})


top = gdstk.Cell(CELL)
pins_up = []  # (row, left, right, net, bottom): Metal1 rising into the channel above
pins_down = []  # (row, x, top, net): gate contacts dropping into the channel below


# MOS ROWS
# Sources and drains rise into the channel above the row, gates drop from a poly bar below it.
# A PMOS takes its well from its bulk, and a dummy is tied wholly to its well or to VSS.

class Row:
    def __init__(self, kind):
        self.kind, self.parts = kind, []


rows = []
for model, items in row_items:
    row = Row(model)
    wells = {}
    for kind, variant, name, share, group in items:
        if kind == "mos" and model == "pmos":
            wells.setdefault(group, devices[name]["nodes"][3])
    x, previous = 0.0, None
    for kind, variant, name, share, group in items:
        well = wells.get(group, "VSS")
        cell = made[variant]
        (left, bottom), (right, height_top) = kit.largest(cell, "Activ")
        width, height = right - left, height_top - bottom
        if previous is not None:
            x = kit.snap(x + (DEVICE_GAP if previous == group else WELL_GAP))
        row.parts.append({"kind": kind, "cell": cell, "name": name, "x": x, "width": width,
                          "height": height, "well": well})
        x += width
        previous = group
    row.height = max(part["height"] for part in row.parts)
    row.width = x
    rows.append(row)

resistor_rows = []
for names in RESISTOR_ROWS:
    row = Row("rppd")
    x = 0.0
    for name in names:
        cell = made[f"{CELL}_{name}"]
        pads = sorted(kit.boxes(cell, "Metal1"), key=lambda box: box[0][1])
        # A quarter turn lays the strip along x with its lower pad on the left.
        low_pad, high_pad = pads[0], pads[-1]
        (_, extent_low), (_, extent_high) = cell.bounding_box()
        offset = kit.snap(x - extent_low)
        row.parts.append({"kind": "res", "cell": cell, "name": name, "x": offset,
                          "width": devices[name]["w"] * 1e6,
                          "pads": [(offset + low_pad[0][1], offset + low_pad[1][1]),
                                   (offset + high_pad[0][1], offset + high_pad[1][1])]})
        x = kit.snap(offset + extent_high + RESISTOR_GAP)
    row.height = max(part["width"] for part in row.parts)
    row.width = x - RESISTOR_GAP
    resistor_rows.append(row)

# SPINES
# One vertical Metal3 line a net, left of the rows. Every track of that net in any channel runs
# left to it, and the caps reach it on Metal4.
nets = list(CAP_NETS)
for row in rows:
    for part in row.parts:
        if part["kind"] == "mos":
            nets += devices[part["name"]]["nodes"][:3]
        nets.append(part["well"])
for row in resistor_rows:
    for part in row.parts:
        nets += devices[part["name"]]["nodes"][:2]
nets = list(dict.fromkeys(net for net in nets if net not in TERMINATION.values()))
spines, x = {}, 0.0
for net in nets:
    width = WIDE_SPINE if net in WIDE_NETS else SPINE
    spines[net] = (x, x + width)
    x = kit.snap(x + width + SPINE_SPACE)
row_left = kit.snap(x - SPINE_SPACE + ROW_MARGIN)

# TERMINATION ARRAY
# Dummy, then the halves interleaved about the centre (A B A B | B A B A), then a dummy, from
# the top down. The centre tap bus on the left joins its spine at the array's middle, so both
# halves see the same wiring. RFP and RFN buses stand on the right.
term = made[f"{CELL}_term"]
term_pads = sorted(kit.boxes(term, "Metal1"), key=lambda box: box[0][1])
left_pad = (term_pads[0][0][1], term_pads[0][1][1])
right_pad = (term_pads[-1][0][1], term_pads[-1][1][1])
pad_low, pad_high = term_pads[0][0][0], term_pads[0][1][0]
strip_um = kit.snap(strip_width * 1e6)
first = [list(TERMINATION)[index % 2] for index in range(strips)]
order = [None] + first + first[::-1] + [None]
pitch = kit.snap(strip_um + STRIP_GAP)
ct_right = row_left + BUS
array_x = kit.snap(ct_right + kit.METAL_SPACE - left_pad[0])
term_top = 0.0
term_rows = [term_top - strip_um - index * pitch for index in range(len(order))]
for y in term_rows:
    kit.place(top, term, array_x, y + strip_um, rotation=-math.pi / 2)
# After the quarter turn the pads' x ranges are the PCell's y ranges, their y ranges flipped.
strip_low, strip_high = strip_um - pad_high, strip_um - pad_low
rf_left = kit.snap(array_x + right_pad[1] + kit.METAL_SPACE)
rf_buses = {}
for net in TERMINATION.values():
    rf_buses[net] = (rf_left, rf_left + BUS)
    rf_left = kit.snap(rf_left + BUS + kit.METAL_SPACE)
rf_right = max(right for _, right in rf_buses.values())
for y, name in zip(term_rows, order):
    if name is None:
        continue
    kit.rect(top, "Metal1", row_left, y + strip_low, array_x + left_pad[1], y + strip_high)
    kit.cuts(top, "Via1", row_left, y + strip_low, ct_right, y + strip_high, kit.VIA_END)
    bus_left, bus_right = rf_buses[TERMINATION[name]]
    kit.rect(top, "Metal1", array_x + right_pad[0], y + strip_low, bus_right, y + strip_high)
    kit.cuts(top, "Via1", bus_left, y + strip_low, bus_right, y + strip_high, kit.VIA_END)
term_bottom = term_rows[-1]
active_top, active_bottom = term_rows[1] + strip_high, term_rows[-2] + strip_low
kit.rect(top, "Metal2", row_left, active_bottom, ct_right, active_top)
for net, (left, right) in rf_buses.items():
    kit.rect(top, "Metal2", left, active_bottom, right, active_top)
    kit.label(top, "Metal2", net, (left + right) / 2, (active_bottom + active_top) / 2)
term_middle = kit.snap((active_bottom + active_top) / 2)
links = [(centre_tap, term_middle - WIDE_TRACK / 2, term_middle + WIDE_TRACK / 2, ct_right)]

# ROW HEIGHTS AND CHANNELS
# From the top down: each channel holds the gate tracks of the row above, a substrate tap strip
# where an NMOS row or the array's dummies need one, and the source and drain tracks of the row
# below. Gates stop above the strip and sources and drains below it, so Metal1 never crosses.
everything = rows + resistor_rows
right_edge = max(rf_right, *(row_left + row.width for row in everything))
ring_right = kit.ceil_grid(right_edge + RING_CLEARANCE)


def up_nets(row):
    found = []
    for part in row.parts:
        if part["kind"] == "res":
            found += devices[part["name"]]["nodes"][:2]
        elif part["kind"] == "mos":
            found += [devices[part["name"]]["nodes"][index] for index in (2, 0)]
        else:
            found.append(part["well"])
    return list(dict.fromkeys(found))


def down_nets(row):
    found = []
    for part in row.parts:
        if part["kind"] == "mos":
            found.append(devices[part["name"]]["nodes"][1])
        elif part["kind"] == "dummy":
            found.append(part["well"])
    return list(dict.fromkeys(found))


def track_width(net):
    return WIDE_TRACK if net in WIDE_NETS else TRACK


tracks = []  # (net, bottom, top, row above, row below)
tap_strips = []  # (bottom, top)
y = term_bottom - GATE_ROOM
above = None
for index, row in enumerate(everything):
    if above is not None:
        for net in down_nets(above):
            tracks.append((net, y - track_width(net), y, above, None))
            y = kit.snap(y - track_width(net) - TRACK_SPACE)
    if index == 0 or row.kind == "nmos" or (above is not None and above.kind == "nmos"):
        tap_strips.append((y - kit.TAP, y))
        y = kit.snap(y - kit.TAP - TRACK_SPACE)
    for net in up_nets(row):
        tracks.append((net, y - track_width(net), y, None, row))
        y = kit.snap(y - track_width(net) - TRACK_SPACE)
    row.top = kit.snap(y + TRACK_SPACE - RISER_ROOM)
    row.y = row.top - row.height
    y = kit.snap(row.y - GATE_ROOM)
    above = row


def track_of(net, row, upward):
    for name, bottom, top_edge, row_above, row_below in tracks:
        if name == net and (row_below is row if upward else row_above is row):
            return bottom, top_edge
    raise SystemExit(f"{CELL}: no track for {net}")


# DRAW THE ROWS
for row in rows:
    for part in row.parts:
        x = row_left + part["x"]
        cell = part["cell"]
        kit.place(top, cell, x, row.y)
        if part["kind"] == "ntap":
            middle = x + part["width"] / 2
            (_, _), (_, metal_top) = kit.largest(cell, "Metal1")
            pins_up.append((row, middle - PAD_RISER / 2, middle + PAD_RISER / 2, part["well"],
                            row.y + metal_top - 0.1))
            continue
        if part["kind"] == "mos":
            drain, gate, source, _ = devices[part["name"]]["nodes"]
        else:
            drain = gate = source = part["well"]
        for index, (low, high) in enumerate(spans(cell, "Metal1")):
            middle = x + (low + high) / 2
            pins_up.append((row, middle - RISER / 2, middle + RISER / 2, source if index % 2 == 0 else drain,
                            row.y + part["height"] - 0.05))
        gates = spans(cell, "GatPoly")
        left, right = x + gates[0][0], x + gates[-1][1]
        middle = kit.snap((left + right) / 2)
        _, contact_top = kit.gate_bar(top, left, right, row.y - kit.POLY_END, middle, BAR, below=True)
        pins_down.append((row, middle, contact_top + kit.CONT_END, gate))

for row in resistor_rows:
    for part in row.parts:
        x = row_left + part["x"]
        kit.place(top, part["cell"], x, row.y + part["width"], rotation=-math.pi / 2)
        for (low, high), net in zip(part["pads"], devices[part["name"]]["nodes"][:2]):
            middle = row_left + (low + high) / 2
            pins_up.append((row, middle - PAD_RISER / 2, middle + PAD_RISER / 2, net, row.y + 0.1))

# WELLS
# One n-well over both rows of the VDD group, and one for each PMOS of its own.
well_boxes = {}
for row in rows:
    if row.kind != "pmos":
        continue
    for part in row.parts:
        x = row_left + part["x"]
        box = (x, row.y, x + part["width"], row.y + row.height)
        old = well_boxes.get(part["well"], box)
        well_boxes[part["well"]] = (min(old[0], box[0]), min(old[1], box[1]), max(old[2], box[2]),
                                    max(old[3], box[3]))
for net, (x0, y0, x1, y1) in well_boxes.items():
    kit.rect(top, "NWell", x0 - WELL_ENCLOSURE, y0 - WELL_ENCLOSURE, x1 + WELL_ENCLOSURE, y1 + WELL_ENCLOSURE)
# One pSD band over each run of PMOS, since the PCells' own pSD leaves notches between them.
for row in rows:
    if row.kind != "pmos":
        continue
    runs = []
    for part in row.parts:
        if part["kind"] == "ntap":
            runs.append(None)
        elif runs and runs[-1] is not None and runs[-1][2] == part["well"]:
            runs[-1][1] = row_left + part["x"] + part["width"]
        else:
            runs.append([row_left + part["x"], row_left + part["x"] + part["width"], part["well"]])
    for run in filter(None, runs):
        kit.rect(top, "pSD", run[0] - PSD_ENCLOSURE, row.y - PSD_END, run[1] + PSD_ENCLOSURE,
                 row.y + row.height + PSD_END)
wells = list(well_boxes.values())
for index, first_box in enumerate(wells):
    for second_box in wells[index + 1:]:
        gap = max(second_box[0] - first_box[2], first_box[0] - second_box[2],
                  second_box[1] - first_box[3], first_box[1] - second_box[3]) - 2 * WELL_ENCLOSURE
        if gap < WELL_SPACE:
            raise SystemExit(f"{CELL}: two n-wells stand {gap:.2f} um apart, under {WELL_SPACE} um")

# TRACKS AND RISERS
for row, x0, x1, net, start in pins_up:
    bottom, top_edge = track_of(net, row, upward=True)
    kit.rect(top, "Metal1", x0, start, x1, top_edge)
    kit.cuts(top, "Via1", x0, bottom, x1, top_edge, kit.VIA_END, (x1 - x0 - kit.VIA) / 2)
for row, x, contact_top, net in pins_down:
    bottom, top_edge = track_of(net, row, upward=False)
    kit.rect(top, "Metal1", x - GATE_DROP / 2, bottom, x + GATE_DROP / 2, contact_top)
    kit.cuts(top, "Via1", x - GATE_DROP / 2, bottom, x + GATE_DROP / 2, top_edge, kit.VIA_END,
             (GATE_DROP - kit.VIA) / 2)

reach = {}  # net -> (lowest, highest) y that its spine must cover
for net, bottom, top_edge, row_above, row_below in tracks:
    row = row_above or row_below
    ends = [x1 for pin_row, _, x1, pin_net, _ in pins_up if pin_row is row and pin_net == net and row_below]
    ends += [x + GATE_DROP / 2 for pin_row, x, _, pin_net in pins_down if pin_row is row and pin_net == net
             and row_above]
    left, right = spines[net]
    kit.rect(top, "Metal2", left, bottom, max(ends + [right]), top_edge)
    kit.cuts(top, "Via2", left, bottom, right, top_edge, kit.VIA_END)
    low, high = reach.get(net, (bottom, top_edge))
    reach[net] = (min(low, bottom), max(high, top_edge))
for net, bottom, top_edge, x_end in links:
    left, right = spines[net]
    kit.rect(top, "Metal2", left, bottom, x_end, top_edge)
    kit.cuts(top, "Via2", left, bottom, right, top_edge, kit.VIA_END)
    low, high = reach.get(net, (bottom, top_edge))
    reach[net] = (min(low, bottom), max(high, top_edge))

# CAPACITORS
# Left of the spines, top plate first in the schematic. Each plate reaches its spine on Metal4:
# the bottom plate through a Metal5 tab, the top plate through a TopMetal1 tab onto a Metal5
# island clear of the bottom plate.
cap_right = -STACK - 2 * CAP_GAP
cap_top, cap_left = term_top, 0.0
for name in CAPS:
    cap = made[f"{CELL}_{name}"]
    (rim_left, rim_bottom), (rim_right, rim_top) = kit.largest(cap, "Metal5")
    (_, _), (plate_right, _) = kit.largest(cap, "TopMetal1")
    cap_x, cap_y = kit.snap(cap_right - rim_right), kit.snap(cap_top - rim_top)
    kit.place(top, cap, cap_x, cap_y)
    top_net, bottom_net = devices[name]["nodes"][:2]
    middle = kit.snap(cap_y + (rim_bottom + rim_top) / 2)
    stack_left = kit.snap(cap_x + rim_right + CAP_GAP)
    for net, y0, highest in ((top_net, middle + STACK, "TopMetal1"), (bottom_net, middle - 2 * STACK, "Metal5")):
        kit.stack(top, stack_left, y0, stack_left + STACK, y0 + STACK, "Metal4", highest)
        if highest == "TopMetal1":
            kit.rect(top, "TopMetal1", cap_x + plate_right - STACK, y0, stack_left + STACK, y0 + STACK)
        else:
            kit.rect(top, "Metal5", cap_x + rim_right - STACK, y0, stack_left + STACK, y0 + STACK)
        left, right = spines[net]
        kit.rect(top, "Metal4", stack_left, y0, right, y0 + STACK)
        kit.cuts(top, "Via3", left, y0, right, y0 + STACK, kit.VIA_END)
        low, high = reach.get(net, (y0, y0 + STACK))
        reach[net] = (min(low, y0), max(high, y0 + STACK))
    cap_top = kit.snap(cap_y + rim_bottom - CAP_GAP)
    cap_left = min(cap_left, cap_x + rim_left)
lowest_cap = cap_top + CAP_GAP

# SUBSTRATE RING AND TAP STRIPS
content_bottom = min(row.y for row in everything) - 0.2
ring_left, ring_bottom, ring_right, ring_top = kit.tap_ring(
    top, made[f"{CELL}_tap_across"], made[f"{CELL}_tap_along"], cap_left - RING_CLEARANCE,
    min(content_bottom, lowest_cap) - RING_CLEARANCE, ring_right, term_top + RING_CLEARANCE)
tap_left, tap_right = row_left, ring_right - kit.TAP - kit.TAP_GAP
for bottom, top_edge in tap_strips:
    for x in kit.spread(tap_left, tap_right, kit.TAP_TILE):
        kit.place(top, made[f"{CELL}_tap_across"], x, bottom)
    kit.rect(top, "Metal1", tap_left + kit.TAP_INSET, bottom + kit.TAP_INSET, ring_right - kit.TAP / 2,
             top_edge - kit.TAP_INSET)

# Termination dummies to VSS: the top one into the ring, the bottom one onto the strip below.
for y, target in ((term_rows[0], ring_top - kit.TAP / 2), (term_rows[-1], tap_strips[0][1] - 0.1)):
    for pad in (left_pad, right_pad):
        kit.rect(top, "Metal1", array_x + pad[0], y + (strip_low + strip_high) / 2, array_x + pad[1], target)

# VSS spine into the ring's lower side
left, right = spines["VSS"]
ring_band = (ring_bottom + kit.TAP_INSET, ring_bottom + kit.TAP - kit.TAP_INSET)
kit.rect(top, "Metal2", left, ring_band[0], right, ring_band[1])
kit.cuts(top, "Via1", left, ring_band[0], right, ring_band[1], kit.VIA_END)
kit.cuts(top, "Via2", left, ring_band[0], right, ring_band[1], kit.VIA_END)
reach["VSS"] = (ring_band[0], reach["VSS"][1])

for net, (left, right) in spines.items():
    if net not in reach:
        raise SystemExit(f"{CELL}: nothing reaches the {net} spine")
    low, high = reach[net]
    kit.rect(top, "Metal3", left, low, right, high)
    if net in LABELLED_SPINES:
        kit.label(top, "Metal3", net, (left + right) / 2, high - 0.25)

pcells = {}
for _, row in row_items:
    for kind, _, name, share, _ in row:
        if kind == "mos":
            pcells.setdefault(name, []).append(fingers(name, share)[2])
kit.write(top, pcells)
