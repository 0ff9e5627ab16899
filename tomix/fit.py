import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tomix import measure, model, sweeps

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model"

RF_FREQ = 2.4e9
LO_FREQ = 2.5e9
IF_FREQ = 100e6

WORKING_SINK_UA = 1000.0  # about 1 mA each
GM_FIT_VOLTS = 0.15  # pin amplitude over which a1, a3 and a5 are fitted
IMBALANCE_STEP = 20e-6  # A, dc between DP and DN in the quad run's last step

# Upper bound of the sinks' 3-sigma dc imbalance. The kit's mismatch model gives each lv NMOS
# sigma(V_T) = 3.9 mV um / sqrt(W L) and sigma(u0) = 0.5 % / sqrt(W L). The two 300 x 0.5 um sinks
# then differ by 0.45 mV and 0.06 % (1 sigma); gm/ID is taken at its weak-inversion ceiling, 30 /V.
SINK_AREA_UM2 = 300 * 0.5
SINK_GM_ID_CEILING = 30.0


# WINDOWS
# Each holds a whole number of RF, LO and IF periods
QUAD_WINDOWS = [(20e-9, 30e-9), (35e-9, 45e-9), (50e-9, 60e-9), (65e-9, 75e-9)]
QUAD_IMBALANCE_WINDOW = (80e-9, 90e-9)
IF_TRAN_WINDOW = (80e-9, 100e-9)
IF_TRAN_AMPLITUDES = ["50u", "250u", "500u", "750u"]  # as in ifpath.sp
CHAIN_WINDOW = (30e-9, 40e-9)


# RUNS

class BenchError(Exception):
    pass


def run_deck(name, folder, env):
    """Write model/NAME.sp into the run folder with the sign-off header and netlist, run it,
    and return its printed figures."""
    text = (DECKS / f"{name}.sp").read_text()
    for token, value in (("$SIGNOFF_HEADER", env["SIGNOFF_HEADER"]),
                         ("$SIGNOFF_NETLIST", env["SIGNOFF_NETLIST"]),
                         ("$ROOT", str(ROOT))):
        text = text.replace(token, value)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, env=env)
    text = log.read_text()
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|.*simulation interrupted|.*aborted)", line, re.I)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}.sp failed (exit {result.returncode}): "
                         f"{errors[0].strip() if errors else 'see ' + log.name}")
    return printed(text, name)


def printed(text, name):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise BenchError(f"{name}.sp printed {line.strip()!r}, not a number") from None
    return figures


def sink_current(figures, name):
    """The sink current (uA) that a block run printed at its operating point. A run that printed
    none, or no finite one, fails: its bias cannot be judged."""
    if "sink_ua" not in figures:
        raise BenchError(f"{name}.sp printed no sink current")
    sink = figures["sink_ua"]
    if not math.isfinite(sink):
        raise BenchError(f"{name}.sp printed a sink current of {sink}")
    return sink


def worst_sink(sinks):
    """Of the block runs' sink currents {run: uA}, the one farthest from the working value. The
    bias has a zero-current solution, so every run's operating point counts, and the bench prints
    the worst for a spec row to judge."""
    if not sinks:
        raise BenchError("no block run printed a sink current")
    return max(sinks.values(), key=lambda sink: abs(sink - WORKING_SINK_UA))


def read_table(path, names):
    """Columns of a wrdata file with its names in the first line."""
    try:
        return measure.read_columns(path, names)
    except ValueError as error:
        raise BenchError(str(error)) from None


