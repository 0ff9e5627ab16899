import math

import gdstk

import kit

CELL = "tomix_load"

# ARRANGEMENT
# IF end of each load as drawn; the other ends share the VDD bus. LVS checks them against the schematic.
RESISTORS = {"xr1": "IFXP", "xr2": "IFXN"}
SHUNT = "xc1"  # top plate IFXP on TopMetal1, bottom plate IFXN on Metal5
IF_TRACKS = ["IFXP", "IFXN"]  # from the strips outwards

STRIP_TARGET = 1.0  # width of one parallel strip
STRIP_GAP = 1.0
BUS_WIDTH = 1.0  # VDD carries both loads
TRACK_WIDTH = 0.8
STACK = 1.7  # side of a via stack, wide enough for TopMetal1 (TM1.a)
RIM_OVERLAP = 0.3  # of the IFXN stack on the bottom plate's Metal5, keeping its vias off the MIM
PLATE_OVERLAP = 1.0
RING_CLEARANCE = 1.0

# SCHEMATIC
ports, devices = kit.read_schematic(CELL)
kit.check_ports(CELL, ports, set(RESISTORS.values()) | {"VDD", "VSS"})
sizes = {(devices[name]["w"], devices[name]["l"]) for name in RESISTORS}
if len(sizes) != 1:
    raise SystemExit(f"{CELL}: interleaving needs two equal loads, the schematic has {sorted(sizes)}")
width, length = sizes.pop()
if any(devices[name].get("b", 0) for name in RESISTORS):
    raise SystemExit(f"{CELL}: the strips are drawn straight, so the loads need b=0")

# Each load is split into parallel strips of the full length, at least two for A B A B.
strips = max(2, round(width / (STRIP_TARGET * 1e-6)))
strip_width = width / strips
if strip_width < kit.MIN_STRIP * 1e-6:
    raise SystemExit(f"{CELL}: w={width * 1e6:.3f} um makes {strips} strips under the PCell's {kit.MIN_STRIP} um")
if abs(strip_width / (kit.GRID * 1e-6) - round(strip_width / (kit.GRID * 1e-6))) > 1e-6:
    raise SystemExit(f"{CELL}: w={width * 1e6:.3f} um does not split into {strips} strips on the 5 nm grid")
capacitor = devices[SHUNT]

# DEVICES
made = kit.pcells({
    f"{CELL}_strip": ("rppd", {"w": kit.um(strip_width), "l": kit.um(length), "b": 0}),
    f"{CELL}_shunt": ("cmim", {"w": kit.um(capacitor["w"]), "l": kit.um(capacitor["l"])}),
    f"{CELL}_tap_across": ("ptap1", {"w": kit.um(kit.TAP_TILE * 1e-6), "l": kit.um(kit.TAP * 1e-6)}),
    f"{CELL}_tap_along": ("ptap1", {"w": kit.um(kit.TAP * 1e-6), "l": kit.um(kit.TAP_TILE * 1e-6)}),
})
strip, shunt = made[f"{CELL}_strip"], made[f"{CELL}_shunt"]
tap_across, tap_along = made[f"{CELL}_tap_across"], made[f"{CELL}_tap_along"]

(pad_x0, lower_y0), (pad_x1, lower_y1) = kit.boxes(strip, "Metal1")[0]
(_, upper_y0), (_, upper_y1) = kit.boxes(strip, "Metal1")[-1]
(shunt_left, shunt_bottom), (shunt_right, shunt_top) = kit.boxes(shunt, "Metal5")[0]
(plate_left, plate_bottom), (_, plate_top) = kit.boxes(shunt, "TopMetal1")[0]

top = gdstk.Cell(CELL)

# STRIPS
# Dummy, A B A B ..., dummy from the bottom up. A quarter turn lays each strip along x,
# with the PCell's lower end pad on the left.
order = [None] + list(RESISTORS) * strips + [None]
strip_um = kit.snap(strip_width * 1e6)
pitch = kit.snap(strip_um + STRIP_GAP)
rows = [index * pitch for index in range(len(order))]
for y in rows:
    kit.place(top, strip, 0.0, y + strip_um, rotation=-math.pi / 2)
left_pad, right_pad = (lower_y0, lower_y1), (upper_y0, upper_y1)  # x ranges
pad_low, pad_high = strip_um - pad_x1, strip_um - pad_x0  # y range within a row

