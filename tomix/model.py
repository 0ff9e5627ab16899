import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0  # K, noise figure reference
SOURCE_OHM = 100.0  # differential, 50 ohm per side
IF_LOAD_OHM = 1000.0
LO_HARMONICS = (1, 3, 5)
P1DB_SEARCH_DBM = (-40.0, 10.0)


# POLYNOMIALS

def least_squares(basis, values, orders, max_residual, what):
    """Coefficients by order, failing when the fit is singular or misses a point by more than
    max_residual of the largest value."""
    if basis.shape[0] <= len(orders):
        raise ValueError(f"{basis.shape[0]} points cannot fit {len(orders)} coefficients")
    coefficients, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < len(orders):
        raise ValueError("the fit is singular")
    residual = np.max(np.abs(basis @ coefficients - values)) / np.max(np.abs(values))
    if not residual <= max_residual:
        raise ValueError(f"the fit misses by {residual:.2g} of {what}, more than {max_residual:.2g}")
    return dict(zip(orders, coefficients))


def fit_odd(x, y, orders=(1, 3, 5), max_residual=1e-3):
    """y = sum c_k x^k over odd k"""
    x = np.asarray(x, dtype=float)
    if len(x) != len(y):
        raise ValueError("x and y differ in length")
    basis = np.column_stack([x ** k for k in orders])
    return least_squares(basis, np.asarray(y, dtype=float), orders, max_residual, "full scale")