def read_raw_noise(path, freq):
    """Noise densities by contributor at one frequency, from an ascii raw file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split("\t")[2] for k in range(count)]
        values_at = lines.index("Values:") + 1
        values = [float(lines[values_at + k].split()[-1]) for k in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path}: not an ascii raw file of one noise point") from None
    table = dict(zip(names, values))
    if abs(table.get("frequency", -1) - freq) > 1:
        raise BenchError(f"{path}: the noise point is not at {freq:.6g} Hz")
    return table


def device_noise(table, tolerance=0.01):
    """Each device's own total (V^2/Hz), leaving out its parts, which extend its name with '_'.
    The totals must add up to the output noise."""
    contributors = [name for name in table if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    for name in contributors:
        if any(name.startswith(other + "_") for other in contributors if other != name):
            continue
        totals[name[len("onoise_"):]] = table[name] ** 2
    total = table.get("onoise_spectrum", 0.0) ** 2
    if not total > 0 or abs(sum(totals.values()) - total) > tolerance * total:
        raise BenchError(f"the devices' noise adds up to {sum(totals.values()):.4g} V^2/Hz, "
                         f"not the output's {total:.4g}")
    return totals


def block_of(device):
    """The top instance that holds a device: n.xquad.x1.nsg13_lv_nmos -> xquad"""
    parts = device.split(".")
    return parts[1] if len(parts) > 2 else parts[-1]


# BLOCK FITS

def transconductor(folder, figures):
    dc = read_table(folder / "gm_dc.data", ["vin", "idiff"])
    inside = np.abs(dc["vin"]) <= GM_FIT_VOLTS + 1e-9
    coefficients = model.fit_odd(dc["vin"][inside], dc["idiff"][inside], (1, 3, 5))

    ac = read_table(folder / "gm_ac.data", ["frequency", "vpin", "ydiff"])
    at_rf = np.argmin(np.abs(ac["frequency"] - RF_FREQ))
    h_in = float(ac["vpin"][at_rf])
    g_rf = float(ac["ydiff"][at_rf]) / h_in

    # The dc sweep gives the shape and the ac run the gain at 2.4 GHz.
    scale = g_rf / coefficients[1]
    stage = model.Stage("transconductor", {k: c * scale for k, c in coefficients.items()},
                        clip=2 * figures["sink_ua"] * 1e-6 * scale,
                        fitted_to=float(np.max(np.abs(dc["vin"]))))

    noise = read_table(folder / "gm_noise.data", ["frequency", "onoise_spectrum"])
    rf_noise = model.Bands(dict(zip(noise["frequency"], noise["onoise_spectrum"] ** 2)), LO_FREQ, IF_FREQ)
    rf_source = model.Bands(dict(zip(ac["frequency"], model.source_noise(ac["ydiff"]))), LO_FREQ, IF_FREQ)
    return stage, h_in, rf_noise, rf_source


def quad(folder):
    data_time, data = measure.read_data(folder / "quad.data", ["irf", "iif", "vif", "vlo"])
    amplitudes, gains = [], []
    for window in QUAD_WINDOWS:
        irf = abs(measure.tone(data_time, data["irf"], RF_FREQ, *window))
        iif = abs(measure.tone(data_time, data["iif"], IF_FREQ, *window))
        amplitudes.append(irf)
        gains.append(iif / irf)
    stage = model.Stage("quad", model.fit_describing(amplitudes, gains, (1, 3, 5)),
                        fitted_to=max(amplitudes))

    v_lo = abs(measure.tone(data_time, data["vlo"], LO_FREQ, *QUAD_WINDOWS[0]))
    residue = measure.tone(data_time, data["vif"], LO_FREQ, *QUAD_WINDOWS[0])
    imbalanced = measure.tone(data_time, data["vif"], LO_FREQ, *QUAD_IMBALANCE_WINDOW)
    sensitivity = abs(imbalanced - residue) / IMBALANCE_STEP
    return stage, v_lo, residue, sensitivity


def if_path(folder, figures):
    ac = read_table(folder / "if_ac.data", ["frequency", "zif"])
    at_if = np.argmin(np.abs(ac["frequency"] - IF_FREQ))
    z_if = float(ac["zif"][at_if])

    amplitudes, gains = [], []
    for text in IF_TRAN_AMPLITUDES:
        data_time, data = measure.read_data(folder / f"if_tran_{text}.data", ["vif", "iload"])
        vif = abs(measure.tone(data_time, data["vif"], IF_FREQ, *IF_TRAN_WINDOW))
        iload = abs(measure.tone(data_time, data["iload"], IF_FREQ, *IF_TRAN_WINDOW))
        amplitudes.append(iload)
        gains.append(vif / iload)
    coefficients = model.fit_describing(amplitudes, gains, (1, 3, 5))
    stage = model.Stage("IF path", coefficients, fitted_to=max(amplitudes))
    response = dict(zip(ac["frequency"], ac["zif"] / z_if))

    steer = read_table(folder / "steer.data", ["v-sweep", "isteer"])
    middle = np.argmin(np.abs(steer["v-sweep"]))
    slope = float(np.polyfit(steer["v-sweep"][middle - 2:middle + 3], steer["isteer"][middle - 2:middle + 3], 1)[0])
    v_switch = figures["tail_ua"] * 1e-6 / slope

    devices = device_noise(read_raw_noise(folder / "if_noise.raw", IF_FREQ))
    by_block = {}
    for device, density in devices.items():
        block = block_of(device)
        by_block[block] = by_block.get(block, 0.0) + density
    return stage, z_if, response, v_switch, by_block


def sink_imbalance(sink_a):
    area = SINK_AREA_UM2
    sigma_vt = 3.9e-3 / math.sqrt(area)
    sigma_beta = 0.005 / math.sqrt(area)
    sigma = math.sqrt(2) * math.hypot(SINK_GM_ID_CEILING * sigma_vt, sigma_beta)
    return 3 * sigma * sink_a


# BENCH

def fit(folder, env):
    """Every block run at the corner that the environment names, and the model's figures."""
    sinks = {}
    figures = run_deck("gm", folder, env)
    sinks["gm"] = sink_current(figures, "gm")
    gm_stage, h_in, rf_noise, rf_source = transconductor(folder, figures)

    sinks["quad"] = sink_current(run_deck("quad", folder, env), "quad")
    quad_stage, v_lo, residue, sensitivity = quad(folder)

    figures = run_deck("ifpath", folder, env)
    sinks["ifpath"] = sink_current(figures, "ifpath")
    if_stage, z_if, response, v_switch, noise_blocks = if_path(folder, figures)

    stages = [gm_stage, quad_stage, if_stage]
    always = ("xload", "xifbuf")
    if_noise = sum(density for block, density in noise_blocks.items() if block in always)
    crossing_noise = sum(density for block, density in noise_blocks.items() if block not in always)
    share = model.switch_share(v_switch, v_lo)

    result = {
        "cg_db": 20 * math.log10(model.cascade_gain(stages)),
        "iip3_dbm": model.iip3_dbm(stages, h_in),
        "p1db_dbm": model.p1db_dbm(stages, h_in),
        "nf_ssb_db": model.nf_ssb_db(transimpedance=quad_stage.gain * if_stage.gain,
                                     rf_noise=rf_noise, rf_source=rf_source,
                                     switch_noise=crossing_noise, switch_share=share,
                                     if_noise=if_noise),
        "lo_ft_dbm": model.lo_feedthrough_dbm(residue, sensitivity, sink_imbalance(sinks["gm"] * 1e-6)),
        "g_ms": gm_stage.gain * 1e3,
        "h_in": h_in,
        "quad_gain": quad_stage.gain,
        "z_if_ohm": if_stage.gain,
        "z_if_ac_ohm": z_if,
        "iip3_gm_dbm": model.iip3_dbm(stages[:1], h_in),
        "v_lo_mv": v_lo * 1e3,
        "v_switch_mv": v_switch * 1e3,
        "switch_share": share,
    }

    # Whole mixer, and the same three stages inside it, to place any error
    sinks["chain"] = sink_current(run_deck("chain", folder, env), "chain")
    data_time, data = measure.read_data(folder / "chain.data", ["vrf", "vif", "irf", "iif"])
    vrf, irf = (abs(measure.tone(data_time, data[name], RF_FREQ, *CHAIN_WINDOW)) for name in ("vrf", "irf"))
    iif, vif = (abs(measure.tone(data_time, data[name], IF_FREQ, *CHAIN_WINDOW)) for name in ("iif", "vif"))
    chain_db = float(measure.db20(vif / vrf))
    result["chain_cg_db"] = chain_db
    result["cg_error_db"] = abs(result["cg_db"] - chain_db)
    result["chain_g_ms"] = irf / vrf * 1e3
    result["chain_quad_gain"] = iif / irf
    result["chain_z_if_ohm"] = vif / iif
    result["sink_ua"] = worst_sink(sinks)
    parameters = {"stages": stages, "h_in": h_in, "response": response}
    return result, parameters


def main(argv=None):
    env = dict(os.environ)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not env.get(name):
            print(f"tomix.fit: {name} is not set; run this as the model bench", file=sys.stderr)
            return 1
    folder = Path(env["SIGNOFF_DIR"])
    try:
        result, parameters = fit(folder, env)
        where = {"corner": env.get("SIGNOFF_CORNER", ""), "vdd": float(env["SIGNOFF_VDD"]),
                 "temp": float(env["SIGNOFF_TEMP"])}
        sweeps.save(folder / "model.json", {**result, **where}, **parameters)
    except (BenchError, ValueError, KeyError) as error:
        print(f"tomix.fit: {error}", file=sys.stderr)
        return 1
    return measure.print_figures(result, "tomix.fit")


if __name__ == "__main__":
    sys.exit(main())
