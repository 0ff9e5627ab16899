import gdstk

import kit

CELL = "tomix_bias"

# KIT RULES (um)
TOP_METAL = 1.7             # a TopMetal1 pad, wide enough for TM1.a

# DRAWING CHOICES (um)
STRIP = 0.21                # Metal1 over a source or drain strip, wide enough for Via1
RISER = 0.2                 # Metal2 from a strip or gate pad up to its track
TRACK = 0.3                 # Metal3 tracks and Metal4 trunks
TRACK_PITCH = 0.9           # wider than the rules ask, to cut coupling into NST, NA and NC
BAR = 0.3                   # poly bar across the fingers of a group
CONTACT_GAP = 0.3           # Activ to the gate contact beyond a group
PAD = 0.3                   # gate pad width
PAD_GAP = 0.06              # contact to Via1 in a gate pad
MIN_STRIP_LENGTH = 0.45     # 0.09 um2 at STRIP wide
VIA_LENGTH = 1.0            # Via1 column at the top of a strip, for currents under 0.3 mA
ITEM_GAP = 0.8              # gate pad or dummy to the next device, keeps pSD.b
BAND_GAP = {"ptap": 0.6, "ntap": 0.8}  # tap band to the device Activ above
CHANNEL_GAP = 0.5           # gate pads to the first track, last track to the next band
RESISTOR_GAP = 1.0          # between rppd strips
WELL_OVER = 0.5             # NWell beyond the PMOS rows and their bands
MARGIN = 1.0                # devices and trunks to the tap ring
NTAP_INSET = (0.08, 0.02)   # band Metal1 inside the ntap1 tiles, x and y
PLATE_GAP = 1.0             # MIM bottom plate to the NST stack
RIM_OVERLAP = 0.3           # of the ENI pad on the bottom plate's rim, keeping its vias off the MIM
PLATE_OVERLAP = 1.0         # TopMetal1 strap onto the top plate

# SCHEMATIC CONNECTIONS
# MOS nodes d g s b, rppd and cmim nodes as written. The layout draws these and refuses others.
N, P = "sg13_lv_nmos", "sg13_lv_pmos"
EXPECTED = {
    "xpdn": (N, "PD EN VSS VSS"), "xpdp": (P, "PD EN VDD VDD"),
    "xenn": (N, "ENI PD VSS VSS"), "xenp": (P, "ENI PD VDD VDD"),
    "xgn": (N, "GB GAIN VSS VSS"), "xgp": (P, "GB GAIN VDD VDD"),
    "xgsn": (N, "GS GB VSS VSS"), "xgsp": (P, "GS GB VDD VDD"),
    "xfoot": (N, "NSRC ENI VSS VSS"),
    "xp2": (P, "PB PB VDD VDD"), "xp1": (P, "NA PB VDD VDD"),
    "xn1": (N, "NA NA NSRC VSS"), "xn2": (N, "ND2 NA RTOP VSS"), "xn2c": (N, "PB2 NC ND2 VSS"),
    "xr1a": ("rppd", "RTOP R1A VSS"), "xr1b": ("rppd", "R1A R1B VSS"), "xr1c": ("rppd", "R1B R1C VSS"),
    "xr1d": ("rppd", "R1C R1D VSS"), "xr1e": ("rppd", "R1D R1E VSS"), "xr1f": ("rppd", "R1E NSRC VSS"),
    "xpcb": (P, "NC PB VDD VDD"), "xncb": (N, "NC NC NSRC VSS"),
    "xi1": (P, "NY PB VDD VDD"), "xm1": (N, "NY NX NSRC VSS"), "xm2": (N, "PS2 NY NX VSS"),
    "xrba": ("rppd", "NX RB1 VSS"), "xrbb": ("rppd", "RB1 NSRC VSS"),
    "xn3c": (N, "PS2 NC ND3 VSS"), "xn3": (N, "ND3 NA NSRC VSS"),
    "xps": (P, "PS PS VDD VDD"), "xpns": (P, "NS PS VDD VDD"), "xns": (N, "NS NS NSRC VSS"),
    "xogm": (P, "IB_GM PS VDD VDD"), "xolo": (P, "IB_LO PS VDD VDD"), "xosf": (P, "IB_SF PS VDD VDD"),
    "xoct": (N, "CT3 NS NSRC VSS"), "xoctc": (N, "CT2 NC CT3 VSS"),
    "xsup": (P, "NST PD VDD VDD"), "xsen": (N, "NST NA NSRC VSS"), "xkick": ("cap_cmim", "NST ENI"),
    "xinj": (N, "PB NST NSRC VSS"),
    "xspb": (N, "PB ENI PB2 VSS"), "xsps": (N, "PS ENI PS2 VSS"), "xsct": (N, "IB_CT ENI CT2 VSS"),
    "xcpb": (P, "PB ENI VDD VDD"), "xcps": (P, "PS ENI VDD VDD"), "xcct": (P, "IB_CT ENI VDD VDD"),
    "xcna": (N, "NA PD VSS VSS"), "xcnc": (N, "NC PD VSS VSS"), "xcny": (N, "NY PD VSS VSS"),
    "xcns": (N, "NS PD VSS VSS"), "xcst": (N, "NST PD VSS VSS"),
}