def describing_factor(order):
    """Share of A^k that an odd power k puts into the fundamental: 3/4 for k = 3, 5/8 for k = 5."""
    return math.comb(order, (order - 1) // 2) / 2 ** (order - 1)


def fit_describing(amplitudes, gains, orders=(1, 3), max_residual=1e-2):
    """gain(A) = sum c_k d_k A^(k-1), from the fundamental gain measured at several amplitudes"""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if len(amplitudes) != len(gains):
        raise ValueError("amplitudes and gains differ in length")
    basis = np.column_stack([describing_factor(k) * amplitudes ** (k - 1) for k in orders])
    return least_squares(basis, np.asarray(gains, dtype=float), orders, max_residual, "the gain")


def polynomial(coefficients, x):
    return sum(c * np.asarray(x) ** k for k, c in coefficients.items())


PHASES = 2 * np.pi * (np.arange(256) + 0.5) / 256  # one period, for averages over a sinusoid


def fundamental_gain(transfer, amplitude):
    """Fundamental out over amplitude in, for a memoryless transfer driven by A sin(theta)."""
    if amplitude <= 0:
        raise ValueError("the amplitude must be positive")
    out = transfer(amplitude * np.sin(PHASES))
    return float(2 * np.mean(out * np.sin(PHASES)) / amplitude)


# STAGES

@dataclass
class Stage:
    """One block as a memoryless odd polynomial of its input amplitude, optionally clipped."""
    name: str
    coefficients: dict
    clip: float = math.inf  # output limit, class-A
    fitted_to: float = math.inf  # largest input amplitude that the fit saw

    @property
    def gain(self):
        return self.coefficients[1]

    @property
    def r3(self):
        """a3 / a1"""
        return self.coefficients.get(3, 0.0) / self.coefficients[1]

    def transfer(self, x):
        return np.clip(polynomial(self.coefficients, x), -self.clip, self.clip)

    def check_range(self, amplitude, what=""):
        if amplitude > self.fitted_to * 1.05:
            raise ValueError(f"{self.name}: {what}{amplitude:.4g} lies beyond the fitted range "
                             f"({self.fitted_to:.4g})")

    def large_signal_gain(self, amplitude):
        self.check_range(amplitude)
        return fundamental_gain(self.transfer, amplitude)

    def small_signal_gain(self, blocker):
        """Gain for a weak tone beside a blocker of amplitude B: the mean slope over the blocker's period."""
        self.check_range(blocker, "blocker ")
        x = blocker * np.sin(PHASES)
        slope = sum(k * c * x ** (k - 1) for k, c in self.coefficients.items())
        slope = np.where(np.abs(polynomial(self.coefficients, x)) < self.clip, slope, 0.0)
        return float(np.mean(slope))


# CASCADE

def cascade_gain(stages):
    return math.prod(stage.gain for stage in stages)


def cascade_r3(stages):
    """a3/a1 of a chain: each stage's a3/a1 times the squared gain ahead of it."""
    total = 0.0
    gain_ahead = 1.0
    for stage in stages:
        total += stage.r3 * gain_ahead ** 2
        gain_ahead *= stage.gain
    return total


def ip3_amplitude(r3):
    """Input amplitude at which the third-order product would equal the fundamental."""
    if r3 == 0:
        raise ValueError("the chain has no third-order term")
    return math.sqrt(4 / (3 * abs(r3)))


def two_tone_r3(v_first, v_second, first, second, low_product, high_product):
    """a3/a1 of a stage from one two-tone run, as phasors: its input at the two tones, its output
    at the two tones and at 2 f1 - f2 and 2 f2 - f1. The worse side sets the size. The sign is
    that of IM3 against the tones, since IM3 x conj(F1)^2 x F2 is a3 a1^3 times a positive number
    for a memoryless cubic. A product within 20 degrees of quadrature has no sign."""
    amplitude = abs(v_first) * abs(v_second)
    if not amplitude > 0 or not abs(first) > 0 or not abs(second) > 0:
        raise ValueError("the two-tone run holds no tone at its input or output")
    sides = [(low_product, first, second), (high_product, second, first)]
    product, near, far = max(sides, key=lambda side: abs(side[0]) / abs(side[1]))
    phase = product * np.conj(near) ** 2 * far
    if abs(phase.real) < math.sin(math.radians(20)) * abs(phase):
        raise ValueError(f"the third-order product lies {np.degrees(np.angle(phase)):.0f} degrees "
                         "from the tones, too near quadrature for a sign")
    return math.copysign(4 / 3 * abs(product) / (abs(near) * amplitude), phase.real)


def cascade_fundamental(stages, amplitude):
    level = amplitude
    for stage in stages:
        level *= stage.large_signal_gain(level)
    return level


# SOURCE

def available_dbm(pin_amplitude, h_in):
    """Available power of a 100 ohm source that puts this differential amplitude on the pins.
    h_in is pin voltage over the source's open-circuit voltage."""
    open_circuit = pin_amplitude / h_in
    return 10 * math.log10(open_circuit ** 2 / (8 * SOURCE_OHM) / 1e-3)


def pin_amplitude(p_dbm, h_in):
    return h_in * math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (p_dbm / 10))


# FIGURES

def iip3_dbm(stages, h_in):
    return available_dbm(ip3_amplitude(cascade_r3(stages)), h_in)


def compression_db(stages, h_in, p_dbm):
    amplitude = pin_amplitude(p_dbm, h_in)
    return 20 * math.log10(cascade_fundamental(stages, amplitude) / amplitude / cascade_gain(stages))


def p1db_dbm(stages, h_in, search=P1DB_SEARCH_DBM, step=1.0, tolerance=1e-3):
    """Input power at which the fundamental falls 1 dB below its small-signal gain. The scan
    rises in steps, and shorter ones near the end of a stage's fitted range, so no stage is
    driven past that range before the chain compresses."""
    low, stop = search
    if compression_db(stages, h_in, low) < -1:
        raise ValueError(f"the chain is already compressed by 1 dB at {low} dBm")
    while True:
        high = low + step
        if high > stop:
            raise ValueError(f"the chain does not compress by 1 dB up to {stop} dBm")
        try:
            compressed = compression_db(stages, h_in, high) <= -1
        except ValueError as error:
            if step < tolerance:
                raise ValueError(f"the chain does not compress by 1 dB within the fitted range: {error}") from None
            step /= 2
            continue
        if compressed:
            break
        low = high
    while high - low > tolerance:
        middle = (low + high) / 2
        if compression_db(stages, h_in, middle) > -1:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def desensitisation_db(stages, h_in, blocker_dbm, if_rejection=1.0):
    """Loss of small-signal gain beside a blocker. The blocker reaches the last stage scaled by
    if_rejection, the IF path's response at the blocker's IF over that at 100 MHz."""
    level = pin_amplitude(blocker_dbm, h_in)
    gain = 1.0
    for index, stage in enumerate(stages):
        if index == len(stages) - 1:
            level *= if_rejection
        gain *= stage.small_signal_gain(level)
        level *= stage.large_signal_gain(level)
    return 20 * math.log10(gain / cascade_gain(stages))


