import gdstk

import kit

CELL = "tomix_quad"

# RULES (um)
PAD = 0.21  # Metal1 under Via1 on a 0.16 um strip, V1.c at the sides
TRACK_SPACE = 0.25
MIN_WIRE = 0.3

# ARRANGEMENT
# Drain, gate and source of each switch as drawn. LVS checks them against the schematic.
SWITCHES = {
    "xm1": ("IFXP", "LQP", "DP"),
    "xm2": ("IFXN", "LQN", "DP"),
    "xm3": ("IFXP", "LQN", "DN"),
    "xm4": ("IFXN", "LQP", "DN"),
}
TOP_ROW = ["xm1", "xm2", "xm3", "xm4"]
BOTTOM_ROW = TOP_ROW[::-1]
SOURCES = ("DP", "DN")
DRAINS = ("IFXP", "IFXN")
LO_LINES = ["LQP", "LQN"]  # upper line first
TOP_TRACKS = ["DP", "DN", "IFXP", "IFXN"]  # from the gate channel outwards
BOTTOM_TRACKS = ["DN", "DP", "IFXN", "IFXP"]
# Two Metal3 risers a column, left to right. The right half mirrors the left with each pair swapped.
RISERS = ["IFXP", "DN", "IFXN", "DP", "DN", "IFXP", "DP", "IFXN"]
LABELLED = {"IFXN": 2, "DP": 3, "DN": 4, "IFXP": 5}  # riser that carries the port label

COLUMN_GAP = 0.42
DUMMY_STRAP = 1.0
BAR_HEIGHT = 0.40
LO_WIDTH, LO_SPACE = 0.5, 0.4
TRACK_MAX = 1.0
RISER_MAX = 0.6
RING_CLEARANCE = 1.0

# SCHEMATIC
ports, devices = kit.read_schematic(CELL)
kit.check_ports(CELL, ports, {net for nets in SWITCHES.values() for net in nets} | {"VSS"})
sizes = {(devices[name]["w"], devices[name]["l"], devices[name]["ng"]) for name in SWITCHES}
if len(sizes) != 1:
    raise SystemExit(f"{CELL}: the common centroid needs four equal switches, not {sorted(sizes)}")
width, length, fingers = sizes.pop()
fingers = int(round(fingers))
if fingers % 2:
    raise SystemExit(f"{CELL}: ng={fingers} does not split into two equal halves")
if fingers < 4:
    raise SystemExit(f"{CELL}: ng={fingers} leaves one finger a half, too narrow for two Metal3 risers")
finger_width = width / fingers
if finger_width < 0.3e-6:
    raise SystemExit(f"{CELL}: fingers of {finger_width * 1e6:.3f} um are below the PCell's 0.3 um")