# ARRANGEMENT
# Rows from the bottom up, each above a tap band and below its own channel of tracks. A name is
# one device as its own PCell, a tuple a matched group under one gate bar.
CORE_ARRAY = ("array", ["xn1", "xn2", "xn3"])           # single 10 um fingers, xn1 in the middle
PB_MIRRORS = ("mirror", ["xp1", "xp2", "xi1", "xpcb"])  # finger pairs sharing VDD
PS_MIRRORS = ("mirror", ["xps", "xpns", "xogm", "xolo", "xosf"])  # odd xps and xpns fingers pair in the middle
# The start-up devices stand at the left ends, next to the trunks, because wiring on NST
# divides the enable kick of xkick (24 fF) and slowed the extracted start-up past 200 ns at ss_cold.
ROWS = [
    ("ptap", ["xsen", CORE_ARRAY, ("serpentine", ["xr1a", "xr1b", "xr1c", "xr1d", "xr1e", "xr1f"]),
              "xm1", ("serpentine", ["xrba", "xrbb"])]),
    ("ptap", ["xkick", "xinj", "xcst", "xpdn", "xenn", "xgn", "xgsn", "xfoot", "xspb", "xsps", "xsct",
              "xcna", "xcnc", "xcny", "xcns", "xncb", "xn2c", "xn3c", "xm2", "xns", "xoct", "xoctc"]),
    ("ntap", ["xsup", PB_MIRRORS, "xpdp", "xenp", "xgp", "xgsp", "xcpb", "xcps", "xcct"]),
    ("ntap", [PS_MIRRORS]),
]
RAIL = {"ptap": "VSS", "ntap": "VDD"}

# NST takes the lowest track of a channel with an empty track above it, to keep the kick's divider.
QUIET = ["NST"]


# SCHEMATIC

ports, devices = kit.read_schematic(CELL)
nodes = {name: text.split() for name, (_, text) in EXPECTED.items()}
kit.check_devices(CELL, devices, {name: (model, nodes[name]) for name, (model, _) in EXPECTED.items()})


def finger(name):
    """Finger width and length in um and the finger count, refused if the PCell would draw it broken."""
    device = devices[name]
    count = int(device.get("ng", 1))
    width = device["w"] * 1e6 / count
    kit.check_finger(CELL, name, width)
    return round(width, 3), round(device["l"] * 1e6, 3), count


def mos(model, width, length, count):
    kind = "nmos" if model == N else "pmos"
    return (kind, {"w": kit.um(width * count * 1e-6), "l": kit.um(length * 1e-6), "ng": str(count)})


def common(names):
    sizes = {finger(name)[:2] for name in names}
    if len(sizes) != 1:
        raise SystemExit(f"{CELL}: {', '.join(names)} are matched in one row and need one finger size, "
                         f"the schematic gives {sorted(sizes)} (w, l in um)")
    return sizes.pop()


