#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"sg13_(lv|hv)_(nmos|pmos)", re.I)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.I)
SUMMED = ("w", "ng", "as", "ad", "ps", "pd")


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    value, suffix = match.groups()
    return float(value) * SUFFIX.get((suffix or "").lower(), 1.0)


# READING

def logical_lines(text):
    """(line number, raw text, statement) with continuations joined; the statement is None on a comment."""
    lines = []
    for count, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            lines.append((count, raw, None))
        elif line.lstrip().startswith("+"):
            if not lines or lines[-1][2] is None:
                raise NetlistError(f"line {count}: continuation with nothing to continue")
            start, first, joined = lines[-1]
            lines[-1] = (start, first + "\n" + raw, joined + " " + line.lstrip()[1:].strip())
        else:
            lines.append((count, raw, line.strip()))
    return lines


def parse_mos(count, line):
    fields = line.split()
    nets = fields[1:5]
    if len(fields) < 6 or any("=" in net for net in nets) or not MOS_MODEL.fullmatch(fields[5]):
        raise NetlistError(f"line {count}: a MOS needs four nets and a model: {line}")
    values = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"line {count}: {field!r} is not a parameter")
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"line {count}: the MOS has no {key}")
    for key in values:
        if key in SUMMED or key in ("l", "m"):
            number(values[key])
    return {"name": fields[0], "nets": nets, "model": fields[5], "values": values}


# MERGING

def group_key(device):
    """Fingers merge when model, length, finger width, gate, bulk, drain-source pair and every other parameter agree."""
    values = device["values"]
    drain, gate, source, bulk = device["nets"]
    fingers = number(values.get("ng", "1"))
    rest = tuple(sorted((key, value) for key, value in values.items() if key not in SUMMED and key != "l"))
    return (device["model"].lower(), round(number(values["l"]) * 1e12), round(number(values["w"]) / fingers * 1e12),
            gate, bulk, tuple(sorted((drain, source))), rest)


def device_key(model, length, width, gate, bulk, pair):
    """What ties a drawn device to its fingers: model, length and finger width in pm, and the nets
    in lower case as Magic writes inner nets."""
    return (model.lower(), length, width, gate.lower(), bulk.lower(), tuple(sorted(net.lower() for net in pair)))


def match_key(key):
    """A group key without the extra parameters."""
    model, length, width, gate, bulk, pair, _ = key
    return device_key(model, length, width, gate, bulk, pair)


def read_drawn(text):
    """The drawn devices of one cell, as the layout script writes them: {match key: [fingers of each PCell]}."""
    try:
        entries = json.loads(text)
    except ValueError as error:
        raise NetlistError(f"the drawn devices are not JSON: {error}") from None
    if not isinstance(entries, dict) or not entries:
        raise NetlistError("the drawn devices list no device")
    drawn = {}
    for name, entry in entries.items():
        try:
            drain, gate, source, bulk = entry["nodes"]
            sizes = [int(count) for count in entry["pcells"]]
            key = device_key(entry["model"], round(float(entry["l"]) * 1e12), round(float(entry["finger_w"]) * 1e12),
                             gate, bulk, (drain, source))
        except (KeyError, TypeError, ValueError, AttributeError):
            raise NetlistError(f"the drawn device {name} is not model, nodes, l, finger_w and pcells") from None
        if not sizes or min(sizes) < 1:
            raise NetlistError(f"the drawn device {name} has no PCell of one finger or more")
        drawn.setdefault(key, []).extend(sizes)
    return drawn


