import numpy as np


def double_injection(voltage_forward, voltage_return, current_forward, current_return):
    """Loop gain from a voltage and a current injection at one break point (Middlebrook).

    Each injection gives a ratio of return to forward, and the two combine to the loop
    gain whatever the impedances on either side of the break.
    """
    tv = -np.asarray(voltage_return) / np.asarray(voltage_forward)
    ti = -np.asarray(current_return) / np.asarray(current_forward)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """180 degrees plus the phase of the loop gain where its magnitude first falls through 1."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise ValueError("the loop gain is under 1 at the lowest frequency")
    if abs(np.degrees(np.angle(gain[0]))) > 90:
        raise ValueError("the loop gain at the lowest frequency is not negative feedback")
    crossing = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if not len(crossing):
        raise ValueError("the loop gain never falls through 1")

    index = crossing[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    x = np.log10(frequency[index:index + 2])
    y = np.log10(magnitude[index:index + 2])
    where = x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0])
    return 180 + np.interp(where, x, phase[index:index + 2]), 10 ** where


def weakest(margins):
    """The smallest of several phase margins, with its name."""
    if not margins:
        raise ValueError("no margin to compare")
    name = min(margins, key=margins.get)
    return name, margins[name]
