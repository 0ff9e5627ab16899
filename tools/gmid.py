#!/usr/bin/env python3
import argparse
import csv
import functools
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

TOOLS_DIR = Path(__file__).resolve().parent
TABLE_DIR = TOOLS_DIR / "gmid"
RUN_DIR = TOOLS_DIR.parent / "build" / "gmid"

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
CORNERS = {  # section, temperature in C
    "tt": ("mos_tt", 27.0),
    "ss_cold": ("mos_ss", -40.0),
    "ff_hot": ("mos_ff", 85.0),
}
LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0)
WIDTH_UM = 2.0
FINGERS = 1
VDS = 0.6
VGS_STOP = 1.32
VGS_STEP = 0.002
GMID_GRID = np.arange(4.0, 26.0 + 1e-9, 0.5)
COLUMNS = ("l_um", "gm_id", "id_w", "vgs", "vdsat", "ft", "gds_id", "vth")
OPERATING_POINT = ("ids", "gm", "gds", "vth", "vdss", "cgg", "cgsol", "cgdol")

LEAKAGE_LENGTHS_UM = (0.13, 0.35, 0.5, 1.0)
LEAKAGE_WIDTH_UM = 10.0
LEAKAGE_FINGERS = (1, 5)
LEAKAGE_VDS = 1.32
LEAKAGE_CORNER = "ff_hot"

NGSPICE_TIMEOUT = 100.0
PARALLEL_RUNS = 2


class SimulationError(RuntimeError):
    pass


def device_name(device):
    name = str(device).strip().lower()
    if name in DEVICES:
        return DEVICES[name]
    if name in DEVICES.values():
        return name
    raise ValueError(f"unknown device {device!r}, expected one of {sorted(DEVICES)}")


def corner_name(corner):
    name = str(corner).strip().lower()
    if name not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}, expected one of {sorted(CORNERS)}")
    return name


def table_path(device, corner):
    return TABLE_DIR / f"{device_name(device)}_{corner_name(corner)}.csv"


def instance_vector(index, device, quantity):
    return f"@n.xm{index}.n{device}[{quantity}]"


# NGSPICE RUNS

def ngspice_environment():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set, so the kit's models cannot be found")
    init_dir = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (init_dir / ".spiceinit").is_file():
        raise SimulationError(f"no .spiceinit under {init_dir}")
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    environment = dict(os.environ)
    environment["SPICE_USERINIT_DIR"] = str(init_dir)
    environment["PDK"] = "ihp-sg13g2"
    return environment


def run_ngspice(run_dir, deck, data_name):
    run_dir.mkdir(parents=True, exist_ok=True)
    data_file = run_dir / data_name
    if data_file.exists():
        data_file.unlink()
    (run_dir / "deck.sp").write_text(deck)

    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"],
            cwd=run_dir,
            env=ngspice_environment(),
            capture_output=True,
            text=True,
            timeout=NGSPICE_TIMEOUT,
        )
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice timed out after {NGSPICE_TIMEOUT:.0f} s in {run_dir}")
    log = result.stdout + result.stderr
    (run_dir / "ngspice.log").write_text(log)

    tail = "\n".join(log.strip().splitlines()[-15:])
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} in {run_dir}\n{tail}")
    if not data_file.is_file() or data_file.stat().st_size == 0:
        raise SimulationError(f"ngspice wrote no {data_name} in {run_dir}\n{tail}")
    return data_file


def read_wrdata(path, vectors):
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SimulationError(f"{path} holds no data rows")
    header = lines[0].split()
    if len(header) != len(vectors) + 1:
        raise SimulationError(f"{path} has {len(header)} columns, expected {len(vectors) + 1}")
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimulationError(f"{path} holds a row that cannot be read: {error}")
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} is ragged or holds non-finite values")
    return data


# GM/ID SWEEP

def control_lines(vectors, analysis, data_name):
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
        analysis,
        f"wrdata {data_name} " + " ".join(vectors),
        ".endc",
        ".end",
    ]


def sweep_deck(device, corner):
    section, temperature = CORNERS[corner]
    sign = -1.0 if device.endswith("pmos") else 1.0
    lines = [
        f"* {device} gm/ID sweep, {section}, {temperature:g} C",
        f".lib cornerMOSlv.lib {section}",
        f".temp {temperature:g}",
        "vg g 0 0",
        f"vd d 0 {sign * VDS:g}",
    ]
    for index, length in enumerate(LENGTHS_UM, start=1):
        lines.append(f"xm{index} d g 0 0 {device} w={WIDTH_UM:g}u l={length:g}u ng={FINGERS}")

    vectors = [instance_vector(index, device, quantity)
               for index in range(1, len(LENGTHS_UM) + 1) for quantity in OPERATING_POINT]
    lines += control_lines(vectors, f"dc vg 0 {sign * VGS_STOP:g} {sign * VGS_STEP:g}", "sweep.txt")
    return "\n".join(lines) + "\n", vectors


