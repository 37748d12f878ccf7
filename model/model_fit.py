"""Fits and figures of the transconductor model: transfer law, noise, corner
frequency, offset statistics and harmonic distortion."""
import math

import numpy as np
from scipy.optimize import curve_fit


class FitError(Exception):
    pass


def _vectors(*arrays, least=2):
    result = []
    for array in arrays:
        values = np.asarray(array, dtype=float)
        if values.ndim != 1 or len(values) < least:
            raise FitError(f"need at least {least} points, got {values.shape}")
        if not np.all(np.isfinite(values)):
            raise FitError("input holds a value that is not finite")
        result.append(values)
    if len({len(values) for values in result}) != 1:
        raise FitError("inputs differ in length")
    return result


def transfer_law(volts, gm, vlin, cubic, quintic=0.0):
    u = np.asarray(volts) / vlin
    return gm * vlin * np.tanh(u + cubic * u ** 3 + quintic * u ** 5)


def fit_transfer(volts, amperes, gm, span):
    """Fits vlin, cubic and quintic of i = gm vlin tanh(u + cubic u^3 + quintic u^5),
    u = v / vlin, with the small-signal gm held, by least squares over |v| <= span.
    Returns the three and the rms error in percent of the largest current there."""
    volts, amperes = _vectors(volts, amperes, least=8)
    if gm <= 0:
        raise FitError(f"gm must be positive, got {gm}")
    if span <= 0:
        raise FitError(f"span must be positive, got {span}")
    inside = np.abs(volts) <= span
    # the measured input falls a little short of the swept source, so the
    # sweep only has to reach 95% of the span
    if inside.sum() < 8 or volts.min() > -0.95 * span or volts.max() < 0.95 * span:
        raise FitError(f"the sweep does not cover +-{span:g} V")
    volts, amperes = volts[inside], amperes[inside]
    if np.any(np.diff(volts) <= 0):
        raise FitError("the sweep is not increasing")
    if np.corrcoef(volts, amperes)[0, 1] < 0.9:
        raise FitError("the current does not follow the input")

    # in units of the largest current, which keeps the solver's tolerances
    # meaningful for nanoamperes; the start is the largest current over gm.
    # cubic and quintic stay positive, so the law stays monotonic
    size = np.max(np.abs(amperes))
    start = (size / gm, 0.1, 0.0)
    try:
        (vlin, cubic, quintic), _ = curve_fit(lambda v, vl, c3, c5: transfer_law(v, gm / size, vl, c3, c5),
                                              volts, amperes / size, p0=start,
                                              bounds=([1e-3, 0.0, 0.0], [10.0, 10.0, 100.0]), maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise FitError(f"transfer fit failed: {error}") from None
    error = transfer_law(volts, gm, vlin, cubic, quintic) - amperes
    rms_pct = 100 * math.sqrt(np.mean(error ** 2)) / size
    return {"vlin": float(vlin), "cubic": float(cubic), "quintic": float(quintic), "rms_pct": float(rms_pct)}


def fit_noise(frequency, density):
    """Fits S(f) = white + flicker / f to a noise density in V/sqrt(Hz), each point
    weighted by its own size. Returns white in V^2/Hz and flicker in V^2 (at 1 Hz)."""
    frequency, density = _vectors(frequency, density, least=4)
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise FitError("frequencies and densities must be positive")
    if frequency.max() < 100 * frequency.min():
        raise FitError("the noise sweep spans less than two decades")
    power = density ** 2
    rows = np.column_stack([1 / power, 1 / (frequency * power)])
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(power), rcond=None)
    if white <= 0:
        raise FitError(f"no white floor in the noise (fitted {white:g} V^2/Hz)")
    return {"white": float(white), "flicker": float(max(flicker, 0.0))}


def f3db(frequency, gain_db, reference_hz=20.0):
    """The first falling -3 dB frequency relative to the gain at reference_hz,
    interpolated in log frequency."""
    frequency, gain_db = _vectors(frequency, gain_db, least=3)
    if np.any(np.diff(frequency) <= 0):
        raise FitError("frequencies are not increasing")
    if not frequency[0] <= reference_hz <= frequency[-1]:
        raise FitError(f"no gain at {reference_hz} Hz")
    log_f = np.log10(frequency)
    reference = np.interp(math.log10(reference_hz), log_f, gain_db)
    relative = gain_db - reference + 3.0
    start = np.searchsorted(frequency, reference_hz)
    for k in range(max(start, 1), len(frequency)):
        if relative[k - 1] >= 0 > relative[k]:
            share = relative[k - 1] / (relative[k - 1] - relative[k])
            return float(10 ** (log_f[k - 1] + share * (log_f[k] - log_f[k - 1])))
    raise FitError("the gain never falls 3 dB below its low-frequency value")


