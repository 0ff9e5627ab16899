import math

import gdstk

import kit

CELL = "tomix_gm"

# KIT RULES (um)
POLY_SPACE = 0.18
METAL1_SPACE = 0.18
WIDE_METAL1_SPACE = 0.22    # Metal1 beside a line over 0.3 um
CONT_ACTIV = 0.14           # gate contact to Activ
RES_SPACE = 0.3             # rppd implant and blocks to the switch's Activ
WIDE_METAL_SPACE = 0.24     # Metal2 beside a line over 0.39 um

# DRAWING CHOICES (um)
STRIP = 0.21                # Metal1 over a source or drain strip, wide enough for Via1
RISER = 0.2                 # Metal2 over a strip
PAD = 0.3                   # gate contact pad
BAR = 0.3                   # poly bar joining the fingers of a unit
PAD_GAP = 0.06              # contact to Via1 in a gate pad
RAIL = 0.6                  # Metal3 rails of the pair
STRAP = 0.8                 # source straps and sink rails, 1 mA each
CONNECTOR = 0.8
TRACK_SPACE = 0.3
ROW_SPACE = 0.6
IB_STRAP = 0.5
VSS_BAR = 1.0
DG_RAIL = 0.5
PD_PAD = (0.5, 1.0)
GS_PAD = (1.0, 0.5)
GS_TRACK = 0.3
GS_STUB = 0.5               # Metal2 under the GS via stack, long enough for its least area
DUMMY_TIE = 0.5
MARGIN = 1.0                # devices to the tap ring
TAP = 1.0                   # tap ring width, square ptap1 tiles
PSD_OVER = 0.03             # pSD band beyond the tiles

EXPECTED = {
    "xm5": ("sg13_lv_nmos", ["DP", "RFP", "SP", "VSS"]),
    "xm6": ("sg13_lv_nmos", ["DN", "RFN", "SN", "VSS"]),
    "xrdeg": ("rppd", ["SP", "SN", "VSS"]),
    "xrdeg2": ("rppd", ["SP", "SN", "VSS"]),
    "xm7": ("sg13_lv_nmos", ["SP", "IB_GM", "VSS", "VSS"]),
    "xm8": ("sg13_lv_nmos", ["SN", "IB_GM", "VSS", "VSS"]),
    "xm9": ("sg13_lv_nmos", ["DG", "IB_GM", "VSS", "VSS"]),
    "xrs": ("rppd", ["IB_GM", "DG", "VSS"]),
    "xm10": ("sg13_lv_nmos", ["IB_GM", "PD", "VSS", "VSS"]),
    "xrsp": ("rppd", ["SP", "SA", "VSS"]),
    "xm11": ("sg13_lv_nmos", ["SA", "GS", "SB", "VSS"]),
    "xrsn": ("rppd", ["SB", "SN", "VSS"]),
}


# SCHEMATIC

ports, devices = kit.read_schematic(CELL)
kit.check_devices(CELL, devices, EXPECTED)


def split(name, unit_fingers):
    """Finger width and length in um, and the number of units of unit_fingers fingers."""
    device = devices[name]
    fingers = int(device.get("ng", 1))
    if fingers % unit_fingers:
        raise SystemExit(f"{CELL}: {name} has ng={fingers}, which does not split into "
                         f"{unit_fingers}-finger units")
    width = device["w"] * 1e6 / fingers
    kit.check_finger(CELL, name, width)
    return width, device["l"] * 1e6, fingers // unit_fingers


def nmos(size, fingers):
    width, length, _ = size
    return ("nmos", {"w": kit.um(width * fingers * 1e-6), "l": kit.um(length * 1e-6), "ng": str(fingers)})


def rppd(name):
    device = devices[name]
    return ("rppd", {"w": kit.um(device["w"]), "l": kit.um(device["l"]), "b": "0"})


size = {name: split(name, 2) for name in ("xm5", "xm6", "xm7", "xm8", "xm9")}
size["xm10"] = split("xm10", 1)
if size["xm5"][2] != size["xm6"][2]:
    raise SystemExit(f"{CELL}: M5 and M6 need the same ng to alternate")
if size["xm7"][2] != size["xm8"][2]:
    raise SystemExit(f"{CELL}: M7 and M8 need the same ng to alternate")