def simulate_sweep(device, corner):
    deck, vectors = sweep_deck(device, corner)
    data_file = run_ngspice(RUN_DIR / f"{device}_{corner}", deck, "sweep.txt")
    data = read_wrdata(data_file, vectors)

    points = int(round(VGS_STOP / VGS_STEP)) + 1
    if data.shape[0] != points:
        raise SimulationError(f"{data_file} has {data.shape[0]} sweep points, expected {points}")

    vgs = np.abs(data[:, 0])
    sweeps = {}
    for index, length in enumerate(LENGTHS_UM):
        block = data[:, 1 + index * len(OPERATING_POINT):1 + (index + 1) * len(OPERATING_POINT)]
        sweeps[length] = dict(vgs=vgs, **{name: block[:, column] for column, name in enumerate(OPERATING_POINT)})
    return sweeps


def tabulate(length, sweep):
    ids = sweep["ids"]
    gm = sweep["gm"]
    valid = (ids > 0) & (gm > 0)
    if not np.any(valid):
        raise SimulationError(f"no conducting points at L = {length} um")
    gm_id = np.where(valid, gm / np.where(valid, ids, 1.0), 0.0)

    # Keep the branch from the gm/ID peak up to the top of the sweep, and cut it at the
    # first non-decreasing step, so the interpolation runs over a single-valued curve.
    peak = int(np.argmax(gm_id))
    stop = peak + 1
    while stop < len(gm_id) and valid[stop] and gm_id[stop] < gm_id[stop - 1]:
        stop += 1
    branch = slice(peak, stop)
    if stop - peak < 3:
        raise SimulationError(f"gm/ID does not fall with V_GS at L = {length} um")

    # np.interp wants a rising abscissa, so the branch is read from its top end
    order = np.arange(stop - 1, peak - 1, -1)
    x = gm_id[order]
    rising = {name: values[order] for name, values in sweep.items()}
    if x[0] > GMID_GRID[0]:
        raise SimulationError(f"gm/ID stops falling at {x[0]:.2f} 1/V at L = {length} um")
    targets = GMID_GRID[GMID_GRID <= x[-1]]

    # The model's cgg is the intrinsic part only. The overlaps are added, so ft matches
    # the gate capacitance an AC run sees (several times cgg at L = 0.13 um).
    gate = rising["cgg"] + rising["cgsol"] + rising["cgdol"]
    columns = {
        "l_um": np.full(targets.size, length),
        "gm_id": targets,
        "id_w": np.exp(np.interp(targets, x, np.log(rising["ids"] / WIDTH_UM))),
        "vgs": np.interp(targets, x, rising["vgs"]),
        "vdsat": np.interp(targets, x, rising["vdss"]),
        "ft": np.interp(targets, x, rising["gm"] / (2.0 * math.pi * gate)),
        "gds_id": np.interp(targets, x, rising["gds"] / rising["ids"]),
        "vth": np.interp(targets, x, rising["vth"]),
    }
    return [dict(zip(COLUMNS, row)) for row in zip(*(columns[name] for name in COLUMNS))]


def write_table(device, corner, rows):
    if not rows:
        raise SimulationError(f"refusing to write an empty table for {device} {corner}")
    section, temperature = CORNERS[corner]
    note = (f"# Generated by tools/gmid.py, do not edit by hand ({device}, {section}, {temperature:g} C, "
            f"W = {WIDTH_UM:g} um, ng = {FINGERS}, |V_DS| = {VDS:g} V, V_SB = 0, "
            f"id_w in A/um, voltages as magnitudes)")
    path = table_path(device, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_suffix(".csv.tmp")
    with scratch.open("w", newline="") as stream:
        stream.write(note + "\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{row['l_um']:g}", f"{row['gm_id']:g}"]
                            + [f"{row[name]:.5g}" for name in COLUMNS[2:]])
    os.replace(scratch, path)
    load_table.cache_clear()
    return path


def generate():
    started = time.monotonic()
    jobs = [(device, corner) for device in DEVICES.values() for corner in CORNERS]

    # Sweep everything first and write nothing until every run has passed
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {job: pool.submit(simulate_sweep, *job) for job in jobs}
        sweeps = {}
        failures = []
        for job, future in futures.items():
            try:
                sweeps[job] = future.result()
            except SimulationError as error:
                failures.append(f"{job[0]} {job[1]}: {error}")
    if failures:
        raise SimulationError("\n".join(failures))

    tables = {}
    for job in jobs:
        tables[job] = [row for length in LENGTHS_UM for row in tabulate(length, sweeps[job][length])]
    for job in jobs:
        path = write_table(*job, tables[job])
        print(f"{path.relative_to(TOOLS_DIR.parent)}: {len(tables[job])} rows")
    print(f"regenerated {len(jobs)} tables in {time.monotonic() - started:.1f} s")


# LOOKUP

