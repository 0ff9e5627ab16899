import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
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
GM_SWEEP_VOLTS = 0.3  # span of gm.sp's dc sweep
LOW_GM_FIT_VOLTS = 0.3  # the same in the low-gain step
LOW_GM_SWEEP_VOLTS = 0.6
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

# The low step's transconductor runs have the LO at its crossing, so their windows need whole
# periods of their own tones only.
LOW_TONES = (2.40e9, 2.44e9)  # as in gm_tones_low.sp
LOW_TONES_WINDOW = (5e-9, 30e-9)
LOW_STEP_LENGTH = 3.75e-9  # as in gm_steps_low.sp, each measured over its last 2.5 ns
LOW_STEP_WINDOW = 2.5e-9
LOW_STEP_COUNT = 10
LOW_FIT_DROP_DB = 1.5  # the stepped fit ends at the first step compressed by more than this


# RUNS

class BenchError(Exception):
    pass


def run_name(name, low_gain):
    return f"{name}_low" if low_gain else name


def deck_text(name, env, low_gain=False):
    """model/NAME.sp with the sign-off header and netlist. A deck that takes $LOW_GAIN runs as
    NAME_low in the low-gain step and writes $RUN.data, and gm.sp sweeps over +/-$DC_SPAN."""
    text = (DECKS / f"{name}.sp").read_text()
    for token, value in (("$SIGNOFF_HEADER", env["SIGNOFF_HEADER"]),
                         ("$SIGNOFF_NETLIST", env["SIGNOFF_NETLIST"]),
                         ("$ROOT", str(ROOT)),
                         ("$LOW_GAIN", "1" if low_gain else "0"),
                         ("$DC_SPAN", f"{LOW_GM_SWEEP_VOLTS if low_gain else GM_SWEEP_VOLTS:g}"),
                         ("$RUN", run_name(name, low_gain))):
        text = text.replace(token, value)
    return text


def run_deck(name, folder, env, low_gain=False):
    """Run model/NAME.sp in the run folder and return its printed figures."""
    run = run_name(name, low_gain)
    deck = folder / f"{run}.sp"
    deck.write_text(deck_text(name, env, low_gain))
    log = folder / f"{run}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, env=env)
    text = log.read_text()
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|.*simulation interrupted|.*aborted)", line, re.I)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{run}.sp failed (exit {result.returncode}): "
                         f"{errors[0].strip() if errors else 'see ' + log.name}")
    return printed(text, run)


# DECKS
# The decks of one corner are independent, so they run side by side, longest first, one ngspice
# thread each. A fault's corners run one after another, and the model sets the faults' time.
DECK_RUNS = [("quad", False), ("ifpath", False), ("chain", True), ("chain", False),
             ("gm_steps_low", False), ("gm_tones_low", False), ("gm", False), ("gm", True)]
DECK_WORKERS = 4
started = {}  # (deck, low_gain) -> its run


def start(folder, env, pool):
    """Start every deck of the corner in the pool."""
    started.clear()
    started.update({(name, low_gain): pool.submit(run_deck, name, folder, env, low_gain)
                    for name, low_gain in DECK_RUNS})


def deck(name, folder, env, low_gain=False):
    """The figures of one deck, from its started run where there is one."""
    run = started.get((name, low_gain))
    return run.result() if run else run_deck(name, folder, env, low_gain)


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

def rf_response(folder, run):
    """From RUN_ac.data and RUN_noise.data of gm.sp: h_in and G at 2.4 GHz, and the noise of the
    transconductor and of the source at the LO harmonics' sidebands."""
    ac = read_table(folder / f"{run}_ac.data", ["frequency", "vpin", "ydiff"])
    at_rf = np.argmin(np.abs(ac["frequency"] - RF_FREQ))
    h_in = float(ac["vpin"][at_rf])
    g_rf = float(ac["ydiff"][at_rf]) / h_in

    noise = read_table(folder / f"{run}_noise.data", ["frequency", "onoise_spectrum"])
    rf_noise = model.Bands(dict(zip(noise["frequency"], noise["onoise_spectrum"] ** 2)), LO_FREQ, IF_FREQ)
    rf_source = model.Bands(dict(zip(ac["frequency"], model.source_noise(ac["ydiff"]))), LO_FREQ, IF_FREQ)
    return h_in, g_rf, rf_noise, rf_source