# DEVICES
made = kit.pcells({
    f"{CELL}_half": ("nmos", {"w": kit.um(width / 2), "l": kit.um(length), "ng": fingers // 2}),
    f"{CELL}_dummy": ("nmos", {"w": kit.um(finger_width), "l": kit.um(length), "ng": 1}),
    f"{CELL}_tap_across": ("ptap1", {"w": kit.um(kit.TAP_TILE * 1e-6), "l": kit.um(kit.TAP * 1e-6)}),
    f"{CELL}_tap_along": ("ptap1", {"w": kit.um(kit.TAP * 1e-6), "l": kit.um(kit.TAP_TILE * 1e-6)}),
})
half, dummy = made[f"{CELL}_half"], made[f"{CELL}_dummy"]
tap_across, tap_along = made[f"{CELL}_tap_across"], made[f"{CELL}_tap_along"]

# The PCells' own geometry: Activ box, strip centres and gate stripes.
(_, _), (half_width, row_height) = max(kit.boxes(half, "Activ"), key=lambda box: box[1])
(_, _), (dummy_width, _) = max(kit.boxes(dummy, "Activ"), key=lambda box: box[1])
strips = [(x0 + x1) / 2 for (x0, _), (x1, _) in kit.boxes(half, "Metal1")]
gates = [(x0, x1) for (x0, _), (x1, _) in kit.boxes(half, "GatPoly")]
dummy_strips = [(x0, x1) for (x0, _), (x1, _) in kit.boxes(dummy, "Metal1")]
dummy_gate = [(x0, x1) for (x0, _), (x1, _) in kit.boxes(dummy, "GatPoly")][0]
if len(strips) != fingers // 2 + 1:
    raise SystemExit(f"{CELL}: the half has {len(strips)} source and drain strips, not {fingers // 2 + 1}")

top = gdstk.Cell(CELL)

# PLACEMENT
# The gate channel is centred on y = 0, the top row above it and the bottom row mirrored below.
channel = kit.snap(2 * (kit.METAL_SPACE + LO_WIDTH + LO_SPACE / 2))
row_bottom = channel / 2
row_top = row_bottom + row_height

columns = []  # Activ left edge of each switch column
x = dummy_width + COLUMN_GAP
for _ in TOP_ROW:
    columns.append(x)
    x = kit.snap(x + half_width + COLUMN_GAP)
dummy_columns = [0.0, x]
array_right = x + dummy_width

for column in columns:
    kit.place(top, half, column, row_bottom)
    kit.place(top, half, column, -row_bottom, x_reflection=True)
for column in dummy_columns:
    kit.place(top, dummy, column, row_bottom)
    kit.place(top, dummy, column, -row_bottom, x_reflection=True)

ring_left, ring_bottom, ring_right, ring_top = kit.tap_ring(
    top, tap_across, tap_along, -RING_CLEARANCE, -row_top - RING_CLEARANCE,
    array_right + RING_CLEARANCE, row_top + RING_CLEARANCE)


# GATES
# A poly bar joins the fingers of each half on the channel side. One Metal1 block in each column
# takes both rows' bars, since the two halves of a column share the top-row switch's LO net.
def gate_block(left, right):
    middle, least = (left + right) / 2, kit.CONT / 2 + kit.CONT_POLY
    left, right = kit.snap(min(left, middle - least)), kit.snap(max(right, middle + least))
    bar_top = row_bottom - kit.POLY_END
    contact_top = kit.snap(bar_top - (BAR_HEIGHT - kit.CONT) / 2)
    for sign in (1, -1):
        kit.rect(top, "GatPoly", left, sign * bar_top, right, sign * (bar_top - BAR_HEIGHT))
        kit.cuts(top, "Cont", left, sign * bar_top, right, sign * (bar_top - BAR_HEIGHT), kit.CONT_POLY)
    block_top = kit.snap(contact_top + kit.CONT_END)
    kit.rect(top, "Metal1", left, block_top, right, -block_top)
    return left, right


lo_bottom = {net: kit.snap(row_bottom - kit.METAL_SPACE - LO_WIDTH - index * (LO_WIDTH + LO_SPACE))
             for index, net in enumerate(LO_LINES)}
for column, name in zip(columns, TOP_ROW):
    net = SWITCHES[name][1]
    left, right = gate_block(column + gates[0][0], column + gates[-1][1])
    kit.cuts(top, "Via1", left, lo_bottom[net], right, lo_bottom[net] + LO_WIDTH, kit.VIA_END)

# Both LO lines run from the cell's left edge to the last column, whichever columns they feed.
lo_right = columns[-1] + half_width
for net, bottom in lo_bottom.items():
    kit.rect(top, "Metal2", ring_left, bottom, lo_right, bottom + LO_WIDTH)
    kit.label(top, "Metal2", net, ring_left + 0.3, bottom + LO_WIDTH / 2)

# DUMMIES
# Drain, gate and source on VSS: Metal1 over the strips, joined to the gate block and the ring.
for column in dummy_columns:
    gate_block(column + dummy_gate[0], column + dummy_gate[1])
    strip_left, strip_right = column + dummy_strips[0][0], column + dummy_strips[-1][1]
    kit.rect(top, "Metal1", strip_left, -row_top, strip_right, row_top)
    ring_side = ring_left + kit.TAP / 2 if column == 0 else ring_right - kit.TAP / 2
    kit.rect(top, "Metal1", ring_side, -DUMMY_STRAP / 2, (strip_left + strip_right) / 2, DUMMY_STRAP / 2)

# SOURCE AND DRAIN TRACKS
# Four Metal2 tracks over each row. Each strip drops vias to its own net's track only.
track_height = min(TRACK_MAX, (row_height - 3 * TRACK_SPACE) / 4)
if track_height < MIN_WIRE:
    raise SystemExit(f"{CELL}: fingers of {finger_width * 1e6:.3f} um leave no room for four Metal2 tracks")
track_height = kit.snap(track_height)
track_pitch = kit.snap((row_height - track_height) / 3)
track_left, track_right = columns[0] - 0.1, columns[-1] + half_width + 0.1

tracks = {}  # (row, net) -> (bottom, top); row 0 is the top row
for row, (nets, sign) in enumerate(((TOP_TRACKS, 1), (BOTTOM_TRACKS, -1))):
    for index, net in enumerate(nets):
        inner = row_bottom + index * track_pitch
        low, high = sorted((sign * inner, sign * (inner + track_height)))
        tracks[row, net] = (low, high)
        kit.rect(top, "Metal2", track_left, low, track_right, high)

for row, order in enumerate((TOP_ROW, BOTTOM_ROW)):
    for column, name in zip(columns, order):
        drain, _, source = SWITCHES[name]
        for index, strip in enumerate(strips):
            low, high = tracks[row, source if index % 2 == 0 else drain]
            left, right = kit.snap(column + strip - PAD / 2), kit.snap(column + strip + PAD / 2)
            kit.rect(top, "Metal1", left, low, right, high)
            kit.cuts(top, "Via1", left, low, right, high, kit.VIA_END, (PAD - kit.VIA) / 2)

# RISERS
# Metal3 joins each net's tracks in both rows. DP and DN leave at the bottom towards the
# transconductor, IFXP and IFXN at the top towards the load.
riser_width = kit.snap(min(RISER_MAX, half_width / 2 - kit.METAL_SPACE))
if riser_width < MIN_WIRE:
    raise SystemExit(f"{CELL}: a half of {fingers // 2} fingers is too narrow for two Metal3 risers")
source_top = max(tracks[0, net][1] for net in SOURCES)
drain_bottom = min(tracks[1, net][0] for net in DRAINS)

for index, net in enumerate(RISERS):
    middle = columns[index // 2] + half_width * (0.25 if index % 2 == 0 else 0.75)
    left, right = kit.snap(middle - riser_width / 2), kit.snap(middle + riser_width / 2)
    low, high = (ring_bottom, source_top) if net in SOURCES else (drain_bottom, ring_top)
    kit.rect(top, "Metal3", left, low, right, high)
    for row in (0, 1):
        kit.cuts(top, "Via2", left, tracks[row, net][0], right, tracks[row, net][1], kit.VIA_END)
    if LABELLED[net] == index:
        kit.label(top, "Metal3", net, (left + right) / 2, low + 0.3 if net in SOURCES else high - 0.3)

kit.label(top, "Metal1", "VSS", ring_left + kit.TAP / 2, 0.0)

kit.write(top, {name: [fingers // 2] * 2 for name in SWITCHES})
