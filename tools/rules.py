#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import klayout.db as db

LAYER = {
    "Activ": (1, 0), "nSD:block": (7, 21), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "IND": (27, 0), "Metal3": (30, 0), "NWell": (31, 0), "PWell:block": (46, 21), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

# LATCH-UP (LU.b)
LU_B_UM = 20.0
RESOLUTION_UM = 0.005  # bisection step of the tie distance
CIRCLE_POINTS = 256

# WIDE-METAL SPACING
# rule, line wider than, parallel run above, least space (um)
WIDE_RULES = {
    "Metal1": [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)],
    **{f"Metal{n}": [(f"M{n}.e", 0.39, 1.0, 0.24), (f"M{n}.f", 10.0, 10.0, 0.6)] for n in (2, 3, 4, 5)},
    "TopMetal2": [("TM2.bR", 5.0, 50.0, 5.0)],
}
REACH_UM = {name: 20.0 if name == "TopMetal2" else 2.0 for name in WIDE_RULES}  # search for the least space


class LayoutError(Exception):
    pass


# READING

def read_top(path):
    path = Path(path)
    try:
        head = path.read_bytes()[:4]
    except OSError as error:
        raise LayoutError(f"cannot read {path}: {error.strerror}")

    # KLayout also reads OASIS, DXF and CIF, so the GDS header record is checked first
    if head != b"\x00\x06\x00\x02":
        raise LayoutError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} is garbled: {error}")

    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYER[name])))


# LU.B

def grown(ties, distance):
    # The polygon is drawn around the circle, so the grown ties cover every point within the
    # distance and reach at most 0.008% further. The result is good to 0.01 um up to 100 um.
    radius = distance / math.cos(math.pi / CIRCLE_POINTS)
    circle = db.Polygon([
        db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle)))
        for angle in (2 * math.pi * (step + 0.5) / CIRCLE_POINTS for step in range(CIRCLE_POINTS))])

    # Sweeping the circle along each edge is much faster than Region.minkowski_sum on a
    # guard ring, whose hole it resolves at every call.
    return ties + db.Region([circle.minkowski_sum(edge, False) for edge in ties.edges()])


def lu_b(layout, top):
    """Largest Euclidean distance (um) from any point of N+ Activ to a substrate tie, None
    without N+, and the N+ pieces beyond the rule."""
    activ = region(layout, top, "Activ")
    psd = region(layout, top, "pSD")

    # Derived as the kit's deck does (nactiv, pactiv, pwell, nact_fet, ptap). Its pwell also
    # leaves out a 1 nm ring along DigiSub's edge, which is ignored here.
    outside = region(layout, top, "NWell") + region(layout, top, "PWell:block")
    n_active = activ - psd - region(layout, top, "nSD:block") - outside
    ties = (activ & psd) - outside

    if n_active.is_empty():
        return None, []
    if ties.is_empty():
        return math.inf, list(n_active.merged().each())

    dbu = layout.dbu

    def beyond(area, distance_um):
        # Only ties within reach of the area can cover it. Box extents reach at least as far.
        reach = area.extents().sized(
            math.ceil(distance_um / dbu / math.cos(math.pi / CIRCLE_POINTS)) + 1)
        return area - grown(ties.interacting(reach), distance_um / dbu)

    # Growth by a convex polygon only adds, so N+ covered at the lower bound stays covered
    # and each step keeps the N+ still beyond it. The search grows from 1 um because wide
    # growth of many ties is slow to merge.
    low, high, remaining = 0.0, 1.0, n_active
    while not (left := beyond(remaining, high)).is_empty():
        low, high, remaining = high, 2 * high, left
    while high - low > RESOLUTION_UM:
        middle = (low + high) / 2
        left = beyond(remaining, middle)
        if left.is_empty():
            high = middle
        else:
            low, remaining = middle, left
    return high, list(beyond(n_active, LU_B_UM).each())


# WIDE-METAL SPACING

def wide_pairs(metal, wide_source, width, run, space, dbu):
    half = round(width / 2 / dbu)
    wide = wide_source.sized(-half).sized(half)
    # Unshielded, because every wide line also lies in the metal layer, and the shielded check
    # then hides a second wide line close beside the first.
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian, None,
                                   round((run + 0.001) / dbu), None, False)
    return wide, list(pairs.each())


def wide_spacing(layout, top, name):
    """Least space beside a wide line (um, None if there is no wide line, inf if nothing
    is within reach) and the violations as (rule, space, limit, edge pair)."""
    metal = region(layout, top, name)
    wide_source = metal - region(layout, top, "IND") if name == "TopMetal2" else metal
    dbu = layout.dbu
    rules = WIDE_RULES[name]

    _, width, run, _ = rules[0]
    wide, pairs = wide_pairs(metal, wide_source, width, run, REACH_UM[name], dbu)
    if wide.is_empty():
        least = None
    else:
        least = min((pair.distance() * dbu for pair in pairs), default=math.inf)

    violations = []
    for rule, width, run, space in rules:
        _, pairs = wide_pairs(metal, wide_source, width, run, space, dbu)
        violations += [(rule, pair.distance() * dbu, space, pair) for pair in pairs]
    return least, violations


# REPORT

def number(value):
    return format(round(value, 3), "g")


def place(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})"


def check(path):
    """Print the measurements of one GDS and return its violation count."""
    layout, top = read_top(path)
    cell = Path(path).stem
    dbu = layout.dbu
    lines, failures = [], []

    distance, pieces = lu_b(layout, top)
    if distance is None:
        lines.append(f"{cell} has no N+ Activ outside NWell")
    elif distance == math.inf:
        lines += [f"{cell} has N+ Activ but no substrate tie", f"{cell} lu_b_max_um = inf"]
    else:
        lines.append(f"{cell} lu_b_max_um = {distance:.2f}")
    failures += [f"{cell} LU.b: N+ Activ beyond {LU_B_UM:g} um of a substrate tie at {place(piece.bbox(), dbu)}"
                 for piece in pieces]

    for name, rules in WIDE_RULES.items():
        key = name.lower()
        least, violations = wide_spacing(layout, top, name)
        if least is None:
            lines.append(f"{cell} {key} has no line wider than {rules[0][1]:g} um")
        elif least == math.inf:
            lines.append(f"{cell} {key} has no neighbour within {REACH_UM[name]:g} um of a wide line")
        else:
            lines.append(f"{cell} {key}_wide_space_min_um = {number(least)}")
        failures += [f"{cell} {rule}: space {number(space)} um under {number(limit)} um"
                     f" at {place(pair.bbox(), dbu)}" for rule, space, limit, pair in violations]

    print("\n".join(lines + failures))
    return len(failures)


def main(argv):
    if not argv:
        print("usage: rules.py CELL.gds ...", file=sys.stderr)
        return 2
    status = 0
    for path in argv:
        try:
            if check(path):
                status = max(status, 1)
        except LayoutError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 2
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
