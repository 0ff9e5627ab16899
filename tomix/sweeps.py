import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from tomix import measure, model, post

RF_FREQ = 2.4e9
IF_FREQ = 100e6
NOISE_BANDWIDTH = 1e6  # Hz, for the noise floor
KT0_DBM_HZ = 10 * math.log10(model.BOLTZMANN * model.T0 / 1e-3)
BLOCKER_OFFSETS = [20e6, 40e6, 60e6, 80e6, 100e6]
BLOCKER_LEVELS = np.arange(-40.0, -9.5, 1.0)


# PARAMETERS
# The model bench leaves model.json in its run folder.

def save(path, figures, stages, h_in, response):
    data = {
        "figures": figures,
        "h_in": h_in,
        "stages": [{"name": stage.name,
                    "coefficients": {str(k): float(c) for k, c in stage.coefficients.items()},
                    "clip": None if math.isinf(stage.clip) else float(stage.clip),
                    "fitted_to": None if math.isinf(stage.fitted_to) else float(stage.fitted_to)}
                   for stage in stages],
        "if_response": [[float(f), float(r)] for f, r in sorted(response.items())],
    }
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def load(path):
    try:
        data = json.loads(Path(path).read_text())
        stages = [model.Stage(item["name"], {int(k): c for k, c in item["coefficients"].items()},
                              clip=math.inf if item["clip"] is None else item["clip"],
                              fitted_to=math.inf if item["fitted_to"] is None else item["fitted_to"])
                  for item in data["stages"]]
        return data["figures"], stages, data["h_in"], np.array(data["if_response"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: not a model parameter file ({error})") from None


def worst(values, low_is_worse):
    """The worst of {corner: figure}."""
    if not values:
        raise ValueError("no figures to pick from")
    return min(values.values()) if low_is_worse else max(values.values())


def read_record(path):
    """Figures of a record, {(bench, corner): {name: value}}, from lines 'bench corner: a=1, b=2'.
    A run at other settings reads 'bench corner low_gain=1.0: ...', and is filed under its bench
    and corner all the same, so a record holds each bench once at a corner. A long line ends
    'and 3 more', and the figures it leaves out are missing from the record."""
    figures = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    for line in lines:
        match = re.fullmatch(r"(\w+) (\w+)(?: [\w.]+=[^\s:]+)*: (\w+=\S+(?:, \w+=\S+)*)(?: and \d+ more)?",
                             line.strip())
        if not match:
            continue
        if (match[1], match[2]) in figures:
            raise ValueError(f"{path}: {match[1]} at {match[2]} is in the record twice")
        pairs = dict(item.split("=") for item in match[3].split(", "))
        try:
            figures[(match[1], match[2])] = {name: float(value) for name, value in pairs.items()}
        except ValueError:
            raise ValueError(f"{path}: not a number in {line.strip()!r}") from None
    return figures


def compare(figures, first, second, tolerance):
    """Rows of (corner, first, second, difference, within) for figures named bench.name."""
    (bench_a, name_a), (bench_b, name_b) = first.split("."), second.split(".")
    corners = sorted({corner for bench, corner in figures if bench == bench_a},
                     key=lambda corner: ["tt", "ss_cold", "ff_hot"].index(corner)
                     if corner in ("tt", "ss_cold", "ff_hot") else 3)
    rows = []
    for corner in corners:
        try:
            a = figures[(bench_a, corner)][name_a]
            b = figures[(bench_b, corner)][name_b]
        except KeyError:
            raise ValueError(f"no {first} or {second} at {corner}") from None
        rows.append((corner, a, b, a - b, abs(a - b) <= tolerance))
    if not rows:
        raise ValueError(f"no {first} in the record")
    return rows


def least(figures, figure):
    """(corner, value) of the least figure named bench.name over the corners of a record."""
    bench, name = figure.split(".")
    values = {}
    for (record_bench, corner), found in figures.items():
        if record_bench != bench:
            continue
        if name not in found:
            raise ValueError(f"no {figure} at {corner}")
        values[corner] = found[name]
    if not values:
        raise ValueError(f"no {figure} in the record")
    corner = min(values, key=values.get)
    return corner, values[corner]


# SWEEPS

def blocker(folder):
    figures, stages, h_in, response = load(Path(folder) / "model.json")
    rows = []
    for offset in BLOCKER_OFFSETS:
        # The LO sits above the RF, so a blocker above the RF lands below 100 MHz and one below above it.
        rejections = [float(np.interp(IF_FREQ + sign * offset, response[:, 0], response[:, 1]))
                      for sign in (-1, 1)]
        for level in BLOCKER_LEVELS:
            rows.append((offset, level, model.worst_desensitisation_db(stages, h_in, level, rejections)))
    return figures, rows


def dynamic_range(folder):
    figures, stages, h_in, _ = load(Path(folder) / "model.json")
    floor = KT0_DBM_HZ + figures["nf_ssb_db"] + 10 * math.log10(NOISE_BANDWIDTH)
    p1db = figures["p1db_dbm"]
    iip3 = figures["iip3_dbm"]
    levels = np.arange(math.floor(floor), math.ceil(p1db) + 4, 1.0)
    curve = []
    for level in levels:
        # The curve ends where a stage would leave its fitted range.
        try:
            compression = model.compression_db(stages, h_in, level)
        except ValueError:
            break
        gain = figures["cg_db"] + compression
        curve.append((level, gain, level + gain, 3 * level - 2 * iip3 + figures["cg_db"]))
    summary = {"floor_dbm": floor, "p1db_dbm": p1db, "iip3_dbm": iip3,
               "dynamic_range_db": p1db - floor, "sfdr_db": 2 / 3 * (iip3 - floor)}
    return figures, summary, curve


def temperature(folders):
    """Rows of (temp, vdd, cg, iip3, p1db, nf) from model runs, and the folders without a result."""
    rows, failed = [], []
    for folder in folders:
        try:
            figures, _, _, _ = load(Path(folder) / "model.json")
        except ValueError:
            failed.append(Path(folder).name)
            continue
        rows.append((figures["temp"], figures["vdd"], figures["cg_db"], figures["iip3_dbm"],
                     figures["p1db_dbm"], figures["nf_ssb_db"]))
    if not rows:
        raise ValueError("no model run gave a result")
    return sorted(rows), failed


# RECORDS

def gain_steps(main_folder, low_folder):
    """Conversion gain against input power in each gain step, from the stepped power sweeps of
    review/compression.sp, with the P1dB of each."""
    curves = {}
    for step, folder in (("main", main_folder), ("low", low_folder)):
        steps = post.compression_steps(Path(folder) / "compression.data", post.COMPRESSION_SETTLE,
                                       post.COMPRESSION_STEP)
        curves[step] = (steps, measure.compression_point(steps)["p1db_dbm"])
    return curves


def write_gain_steps(curves, title, text, png):
    lines = [f"conversion gain against input power in both gain steps, {title}"]
    for step, (steps, p1db) in curves.items():
        lines.append(f"{step} step: p1db_dbm = {p1db:.2f}")
        lines.append(f"{'pin_dbm':>8} {'gain_db':>8}")
        lines += [f"{round(pin, 2) + 0.0:8.2f} {gain:8.3f}" for pin, gain in steps]  # no -0.00
    Path(text).write_text("\n".join(lines) + "\n")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for (step, (steps, p1db)), label in zip(curves.items(), ("main step (GAIN high)", "low-gain step (GAIN low)")):
        pin, gain = zip(*steps)
        line, = axes.plot(pin, gain, marker="o", markersize=3, label=label)
        axes.axvline(p1db, color=line.get_color(), linestyle="--", linewidth=0.8)
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title(f"Gain against input power, {title}", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def write_blocker(figures, rows, text, png):
    lines = [f"blocker desensitisation, model at {figures['corner']} "
             f"({figures['vdd']} V, {figures['temp']} C), worse side of the RF",
             f"{'offset_mhz':>10} {'blocker_dbm':>11} {'loss_db':>8}"]
    lines += [f"{offset / 1e6:10.0f} {level:11.1f} {loss:8.3f}" for offset, level, loss in rows]
    Path(text).write_text("\n".join(lines) + "\n")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for offset in BLOCKER_OFFSETS:
        points = [(level, loss) for o, level, loss in rows if o == offset]
        axes.plot(*zip(*points), label=f"{offset / 1e6:.0f} MHz")
    axes.set_xlabel("blocker (dBm)")
    axes.set_ylabel("gain loss (dB)")
    axes.set_title("Blocker desensitisation (model, tt)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def write_range(figures, summary, curve, text, png):
    lines = [f"dynamic range, model at {figures['corner']} ({figures['vdd']} V, {figures['temp']} C), "
             f"noise in {NOISE_BANDWIDTH / 1e6:g} MHz"]
    lines += [f"{name} = {value:.2f}" for name, value in summary.items()]
    lines.append(f"{'pin_dbm':>8} {'gain_db':>8} {'pout_dbm':>9} {'im3_dbm':>8}")
    lines += [f"{p:8.1f} {g:8.3f} {o:9.2f} {i:8.2f}" for p, g, o, i in curve]
    Path(text).write_text("\n".join(lines) + "\n")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    pin, gain, pout, im3 = (np.array(column) for column in zip(*curve))
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    near = pin >= -40
    left.plot(pin[near], gain[near])
    left.axvline(summary["p1db_dbm"], color="grey", linestyle="--", linewidth=0.8)
    left.set_xlabel("input (dBm)")
    left.set_ylabel("conversion gain (dB)")
    left.set_title("Gain against input power")
    left.grid(True, alpha=0.3)
    right.plot(pin, pout, label="IF fundamental")
    right.plot(pin, im3, label="IM3 (two tones)")
    right.axhline(summary["floor_dbm"] + figures["cg_db"], color="grey", linestyle=":",
                  label=f"noise floor, {NOISE_BANDWIDTH / 1e6:g} MHz")
    right.set_ylim(summary["floor_dbm"] + figures["cg_db"] - 20, max(pout) + 10)
    right.set_xlabel("input per tone (dBm)")
    right.set_ylabel("output (dBm)")
    right.set_title("Output and IM3")
    right.grid(True, alpha=0.3)
    right.legend(fontsize=8)
    figure.suptitle(f"Model at {figures['corner']}", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


def write_temperature(rows, failed, text, png):
    lines = ["gain, IIP3, P1dB and SSB NF over temperature and supply, model at tt process",
             f"{'temp_c':>7} {'vdd_v':>6} {'cg_db':>7} {'iip3_dbm':>9} {'p1db_dbm':>9} {'nf_ssb_db':>9}"]
    lines += [f"{t:7.1f} {v:6.2f} {g:7.3f} {i:9.3f} {p:9.3f} {n:9.3f}" for t, v, g, i, p, n in rows]
    lines += [f"no result from {name}" for name in failed]
    Path(text).write_text("\n".join(lines) + "\n")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2), dpi=100)
    for vdd in sorted({row[1] for row in rows}):
        series = [row for row in rows if row[1] == vdd]
        temps = [row[0] for row in series]
        for axis, column in zip(axes, (2, 3, 5)):
            axis.plot(temps, [row[column] for row in series], marker="o", label=f"{vdd:g} V")
    for axis, label in zip(axes, ("conversion gain (dB)", "IIP3 (dBm)", "SSB NF, estimate (dB)")):
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=8)
    figure.suptitle("Model over temperature and supply, tt process", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tomix.sweeps",
                                     description="Run the model's sweeps from model bench runs.")
    sweeps = parser.add_subparsers(dest="sweep", required=True)
    for name in ("blocker", "dynamic_range"):
        sweep = sweeps.add_parser(name)
        sweep.add_argument("folder", help="run folder of the model bench")
        sweep.add_argument("text")
        sweep.add_argument("png")
    sweep = sweeps.add_parser("compare", help="model against transistors in a record")
    sweep.add_argument("--tolerance", type=float, required=True, help="in the figures' unit")
    sweep.add_argument("--unit", default="dB", help="unit of both figures (default dB)")
    sweep.add_argument("first", help="bench.figure")
    sweep.add_argument("second", help="bench.figure")
    sweep.add_argument("record")
    sweep = sweeps.add_parser("least", help="least figure over the corners of a record")
    sweep.add_argument("figure", help="bench.figure")
    sweep.add_argument("record")
    sweep = sweeps.add_parser("gain_steps", help="gain against input power in both steps")
    sweep.add_argument("--title", required=True, help="where the sweeps ran, for the plot")
    sweep.add_argument("main", help="run folder of the main step's power sweep")
    sweep.add_argument("low", help="run folder of the low-gain step's power sweep")
    sweep.add_argument("text")
    sweep.add_argument("png")
    sweep = sweeps.add_parser("temperature")
    sweep.add_argument("text")
    sweep.add_argument("png")
    sweep.add_argument("folders", nargs="+", help="run folders of the model bench")
    args = parser.parse_args(argv)

    try:
        if args.sweep == "blocker":
            figures, rows = blocker(args.folder)
            write_blocker(figures, rows, args.text, args.png)
        elif args.sweep == "compare":
            rows = compare(read_record(args.record), args.first, args.second, args.tolerance)
            print(f"{args.first} against {args.second}, held to {args.tolerance:g} {args.unit}")
            print(f"{'corner':>8} {'first':>9} {'second':>9} {'diff_' + args.unit.lower():>8}  verdict")
            for corner, a, b, difference, within in rows:
                print(f"{corner:>8} {a:9.3f} {b:9.3f} {difference:+8.3f}  {'within' if within else 'OUTSIDE'}")
            largest = worst({corner: abs(difference) for corner, _, _, difference, _ in rows}, low_is_worse=False)
            print(f"largest difference = {largest:.3f} {args.unit}")
        elif args.sweep == "least":
            figures = read_record(args.record)
            corner, value = least(figures, args.figure)
            count = sum(1 for bench, _ in figures if bench == args.figure.split(".")[0])
            print(f"least {args.figure} = {value:g} at {corner}, over {count} corners")
        elif args.sweep == "gain_steps":
            write_gain_steps(gain_steps(args.main, args.low), args.title, args.text, args.png)
        elif args.sweep == "dynamic_range":
            figures, summary, curve = dynamic_range(args.folder)
            write_range(figures, summary, curve, args.text, args.png)
        else:
            rows, failed = temperature(args.folders)
            write_temperature(rows, failed, args.text, args.png)
            if failed:
                print(f"tomix.sweeps: {len(failed)} model runs gave no result", file=sys.stderr)
                return 1
    except ValueError as error:
        print(f"tomix.sweeps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