@functools.lru_cache(maxsize=None)
def load_table(device, corner):
    path = table_path(device, corner)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing, run tools/gmid.py to regenerate it")
    with path.open(newline="") as stream:
        lines = [line for line in stream if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise ValueError(f"{path} has columns {reader.fieldnames}, expected {list(COLUMNS)}")
    rows = [{name: float(row[name]) for name in COLUMNS} for row in reader]
    if not rows:
        raise ValueError(f"{path} holds no rows")

    table = {}
    for length in sorted({row["l_um"] for row in rows}):
        selected = sorted((row for row in rows if row["l_um"] == length), key=lambda row: row["gm_id"])
        table[length] = {name: np.array([row[name] for row in selected]) for name in COLUMNS}
    return table


def lookup(device, corner, l_um, gm_id):
    table = load_table(device_name(device), corner_name(corner))
    lengths = np.array(sorted(table))
    l_um = float(l_um)
    gm_id = float(gm_id)

    margin = 0.5 * np.min(np.diff(lengths)) if lengths.size > 1 else 0.01
    if not lengths[0] - margin <= l_um <= lengths[-1] + margin:
        raise ValueError(f"L = {l_um} um is outside the table ({lengths[0]:g} to {lengths[-1]:g} um)")
    length = float(lengths[np.argmin(np.abs(lengths - l_um))])

    columns = table[length]
    grid = columns["gm_id"]
    if not grid[0] <= gm_id <= grid[-1]:
        raise ValueError(f"gm/ID = {gm_id} is outside the table at L = {length:g} um "
                         f"({grid[0]:g} to {grid[-1]:g} 1/V)")

    result = {"l_um": length, "gm_id": gm_id}
    for name in COLUMNS[2:]:
        if name == "id_w":
            result[name] = float(np.exp(np.interp(gm_id, grid, np.log(columns[name]))))
        else:
            result[name] = float(np.interp(gm_id, grid, columns[name]))
    return result


# LEAKAGE

def leakage():
    device = DEVICES["nmos"]
    section, temperature = CORNERS[LEAKAGE_CORNER]
    cases = [(length, fingers) for fingers in LEAKAGE_FINGERS for length in LEAKAGE_LENGTHS_UM]

    lines = [
        f"* {device} off-state leakage, {section}, {temperature:g} C",
        f".lib cornerMOSlv.lib {section}",
        f".temp {temperature:g}",
        "vg g 0 0",
    ]
    for index, (length, fingers) in enumerate(cases, start=1):
        lines.append(f"vd{index} d{index} 0 {LEAKAGE_VDS:g}")
        lines.append(f"xm{index} d{index} g 0 0 {device} w={LEAKAGE_WIDTH_UM:g}u l={length:g}u ng={fingers}")

    # A one-point DC sweep rather than op, so the result comes out through wrdata like the tables
    vectors = []
    for index in range(1, len(cases) + 1):
        vectors += [f"i(vd{index})", instance_vector(index, device, "ids")]
    lines += control_lines(vectors, "dc vg 0 0 1", "leakage.txt")
    data_file = run_ngspice(RUN_DIR / "leakage", "\n".join(lines) + "\n", "leakage.txt")
    data = read_wrdata(data_file, vectors)
    if data.shape[0] != 1:
        raise SimulationError(f"{data_file} has {data.shape[0]} rows, expected 1")

    print(f"{device} off state at {section}, {temperature:g} C: W = {LEAKAGE_WIDTH_UM:g} um, "
          f"V_GS = 0, V_DS = {LEAKAGE_VDS:g} V, V_SB = 0")
    print(f"{'l_um':>6} {'ng':>3} {'id_drain_nA':>12} {'ids_channel_nA':>15} {'nA_per_square':>14}")
    for index, (length, fingers) in enumerate(cases):
        drain = -data[0, 1 + 2 * index] * 1e9
        channel = data[0, 2 + 2 * index] * 1e9
        if not drain > 0:
            raise SimulationError(f"drain current {drain} nA at L = {length} um is not positive")
        squares = LEAKAGE_WIDTH_UM / length
        print(f"{length:>6g} {fingers:>3d} {drain:>12.4g} {channel:>15.4g} {drain / squares:>14.4g}")


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of the SG13G2 lv MOS devices")
    commands = parser.add_subparsers(dest="command")
    commands.add_parser("generate", help="regenerate every table (the default)")
    query = commands.add_parser("lookup", help="print one interpolated row")
    query.add_argument("device", help="nmos or pmos")
    query.add_argument("corner", help=", ".join(CORNERS))
    query.add_argument("l_um", type=float)
    query.add_argument("gm_id", type=float)
    commands.add_parser("leakage", help="print nmos off-state drain leakage at ff_hot")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "lookup":
            row = lookup(arguments.device, arguments.corner, arguments.l_um, arguments.gm_id)
            print(" ".join(f"{name:>10}" for name in COLUMNS))
            print(" ".join(f"{row[name]:>10.4g}" for name in COLUMNS))
        elif arguments.command == "leakage":
            leakage()
        else:
            generate()
    except (SimulationError, ValueError, FileNotFoundError) as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
