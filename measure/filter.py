import numpy as np
from scipy.signal import windows


def _log_interpolate(frequency, level, target, index):
    """Frequency where level crosses target between samples index and index + 1."""
    f1, f2 = np.log10(frequency[index]), np.log10(frequency[index + 1])
    l1, l2 = level[index], level[index + 1]
    return 10 ** (f1 + (target - l1) * (f2 - f1) / (l2 - l1))


def peak(frequency, magnitude):
    """Centre frequency and peak magnitude of a band-pass response, refined by a parabola in dB over log f."""
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise and be positive")
    if np.any(magnitude <= 0):
        raise ValueError("magnitudes must be positive")

    level = 20 * np.log10(magnitude)
    top = int(np.argmax(level))
    if top in (0, len(level) - 1):
        raise ValueError("the peak lies at the edge of the sweep")

    x = np.log10(frequency[top - 1:top + 2])
    a, b, c = np.polyfit(x, level[top - 1:top + 2], 2)
    centre = -b / (2 * a)
    return 10 ** centre, 10 ** (np.polyval([a, b, c], centre) / 20)


def q_factor(frequency, magnitude):
    """Centre frequency over the -3 dB bandwidth."""
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    centre, top = peak(frequency, magnitude)
    level = 20 * np.log10(magnitude / top) + 3.0103

    below = np.nonzero((frequency < centre) & (level < 0))[0]
    above = np.nonzero((frequency > centre) & (level < 0))[0]
    if not len(below) or not len(above):
        raise ValueError("the sweep does not reach 3 dB below the peak on both sides")
    low = _log_interpolate(frequency, level, 0, below[-1])
    high = _log_interpolate(frequency, level, 0, above[0] - 1)
    return centre / (high - low)


def gain_at(frequency, magnitude, target):
    """Magnitude at one frequency, interpolated in dB over log f."""
    frequency = np.asarray(frequency, float)
    if not frequency[0] <= target <= frequency[-1]:
        raise ValueError(f"{target} Hz lies outside the sweep")
    level = 20 * np.log10(np.asarray(magnitude, float))
    return 10 ** (np.interp(np.log10(target), np.log10(frequency), level) / 20)


def code_span(codes, centres, middle=16):
    """Centre at the lowest and highest code against the middle code, and the largest step between adjacent codes, in %.

    A centre that could not be measured is NaN, and so is every figure that needs it.
    """
    codes, centres = np.asarray(codes, float), np.asarray(centres, float)
    if len(codes) != len(centres) or len(codes) < 3:
        raise ValueError("one centre for each of at least three codes is needed")
    if np.any(codes != np.arange(len(codes))):
        raise ValueError("the codes must run from 0 upward in steps of one")
    if not 0 < middle < len(codes) - 1:
        raise ValueError(f"code {middle} is not inside the sweep")
    if np.any(centres <= 0) or np.any(np.isinf(centres)):
        raise ValueError("centres must be positive and finite, or NaN where missing")

    reference = centres[middle]
    low = 100 * (reference - centres[0]) / reference
    high = 100 * (centres[-1] - reference) / reference
    step = 100 * np.max(np.abs(np.diff(centres))) / reference
    return low, high, step


def thd_dbc(time, signal, fundamental, periods, harmonics=9):
    """THD of the last whole periods of a transient, resampled evenly, in dB below the fundamental."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise")
    start = time[-1] - periods / fundamental
    if start < time[0]:
        raise ValueError("the transient is shorter than the record")

    points = 64 * periods * (harmonics + 1)
    even = np.linspace(start, time[-1], points, endpoint=False)
    record = np.interp(even, time, signal)
    record -= record.mean()
    spectrum = np.abs(np.fft.rfft(record * windows.blackmanharris(points, sym=False))) ** 2

    def power(order):
        bin_ = order * periods
        return spectrum[bin_ - 4:bin_ + 5].sum()

    distortion = sum(power(order) for order in range(2, harmonics + 1))
    return 10 * np.log10(distortion / power(1))
