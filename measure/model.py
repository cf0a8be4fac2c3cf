import math

import numpy as np
from scipy import optimize

CAPACITOR_MODELS = ("cap_cmim",)


def value_at(frequency, vector, target):
    """Complex value of a swept vector at one frequency, interpolated over log f."""
    frequency = np.asarray(frequency, float)
    if not frequency[0] <= target <= frequency[-1]:
        raise ValueError(f"{target} Hz lies outside the sweep")
    x = np.log10(frequency)
    vector = np.asarray(vector, complex)
    return complex(np.interp(np.log10(target), x, vector.real), np.interp(np.log10(target), x, vector.imag))


def pole_from_phase(frequency, transadmittance, at=1e3):
    """Single pole that gives a transconductance its measured lag at one frequency."""
    y = value_at(frequency, transadmittance, at)
    if y.real <= 0:
        raise ValueError(f"the transconductance at {at:g} Hz is not positive ({y:.3g})")
    lag = -math.atan2(y.imag, y.real)
    if lag <= 0:
        raise ValueError(f"the transconductance leads at {at:g} Hz ({math.degrees(-lag):.4f} deg)")
    return at / math.tan(lag)


def capacitance(frequency, admittance, at=1e3):
    """Conductance and capacitance of an admittance at one frequency."""
    y = value_at(frequency, admittance, at)
    return y.real, y.imag / (2 * math.pi * at)


def linear_range(difference, current, gm, span=0.012):
    """Linear range V_L of the tanh, gm V_L tanh(v / V_L), that fits the transfer best within +-span."""
    difference, current = np.asarray(difference, float), np.asarray(current, float)
    if gm <= 0:
        raise ValueError("gm must be positive")
    near = np.abs(difference) <= span
    if difference[0] > -span or difference[-1] < span or np.count_nonzero(near) < 9:
        raise ValueError(f"the sweep does not cover +-{span * 1e3:g} mV with 9 points")
    x = difference[near]
    y = current[near] - np.interp(0.0, difference, current)
    if np.polyfit(x, y, 1)[0] <= 0:
        raise ValueError("the output current does not rise with the input")

    # The sinks of a folded cascode clip the output before the pair's own
    # tanh does, so a fit over the signal's span weighs both.
    def misfit(log_range):
        return float(np.sum((y - gm * math.exp(log_range) * np.tanh(x / math.exp(log_range))) ** 2))

    low, high = math.log(1e-3), math.log(1.0)
    best = optimize.minimize_scalar(misfit, bounds=(low, high), method="bounded", options={"xatol": 1e-6})
    if not best.success or best.x > high - 0.01 or best.x < low + 0.01:
        raise ValueError("the transfer does not compress like a tanh within the span")
    return math.exp(best.x)


def read_tones(text):
    """Frequency and complex gain of each 'tone F RE IM' line that the model sweep prints."""
    tones = []
    for line in text.splitlines():
        if not line.startswith("tone"):
            continue
        words = line.split()
        if len(words) != 4:
            raise ValueError(f"garbled tone line: {line!r}")
        try:
            hz, real, imaginary = (float(word) for word in words[1:])
        except ValueError:
            raise ValueError(f"garbled tone line: {line!r}") from None
        if not all(math.isfinite(value) for value in (hz, real, imaginary)) or hz <= 0:
            raise ValueError(f"tone line out of range: {line!r}")
        tones.append((hz, complex(real, imaginary)))
    if len(tones) < 15:
        raise ValueError(f"the model sweep printed {len(tones)} tones, fewer than 15")
    tones.sort()
    frequency = np.array([hz for hz, _ in tones])
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the model sweep printed a tone twice")
    return frequency, np.array([gain for _, gain in tones])