# VDD bus on the left, one track for each IF node on the right
bus_right = kit.snap(left_pad[0] - kit.METAL_SPACE)
bus_left = bus_right - BUS_WIDTH
tracks = {}
x = kit.snap(right_pad[1] + kit.METAL_SPACE)
for net in IF_TRACKS:
    tracks[net] = (x, x + TRACK_WIDTH)
    x += TRACK_WIDTH + kit.METAL_SPACE
riser_right = max(right for _, right in tracks.values())

# Every load strip gets the same Metal1 out through the bus and through both IF tracks.
for y, name in zip(rows, order):
    if name is None:
        continue
    kit.rect(top, "Metal1", bus_left, y + pad_low, left_pad[1], y + pad_high)
    kit.cuts(top, "Via1", bus_left, y + pad_low, bus_right, y + pad_high, kit.VIA_END)
    kit.rect(top, "Metal1", right_pad[0], y + pad_low, riser_right, y + pad_high)
    track_left, track_right = tracks[RESISTORS[name]]
    kit.cuts(top, "Via1", track_left, y + pad_low, track_right, y + pad_high, kit.VIA_END)
active_bottom, active_top = rows[1] + pad_low, rows[-2] + pad_high

# SHUNT CAPACITOR
# The IFXN stack lands on the bottom plate's Metal5 rim. IFXP goes on above the strips
# and reaches the top plate with TopMetal1.
middle = (rows[0] + rows[-1] + strip_um) / 2
ifxn_left = tracks["IFXN"][0]
ifxn_stack = (ifxn_left, kit.snap(middle - STACK / 2), ifxn_left + STACK, kit.snap(middle + STACK / 2))
ifxp_left = tracks["IFXP"][0]
ifxp_bottom = kit.snap(active_top + kit.METAL_SPACE)
ifxp_stack = (ifxp_left, ifxp_bottom, ifxp_left + STACK, ifxp_bottom + STACK)
kit.stack(top, *ifxn_stack, "Metal2", "Metal5")
kit.stack(top, *ifxp_stack, "Metal2", "TopMetal1")

shunt_x = kit.snap(ifxn_stack[2] - RIM_OVERLAP - shunt_left)
shunt_y = kit.snap(middle - (shunt_bottom + shunt_top) / 2)
kit.place(top, shunt, shunt_x, shunt_y)
if not shunt_y + plate_bottom <= ifxp_stack[1] < ifxp_stack[3] <= shunt_y + plate_top:
    raise SystemExit(f"{CELL}: the IFXP strap misses the top plate")
kit.rect(top, "TopMetal1", ifxp_left, ifxp_stack[1], shunt_x + plate_left + PLATE_OVERLAP, ifxp_stack[3])

# SUBSTRATE RING
ring_left, ring_bottom, ring_right, ring_top = kit.tap_ring(
    top, tap_across, tap_along, bus_left - RING_CLEARANCE,
    min(rows[0], shunt_y + shunt_bottom) - RING_CLEARANCE,
    shunt_x + shunt_right + RING_CLEARANCE,
    max(ifxp_stack[3], shunt_y + shunt_top) + RING_CLEARANCE)

# DUMMIES
# Both ends on VSS through Metal1 to the ring
for y, toward in ((rows[0], ring_bottom + kit.TAP / 2), (rows[-1], ring_top - kit.TAP / 2)):
    for pad in (left_pad, right_pad):
        kit.rect(top, "Metal1", pad[0], y + (pad_low + pad_high) / 2, pad[1], toward)

# PORTS
# VDD leaves at the top, IFXP and IFXN at the bottom towards the quad.
kit.rect(top, "Metal2", bus_left, active_bottom, bus_right, ring_top)
kit.label(top, "Metal2", "VDD", (bus_left + bus_right) / 2, ring_top - 0.3)
for net, (left, right) in tracks.items():
    kit.rect(top, "Metal2", left, ring_bottom, right, ifxp_stack[3] if net == "IFXP" else active_top)
    kit.label(top, "Metal2", net, (left + right) / 2, ring_bottom + 0.3)
kit.label(top, "Metal1", "VSS", ring_left + kit.TAP / 2, (ring_bottom + ring_top) / 2)

kit.write(top)
