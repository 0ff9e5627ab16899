import math
import sys

import numpy as np

STEP_SPREAD = 1e-6  # of the step
EDGE_TOLERANCE = 1e-6  # of the step
PERIOD_TOLERANCE = 1e-3  # of a period


# DATA FILES

def read_columns(path, names):
    """Named columns of a table whose first line holds the names, as {name: array}."""
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None

    header = lines[0].split() if lines else []
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)} (columns are {' '.join(header)})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise ValueError(f"{path}, line {number}: {len(fields)} values where {len(header)} are expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    data = np.array(rows)
    if not np.isfinite(data).all():
        raise ValueError(f"{path}: the data holds a value that is not finite")
    return {name: data[:, header.index(name)] for name in dict.fromkeys([header[0], *names])}


def read_data(path, names):
    columns = read_columns(path, names)
    if next(iter(columns)) != "time":
        raise ValueError(f"{path}: the first line must name the columns, starting with time")
    time = columns.pop("time")
    try:
        time_step(time)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return time, {name: columns[name] for name in names}


def print_figures(figures, program):
    """Print 'name = value' lines, or say which figure is not finite and return 1."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{program}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def time_step(time):
    if len(time) < 2:
        raise ValueError("at least 2 time points are needed")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if not step > 0:
        raise ValueError("time does not increase")

    # ngspice writes 9 significant digits by default, which is exact only for a round step
    # such as 1 ps. Other steps need set numdgt=15 in the deck.
    steps = np.diff(time)
    spread = (steps.max() - steps.min()) / step
    if spread > STEP_SPREAD:
        raise ValueError(f"the time step is not uniform (spread {spread:.2g} of the step); "
                         "run linearize and write enough digits")
    return step


def _window(time, start, stop):
    step = time_step(time)
    if not stop > start:
        raise ValueError(f"window from {start:.6g} s to {stop:.6g} s is empty")

    # Rows on an edge can land a hair either side, because linearize accumulates its step.
    first = math.ceil((start - time[0]) / step - EDGE_TOLERANCE)
    end = math.ceil((stop - time[0]) / step - EDGE_TOLERANCE)
    if first < 0 or end > len(time):
        raise ValueError(f"window from {start:.6g} s to {stop:.6g} s lies outside the data "
                         f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    return slice(first, end), step


# TONES AND LEVELS

def tone(time, x, freq, start, stop):
    rows, step = _window(time, start, stop)
    periods = (rows.stop - rows.start) * step * freq
    if round(periods) < 1 or abs(periods - round(periods)) > PERIOD_TOLERANCE:
        raise ValueError(f"window from {start:.6g} s to {stop:.6g} s holds {periods:.4f} periods "
                         f"of {freq:.6g} Hz, not a whole number")
    phase = np.exp(-2j * np.pi * freq * time[rows])
    return complex(2 * np.mean(np.asarray(x)[rows] * phase))


def db20(x):
    return 20 * np.log10(np.abs(x))


def dbm(v_peak, r_ohm):
    return 10 * np.log10(np.abs(v_peak) ** 2 / (2 * r_ohm) / 1e-3)


# FIGURES

def conversion_ratio(time, x_rf, x_if, f_rf, f_if, start, stop):
    """IF amplitude over RF amplitude, of voltages or of currents."""
    rf_amplitude = abs(tone(time, x_rf, f_rf, start, stop))
    if_amplitude = abs(tone(time, x_if, f_if, start, stop))
    if rf_amplitude == 0:
        raise ValueError(f"no RF tone at {f_rf:.6g} Hz")
    return if_amplitude / rf_amplitude


def conversion_gain_db(time, v_rf, v_if, f_rf, f_if, start, stop):
    return float(db20(conversion_ratio(time, v_rf, v_if, f_rf, f_if, start, stop)))


def average_power_mw(time, v_supply, i_supply, start, stop):
    rows, _ = _window(time, start, stop)
    power = -np.mean(np.asarray(v_supply)[rows] * np.asarray(i_supply)[rows]) * 1e3
    if power < 0:
        raise ValueError(f"average power is {power:.4g} mW; the supply current must be given "
                         "as ngspice reports it, negative when the source delivers power")
    return float(power)


def iip3_dbm(p_in_dbm, *, fund_100, im3_120, fund_80, im3_60):
    amplitudes = {"fund_100": fund_100, "im3_120": im3_120, "fund_80": fund_80, "im3_60": im3_60}
    for name, value in amplitudes.items():
        if not value > 0:
            raise ValueError(f"{name} must be a positive amplitude, got {value}")

    high_side = p_in_dbm + db20(fund_100 / im3_120) / 2
    low_side = p_in_dbm + db20(fund_80 / im3_60) / 2
    return float(min(high_side, low_side))


def compression_point(steps):
    """From (input dBm, gain dB) steps in rising order, the input at which the gain has fallen
    1 dB below the first step's, interpolated between the steps either side."""
    if len(steps) < 2:
        raise ValueError(f"{len(steps)} input steps, at least 2 are needed")
    levels = [pin for pin, _ in steps]
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise ValueError("the input steps do not rise")
    reference = steps[0][1]
    figures = {}
    for pin, gain in steps:
        name = f"gain_{abs(round(pin))}_db" if round(pin) <= 0 else f"gain_plus_{round(pin)}_db"
        if name in figures:
            raise ValueError(f"two input steps round to {round(pin)} dBm")
        figures[name] = gain
    for (pin_a, gain_a), (pin_b, gain_b) in zip(steps, steps[1:]):
        drop_a, drop_b = gain_a - reference, gain_b - reference
        if drop_a > -1 >= drop_b:
            figures["p1db_dbm"] = pin_a + (pin_b - pin_a) * (-1 - drop_a) / (drop_b - drop_a)
            return figures
    raise ValueError(f"the gain never falls 1 dB below {reference:.3f} dB up to {levels[-1]:.1f} dBm")


# EDGES AND SETTLING

def crossings(time, level):
    """Times at which level rises through zero and falls below it, interpolated between rows."""
    level = np.asarray(level)
    high = level >= 0
    rows = np.flatnonzero(high[:-1] != high[1:])
    fraction = -level[rows] / (level[rows + 1] - level[rows])
    times = time[rows] + fraction * (time[rows + 1] - time[rows])
    rising = high[rows + 1]
    return times[rising], times[~rising]


def enable_time(time, v_en, vdd):
    rises, falls = crossings(time, np.asarray(v_en) - np.asarray(vdd) / 2)
    if rises.size == 0:
        raise ValueError("EN never rises through vdd/2")
    later = falls[falls > rises[0]]
    if later.size:
        raise ValueError(f"EN falls below vdd/2 again at {later[0] * 1e9:.3f} ns")
    return float(rises[0])


def window_starts(time, start, width, stop=None):
    """Starts of the whole windows of width from start that fit in the data, and by stop."""
    step = time_step(time)
    count = 0
    while True:
        end = start + (count + 1) * width
        if math.ceil((end - time[0]) / step - EDGE_TOLERANCE) > len(time):
            break
        if stop is not None and end > stop + EDGE_TOLERANCE * step:
            break
        count += 1
    return [start + k * width for k in range(count)]


def window_amplitudes(time, x, freq, start, width, stop=None):
    return np.array([abs(tone(time, x, freq, first, first + width))
                     for first in window_starts(time, start, width, stop)])


def window_ratios(time, x_in, x_out, f_in, f_out, start, width, stop=None):
    """Output amplitude over input amplitude in each window, as conversion_ratio."""
    return np.array([conversion_ratio(time, x_in, x_out, f_in, f_out, first, first + width)
                     for first in window_starts(time, start, width, stop)])


def settled_windows(values, tolerance_db):
    """Windows up to the first from which every later one lies within tolerance_db of the last.
    Only the last window settles where nothing does, so the count is then all of them."""
    values = np.asarray(values, dtype=float)
    final = values[-1]
    if not final > 0:
        raise ValueError("the final window's amplitude is zero")
    ratio = values / final
    limit = 10 ** (tolerance_db / 20)
    unsettled = np.flatnonzero((ratio > limit) | (ratio < 1 / limit))
    return int(unsettled[-1] + 2 if unsettled.size else 1)


def wake_time_ns(time, v_en, v_if, f_if, vdd, window_ns=10, tolerance_db=1):
    t_en = enable_time(time, v_en, vdd)
    amplitudes = window_amplitudes(time, v_if, f_if, t_en, window_ns * 1e-9)
    if len(amplitudes) < 3:
        raise ValueError(f"{len(amplitudes)} windows of {window_ns} ns fit after EN rises, "
                         "at least 3 are needed")
    return float(settled_windows(amplitudes, tolerance_db) * window_ns)


def burst_end(time, envelope):
    """Time at which a burst's envelope falls through the middle of its two levels."""
    envelope = np.asarray(envelope)
    rises, falls = crossings(time, envelope - (envelope.max() + envelope.min()) / 2)
    if len(falls) != 1 or len(rises):
        raise ValueError(f"the burst's envelope must fall once, it falls {len(falls)} and rises "
                         f"{len(rises)} times")
    return float(falls[0])


def step_settling(time, v_gain, v_if, f_if, vdd, window_ns, tolerance_db, windows):
    """Settling of the IF amplitude after GAIN falls (into the low-gain step) and after it rises
    again (back to the main step), in windows of window_ns from each edge, as
    {"low": (settle_ns, final amplitude), "main": ...}. Each phase must hold at least windows
    windows, so that an unsettled phase reads longer than the limit it is held to."""
    rises, falls = crossings(time, np.asarray(v_gain) - np.asarray(vdd) / 2)
    if len(falls) != 1 or len(rises) != 1:
        raise ValueError(f"GAIN falls {len(falls)} and rises {len(rises)} times through vdd/2, "
                         "once each is needed")
    if rises[0] < falls[0]:
        raise ValueError("GAIN rises before it falls, the run must start in the main step")

    width = window_ns * 1e-9
    phases = {"low": (falls[0], rises[0]), "main": (rises[0], None)}
    result = {}
    for step, (start, stop) in phases.items():
        amplitudes = window_amplitudes(time, v_if, f_if, start, width, stop)
        if len(amplitudes) < windows:
            raise ValueError(f"{len(amplitudes)} windows of {window_ns} ns fit in the {step} step's "
                             f"phase, at least {windows} are needed")
        result[step] = (float(settled_windows(amplitudes, tolerance_db) * window_ns), float(amplitudes[-1]))
    return result
