import numpy as np
import pytest

from measure import filter, loop, table


def biquad(frequency, centre=1000.0, quality=8.0, gain=10.0):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * centre
    return gain * (w0 / quality) * s / (s**2 + s * w0 / quality + w0**2)


# BAND-PASS FIGURES
def test_peak_and_q_of_a_known_biquad():
    frequency = np.logspace(2, 4, 401)
    magnitude = np.abs(biquad(frequency, 1040.0, 8.0, 10.0))
    centre, top = filter.peak(frequency, magnitude)
    assert centre == pytest.approx(1040.0, rel=2e-3)
    assert 20 * np.log10(top) == pytest.approx(20.0, abs=0.01)
    assert filter.q_factor(frequency, magnitude) == pytest.approx(8.0, rel=0.01)


def test_q_tells_a_factor_of_two():
    frequency = np.logspace(2, 4, 401)
    assert filter.q_factor(frequency, np.abs(biquad(frequency, quality=4.0))) == pytest.approx(4.0, rel=0.01)


def test_gain_at_the_tone():
    frequency = np.logspace(2, 4, 401)
    magnitude = np.abs(biquad(frequency, 1000.0, 8.0, 10.0))
    assert filter.gain_at(frequency, magnitude, 1000.0) == pytest.approx(10.0, rel=2e-3)
    with pytest.raises(ValueError):
        filter.gain_at(frequency, magnitude, 20e3)


def test_peak_at_the_sweep_edge_fails():
    frequency = np.logspace(2, 2.5, 50)
    with pytest.raises(ValueError):
        filter.peak(frequency, np.abs(biquad(frequency)))


def test_q_needs_both_skirts():
    frequency = np.logspace(2.9, 3.1, 101)
    with pytest.raises(ValueError):
        filter.q_factor(frequency, np.abs(biquad(frequency, quality=2.0)))


# CENTRE ACROSS THE CODES
def test_code_span_of_centres_that_follow_the_units():
    codes = np.arange(32)
    low, high, step = filter.code_span(codes, 1000.0 * (30 + codes) / 46)
    assert low == pytest.approx(100 * 16 / 46)
    assert high == pytest.approx(100 * 15 / 46)
    assert step == pytest.approx(100 / 46)


def test_code_span_tells_a_compressed_top_and_a_doubled_step():
    codes = np.arange(32)
    centres = 1000.0 * (30 + codes) / 46
    centres[31] = centres[16] * 1.15
    low, high, step = filter.code_span(codes, centres)
    assert high == pytest.approx(15.0)
    assert step == pytest.approx(100 * (60 / 46 - 1.15))
    centres = 1000.0 * (30 + codes) / 46
    centres[9:] += 1000.0 / 46
    assert filter.code_span(codes, centres)[2] == pytest.approx(200 / 47)


def test_code_span_leaves_out_what_a_missing_centre_needs():
    codes = np.arange(32)
    centres = 1000.0 * (30 + codes) / 46
    centres[0] = np.nan
    low, high, step = filter.code_span(codes, centres)
    assert np.isnan(low) and np.isnan(step)
    assert high == pytest.approx(100 * 15 / 46)
    centres[0], centres[31] = 1000.0 * 30 / 46, np.nan
    low, high, step = filter.code_span(codes, centres)
    assert low == pytest.approx(100 * 16 / 46)
    assert np.isnan(high) and np.isnan(step)


@pytest.mark.parametrize("codes, centres", [
    (np.arange(32)[::-1], np.linspace(1200, 700, 32)),
    (np.arange(32), np.r_[np.inf, np.linspace(700, 1300, 31)]),
    (np.delete(np.arange(33), 5), np.linspace(700, 1300, 32)),
    (np.arange(32), np.r_[0.0, np.linspace(700, 1300, 31)]),
    (np.arange(10), np.linspace(700, 1300, 10)),
])
def test_code_span_refuses_a_garbled_sweep(codes, centres):
    with pytest.raises(ValueError):
        filter.code_span(codes, centres)


# DISTORTION
def test_thd_of_a_known_harmonic():
    time = np.linspace(0, 0.03, 30001)
    signal = 0.01 * np.sin(2 * np.pi * 1000 * time) + 0.01 * 10 ** (-46 / 20) * np.sin(2 * np.pi * 2000 * time + 0.3)
    assert filter.thd_dbc(time, signal, 1000.0, 10) == pytest.approx(-46.0, abs=0.1)