if size["xm10"][2] != 1:
    raise SystemExit(f"{CELL}: M10 is drawn as one finger, the schematic asks ng={size['xm10'][2]}")
switch_fingers = int(devices["xm11"].get("ng", 1))
if switch_fingers % 2:
    raise SystemExit(f"{CELL}: M11 is drawn as two mirrored halves, the schematic asks ng={switch_fingers}")
size["xm11"] = split("xm11", switch_fingers // 2)
kit.check_matched(CELL, devices, (("xrsp", "xrsn"), ("xrdeg", "xrdeg2")))

# DEVICES

variants = kit.pcells({
    "tomix_gm_pair_p": nmos(size["xm5"], 2),
    "tomix_gm_pair_n": nmos(size["xm6"], 2),
    "tomix_gm_sink_p": nmos(size["xm7"], 2),
    "tomix_gm_sink_n": nmos(size["xm8"], 2),
    "tomix_gm_mirror": nmos(size["xm9"], 2),
    "tomix_gm_clamp": nmos(size["xm10"], 1),
    "tomix_gm_rdeg": rppd("xrdeg"),
    "tomix_gm_rs": rppd("xrs"),
    "tomix_gm_switch": nmos(size["xm11"], switch_fingers // 2),
    "tomix_gm_shunt": rppd("xrsp"),
    "tomix_gm_tap": ("ptap1", {"w": kit.um(TAP * 1e-6), "l": kit.um(TAP * 1e-6)}),
})


class Unit(kit.Placed):
    """A row member by its role, one of the PCell variants."""

    def __init__(self, role, variant, x=0.0, y=0.0):
        super().__init__(variants[variant], x, y)
        self.role = role

    def abuts(self, other):
        """Neighbours with equal source strips share the diffusion between them."""
        return (abs(self.height - other.height) < 1e-6
                and abs((self.strips[0][1] - self.strips[0][0]) - (other.strips[0][1] - other.strips[0][0])) < 1e-6)


top = gdstk.Cell(CELL)


def strip_via(x, y0, y1):
    kit.rect(top, "Metal1", x - STRIP / 2, y0, x + STRIP / 2, y1)
    kit.cuts(top, "Via1", x - STRIP / 2, y0, x + STRIP / 2, y1, kit.VIA_END, kit.VIA_SIDE)
    kit.rect(top, "Metal2", x - RISER / 2, y0, x + RISER / 2, y1)


def riser(x, y0, y1, layer="Metal2"):
    kit.rect(top, layer, x - RISER / 2, y0, x + RISER / 2, y1)


def gate_contact(unit, below):
    """Poly bar across the finger ends and one contact at the unit's centre; returns the contact's span."""
    edge = unit.y + (unit.poly_bottom if below else unit.poly_top)
    return kit.gate_bar(top, unit.x + unit.gates[0][0], unit.x + unit.gates[-1][1], edge, unit.centre, BAR, below)


def tie_dummy(unit):
    """Gate contact on top, in one Metal1 bar with the three strips; returns the bar's top."""
    _, high = gate_contact(unit, below=False)
    kit.rect(top, "Metal1", unit.x + unit.strips[0][0], unit.top, unit.x + unit.strips[-1][1],
             high + kit.CONT_END)
    return high + kit.CONT_END


def place_row(roles, variant_of, abut):
    row = []
    for role in roles:
        unit = Unit(role, variant_of[role])
        if row and abut and row[-1].abuts(unit):
            unit.x = kit.snap(row[-1].x + row[-1].width - sum(unit.strips[0]))
        elif row:
            unit.x = kit.snap(row[-1].x + row[-1].width + kit.ACTIV_SPACE)
        row.append(unit)
    return row


# PAIR ROW
# Two-finger units sharing their drain, M5 and M6 alternating in twos, so that the row is its own
# mirror image with M5 and M6 exchanged. Units alternating singly put SP beside SN at every unit
# edge, and the extra 22 fF between them cut the low-gain step by 0.5 dB at 2.4 GHz. Drains rise to
# DP and DN; gates and sources drop to the rails below.

left_half = [("xm5", "xm5", "xm6", "xm6")[index % 4] for index in range(size["xm5"][2])]
right_half = [{"xm5": "xm6", "xm6": "xm5"}[role] for role in reversed(left_half)]
pair_roles = ["dummy"] + left_half + right_half + ["dummy"]
pair_row = place_row(pair_roles, {"dummy": "tomix_gm_pair_p", "xm5": "tomix_gm_pair_p",
                                  "xm6": "tomix_gm_pair_n"}, abut=False)
shift = kit.snap(-(pair_row[-1].x + pair_row[-1].width) / 2)
for unit in pair_row:
    unit.x = kit.snap(unit.x + shift)
    kit.place(top, unit.cell, unit.x, unit.y)
pair = [unit for unit in pair_row if unit.role != "dummy"]
pair_height = max(unit.height for unit in pair)

# Top to bottom: DN, DP, row, gate pads, RFP, RFN, SP strap, shunt and Rdeg_low, SN strap.
pad_top = max(unit.poly_bottom for unit in pair) - kit.CONT_POLY + kit.CONT_END
pad_via_top = pad_top - kit.CONT_END - kit.CONT - PAD_GAP
pad_bottom = pad_via_top - kit.VIA - kit.VIA_END
dp_rail = (kit.snap(pair_height + MARGIN), kit.snap(pair_height + MARGIN + RAIL))
dn_rail = (dp_rail[1] + TRACK_SPACE, dp_rail[1] + TRACK_SPACE + RAIL)
rfp_rail = (kit.snap(pad_bottom - TRACK_SPACE - RAIL), kit.snap(pad_bottom - TRACK_SPACE))
rfn_rail = (rfp_rail[0] - TRACK_SPACE - RAIL, rfp_rail[0] - TRACK_SPACE)
sp_strap = (rfn_rail[0] - TRACK_SPACE - STRAP, rfn_rail[0] - TRACK_SPACE)

# DEGENERATION AND SHUNT
# The straps, both R_s and the switch are their own image under a half turn about the switch's
# centre, which exchanges SP and SN, and SA and SB. R_s of SP has its upper pad inside the SP strap
# and its lower pad in the SA plate, whose strips drop straight into the switch. The switch is two
# halves with SA outermost on the left and SB on the right. The two halves of Rdeg_low stand on
# either side, mirror images of each other about the pair's axis.

shunt = variants["tomix_gm_shunt"]
shunt_low, shunt_high = sorted(kit.boxes(shunt, "Metal1"), key=lambda box: box[0][1])
shunt_poly = min(box[0][1] for box in kit.boxes(shunt, "GatPoly"))
(_, shunt_bottom), (_, shunt_top) = shunt.bounding_box()
shunt_x = kit.snap(-(shunt_low[0][0] + shunt_low[1][0]) / 2)
shunt_y = kit.snap(sp_strap[0] - shunt_high[0][1])

switch_left = Unit("xm11", "tomix_gm_switch")
switch_right = Unit("xm11", "tomix_gm_switch")
switch_left.x = kit.snap(-kit.ACTIV_SPACE / 2 - switch_left.width)
switch_right.x = kit.snap(kit.ACTIV_SPACE / 2)
switch_y = kit.floor_grid(min(shunt_y + shunt_poly - POLY_SPACE - BAR - switch_left.poly_top,
                              shunt_y + shunt_bottom - RES_SPACE - switch_left.height))
switch_top = switch_y + switch_left.height
axis = switch_y + switch_left.height / 2


def turned(x0, y0, x1, y1):
    return -x1, 2 * axis - y1, -x0, 2 * axis - y0


def with_image(layer, x0, y0, x1, y1):
    kit.rect(top, layer, x0, y0, x1, y1)
    kit.rect(top, layer, *turned(x0, y0, x1, y1))


sn_strap = (2 * axis - sp_strap[1], 2 * axis - sp_strap[0])
kit.place(top, shunt, shunt_x, shunt_y)
kit.place(top, shunt, -shunt_x, 2 * axis - shunt_y, rotation=math.pi)
for unit in (switch_left, switch_right):
    unit.y = switch_y
    kit.place(top, unit.cell, unit.x, unit.y)

strip_count = len(switch_left.strips)
strip_half = (switch_left.strips[0][1] - switch_left.strips[0][0]) / 2
sa_strips = ([switch_left.strip(index) for index in range(0, strip_count, 2)]
             + [switch_right.strip(strip_count - 1 - index) for index in range(1, strip_count, 2)])
sa_plate = (min(sa_strips) - strip_half, kit.snap(switch_top + METAL1_SPACE), max(sa_strips) + strip_half,
            shunt_y + shunt_low[1][1])
with_image("Metal1", *sa_plate)
for x in sa_strips:
    with_image("Metal1", x - strip_half, switch_top, x + strip_half, sa_plate[1])

# Gate bars across both halves, contacted beyond the right end on top and the left end below
poly_left = switch_left.x + switch_left.gates[0][0]
contact_x = kit.snap(switch_right.x + switch_right.width + CONT_ACTIV + kit.CONT / 2)
bar = (poly_left, switch_y + switch_left.poly_top, contact_x + kit.CONT / 2 + kit.CONT_POLY,
       switch_y + switch_left.poly_top + BAR)
contact_y = kit.snap((bar[1] + bar[3]) / 2)
gs_pad = (contact_x - kit.CONT / 2 - kit.CONT_POLY, bar[1], bar[2], bar[3])
with_image("GatPoly", *bar)
with_image("Cont", contact_x - kit.CONT / 2, contact_y - kit.CONT / 2,
           contact_x + kit.CONT / 2, contact_y + kit.CONT / 2)
with_image("Metal1", *gs_pad)

# Rdeg_low halves centred between the straps, a leader from each pad to its strap
rdeg = variants["tomix_gm_rdeg"]
low_pad, high_pad = sorted(kit.boxes(rdeg, "Metal1"), key=lambda box: box[0][1])
(rdeg_left, rdeg_bottom), (rdeg_right, _) = rdeg.bounding_box()
rdeg_poly = max(box[1][0] for box in kit.boxes(rdeg, "GatPoly"))
rdeg_x = kit.floor_grid(min(-gs_pad[2] - WIDE_METAL1_SPACE - high_pad[1][0],
                            -bar[2] - POLY_SPACE - rdeg_poly,
                            -(switch_right.x + switch_right.width) - RES_SPACE - rdeg_right))
rdeg_y = kit.snap(axis - (low_pad[0][1] + high_pad[1][1]) / 2)
kit.place(top, rdeg, rdeg_x, rdeg_y)
kit.place(top, rdeg, -rdeg_x, rdeg_y, rotation=math.pi, x_reflection=True)
for x0, y0, x1, y1 in ((rdeg_x + high_pad[0][0], rdeg_y + high_pad[1][1], rdeg_x + high_pad[1][0], sp_strap[1]),
                       (rdeg_x + low_pad[0][0], sn_strap[0], rdeg_x + low_pad[1][0], rdeg_y + low_pad[0][1])):
    kit.rect(top, "Metal1", x0, y0, x1, y1)
    kit.rect(top, "Metal1", -x1, y0, -x0, y1)
gap_bottom = min(sn_strap[0], 2 * axis - shunt_y - shunt_top, rdeg_y + rdeg_bottom)

for unit in pair:
    drain_rail, gate_rail, source_strap = {"xm5": (dp_rail, rfp_rail, sp_strap),
                                           "xm6": (dn_rail, rfn_rail, sn_strap)}[unit.role]
    drain = unit.strip(1)
    strip_via(drain, unit.y, unit.top)
    riser(drain, unit.y, dn_rail[1])
    kit.via(top, "Via2", drain, sum(drain_rail) / 2)

    # Only SN crosses the gap. SP risers carried down beside them to the SN strap, as in the
    # single-step cell, put 17 fF more between SP and SN and cut the low-gain step by 0.4 dB.
    for index in (0, 2):
        source = unit.strip(index)
        strip_via(source, unit.y, unit.top)
        riser(source, source_strap[0], unit.top)
        kit.via(top, "Via1", source, sum(source_strap) / 2)

    gate_contact(unit, below=True)
    x = unit.centre
    kit.rect(top, "Metal1", x - PAD / 2, pad_bottom, x + PAD / 2, pad_top)
    kit.rect(top, "Via1", x - kit.VIA / 2, pad_bottom + kit.VIA_END, x + kit.VIA / 2, pad_via_top)
    riser(x, rfn_rail[0], pad_via_top + kit.VIA_END)
    kit.via(top, "Via2", x, sum(gate_rail) / 2)

pair_dummies = [(unit, tie_dummy(unit)) for unit in pair_row if unit.role == "dummy"]

drains = [unit.strip(1) for unit in pair]
gates = [unit.centre for unit in pair]
sources = [unit.strip(index) for unit in pair for index in (0, 2)]
for rail in (dp_rail, dn_rail):
    kit.rect(top, "Metal3", min(drains) - RAIL / 2, rail[0], max(drains) + RAIL / 2, rail[1])
for rail in (rfp_rail, rfn_rail):
    kit.rect(top, "Metal3", min(gates) - RAIL / 2, rail[0], max(gates) + RAIL / 2, rail[1])
core_left = min(min(sources) - CONNECTOR / 2, rdeg_x + rdeg_left)
core_right = max(max(sources) + CONNECTOR / 2, -rdeg_x - rdeg_left)

# SINK ROW
# M7 and M8 alternate with M9 in the middle, again a mirror image with M7 and M8 exchanged.
# Drains rise to the SP and SN rails; gates take the IB_GM strap below, sources the VSS bar.

alternate = ["xm7", "xm8"] * size["xm7"][2]
half = size["xm7"][2]
sink_roles = ["dummy"] + alternate[:half] + ["xm9"] * size["xm9"][2] + alternate[half:] + ["dummy"]
sink_row = place_row(sink_roles, {"dummy": "tomix_gm_sink_p", "xm7": "tomix_gm_sink_p",
                                  "xm8": "tomix_gm_sink_n", "xm9": "tomix_gm_mirror"}, abut=True)
mirror = [unit for unit in sink_row if unit.role == "xm9"]
shift = kit.snap(-(mirror[0].x + mirror[-1].x + mirror[-1].width) / 2)
sink_height = max(unit.height for unit in sink_row)

# Top to bottom under the SN strap: SN rail, SP rail, row, IB_GM strap, VSS bar, DG rail.
sn_rail = (kit.snap(gap_bottom - ROW_SPACE - STRAP), kit.snap(gap_bottom - ROW_SPACE))
sp_rail = (sn_rail[0] - TRACK_SPACE - STRAP, sn_rail[0] - TRACK_SPACE)
sink_y = kit.snap(sp_rail[0] - ROW_SPACE - sink_height)
for unit in sink_row:
    unit.x, unit.y = kit.snap(unit.x + shift), sink_y
    kit.place(top, unit.cell, unit.x, unit.y)
sinks = [unit for unit in sink_row if unit.role != "dummy"]
ib_top = sink_y + max(unit.poly_bottom for unit in sinks) - kit.CONT_POLY + kit.CONT_END
ib_strap = (kit.snap(ib_top - IB_STRAP), kit.snap(ib_top))
vss_bar = (ib_strap[0] - TRACK_SPACE - VSS_BAR, ib_strap[0] - TRACK_SPACE)
dg_rail = (vss_bar[0] - TRACK_SPACE - DG_RAIL, vss_bar[0] - TRACK_SPACE)

sink_drains = {role: [unit.strip(1) for unit in sinks if unit.role == role] for role in ("xm7", "xm8", "xm9")}
for role, rail in (("xm7", sp_rail), ("xm8", sn_rail)):
    for x in sink_drains[role]:
        strip_via(x, sink_y, sink_y + sink_height)
        riser(x, sink_y, sn_rail[1])
        kit.via(top, "Via2", x, sum(rail) / 2)
for x in sink_drains["xm9"]:
    strip_via(x, sink_y, sink_y + sink_height)
    kit.cuts(top, "Via2", x - kit.VIA / 2, sink_y, x + kit.VIA / 2, sink_y + sink_height, kit.VIA_END,
             side_margin=0.0)
    riser(x, dg_rail[0], sink_y + sink_height, "Metal3")

sink_sources = sorted({unit.strip(index) for unit in sink_row for index in (0, 2)})
for x in sink_sources:
    strip_via(x, sink_y, sink_y + sink_height)
    riser(x, vss_bar[0], sink_y + sink_height)

for unit in sinks:
    gate_contact(unit, below=True)
for unit in sink_row:
    if unit.role == "dummy":
        tie_dummy(unit)

# Connectors from the source straps to the sink rails stand over sink sources, where no drain
# rises, one beside each end of the straps.
rising = sorted(sink_drains["xm7"] + sink_drains["xm8"])
left_free = [x for x in sink_sources if x < core_left - CONNECTOR]
right_free = [x for x in sink_sources if x > core_right + CONNECTOR]
if not left_free or not right_free:
    raise SystemExit(f"{CELL}: the sink row is too short to reach its rails beside the pair")
connectors = {"SP": (left_free[-1], sp_strap, sp_rail), "SN": (right_free[0], sn_strap, sn_rail)}
for x, strap, rail in connectors.values():
    if min(abs(x - drain) for drain in rising) - CONNECTOR / 2 - RISER / 2 < WIDE_METAL_SPACE:
        raise SystemExit(f"{CELL}: the sink drains stand too close for a {CONNECTOR} um connector")
    kit.rect(top, "Metal2", x - CONNECTOR / 2, sp_rail[0], x + CONNECTOR / 2, sp_strap[1])
    kit.cuts(top, "Via1", x - CONNECTOR / 2, strap[0], x + CONNECTOR / 2, strap[1], kit.VIA_END, kit.VIA_SIDE)
    kit.cuts(top, "Via2", x - CONNECTOR / 2, rail[0], x + CONNECTOR / 2, rail[1], kit.VIA_END, kit.VIA_SIDE)

sp_left, sn_right = connectors["SP"][0] - CONNECTOR / 2, connectors["SN"][0] + CONNECTOR / 2
kit.rect(top, "Metal1", sp_left, sp_strap[0], core_right, sp_strap[1])
kit.rect(top, "Metal1", core_left, sn_strap[0], sn_right, sn_strap[1])
for rail in (sp_rail, sn_rail):
    kit.rect(top, "Metal3", min(rising[0] - CONNECTOR / 2, sp_left), rail[0],
             max(rising[-1] + CONNECTOR / 2, sn_right), rail[1])

# GS climbs to Metal3 above its contact and leaves the gap on the right, over the upper leader of
# the right Rdeg_low half, the SN risers and the SN connector, for a pad in the open beyond.
# Metal1 would short that leader and Metal2 the risers.
gs_y = kit.snap(gs_pad[3] + kit.VIA / 2 + PAD_GAP)
kit.rect(top, "Metal1", gs_pad[0], gs_pad[1], gs_pad[2], gs_y + kit.VIA / 2 + kit.VIA_END)
kit.rect(top, "Metal2", gs_pad[0], gs_y - GS_STUB / 2, gs_pad[2], gs_y + GS_STUB / 2)
kit.via(top, "Via1", contact_x, gs_y)
kit.via(top, "Via2", contact_x, gs_y)
gs_left = kit.snap(sn_right + TRACK_SPACE)
gs_port = (gs_left, gs_y - GS_PAD[1] / 2, gs_left + GS_PAD[0], gs_y + GS_PAD[1] / 2)
kit.rect(top, "Metal3", gs_pad[0], gs_y - GS_TRACK / 2, gs_left, gs_y + GS_TRACK / 2)
kit.rect(top, "Metal3", *gs_port)

# RS AND CLAMP
# Rs stands right of the sink row with its lower pad inside the IB_GM strap; DG reaches its
# upper pad on Metal3. M10 follows, its drain dropped into the same strap.

rs = variants["tomix_gm_rs"]
rs_low, rs_high = sorted(kit.boxes(rs, "Metal1"), key=lambda box: box[0][1])
(rs_left, _), (rs_right, _) = rs.bounding_box()
rs_x = kit.snap(sink_row[-1].x + sink_row[-1].width + MARGIN - rs_left)
rs_y = kit.snap(ib_strap[1] - rs_low[1][1])
kit.place(top, rs, rs_x, rs_y)
(x0, y0), (x1, y1) = rs_high
x0, y0, x1, y1 = rs_x + x0, rs_y + y0, rs_x + x1, rs_y + y1
kit.cuts(top, "Via1", x0, y0, x1, y1, kit.VIA_END, kit.VIA_SIDE)
kit.rect(top, "Metal2", x0, y0, x1, y1)
kit.cuts(top, "Via2", x0, y0, x1, y1, kit.VIA_END, kit.VIA_SIDE)
kit.rect(top, "Metal3", x0, dg_rail[0], x1, y1)
kit.rect(top, "Metal3", sink_drains["xm9"][0] - RISER / 2, dg_rail[0], x1, dg_rail[1])

clamp = Unit("xm10", "tomix_gm_clamp", kit.snap(rs_x + rs_right + MARGIN), sink_y)
kit.place(top, clamp.cell, clamp.x, clamp.y)
drain, source = clamp.strip(1), clamp.strip(0)
kit.rect(top, "Metal1", drain - STRIP / 2, ib_strap[0], drain + STRIP / 2, clamp.top)
kit.rect(top, "Metal1", sink_row[1].x, ib_strap[0], drain + STRIP / 2, ib_strap[1])
strip_via(source, clamp.y, clamp.top)
riser(source, vss_bar[0], clamp.top)

x, edge = clamp.centre, clamp.y + clamp.poly_top
kit.gate_bar(top, x - PAD / 2, x + PAD / 2, edge, x, BAR, below=False)
pd_bottom = edge + kit.CONT_POLY - kit.CONT_END
pd_pad = (x - PD_PAD[0] / 2, pd_bottom, x + PD_PAD[0] / 2, pd_bottom + PD_PAD[1])
kit.rect(top, "Metal1", *pd_pad)

# TAP RING
# Square ptap1 tiles at a whole number of pitches each way, centred on the devices, under one
# band of pSD and Metal1.

(content_left, content_bottom), (content_right, content_top) = top.bounding_box()
pitch = TAP + kit.TAP_GAP
columns = int((content_right - content_left + 2 * (MARGIN + TAP) + kit.TAP_GAP) / pitch) + 1
rows = int((content_top - content_bottom + 2 * (MARGIN + TAP) + kit.TAP_GAP) / pitch) + 1
inner_left = kit.snap((content_left + content_right - columns * pitch + kit.TAP_GAP) / 2) + TAP
inner_bottom = kit.snap((content_bottom + content_top - rows * pitch + kit.TAP_GAP) / 2) + TAP
inner_right = inner_left + columns * pitch - kit.TAP_GAP - 2 * TAP
inner_top = inner_bottom + rows * pitch - kit.TAP_GAP - 2 * TAP
tile = variants["tomix_gm_tap"]
inset = min(box[0][0] for box in kit.boxes(tile, "Metal1"))
ring = kit.tap_ring(top, tile, tile, inner_left, inner_bottom, inner_right, inner_top,
                    width=TAP, length=TAP, inset=inset)
ring_left, ring_bottom, ring_right, ring_top = ring
kit.frame(top, "pSD", *ring, TAP, -PSD_OVER)

# VSS bar into both sides of the ring, pair dummies up to its top
kit.rect(top, "Metal2", ring_left + inset, vss_bar[0], ring_right - inset, vss_bar[1])
for x in (ring_left + inset, ring_right - TAP + inset):
    kit.cuts(top, "Via1", x, vss_bar[0], x + TAP - 2 * inset, vss_bar[1], kit.VIA_END, kit.VIA_SIDE)
for unit, bar_top in pair_dummies:
    kit.rect(top, "Metal1", unit.centre - DUMMY_TIE / 2, bar_top - kit.CONT_END,
             unit.centre + DUMMY_TIE / 2, ring_top - TAP + inset + kit.CONT_END)

# PORT LABELS

labels = {
    "VSS": ("Metal2", kit.snap((ring_left + sink_row[0].x) / 2), sum(vss_bar) / 2),
    "DP": ("Metal3", min(drains), sum(dp_rail) / 2),
    "DN": ("Metal3", min(drains), sum(dn_rail) / 2),
    "RFP": ("Metal3", min(gates), sum(rfp_rail) / 2),
    "RFN": ("Metal3", min(gates), sum(rfn_rail) / 2),
    "IB_GM": ("Metal1", sink_row[1].x + IB_STRAP, sum(ib_strap) / 2),
    "PD": ("Metal1", kit.snap((pd_pad[0] + pd_pad[2]) / 2), pd_pad[3] - PD_PAD[0] / 2),
    "GS": ("Metal3", kit.snap((gs_port[0] + gs_port[2]) / 2), gs_y),
}
if set(labels) != set(ports):
    raise SystemExit(f"{CELL}: the layout labels {sorted(labels)}, the schematic's ports are {sorted(ports)}")
for port, (metal, x, y) in labels.items():
    kit.label(top, metal, port, x, y)

kit.write(top, {**{name: [2] * size[name][2] for name in ("xm5", "xm6", "xm7", "xm8", "xm9")},
                "xm10": [1], "xm11": [switch_fingers // 2] * 2})