def transconductor(folder, figures):
    dc = read_table(folder / "gm_dc.data", ["vin", "idiff"])
    inside = np.abs(dc["vin"]) <= GM_FIT_VOLTS + 1e-9
    coefficients = model.fit_odd(dc["vin"][inside], dc["idiff"][inside], (1, 3, 5))
    h_in, g_rf, rf_noise, rf_source = rf_response(folder, "gm")

    # The dc sweep gives the shape and the ac run the gain at 2.4 GHz.
    scale = g_rf / coefficients[1]
    stage = model.Stage("transconductor", {k: c * scale for k, c in coefficients.items()},
                        clip=2 * figures["sink_ua"] * 1e-6 * scale,
                        fitted_to=float(np.max(np.abs(dc["vin"]))))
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


# LOW-GAIN STEP FITS

def transconductor_low(folder):
    """The low step's gain at 2.4 GHz and its noise, from gm.sp in that step. The dc transfer is
    fitted too, for its slope beside the gain at 2.4 GHz."""
    dc = read_table(folder / "gm_low_dc.data", ["vin", "idiff"])
    span = min(-float(np.min(dc["vin"])), float(np.max(dc["vin"])))
    if span < LOW_GM_SWEEP_VOLTS - 1e-3:
        raise BenchError(f"gm_low_dc.data spans +/-{span:.3g} V, less than +/-{LOW_GM_SWEEP_VOLTS} V")
    inside = np.abs(dc["vin"]) <= LOW_GM_FIT_VOLTS + 1e-9
    g_dc = model.fit_odd(dc["vin"][inside], dc["idiff"][inside], (1, 3, 5))[1]
    h_in, g_rf, rf_noise, rf_source = rf_response(folder, "gm_low")
    return g_rf, g_dc, h_in, rf_noise, rf_source


def tones_low(folder):
    """a3/a1 of the low step's transconductor from its two-tone run, the worse side."""
    data_time, data = measure.read_data(folder / "gm_tones_low.data", ["vrf", "idiff"])
    first, second = LOW_TONES
    products = (2 * first - second, 2 * second - first)
    vrf = {freq: measure.tone(data_time, data["vrf"], freq, *LOW_TONES_WINDOW) for freq in LOW_TONES}
    idiff = {freq: measure.tone(data_time, data["idiff"], freq, *LOW_TONES_WINDOW)
             for freq in (*LOW_TONES, *products)}
    return model.two_tone_r3(vrf[first], vrf[second], idiff[first], idiff[second],
                             idiff[products[0]], idiff[products[1]])


def steps_low(folder):
    """The low step's transconductor from its stepped 2.4 GHz run, fitted up to the first step
    compressed by more than LOW_FIT_DROP_DB, and h_in of its first step."""
    data_time, data = measure.read_data(folder / "gm_steps_low.data", ["vsrc", "vrf", "idiff"])
    amplitudes, gains = [], []
    for step in range(LOW_STEP_COUNT):
        window = ((step + 1) * LOW_STEP_LENGTH - LOW_STEP_WINDOW, (step + 1) * LOW_STEP_LENGTH)
        vrf = abs(measure.tone(data_time, data["vrf"], RF_FREQ, *window))
        amplitudes.append(vrf)
        gains.append(abs(measure.tone(data_time, data["idiff"], RF_FREQ, *window)) / vrf)
        if step == 0:
            h_in = vrf / abs(measure.tone(data_time, data["vsrc"], RF_FREQ, *window))
    drops = 20 * np.log10(np.array(gains) / gains[0])
    beyond = np.flatnonzero(drops < -LOW_FIT_DROP_DB)
    if beyond.size == 0:
        raise ValueError(f"the transconductor compresses by only {-drops.min():.2f} dB at the top "
                         f"step, not {LOW_FIT_DROP_DB} dB")
    count = beyond[0] + 1
    coefficients = model.fit_describing(amplitudes[:count], gains[:count], (1, 3, 5, 7))
    stage = model.Stage("transconductor, low-gain step", coefficients, fitted_to=amplitudes[count - 1])
    return stage, h_in


# BENCH