def worst_desensitisation_db(stages, h_in, blocker_dbm, rejections):
    """The larger loss over the blocker's possible IFs, one IF rejection each."""
    return min(desensitisation_db(stages, h_in, blocker_dbm, rejection) for rejection in rejections)


# NOISE

def source_noise(admittance):
    """Output noise current density (A^2/Hz) of the 100 ohm source at T0, from its transfer
    admittance: output current over open-circuit source voltage."""
    return 4 * BOLTZMANN * T0 * SOURCE_OHM * np.abs(admittance) ** 2


def harmonic_weight(order):
    """Conversion of the band at the LO harmonic k, against the fundamental, for a square LO."""
    return 1 / order


def nf_ssb_db(*, transimpedance, rf_noise, rf_source, switch_noise, switch_share, if_noise):
    """SSB noise figure at the IF output.

    transimpedance: IF volts per RF amp at DP/DN through quad and IF path (c1 z1)
    rf_noise, rf_source: {frequency: A^2/Hz} at DP/DN of the transconductor's own noise and of
        the source, at each LO harmonic k f_LO -/+ f_IF
    switch_noise: V^2/Hz at the IF output with the quad held at its crossing
    switch_share: part of the LO period that the quad spends near the crossing
    if_noise: V^2/Hz at the IF output from load and followers
    """
    folded = 0.0
    signal_band = None
    for order, (low, high) in sorted(rf_noise.bands().items()):
        weight = (harmonic_weight(order) * transimpedance) ** 2
        for freq in (low, high):
            folded += weight * (rf_noise[freq] + rf_source[freq])
        if order == 1:
            signal_band = low
    if signal_band is None:
        raise ValueError("no noise at the LO fundamental")
    total = folded + switch_share * switch_noise + if_noise
    source = transimpedance ** 2 * rf_source[signal_band]
    return 10 * math.log10(total / source)


class Bands(dict):
    """Noise densities by frequency at k f_LO -/+ f_IF."""

    def __init__(self, densities, f_lo, f_if, orders=LO_HARMONICS):
        super().__init__()
        self.pairs = {}
        for order in orders:
            pair = (order * f_lo - f_if, order * f_lo + f_if)
            for freq in pair:
                matches = [value for key, value in densities.items() if abs(key - freq) < 1e3]
                if len(matches) != 1:
                    raise ValueError(f"no noise point at {freq:.6g} Hz")
                self[freq] = float(matches[0])
            self.pairs[order] = pair

    def bands(self):
        return self.pairs


def switch_share(v_switch, v_lo):
    """Part of a sinusoidal LO period of amplitude v_lo spent within +/- v_switch of the crossing."""
    if v_lo <= 0 or v_switch <= 0:
        raise ValueError("the LO amplitude and the switching voltage must be positive")
    return 2 / math.pi * math.asin(min(1.0, v_switch / v_lo))


# LO FEEDTHROUGH

def lo_feedthrough_dbm(residue, sensitivity, imbalance):
    """Worst-case sum of the balanced residue (V) and the sensitivity (V/A) times a dc imbalance (A)."""
    return 10 * math.log10((abs(residue) + abs(sensitivity) * imbalance) ** 2 / (2 * IF_LOAD_OHM) / 1e-3)