def spread(counts):
    """Owners of evenly spread slots, counts {name: slots}, in the order given where they tie."""
    slots = [((index + 0.5) / count, order, name)
             for order, (name, count) in enumerate(counts.items()) for index in range(count)]
    return [name for _, _, name in sorted(slots)]


def symmetric(names, fingers):
    """Finger owners, mirrored about the middle; odd counts give their last finger to the middle."""
    counts = {name: fingers(name) for name in names}
    middle = [name for name in names if counts[name] % 2]
    half = spread({name: count // 2 for name, count in counts.items() if count >= 2})
    return half + middle + half[::-1]


specs = {
    f"{CELL}_tap_across": ("ptap1", {"w": kit.um(kit.TAP_TILE * 1e-6), "l": kit.um(kit.TAP * 1e-6)}),
    f"{CELL}_tap_along": ("ptap1", {"w": kit.um(kit.TAP * 1e-6), "l": kit.um(kit.TAP_TILE * 1e-6)}),
    f"{CELL}_ntap": ("ntap1", {"w": kit.um(kit.TAP_TILE * 1e-6), "l": "1.000u"}),  # 1 um wide for NBL.a
}
for _, items in ROWS:
    for item in items:
        if isinstance(item, tuple):
            kind, names = item
            if kind == "serpentine":
                lengths = {(devices[name]["w"], devices[name]["l"]) for name in names}
                if len(lengths) != 1 or any(devices[name].get("b", 0) for name in names):
                    raise SystemExit(f"{CELL}: {', '.join(names)} are drawn as one serpentine of equal "
                                     f"straight strips and need one size and b=0")
                width, length = lengths.pop()
                specs[f"{CELL}_{names[0]}"] = ("rppd", {"w": kit.um(width), "l": kit.um(length), "b": 0})
                continue
            width, length = common(names)
            model = EXPECTED[names[0]][0]
            per_cell = 1 if kind == "array" else 2
            specs[f"{CELL}_{names[0]}_unit"] = mos(model, width, length, per_cell)
            specs[f"{CELL}_{names[0]}_dummy"] = mos(model, width, length, 1)
        elif EXPECTED[item][0] == "cap_cmim":
            specs[f"{CELL}_{item}"] = ("cmim", {"w": kit.um(devices[item]["w"]), "l": kit.um(devices[item]["l"])})
        else:
            width, length, count = finger(item)
            specs[f"{CELL}_{item}"] = mos(EXPECTED[item][0], width, length, count)

# DEVICES

variants = kit.pcells(specs)
top = gdstk.Cell(CELL)


def placed(variant, x, y):
    """One PCell variant placed at (x, y)."""
    unit = kit.Placed(variants[variant], x, y)
    kit.place(top, unit.cell, x, y)
    return unit


risers = []      # (row, net, x, riser bottom)
jumpers = []     # (row, x, half width, strip bottom)
gate_pads = []   # (row, net, x, riser bottom)


def strip_via(x, y0, y1):
    # Via1 and Metal2 cover only the top of a strip, to keep Metal2 off the tall fingers' neighbours.
    # Strips of 0.3 um fingers reach below their Activ, for the least Metal1 area (M1.d).
    kit.rect(top, "Metal1", x - STRIP / 2, min(y0, y1 - MIN_STRIP_LENGTH), x + STRIP / 2, y1)
    y0 = max(y0, y1 - VIA_LENGTH)
    kit.cuts(top, "Via1", x - STRIP / 2, y0, x + STRIP / 2, y1, kit.VIA_END, kit.VIA_SIDE)
    kit.rect(top, "Metal2", x - RISER / 2, y0, x + RISER / 2, y1)
    return y0


def connect(row, unit, index, net, rail):
    """One strip to its track, or down to the tap band when it is the band's rail."""
    x = unit.strip(index)
    if net == rail:
        jumpers.append((row, x, (unit.strips[index][1] - unit.strips[index][0]) / 2, unit.y))
        if rail == "VSS":
            return
    risers.append((row, net, x, strip_via(x, unit.y, unit.top)))


def gate(row, units, net):
    """Poly bar across the units' gates, contacted beyond the last Activ; returns the pad's right edge."""
    left, right = units[0].x + units[0].gates[0][0], units[-1].right + CONTACT_GAP + kit.CONT + kit.CONT_POLY
    edge = max(unit.y + unit.poly_top for unit in units)
    kit.rect(top, "GatPoly", left, edge, right, edge + BAR)
    for unit in units:
        if unit.y + unit.poly_top < edge:
            for low, high in unit.gates:
                kit.rect(top, "GatPoly", unit.x + low, unit.y + unit.poly_top, unit.x + high, edge)
    x = kit.snap(units[-1].right + CONTACT_GAP + kit.CONT / 2)
    y = kit.snap(edge + BAR / 2)
    kit.rect(top, "Cont", x - kit.CONT / 2, y - kit.CONT / 2, x + kit.CONT / 2, y + kit.CONT / 2)
    via_bottom = y + kit.CONT / 2 + PAD_GAP
    kit.rect(top, "Metal1", x - PAD / 2, y - kit.CONT / 2 - kit.CONT_END, x + PAD / 2,
             via_bottom + kit.VIA + kit.VIA_END)
    kit.rect(top, "Via1", x - kit.VIA / 2, via_bottom, x + kit.VIA / 2, via_bottom + kit.VIA)
    gate_pads.append((row, net, x, via_bottom - kit.VIA_END))
    return x + PAD / 2


def dummy(row, variant, x, y):
    """A unit with gate, source and drain on the band's rail."""
    unit = placed(variant, x, y)
    centre = kit.snap((unit.left + unit.right) / 2)
    _, contact_top = kit.gate_bar(top, unit.x + unit.gates[0][0], unit.x + unit.gates[-1][1],
                                  unit.y + unit.poly_top, centre, BAR, below=False)
    kit.rect(top, "Metal1", unit.x + unit.strips[0][0], unit.top, unit.x + unit.strips[-1][1],
             contact_top + kit.CONT_END)
    for index in range(len(unit.strips)):
        jumpers.append((row, unit.strip(index), (unit.strips[index][1] - unit.strips[index][0]) / 2, unit.y))
    return unit


channels = []     # {net: track centre} above each row
device_tops = []  # gate pads' top in each row
items_right = []
cap_stacks = {}
pcells = {}  # fingers of each PCell that draws a schematic MOS, as merged netlists count them
row_bands = []
x_start, y = 0.0, 0.0

for row, (band, items) in enumerate(ROWS):
    rail = RAIL[band]
    band_bottom = y
    band_height = kit.TAP if band == "ptap" else 1.0
    device_y = kit.snap(band_bottom + band_height + BAND_GAP[band])
    x = x_start
    tops = [device_y]
    for item in items:
        if isinstance(item, tuple) and item[0] == "serpentine":
            # Upright strips joined at alternate ends, bottom first, with a dummy strip on VSS at
            # each end. An even strip count brings both terminals out on top.
            names = item[1]
            if len(names) % 2:
                raise SystemExit(f"{CELL}: {', '.join(names)} need an even strip count to end on top")
            strip = variants[f"{CELL}_{names[0]}"]
            low_pad, high_pad = sorted(kit.boxes(strip, "Metal1"), key=lambda box: box[0][1])
            (low_x0, low_y0), (low_x1, _) = low_pad
            (high_x0, high_y0), (high_x1, high_y1) = high_pad
            (cell_left, cell_bottom), (cell_right, cell_top) = strip.bounding_box()
            strip_y = kit.snap(device_y - cell_bottom)
            pitch = kit.snap(devices[names[0]]["w"] * 1e6 + RESISTOR_GAP)
            origins = [kit.snap(x - cell_left + index * pitch) for index in range(len(names) + 2)]
            for origin in origins:
                kit.place(top, strip, origin, strip_y)
            for origin in (origins[0], origins[-1]):
                kit.rect(top, "Metal1", origin + low_x0, strip_y + low_y0, origin + low_x1, strip_y + high_y1)
                jumpers.append((row, kit.snap(origin + (low_x0 + low_x1) / 2), (low_x1 - low_x0) / 2,
                                strip_y + low_y0))
            for index, (name, origin) in enumerate(zip(names, origins[1:-1])):
                if index + 1 < len(names):
                    (pad_x0, pad_y0), (pad_x1, pad_y1) = high_pad if index % 2 else low_pad
                    kit.rect(top, "Metal1", origin + pad_x0, strip_y + pad_y0, origin + pitch + pad_x1,
                             strip_y + pad_y1)
                if index in (0, len(names) - 1):
                    net = nodes[name][0] if index == 0 else nodes[name][1]
                    centre = kit.snap(origin + (high_x0 + high_x1) / 2)
                    kit.cuts(top, "Via1", origin + high_x0, strip_y + high_y0, origin + high_x1, strip_y + high_y1,
                             kit.VIA_END, kit.VIA_SIDE)
                    kit.rect(top, "Metal2", centre - RISER / 2, strip_y + high_y0, centre + RISER / 2,
                             strip_y + high_y1)
                    risers.append((row, net, centre, strip_y + high_y0))
            tops.append(strip_y + cell_top)
            x = kit.snap(origins[-1] + cell_right + ITEM_GAP)
            continue

        if isinstance(item, tuple):
            kind, names = item
            unit_variant, dummy_variant = f"{CELL}_{names[0]}_unit", f"{CELL}_{names[0]}_dummy"
            fingers = {name: finger(name)[2] for name in names}
            order = symmetric(names, fingers.get)
            left = dummy(row, dummy_variant, x, device_y)
            x = kit.snap(left.right + kit.ACTIV_SPACE)
            units = []
            if kind == "array":
                # Single fingers, source left and drain right, each on its own Activ.
                for name in order:
                    unit = placed(unit_variant, x, device_y)
                    pcells.setdefault(name, []).append(1)
                    drain, _, source, _ = nodes[name]
                    connect(row, unit, 0, source, rail)
                    connect(row, unit, 1, drain, rail)
                    units.append(unit)
                    x = kit.snap(unit.right + kit.ACTIV_SPACE)
            else:
                # Two fingers about a shared source, each drain strip its own finger's.
                if len(order) % 2:
                    raise SystemExit(f"{CELL}: {', '.join(names)} hold an odd finger count, "
                                     f"which finger pairs cannot draw")
                for pair in range(0, len(order), 2):
                    unit = placed(unit_variant, x, device_y)
                    first, second = order[pair], order[pair + 1]
                    for name in {first, second}:
                        pcells.setdefault(name, []).append(2 if first == second else 1)
                    if nodes[first][2] != nodes[second][2]:
                        raise SystemExit(f"{CELL}: {first} and {second} share a source strip")
                    connect(row, unit, 0, nodes[first][0], rail)
                    connect(row, unit, 1, nodes[first][2], rail)
                    connect(row, unit, 2, nodes[second][0], rail)
                    units.append(unit)
                    x = kit.snap(unit.right + kit.ACTIV_SPACE)
            gates = {nodes[name][1] for name in names}
            if len(gates) != 1:
                raise SystemExit(f"{CELL}: {', '.join(names)} share one gate bar, the schematic has {sorted(gates)}")
            pad_right = gate(row, units, gates.pop())
            right = dummy(row, dummy_variant, kit.snap(pad_right + ITEM_GAP), device_y)
            tops += [unit.y + unit.poly_top + BAR for unit in units] + [right.y + right.poly_top + BAR]
            x = kit.snap(right.right + ITEM_GAP)
            continue

        if EXPECTED[item][0] == "cap_cmim":
            # ENI lands on the bottom plate's rim from a pad on the left, NST on the top plate
            # through a TopMetal1 strap from a stack on the right.
            cap = variants[f"{CELL}_{item}"]
            (plate_left, plate_bottom), (plate_right, plate_top) = kit.boxes(cap, "Metal5")[0]
            (_, top_bottom), (top_right, top_top) = kit.boxes(cap, "TopMetal1")[0]
            eni_left = x
            cap_x = kit.snap(eni_left + TOP_METAL - RIM_OVERLAP - plate_left)
            cap_y = kit.snap(device_y - plate_bottom)
            kit.place(top, cap, cap_x, cap_y)
            middle = kit.snap(cap_y + (top_bottom + top_top) / 2)
            eni = (eni_left, middle - TOP_METAL / 2, eni_left + TOP_METAL, middle + TOP_METAL / 2)
            kit.rect(top, "Metal5", *eni)
            kit.rect(top, "Metal4", *eni)
            kit.cuts(top, "Via4", eni[0], eni[1], eni[2] - RIM_OVERLAP - 0.3, eni[3], kit.VIA_END)
            nst_left = kit.snap(cap_x + plate_right + PLATE_GAP)
            nst = (nst_left, eni[1], nst_left + TOP_METAL, eni[3])
            for layer in ("Metal4", "Metal5", "TopMetal1"):
                kit.rect(top, layer, *nst)
            kit.cuts(top, "Via4", *nst, kit.VIA_END)
            kit.cuts(top, "TopVia1", *nst, kit.TOP_VIA_END)
            kit.rect(top, "TopMetal1", cap_x + top_right - PLATE_OVERLAP, nst[1], nst[2], nst[3])
            cap_stacks = {nodes[item][1]: (row, eni), nodes[item][0]: (row, nst)}
            tops.append(cap_y + plate_top)
            x = kit.snap(nst[2] + ITEM_GAP)
            continue

        unit = placed(f"{CELL}_{item}", x, device_y)
        pcells.setdefault(item, []).append(finger(item)[2])
        drain, gate_net, source, _ = nodes[item]
        for index in range(len(unit.strips)):
            connect(row, unit, index, source if index % 2 == 0 else drain, rail)
        pad_right = gate(row, [unit], gate_net)
        tops.append(unit.y + unit.poly_top + BAR)
        x = kit.snap(pad_right + ITEM_GAP)

    row_bands.append((band, band_bottom, band_height, device_y))
    items_right.append(x)
    pads_top = max([bottom + kit.VIA + 2 * kit.VIA_END for r, _, _, bottom in gate_pads if r == row] + tops)
    device_tops.append(pads_top)
    first = kit.snap(pads_top + CHANNEL_GAP)
    nets = sorted({net for r, net, _, _ in risers + gate_pads if r == row}
                  | {net for net, (r, _) in cap_stacks.items() if r == row})
    slots = [slot for net in QUIET if net in nets for slot in (net, None)]
    slots += [net for net in nets if net not in QUIET]
    channels.append({net: kit.snap(first + index * TRACK_PITCH + TRACK / 2)
                     for index, net in enumerate(slots) if net})
    y = kit.snap(first + len(slots) * TRACK_PITCH + CHANNEL_GAP)

top_of_rows = y

# TRACKS AND TRUNKS
# Each row's strips and gate pads rise on Metal2 to their net's Metal3 track in the channel
# above. A net met in more than one channel also gets a Metal4 trunk left of the rows.

spans = {net: [row for row, channel in enumerate(channels) if net in channel]
         for net in sorted({net for channel in channels for net in channel})}
trunk_nets = [net for net, used in spans.items() if len(used) > 1]
trunk_x = {net: kit.snap(x_start - MARGIN - (len(trunk_nets) - index) * TRACK_PITCH)
           for index, net in enumerate(trunk_nets)}

for row, net, x, bottom in risers + gate_pads:
    centre = channels[row][net]
    kit.rect(top, "Metal2", x - RISER / 2, bottom, x + RISER / 2, centre + TRACK / 2)
    kit.rect(top, "Via2", x - kit.VIA / 2, centre - kit.VIA / 2, x + kit.VIA / 2, centre + kit.VIA / 2)

for row, channel in enumerate(channels):
    for net, centre in channel.items():
        xs = [x for r, n, x, _ in risers + gate_pads if r == row and n == net]
        if net in cap_stacks and cap_stacks[net][0] == row:
            xs.append(kit.snap((cap_stacks[net][1][0] + cap_stacks[net][1][2]) / 2))
        left = trunk_x[net] if net in trunk_x else min(xs) - TRACK / 2
        kit.rect(top, "Metal3", left, centre - TRACK / 2, max(xs) + TRACK / 2, centre + TRACK / 2)
        if net in trunk_x:
            x = trunk_x[net] + TRACK / 2
            kit.rect(top, "Via3", x - kit.VIA / 2, centre - kit.VIA / 2, x + kit.VIA / 2, centre + kit.VIA / 2)

for net, x in trunk_x.items():
    ys = [channels[row][net] for row in spans[net]]
    kit.rect(top, "Metal4", x, min(ys) - TRACK / 2, x + TRACK, max(ys) + TRACK / 2)

# Legs from the ENI and NST tracks down to the MIM's stacks
for net, (row, (x0, y0, x1, y1)) in cap_stacks.items():
    centre, x = channels[row][net], kit.snap((x0 + x1) / 2)
    kit.rect(top, "Metal4", x - TRACK / 2, y0, x + TRACK / 2, centre + TRACK / 2)
    kit.rect(top, "Via3", x - kit.VIA / 2, centre - kit.VIA / 2, x + kit.VIA / 2, centre + kit.VIA / 2)

# SUBSTRATE RING

content_left = min(trunk_x.values()) - MARGIN if trunk_x else x_start - MARGIN
content_right = max(items_right) + MARGIN
tap_across, tap_along = variants[f"{CELL}_tap_across"], variants[f"{CELL}_tap_along"]
ring_left, ring_bottom, ring_right, ring_top = kit.tap_ring(
    top, tap_across, tap_along, content_left, -MARGIN, content_right, top_of_rows)
inner_left, inner_right = ring_left + kit.TAP - kit.TAP_INSET, ring_right - kit.TAP + kit.TAP_INSET

# TAP BANDS
# ptap bands reach the ring on both sides; ntap bands stop short of it, inside the NWell.

ntap = variants[f"{CELL}_ntap"]
pmos_rows = [row for row, (band, _) in enumerate(ROWS) if band == "ntap"]
for row, (band, bottom, height, device_y) in enumerate(row_bands):
    if band == "ptap":
        for x in kit.spread(ring_left + kit.TAP + kit.TAP_GAP, ring_right - kit.TAP - kit.TAP_GAP, kit.TAP_TILE):
            kit.place(top, tap_across, x, bottom)
        kit.rect(top, "Metal1", inner_left, bottom + kit.TAP_INSET, inner_right, bottom + height - kit.TAP_INSET)
        metal_top = bottom + height - kit.TAP_INSET
    else:
        left, right = x_start, items_right[row] - ITEM_GAP
        for x in kit.spread(left, right, kit.TAP_TILE):
            kit.place(top, ntap, x, bottom)
        last = kit.spread(left, right, kit.TAP_TILE)[-1]
        kit.rect(top, "Metal1", left + NTAP_INSET[0], bottom + NTAP_INSET[1], last + kit.TAP_TILE - NTAP_INSET[0],
                 bottom + height - NTAP_INSET[1])
        metal_top = bottom + height - NTAP_INSET[1]
    for r, x, half, strip_bottom in jumpers:
        if r == row:
            kit.rect(top, "Metal1", x - half, metal_top - 0.05, x + half, strip_bottom + 0.05)

for row in pmos_rows:
    kit.rect(top, "NWell", x_start - WELL_OVER, row_bands[row][1] - WELL_OVER, items_right[row],
             kit.snap(device_tops[row] + WELL_OVER))

# PORT LABELS

labels = {"VSS": ("Metal1", ring_left + kit.TAP / 2, (ring_bottom + ring_top) / 2)}
for port in ports:
    if port == "VSS":
        continue
    for row, channel in enumerate(channels):
        if port in channel:
            if port in trunk_x:
                labels[port] = ("Metal4", trunk_x[port] + TRACK / 2, channel[port])
            else:
                xs = [x for r, n, x, _ in risers + gate_pads if r == row and n == port]
                labels[port] = ("Metal3", min(xs), channel[port])
            break
if set(labels) != set(ports):
    raise SystemExit(f"{CELL}: the layout labels {sorted(labels)}, the schematic's ports are {sorted(ports)}")
for port, (metal, x, y) in labels.items():
    kit.label(top, metal, port, x, y)

kit.write(top, pcells)