def max_error_db(model_frequency, model_gain, frequency, gain):
    """Largest magnitude difference of the model from the reference at the model's tones, and where."""
    model_frequency = np.asarray(model_frequency, float)
    level = 20 * np.log10(np.abs(np.asarray(gain, complex)))
    reference = np.interp(np.log10(model_frequency), np.log10(np.asarray(frequency, float)), level)
    if model_frequency[0] < frequency[0] or model_frequency[-1] > frequency[-1]:
        raise ValueError("the model's tones lie outside the reference sweep")
    error = 20 * np.log10(np.abs(np.asarray(model_gain, complex))) - reference
    worst = int(np.argmax(np.abs(error)))
    return float(abs(error[worst])), float(model_frequency[worst]), float(error[worst])


def bandpass_fit(frequency, gain):
    """Centre, Q and peak gain of the band-pass H = K (s/w0Q) / (1 + s/w0Q + s^2/w0^2) closest to the points."""
    s = 2j * np.pi * np.asarray(frequency, float)
    gain = np.asarray(gain, complex)

    # H (1 + a1 s + a2 s^2) = b1 s, linear in a1, a2 and b1
    columns = np.stack([-s * gain, -s**2 * gain, s], axis=1)
    matrix = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([gain.real, gain.imag])
    (a1, a2, b1), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if a1 <= 0 or a2 <= 0:
        raise ValueError("the points do not describe a band-pass")
    return 1 / (2 * math.pi * math.sqrt(a2)), math.sqrt(a2) / a1, b1 / a1


def node_capacitors(netlist, cell, nodes):
    """Capacitors of one subcircuit with a terminal on any of the nodes: (name, plus, minus, rest)."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    inside = False
    found = None
    capacitors = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            found = set(words[2:])
            continue
        if inside and keyword.startswith(".ends"):
            break
        if not inside:
            continue

        element = keyword[0]
        if element == "c" and len(words) >= 4:
            plus, minus, rest = words[1], words[2], " ".join(words[3:])
        elif element == "x" and len(words) >= 4 and words[3].lower() in CAPACITOR_MODELS:
            plus, minus, rest = words[1], words[2], " ".join(words[3:])
        else:
            continue
        if plus in nodes or minus in nodes:
            capacitors.append((words[0], plus, minus, rest))

    if found is None:
        raise ValueError(f"the netlist has no subcircuit {cell}")
    missing = [node for node in nodes if node not in found]
    if missing:
        raise ValueError(f"{cell} has no port {', '.join(missing)}")
    for node in nodes:
        if not any(node in (plus, minus) for _, plus, minus, _ in capacitors):
            raise ValueError(f"{cell} has no capacitor on {node}")
    return capacitors



def bias_scale(parameters, code):
    """Every OTA bias against code 16: (30 + code) of 46 units, and code_offset units that the code does not scale."""
    offset = parameters["code_offset"]
    return (30 + offset + code) / (46 + offset)


def linear_response(frequency, parameters, code=16, enabled=False):
    """Node B over the shunt voltage for the model's equations, small signal, at a code."""
    s = 2j * np.pi * np.asarray(frequency, float)
    scale = bias_scale(parameters, code)
    p = parameters

    def lag(name):
        return 1 / (1 + s / (2 * np.pi * scale * p[name]))

    admittance_a = s * p["c_a"] + scale * p["go_a"]
    admittance_b = s * p["c_b_enabled" if enabled else "c_b"] + scale * (p["go_b"] + p["gm3"] * lag("pole3"))
    loop = scale * p["gm2"] * lag("pole2") * scale * p["gm1"] * lag("pole1") / admittance_a
    return scale * p["gin"] * lag("pole_in") / (admittance_b + loop)


def centre_hz(parameters, code, low, high, tones=31):
    """Centre of the band-pass fit to the model's small-signal response at a code, over tones from low to high at code 16."""
    frequency = bias_scale(parameters, code) * np.geomspace(low, high, tones)
    return bandpass_fit(frequency, linear_response(frequency, parameters, code))[0]


def read_parameters(text):
    """Parameters of a model file, one 'name value' pair a line, # for comments."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise ValueError(f"unreadable parameter line: {line!r}")
        values[words[0]] = float(words[1])
    return values