def merge(fingers, unit=None, sizes=None):
    """Instance lines for one group, in units of unit fingers, or in the given sizes, where given
    (one instance otherwise)."""
    first = fingers[0]
    if len(fingers) == 1 and not unit and not sizes:
        return first["raw"]
    drain, gate, source, bulk = first["nets"]
    total = {key: 0.0 for key in SUMMED}
    for finger in fingers:
        values = finger["values"]
        total["w"] += number(values["w"])
        total["ng"] += number(values.get("ng", "1"))

        # each area and perimeter goes to the merged terminal on the same net
        if finger["nets"][0] == drain:
            on_drain, on_source = ("ad", "pd"), ("as", "ps")
        else:
            on_drain, on_source = ("as", "ps"), ("ad", "pd")
        for merged, own in zip(("ad", "pd"), on_drain):
            total[merged] += number(values.get(own, "0"))
        for merged, own in zip(("as", "ps"), on_source):
            total[merged] += number(values.get(own, "0"))

    count = round(total["ng"])
    if sizes is None:
        unit = unit or count
        if count % unit:
            raise NetlistError(f"{first['name']}: {count} fingers on gate {gate} do not split into units of {unit}")
        sizes = [unit] * (count // unit)
    elif sum(sizes) != count:
        raise NetlistError(f"{first['name']}: {count} fingers on gate {gate}, the layout draws {sum(sizes)}")

    # each instance takes its share of the group's width, areas and perimeters by its fingers
    lines = []
    for index, size in enumerate(sizes, 1):
        share = size / count
        values = dict(first["values"])
        values["w"] = f"{total['w'] * share * 1e6:.6g}u"
        values["ng"] = f"{size}"
        for key in ("as", "ad"):
            if any(key in finger["values"] for finger in fingers):
                values[key] = f"{total[key] * share * 1e12:.6g}p"
        for key in ("ps", "pd"):
            if any(key in finger["values"] for finger in fingers):
                values[key] = f"{total[key] * share * 1e6:.6g}u"
        order = ["w", "l", "ng"] + [key for key in values if key not in ("w", "l", "ng")]
        text = " ".join(f"{key}={values[key]}" for key in order)
        name = first["name"] if index == 1 else f"{first['name']}_{index}"
        lines.append(f"{name} {drain} {gate} {source} {bulk} {first['model']} {text}")
    return "\n".join(lines)


def merge_netlist(text, units=None, drawn=None):
    """The merged netlist's text and (fingers, instances) counted over every subcircuit.

    units maps a gate net to the fingers of one drawn device (PCell) on that gate, so that a device
    drawn as several PCells stays several instances. drawn (from read_drawn) gives the PCells of
    each schematic device as the layout places them. With it, every group becomes one instance for
    each PCell, and fingers of no schematic device (dummies) stay as Magic wrote them.
    """
    units = units or {}
    lines = logical_lines(text)
    out, groups, places = [], {}, {}
    inside, subcircuits, fingers, instances = None, 0, 0, 0
    used = set()
    for count, raw, line in lines:
        if line is None:
            out.append(raw)
            continue
        word = line.split()[0].lower()
        if word == ".subckt":
            if inside is not None:
                raise NetlistError(f"line {count}: .subckt inside {inside}")
            if len(line.split()) < 2:
                raise NetlistError(f"line {count}: .subckt without a name")
            inside, groups, places = line.split()[1], {}, {}
            subcircuits += 1
            out.append(raw)
        elif word == ".ends":
            if inside is None:
                raise NetlistError(f"line {count}: .ends without .subckt")
            for index, members in places.items():
                if drawn is not None:
                    sizes = drawn.get(match_key(members[0]["key"]))
                    used.add(match_key(members[0]["key"]))
                    if sizes is None:
                        out[index] = "\n".join(one["raw"] for one in members)
                        instances += len(members) - 1
                    else:
                        out[index] = merge(members, sizes=sizes)
                        instances += len(sizes) - 1
                    continue
                unit = units.get(members[0]["nets"][1])
                out[index] = merge(members, unit)
                if unit:
                    instances += round(sum(number(one["values"].get("ng", "1")) for one in members)) // unit - 1
            inside = None
            out.append(raw)
        elif word[0] == "x" and any(MOS_MODEL.fullmatch(field) for field in line.split()[1:]):
            if inside is None:
                raise NetlistError(f"line {count}: a MOS outside any .subckt")
            device = parse_mos(count, line) | {"raw": raw}
            fingers += 1

            # a multiplier other than 1 is a copy, not a finger, so it stays apart
            if number(device["values"].get("m", "1")) != 1:
                out.append(raw)
                instances += 1
                continue
            key = group_key(device)
            device["key"] = key
            if key not in groups:
                instances += 1
                groups[key] = len(out)
                places[len(out)] = []
                out.append(None)
            places[groups[key]].append(device)
        else:
            out.append(raw)
    if inside is not None:
        raise NetlistError(f"no .ends for {inside}")
    if not subcircuits:
        raise NetlistError("no .subckt in the netlist")
    missing = set(drawn or {}) - used
    if missing:
        # a device the layout lists but the extraction does not hold, such as a net named apart
        raise NetlistError(f"no extracted fingers for the drawn {sorted(missing)}")
    return "\n".join(out) + "\n", fingers, instances


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel MOS fingers of an extracted netlist into one instance with ng.")
    parser.add_argument("netlist", help="extracted SPICE netlist of one cell")
    parser.add_argument("out", help="merged netlist to write")
    parser.add_argument("--unit", action="append", default=[], metavar="GATE=FINGERS",
                        help="merge the fingers on this gate net in instances of this many fingers")
    parser.add_argument("--drawn", metavar="JSON",
                        help="merge into one instance for each PCell that the layout script lists (build/gds/CELL.drawn.json)")
    args = parser.parse_args(argv)
    if args.drawn and args.unit:
        print("merge: --drawn and --unit exclude each other", file=sys.stderr)
        return 1
    units = {}
    for item in args.unit:
        gate, equals, fingers = item.partition("=")
        if not equals or not gate or not fingers.isdigit() or int(fingers) < 1:
            print(f"merge: --unit {item!r} is not GATE=FINGERS", file=sys.stderr)
            return 1
        units[gate] = int(fingers)
    try:
        text = Path(args.netlist).read_text()
    except OSError as error:
        print(f"merge: cannot read {args.netlist}: {error.strerror}", file=sys.stderr)
        return 1
    drawn = None
    try:
        if args.drawn:
            try:
                drawn = read_drawn(Path(args.drawn).read_text())
            except OSError as error:
                print(f"merge: cannot read {args.drawn}: {error.strerror}", file=sys.stderr)
                return 1
        merged, fingers, instances = merge_netlist(text, units, drawn)
    except NetlistError as error:
        print(f"merge: {args.netlist}: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(merged)
    print(f"{args.netlist}: {fingers} MOS fingers into {instances} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