def front_stage(frequency, gain, impedance, load_farads, reference_hz=100.0):
    """The front stage as a gain behind a differential output resistance, from
    its complex gain and differential output impedance with load_farads on each
    output. The pole is the -3 dB frequency of the gain, so any lag of the
    stage itself is carried by the output capacitance that is returned."""
    frequency, gain_real, gain_imag, impedance_real = _vectors(
        frequency, np.real(gain), np.imag(gain), np.real(impedance), least=3)
    if load_farads < 0:
        raise FitError(f"load must not be negative, got {load_farads:g} F")
    if np.any(np.diff(frequency) <= 0):
        raise FitError("frequencies are not increasing")
    if not frequency[0] <= reference_hz <= frequency[-1]:
        raise FitError(f"no gain at {reference_hz} Hz")
    magnitude = np.hypot(gain_real, gain_imag)
    if np.any(magnitude <= 0):
        raise FitError("the gain has a zero")
    log_reference = math.log10(reference_hz)
    low_gain = float(10 ** np.interp(log_reference, np.log10(frequency), np.log10(magnitude)))

    # 1/|A|^2 is linear in f^2 for one pole, so the crossing is interpolated
    # there; in dB over log f a 20-per-decade sweep reads it 0.4% low
    loss = (low_gain / magnitude) ** 2
    start = int(np.searchsorted(frequency, reference_hz))
    pole = None
    for k in range(max(start, 1), len(frequency)):
        if loss[k - 1] <= 2 < loss[k]:
            share = (2 - loss[k - 1]) / (loss[k] - loss[k - 1])
            pole = math.sqrt(frequency[k - 1] ** 2 + share * (frequency[k] ** 2 - frequency[k - 1] ** 2))
            break
    if pole is None:
        raise FitError("the gain never falls 3 dB below its low-frequency value")
    rout = float(np.interp(log_reference, np.log10(frequency), impedance_real))
    if rout <= 0:
        raise FitError(f"output resistance is {rout:g} Ohm")

    # two outputs in series see half the capacitance of each
    cout = 1 / (math.pi * pole * rout) - load_farads
    if cout < 0:
        raise FitError(f"the pole at {pole:g} Hz is above what rout and the load allow")
    return {"gain": low_gain, "rout": rout, "cout": cout, "pole": pole}


def bypass_split(gain, impedance, source_ohms):
    """The bypass switch and the off stage's load across the outputs in direct
    mode, from the low-frequency gain from a differential source of source_ohms
    per side and the differential impedance at the outputs with the source
    shorted. The source, both switches and the load form a divider, so the
    impedance over the gain is the series resistance."""
    if not 0 < gain < 1:
        raise FitError(f"bypass gain {gain:g} is not between 0 and 1")
    if impedance <= 0 or source_ohms <= 0:
        raise FitError("impedance and source must be positive")
    series = impedance / gain
    rbypass = (series - 2 * source_ohms) / 2
    if rbypass <= 0:
        raise FitError(f"bypass switch of {rbypass:g} Ohm")
    return {"rbypass": rbypass, "roff": gain * series / (1 - gain)}


def error_pct(model, reference):
    if reference <= 0 or model <= 0:
        raise FitError("corner frequencies must be positive")
    return 100.0 * abs(model - reference) / reference


def offset_statistics(values):
    values, = _vectors(values, least=3)
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return {"mean": mean, "sigma": sigma, "count": len(values),
            "low": mean - 3 * sigma, "high": mean + 3 * sigma}


def thd(times, values, fundamental_hz, harmonics=9):
    """Total harmonic distortion (ratio) of a waveform sampled evenly over a whole
    number of periods of the fundamental."""
    times, values = _vectors(times, values, least=16)
    steps = np.diff(times)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * np.mean(steps):
        raise FitError("samples are not evenly spaced")
    span = len(times) * np.mean(steps)
    periods = span * fundamental_hz
    if periods < 1 or abs(periods - round(periods)) > 1e-3:
        raise FitError(f"the record holds {periods:.4f} periods, not a whole number")
    periods = int(round(periods))
    if (harmonics + 1) * periods >= len(values) // 2:
        raise FitError("too few samples for the harmonics asked")
    spectrum = np.abs(np.fft.rfft(values - np.mean(values)))
    first = spectrum[periods]
    if first <= 0:
        raise FitError("no fundamental")
    rest = spectrum[[periods * k for k in range(2, harmonics + 1)]]
    return float(math.sqrt(np.sum(rest ** 2)) / first)


def crossing(amplitudes, values, level):
    """The first amplitude at which values rise through level, interpolated in
    log-log, or None when they never do."""
    amplitudes, values = _vectors(amplitudes, values)
    if np.any(np.diff(amplitudes) <= 0) or np.any(amplitudes <= 0) or np.any(values <= 0):
        raise FitError("amplitudes must increase and values be positive")
    if values[0] >= level:
        raise FitError(f"already at {values[0]:g} at the smallest amplitude, above {level:g}")
    for k in range(1, len(values)):
        if values[k - 1] < level <= values[k]:
            share = math.log(level / values[k - 1]) / math.log(values[k] / values[k - 1])
            return float(math.exp(math.log(amplitudes[k - 1]) + share * math.log(amplitudes[k] / amplitudes[k - 1])))
    return None
