import numpy as np

from .errors import MeasureError


class Margin(tuple):
    """(pm_deg, f_unity) with the number of unity-gain crossings as .count."""

    def __new__(cls, pm_deg, f_unity, count):
        margin = super().__new__(cls, (pm_deg, f_unity))
        margin.count = count
        return margin

    @property
    def pm_deg(self):
        return self[0]

    @property
    def f_unity(self):
        return self[1]


def unwrapped_phase(phase_deg):
    phase = np.degrees(np.unwrap(np.radians(phase_deg)))

    # The range (-360, 180] is wider than a turn. A low-frequency phase already in it
    # is kept as written (-200 stays -200), and only one outside it is moved in.
    start = phase[0]
    if start > 180.0:
        turns = np.ceil((start - 180.0) / 360.0)
    elif start <= -360.0:
        turns = -(np.floor((-360.0 - start) / 360.0) + 1.0)
    else:
        turns = 0.0
    return phase - 360.0 * turns


def phase_margin(freq, mag, phase_deg):
    freq = np.asarray(freq, dtype=float)
    mag = np.asarray(mag, dtype=float)
    phase_deg = np.asarray(phase_deg, dtype=float)

    # INPUT CHECKS
    if freq.ndim != 1 or not freq.shape == mag.shape == phase_deg.shape:
        raise MeasureError(
            f"frequency, magnitude and phase must be 1-D of one length, "
            f"got {freq.shape}, {mag.shape}, {phase_deg.shape}")
    if len(freq) < 2:
        raise MeasureError(f"loop gain needs at least 2 points, got {len(freq)}")
    for name, values in (("frequency", freq), ("magnitude", mag), ("phase", phase_deg)):
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"loop gain {name} holds a NaN or an infinite value")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("loop gain frequency must be positive and increasing")
    if np.any(mag <= 0):
        raise MeasureError("loop gain magnitude must be positive (linear |T|, not dB)")

    # UNITY CROSSINGS
    x = np.log10(freq)
    y = np.log10(mag)
    above = y >= 0
    index = np.flatnonzero(above[:-1] != above[1:])
    if len(index) == 0:
        raise MeasureError(
            f"|T| never crosses unity between {freq[0]:.4g} and {freq[-1]:.4g} Hz "
            f"(range {mag.min():.4g} to {mag.max():.4g})")

    last = index[-1]
    x_unity = x[last] - y[last] * (x[last + 1] - x[last]) / (y[last + 1] - y[last])
    phase = np.interp(x_unity, x, unwrapped_phase(phase_deg))

    # A phase that has risen above 0 at crossover comes from a pole in the right half-plane of the
    # opened loop (or from an inverted sign), where a Bode margin means nothing.
    if phase > 0.0:
        raise MeasureError(
            f"phase at crossover is {phase:.1f} degrees, above 0: the opened loop has an unstable "
            f"pole or the wrong sign, and the phase margin does not apply")
    return Margin(float(180.0 + phase), float(10.0 ** x_unity), len(index))


def conditional_gains(freq, mag, phase_deg):
    """|T| in dB at each crossing of -180 degrees below the last unity-gain crossing."""
    margin = phase_margin(freq, mag, phase_deg)
    x = np.log10(np.asarray(freq, dtype=float))
    gain_db = 20.0 * np.log10(np.asarray(mag, dtype=float))
    phase = unwrapped_phase(np.asarray(phase_deg, dtype=float)) + 180.0

    # A crossing is kept where the phase passes -180 between two points below unity gain.
    x_unity = np.log10(margin.f_unity)
    gains = []
    for index in np.flatnonzero(np.sign(phase[:-1]) * np.sign(phase[1:]) < 0):
        fraction = phase[index] / (phase[index] - phase[index + 1])
        x_cross = x[index] + fraction * (x[index + 1] - x[index])
        if x_cross < x_unity:
            gains.append(float(gain_db[index] + fraction * (gain_db[index + 1] - gain_db[index])))
    return gains