def chain(folder, run):
    """Amplitudes of the RF and IF voltages and currents in a whole-chain run."""
    data_time, data = measure.read_data(folder / f"{run}.data", ["vrf", "vif", "irf", "iif"])
    vrf, irf = (abs(measure.tone(data_time, data[name], RF_FREQ, *CHAIN_WINDOW)) for name in ("vrf", "irf"))
    iif, vif = (abs(measure.tone(data_time, data[name], IF_FREQ, *CHAIN_WINDOW)) for name in ("iif", "vif"))
    return vrf, irf, iif, vif


def fit(folder, env):
    """Every block run of the main step at the corner that the environment names, the model's
    figures, the parameters for the sweeps, and what the low-gain step shares with the main step."""
    sinks = {}
    figures = deck("gm", folder, env)
    sinks["gm"] = sink_current(figures, "gm")
    gm_stage, h_in, rf_noise, rf_source = transconductor(folder, figures)

    sinks["quad"] = sink_current(deck("quad", folder, env), "quad")
    quad_stage, v_lo, residue, sensitivity = quad(folder)

    figures = deck("ifpath", folder, env)
    sinks["ifpath"] = sink_current(figures, "ifpath")
    if_stage, z_if, response, v_switch, noise_blocks = if_path(folder, figures)

    stages = [gm_stage, quad_stage, if_stage]
    always = ("xload", "xifbuf")
    if_noise = sum(density for block, density in noise_blocks.items() if block in always)
    crossing_noise = sum(density for block, density in noise_blocks.items() if block not in always)
    share = model.switch_share(v_switch, v_lo)
    noise = {"switch_noise": crossing_noise, "switch_share": share, "if_noise": if_noise}

    result = {
        "cg_db": 20 * math.log10(model.cascade_gain(stages)),
        "iip3_dbm": model.iip3_dbm(stages, h_in),
        "p1db_dbm": model.p1db_dbm(stages, h_in),
        "nf_ssb_db": model.nf_ssb_db(transimpedance=quad_stage.gain * if_stage.gain,
                                     rf_noise=rf_noise, rf_source=rf_source, **noise),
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
    sinks["chain"] = sink_current(deck("chain", folder, env), "chain")
    vrf, irf, iif, vif = chain(folder, "chain")
    chain_db = float(measure.db20(vif / vrf))
    result["chain_cg_db"] = chain_db
    result["cg_error_db"] = abs(result["cg_db"] - chain_db)
    result["chain_g_ms"] = irf / vrf * 1e3
    result["chain_quad_gain"] = iif / irf
    result["chain_z_if_ohm"] = vif / iif
    parameters = {"stages": stages, "h_in": h_in, "response": response}
    shared = {"quad": quad_stage, "if_path": if_stage, "noise": noise}
    return result, parameters, sinks, shared


def compression_low(steps_stage, h_in, quad_stage, if_stage):
    """P1dB of the low-gain step, and the transconductor's output there, which the quad run's top
    step must reach: the quad has not been fitted beyond it."""
    p1db = model.p1db_dbm([steps_stage, quad_stage, if_stage], h_in)
    amplitude = model.pin_amplitude(p1db, h_in)
    output = amplitude * steps_stage.large_signal_gain(amplitude)
    if output > quad_stage.fitted_to:
        raise ValueError(f"the quad run's top step, {quad_stage.fitted_to * 1e3:.4g} mA, falls short "
                         f"of the transconductor's {output * 1e3:.4g} mA at the 1 dB point")
    return p1db, output


def fit_low(folder, env, shared):
    """The low-gain step's figures, each from the runs that it needs alone, with the sink current
    of every run that printed one and the reason for every figure left out."""
    quad_stage, if_stage = shared["quad"], shared["if_path"]
    figures, sinks, failures = {}, {}, []

    # Any error here, a slip in this code too, costs the low step's figures alone.
    def attempt(what, compute):
        try:
            return compute()
        except Exception as error:
            failures.append(f"{what}: {error}" if isinstance(error, (BenchError, ValueError))
                            else f"{what}: {type(error).__name__}: {error}")
            return None

    def run(name, low_gain=False):
        label = run_name(name, low_gain)
        sinks[label] = sink_current(deck(name, folder, env, low_gain), label)

    def gm_run():
        run("gm", low_gain=True)
        return transconductor_low(folder)

    def tones_run():
        run("gm_tones_low")
        return tones_low(folder)

    def steps_run():
        run("gm_steps_low")
        return steps_low(folder)

    def chain_run():
        run("chain", low_gain=True)
        return chain(folder, "chain_low")

    # RUNS
    gm = attempt("gm_low.sp", gm_run)
    r3 = attempt("gm_tones_low.sp", tones_run)
    steps = attempt("gm_steps_low.sp", steps_run)
    transistors = attempt("chain_low.sp", chain_run)

    # FIGURES
    def figure(name, needs, compute):
        missing = [label for label, part in needs.items() if part is None]
        if missing:
            failures.append(f"{name} is left out, without {' or '.join(missing)}")
            return
        value = attempt(name, compute)
        if value is None:
            return
        if not math.isfinite(value):
            failures.append(f"{name} is {value}")
            return
        figures[name] = float(value)

    transimpedance = quad_stage.gain * if_stage.gain
    g_low, g_dc, h_in, rf_noise, rf_source = gm if gm else (None,) * 5
    compressed = attempt("p1db_low_dbm", lambda: compression_low(*steps, quad_stage, if_stage)) if steps else None

    def iip3_stages():
        return [model.Stage("transconductor, low-gain step", {1: g_low, 3: r3 * g_low}), quad_stage, if_stage]

    def cg_low():
        return 20 * math.log10(g_low * transimpedance)

    def chain_db():
        vrf, _, _, vif = transistors
        return float(measure.db20(vif / vrf))

    gm_needs = {"gm_low.sp": gm}
    figure("cg_low_db", gm_needs, cg_low)
    figure("iip3_low_dbm", {"gm_low.sp": gm, "gm_tones_low.sp": r3}, lambda: model.iip3_dbm(iip3_stages(), h_in))
    figure("p1db_low_dbm", {"gm_steps_low.sp": steps, "its compression fit": compressed}, lambda: compressed[0])
    figure("nf_ssb_low_db", gm_needs, lambda: model.nf_ssb_db(
        transimpedance=transimpedance, rf_noise=rf_noise, rf_source=rf_source, **shared["noise"]))
    figure("chain_cg_low_db", {"chain_low.sp": transistors}, chain_db)
    figure("cg_error_low_db", {"gm_low.sp": gm, "chain_low.sp": transistors}, lambda: abs(cg_low() - chain_db()))
    figure("g_low_ms", gm_needs, lambda: g_low * 1e3)
    figure("g_dc_low_ms", gm_needs, lambda: g_dc * 1e3)
    figure("p1db_gm_low_ma", {"gm_steps_low.sp": steps, "its compression fit": compressed},
           lambda: compressed[1] * 1e3)
    figure("quad_top_ma", {}, lambda: quad_stage.fitted_to * 1e3)
    return figures, sinks, failures


def main(argv=None):
    env = dict(os.environ)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not env.get(name):
            print(f"tomix.fit: {name} is not set; run this as the model bench", file=sys.stderr)
            return 1
    folder = Path(env["SIGNOFF_DIR"])
    # The started runs belong to this corner alone, so they are dropped whichever way it ends.
    try:
        with ThreadPoolExecutor(DECK_WORKERS) as pool:
            start(folder, env, pool)
            try:
                result, parameters, sinks, shared = fit(folder, env)
            except (BenchError, ValueError, KeyError) as error:
                print(f"tomix.fit: {error}", file=sys.stderr)
                return 1

            # A low-step figure that cannot be computed fails its own row only.
            low, low_sinks, failures = fit_low(folder, env, shared)
    finally:
        started.clear()
    for failure in failures:
        print(f"tomix.fit: low-gain step: {failure}", file=sys.stderr)
    figures = {**result, **low, "sink_ua": worst_sink({**sinks, **low_sinks})}

    try:
        where = {"corner": env.get("SIGNOFF_CORNER", ""), "vdd": float(env["SIGNOFF_VDD"]),
                 "temp": float(env["SIGNOFF_TEMP"])}
        sweeps.save(folder / "model.json", {**figures, **where}, **parameters)
    except (ValueError, KeyError) as error:
        print(f"tomix.fit: {error}", file=sys.stderr)
        return 1
    return measure.print_figures(figures, "tomix.fit")


if __name__ == "__main__":
    sys.exit(main())