def test_thd_adds_harmonics_in_power():
    time = np.linspace(0, 0.03, 30001)
    third = 10 ** (-50 / 20)
    signal = np.sin(2 * np.pi * 1000 * time) + third * np.sin(2 * np.pi * 3000 * time) + third * np.sin(2 * np.pi * 5000 * time)
    assert filter.thd_dbc(time, signal, 1000.0, 10) == pytest.approx(-50 + 10 * np.log10(2), abs=0.1)


def test_thd_needs_the_whole_record():
    time = np.linspace(0, 0.005, 5001)
    with pytest.raises(ValueError):
        filter.thd_dbc(time, np.sin(2 * np.pi * 1000 * time), 1000.0, 10)


# LOOP GAIN
def single_pole_loop(frequency, dc_gain=1000.0, pole=10.0, second=None):
    s = 2j * np.pi * frequency
    gain = dc_gain / (1 + s / (2 * np.pi * pole))
    if second:
        gain = gain / (1 + s / (2 * np.pi * second))
    return gain


def break_point(gain, driver, load):
    """Both injections at a break between a driver (Thevenin -gain * v_load behind its impedance) and a load."""
    # voltage injection of 1 V toward the load: v_load = v_driver + 1, v_driver = -gain v_load - driver v_load / load
    v_load = 1 / (1 + gain + driver / load)
    v_driver = v_load - 1
    # current injection of 1 A into the joined node
    v = 1 / ((1 + gain) / driver + 1 / load)
    i_load = v / load
    i_out_of_driver = -(1 + gain) * v / driver
    return v_load, v_driver, i_load, i_out_of_driver


def test_double_injection_recovers_the_loop_with_any_impedances():
    frequency = np.logspace(0, 6, 601)
    gain = single_pole_loop(frequency)
    for driver, load in ((1e3, 1e9), (1e9, 1e3), (1e6, 1e6)):
        found = loop.double_injection(*break_point(gain, driver, load))
        assert np.allclose(found, gain * load / (driver + load), rtol=1e-9)


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(0, 7, 1401)
    gain = single_pole_loop(frequency, 1000.0, 10.0, 10e3)
    margin, crossing = loop.phase_margin(frequency, gain)
    exact_crossing = 10e3 * np.sqrt((np.sqrt(1 + 4 * (1000 * 10 / 10e3) ** 2) - 1) / 2)
    assert crossing == pytest.approx(exact_crossing, rel=0.01)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(crossing / 10) + np.arctan(crossing / 10e3)), abs=0.3)


def test_phase_margin_refuses_positive_feedback_and_no_crossing():
    frequency = np.logspace(0, 6, 601)
    with pytest.raises(ValueError):
        loop.phase_margin(frequency, -single_pole_loop(frequency))
    with pytest.raises(ValueError):
        loop.phase_margin(frequency, single_pole_loop(frequency, 0.5))


@pytest.mark.parametrize("margins", [{"node_a": 62.0, "node_b": 48.0}, {"node_b": 48.0, "node_a": 62.0}])
def test_weakest_margin_in_both_orders(margins):
    assert loop.weakest(margins) == ("node_b", 48.0)


# TABLES
def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("frequency mag\n1.0e+02 1.0\n2.0e+02 2.0\n3.0e+02 3.5\n")
    columns = table.read_table(path, ["frequency", "mag"])
    assert list(columns["mag"]) == [1.0, 2.0, 3.5]


def test_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        table.read_table(tmp_path / "none.txt", ["frequency"])


@pytest.mark.parametrize("text, names", [
    ("frequency mag\n1.0e+02 1.0\n2.0e+02 nan\n3.0e+02 3.0\n", ["frequency", "mag"]),
    ("frequency mag\n1.0e+02 1.0\n2.0e+02\n3.0e+02 3.0\n", ["frequency", "mag"]),
    ("frequency mag\n1.0e+02 1.0\n2.0e+02 x1\n3.0e+02 3.0\n", ["frequency", "mag"]),
    ("frequency mag\n1 1\n2 2\n3 3\n", ["frequency", "phase"]),
])
def test_table_refuses_a_garbled_file(tmp_path, text, names):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        table.read_table(path, names)


def test_report_refuses_a_non_number(capsys):
    table.report(q=8.0)
    assert capsys.readouterr().out == "q = 8\n"
    with pytest.raises(ValueError):
        table.report(q=float("nan"))
