import importlib.util
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import model, spice

ROOT = Path(__file__).resolve().parent.parent

# typical parameters at code 16, rounded
PARAMETERS = {
    "gm1": 6.6e-8, "gm2": 2.6e-7, "gm3": 1.65e-8, "gin": 1.7e-7, "go_a": 4e-11, "go_b": 1.8e-10,
    "c_a": 2.0e-11, "c_b": 2.02e-11, "c_b_enabled": 2.03e-11,
    "pole1": 1.6e5, "pole2": 6.5e5, "pole3": 2.7e5, "pole_in": 1.7e6,
    "range1": 0.0325, "range2": 0.0375, "range3": 0.030, "range_in": 0.032, "code_offset": 0.0,
}

# the 10 kHz core at three times the tails on 0.3 of the capacitance
PARAMETERS_10K = dict(PARAMETERS, gm1=2.0e-7, gm2=7.9e-7, gm3=5.3e-8, gin=5.1e-7, go_a=1.2e-10, go_b=7e-10,
                      c_a=6.3e-12, c_b=6.4e-12, c_b_enabled=6.4e-12, pole1=1.2e6, pole2=4.0e6, pole3=1.5e6,
                      pole_in=5.0e6)


def bench():
    """benches/model.py as a module, for its channels' settings."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def biquad(frequency, centre=1000.0, quality=8.0, gain=10.0):
    s = 2j * np.pi * np.asarray(frequency, float)
    w0 = 2 * np.pi * centre
    return gain * (w0 / quality) * s / (s**2 + s * w0 / quality + w0**2)


def linear_response(frequency, p):
    """Node B over the shunt voltage for the model's equations, small signal."""
    s = 2j * np.pi * np.asarray(frequency, float)

    def lag(name):
        return 1 / (1 + s / (2 * np.pi * p[name]))

    admittance_a = s * p["c_a"] + p["go_a"]
    admittance_b = s * p["c_b"] + p["go_b"] + p["gm3"] * lag("pole3")
    return p["gin"] * lag("pole_in") / (admittance_b + p["gm2"] * lag("pole2") * p["gm1"] * lag("pole1") / admittance_a)


# SWEPT VALUES
def test_pole_from_phase_recovers_a_single_pole():
    frequency = np.logspace(2, 7, 201)
    y = 6e-8 / (1 + 1j * frequency / 1.6e5)
    assert model.pole_from_phase(frequency, y) == pytest.approx(1.6e5, rel=1e-3)
    assert model.pole_from_phase(frequency, 6e-8 / (1 + 1j * frequency / 3.2e5)) == pytest.approx(3.2e5, rel=1e-3)


def test_pole_from_phase_refuses_a_lead_or_a_negative_gm():
    frequency = np.logspace(2, 7, 201)
    with pytest.raises(ValueError):
        model.pole_from_phase(frequency, 6e-8 * (1 + 1j * frequency / 1.6e5))
    with pytest.raises(ValueError):
        model.pole_from_phase(frequency, -6e-8 / (1 + 1j * frequency / 1.6e5))


def test_capacitance_and_conductance_of_an_admittance():
    frequency = np.logspace(2, 7, 201)
    conductance, capacitance = model.capacitance(frequency, 2e-10 + 2j * np.pi * frequency * 20e-12)
    assert capacitance == pytest.approx(20e-12, rel=1e-3)
    assert conductance == pytest.approx(2e-10, rel=1e-3)


def test_value_outside_the_sweep_fails():
    with pytest.raises(ValueError):
        model.value_at(np.logspace(3, 4, 11), np.ones(11), 500)


def test_linear_range_of_a_tanh_pair():
    difference = np.linspace(-0.05, 0.05, 201)
    assert model.linear_range(difference, 6e-8 * 0.0325 * np.tanh(difference / 0.0325), 6e-8) == pytest.approx(0.0325, rel=0.02)
    assert model.linear_range(difference, 6e-8 * 0.065 * np.tanh(difference / 0.065), 6e-8) == pytest.approx(0.065, rel=0.02)


def test_linear_range_weighs_the_clipping_within_the_span():
    difference = np.linspace(-0.05, 0.05, 201)
    clean = 6e-8 * 0.063 * np.tanh(difference / 0.063)
    clipped = np.clip(clean, -6e-8 * 0.008, 6e-8 * 0.008)
    assert model.linear_range(difference, clean, 6e-8) == pytest.approx(0.063, rel=0.02)
    assert model.linear_range(difference, clipped, 6e-8) < 0.03


def test_linear_range_needs_a_rising_compressing_current_and_a_wide_sweep():
    difference = np.linspace(-0.05, 0.05, 201)
    with pytest.raises(ValueError):
        model.linear_range(difference, -np.tanh(difference / 0.03), 1e-8)
    with pytest.raises(ValueError):
        model.linear_range(difference, np.sinh(difference / 0.03), 1e-8)
    with pytest.raises(ValueError):
        model.linear_range(np.linspace(-0.005, 0.005, 11), np.linspace(-1, 1, 11), 1e-8)


# TONES AND THE COMPARISON
def tone_lines(frequency, gain):
    return "\n".join(f"tone {hz:.6f} {g.real:.9e} {g.imag:.9e}" for hz, g in zip(frequency, gain))


def test_read_tones_sorts_and_parses():
    frequency = np.geomspace(500, 2000, 16)
    text = "VCD info\n" + tone_lines(frequency[::-1], biquad(frequency[::-1])) + "\nmodel_sweep.sv:59: $finish\n"
    read_frequency, gain = model.read_tones(text)
    assert np.allclose(read_frequency, frequency, rtol=1e-6)
    assert np.allclose(gain, biquad(frequency), rtol=1e-6)


@pytest.mark.parametrize("garbled", ["tone 1000 1.0", "tone 1000 nan 1.0", "tone 1000 1.0 x", "tone -5 1.0 1.0"])
def test_a_garbled_tone_fails(garbled):
    frequency = np.geomspace(500, 2000, 16)
    with pytest.raises(ValueError):
        model.read_tones(tone_lines(frequency, biquad(frequency)) + "\n" + garbled)


def test_too_few_tones_fail():
    frequency = np.geomspace(500, 2000, 14)
    with pytest.raises(ValueError):
        model.read_tones(tone_lines(frequency, biquad(frequency)))


def test_max_error_finds_the_worst_tone_in_both_orders():
    frequency = np.logspace(np.log10(300), np.log10(3000), 1001)
    reference = biquad(frequency)
    tones = np.geomspace(500, 2000, 16)
    for worst, other, sign in ((0, -1, 1), (-1, 0, -1)):
        gain = biquad(tones)
        gain[worst] *= 10 ** (sign * 3 / 20)
        gain[other] *= 10 ** (-sign * 1 / 20)
        error, worst_hz, signed = model.max_error_db(tones, gain, frequency, reference)
        assert error == pytest.approx(3.0, abs=0.01)
        assert worst_hz == pytest.approx(tones[worst])
        assert signed == pytest.approx(3.0 * sign, abs=0.01)


def test_max_error_of_a_factor_of_two():
    frequency = np.logspace(np.log10(300), np.log10(3000), 1001)
    tones = np.geomspace(500, 2000, 16)
    error, _, signed = model.max_error_db(tones, 2 * biquad(tones), frequency, biquad(frequency))
    assert error == pytest.approx(6.02, abs=0.01)
    assert signed > 0


def test_max_error_needs_the_reference_to_cover_the_tones():
    tones = np.geomspace(500, 2000, 16)
    frequency = np.logspace(np.log10(600), np.log10(3000), 101)
    with pytest.raises(ValueError):
        model.max_error_db(tones, biquad(tones), frequency, biquad(frequency))


def test_bandpass_fit_of_a_known_biquad():
    tones = np.geomspace(500, 2000, 31)
    centre, quality, gain = model.bandpass_fit(tones, biquad(tones, 1040.0, 8.4, 10.0))
    assert centre == pytest.approx(1040.0, rel=1e-6)
    assert quality == pytest.approx(8.4, rel=1e-6)
    assert gain == pytest.approx(10.0, rel=1e-6)
    assert model.bandpass_fit(tones, biquad(tones, quality=4.0))[1] == pytest.approx(4.0, rel=1e-6)


def test_bandpass_fit_refuses_an_inverted_response():
    tones = np.geomspace(500, 2000, 31)
    with pytest.raises(ValueError):
        model.bandpass_fit(tones, 1 / biquad(tones))


# THE EQUATIONS AT A CODE
def test_linear_response_at_code_16_is_the_equations():
    frequency = np.geomspace(500, 2000, 31)
    assert np.allclose(model.linear_response(frequency, PARAMETERS), linear_response(frequency, PARAMETERS), rtol=1e-12)


def test_centre_follows_the_dac_scale():
    centre = model.centre_hz(PARAMETERS_10K, 16, 5e3, 20e3)
    assert centre == pytest.approx(1e4, rel=0.05)
    for code in (0, 5, 31):
        assert model.centre_hz(PARAMETERS_10K, code, 5e3, 20e3) == pytest.approx(centre * (30 + code) / 46, rel=1e-9)


@pytest.mark.parametrize("offset", [3.5, -2.0])
def test_centre_follows_the_offset_units(offset):
    parameters = dict(PARAMETERS_10K, code_offset=offset)
    centre = model.centre_hz(parameters, 16, 5e3, 20e3)
    assert centre == pytest.approx(model.centre_hz(PARAMETERS_10K, 16, 5e3, 20e3), rel=1e-9)
    for code in (0, 31):
        expected = centre * (30 + offset + code) / (46 + offset)
        assert model.centre_hz(parameters, code, 5e3, 20e3) == pytest.approx(expected, rel=1e-9)
        assert model.centre_hz(parameters, code, 5e3, 20e3) != pytest.approx(centre * (30 + code) / 46, rel=1e-3)


def test_read_parameters():
    values = model.read_parameters("# generated\ngm1 6.6e-08\n\nc_a 2e-11\n")
    assert values == {"gm1": 6.6e-08, "c_a": 2e-11}
    with pytest.raises(ValueError):
        model.read_parameters("gm1 6.6e-08 nS\n")


@pytest.mark.parametrize("name, tagged", [("max_error_db", "max_error_10k_db"), ("f0_hz", "f0_10k_hz"), ("q", "q_10k"),
                                          ("pole1_khz", "pole1_10k_khz"), ("tail_gm1_na", "tail_gm1_10k_na"),
                                          ("transistor_q", "transistor_q_10k")])
def test_figure_names_of_each_channel(name, tagged):
    module = bench()
    assert module.CHANNEL_1K.figure(name) == name
    assert module.CHANNEL_10K.figure(name) == tagged


# NETLIST AND LOG
NETLIST = """* extracted
.subckt gyrator ib ivcm bpp bpn ap an in_ib vcm vdd vss
X1 ap an cap_cmim l=54.98u w=54.98u
X2 ap vss cap_cmim l=44.72u
+ w=44.72u
X3 x1_tail ap x1_tail x1_tail sg13_lv_pmos w=6u l=4u
Cw0 an ap 7.0e-14
Cw1 an x1_tail 2.8e-14
Cw2 bpp bpn 1e-15
.ends
.subckt other ap an
C1 ap an 1p
.ends
"""


def test_node_capacitors_of_one_cell():
    found = model.node_capacitors(NETLIST, "gyrator", ("ap", "an"))
    assert [name for name, *_ in found] == ["X1", "X2", "Cw0", "Cw1"]
    assert found[1] == ("X2", "ap", "vss", "cap_cmim l=44.72u w=44.72u")


def test_node_capacitors_refuse_a_missing_cell_port_or_capacitor():
    with pytest.raises(ValueError):
        model.node_capacitors(NETLIST, "core", ("ap", "an"))
    with pytest.raises(ValueError):
        model.node_capacitors(NETLIST, "gyrator", ("ap", "am"))
    with pytest.raises(ValueError):
        model.node_capacitors(NETLIST, "gyrator", ("ap", "vcm"))


def test_read_prints():
    text = "v(bpp) = 8.2e-01\nv(xfixture.xchannel.vcm) = 8.1e-01\n"
    values = spice.read_prints(text, ["v(bpp)", "v(xfixture.xchannel.vcm)"])
    assert values == {"v(bpp)": 0.82, "v(xfixture.xchannel.vcm)": 0.81}
    with pytest.raises(ValueError):
        spice.read_prints(text, ["v(bpn)"])
    with pytest.raises(ValueError):
        spice.read_prints("v(bpp) = nope\n", ["v(bpp)"])


# THE MODEL IN ICARUS
def sweep(tmp_path, parameters, tones=5, low=900.0, high=1200.0, settle=25e-3, record=3e-3, step=1000.0):
    path = tmp_path / "parameters.txt"
    path.write_text("# test parameters\n" + "".join(f"{name} {value:.6e}\n" for name, value in parameters.items()))
    program = tmp_path / "sweep.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Pmodel_sweep.TONES={tones}", f"-Pmodel_sweep.LOW_HZ={low}",
                    f"-Pmodel_sweep.HIGH_HZ={high}", "-Pmodel_sweep.AMPLITUDE=1e-5", f"-Pmodel_sweep.SETTLE_S={settle}",
                    f"-Pmodel_sweep.RECORD_S={record}", f"-Pmodel_sweep.STEP_NS={step}", "-o", str(program),
                    str(ROOT / "benches/model_sweep.sv"), str(ROOT / "rtl/channel_model.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(program), f"+model={path}"], capture_output=True, text=True)


def test_model_matches_its_equations(tmp_path):
    done = sweep(tmp_path, PARAMETERS)
    assert done.returncode == 0, done.stdout + done.stderr
    tones = [line.split() for line in done.stdout.splitlines() if line.startswith("tone")]
    assert len(tones) == 5
    for _, hz, real, imaginary in tones:
        gain = complex(float(real), float(imaginary))
        expected = complex(linear_response(float(hz), PARAMETERS))
        assert 20 * math.log10(abs(gain) / abs(expected)) == pytest.approx(0, abs=0.01)
        assert math.degrees(np.angle(gain / expected)) == pytest.approx(0, abs=0.1)


def test_model_of_the_10k_channel_at_its_step(tmp_path):
    # The bench's step for the 10 kHz channel must leave f0 within 0.3% of the equations.
    channel = bench().CHANNEL_10K
    done = sweep(tmp_path, PARAMETERS_10K, tones=15, low=8e3, high=12.5e3, settle=channel.settle_s,
                 record=channel.record_s, step=channel.step_ns)
    assert done.returncode == 0, done.stdout + done.stderr
    frequency, gain = model.read_tones(done.stdout)
    expected = linear_response(frequency, PARAMETERS_10K)
    assert np.allclose(20 * np.log10(np.abs(gain / expected)), 0, atol=0.1)
    centre = model.bandpass_fit(frequency, gain)[0]
    assert centre == pytest.approx(model.bandpass_fit(frequency, expected)[0], rel=3e-3)
    assert centre == pytest.approx(1e4, rel=0.05)


def test_model_refuses_a_missing_or_unknown_parameter(tmp_path):
    missing = dict(PARAMETERS)
    del missing["gm3"]
    done = sweep(tmp_path, missing, tones=2)
    assert done.returncode != 0 or "FATAL" in done.stdout + done.stderr
    assert not any(line.startswith("tone ") for line in done.stdout.splitlines())

    unknown = dict(PARAMETERS, gm4=1e-8)
    done = sweep(tmp_path, unknown, tones=2)
    assert done.returncode != 0 or "FATAL" in done.stdout + done.stderr
    assert not any(line.startswith("tone ") for line in done.stdout.splitlines())


def test_model_takes_a_small_negative_conductance(tmp_path):
    # the 10 kHz core's node A at ff_hot, -0.03 nS at 10 kHz
    parameters = dict(PARAMETERS_10K, go_a=-3e-11)
    done = sweep(tmp_path, parameters, tones=2, low=9e3, high=11e3, settle=2.5e-3, record=1e-3)
    assert done.returncode == 0 and "FATAL" not in done.stdout + done.stderr, done.stdout + done.stderr
    tones = [line.split() for line in done.stdout.splitlines() if line.startswith("tone")]
    for _, hz, real, imaginary in tones:
        expected = complex(linear_response(float(hz), parameters))
        assert abs(complex(float(real), float(imaginary)) / expected) == pytest.approx(1, abs=0.01)


def test_model_refuses_an_undamped_core(tmp_path):
    parameters = dict(PARAMETERS_10K, go_a=-PARAMETERS_10K["gm3"] * PARAMETERS_10K["c_a"] / PARAMETERS_10K["c_b"] * 1.1)
    done = sweep(tmp_path, parameters, tones=2, low=9e3, high=11e3, settle=2.5e-3, record=1e-3)
    assert done.returncode != 0 or "FATAL" in done.stdout + done.stderr
    assert not any(line.startswith("tone ") for line in done.stdout.splitlines())


# THE DOUBLE-SAMPLED READ
HARNESS = """`timescale 1ns/1ps
module read_harness;
  real        vin = 0.0;
  real        va, vb, residual;
  logic [4:0] code = 5'd16;
  logic       strobe = 1'b0, clamp = 1'b1, cmp_en = 1'b1;
  logic       cmp;

  channel_model model (.vin, .code, .strobe, .clamp, .cmp_en, .cmp, .va, .vb);

  always #1000 vin = 1e-3 * $sin(2.0 * 3.141592653589793 * 1000.0 * $realtime * 1e-9);

  task automatic read(input real t1_ns, input bit unclamp);
    #(t1_ns - $realtime);
    if (unclamp) clamp = 1'b0;
    #500000 strobe = 1'b1;
    #15625 strobe = 1'b0;
    clamp = 1'b1;
    #2000 $write("%b", cmp);
  endtask

  initial begin
    #1 if ($value$plusargs("residual=%f", residual)) model.residual = residual;
    $display("rho %.9e", model.correlation(5e-4));
    read(40e6, 1'b1);
    read(41.5e6, 1'b1);
    read(43e6, 1'b0);
    $display("");
    $finish;
  end
endmodule
"""


def quality_factor(p):
    w0 = math.sqrt((p["gm1"] * p["gm2"] + p["go_a"] * (p["gm3"] + p["go_b"])) / (p["c_a"] * p["c_b_enabled"]))
    return w0 / (2 * math.pi), w0 / ((p["gm3"] + p["go_b"]) / p["c_b_enabled"] + p["go_a"] / p["c_a"])


def read_model(tmp_path, parameters, *plusargs):
    path = tmp_path / "parameters.txt"
    path.write_text("".join(f"{name} {value:.6e}\n" for name, value in parameters.items()))
    (tmp_path / "read_harness.sv").write_text(HARNESS)
    program = tmp_path / "read.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(tmp_path / "read_harness.sv"),
                    str(ROOT / "rtl/channel_model.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(program), f"+model={path}", *plusargs], capture_output=True, text=True)


def reads(done):
    assert done.returncode == 0 and "FATAL" not in done.stdout, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    return float(lines[0].split()[1]), lines[1]


def test_read_of_a_leading_output(tmp_path):
    # below f0 node B leads the tone, so V_B at the tone's rise is positive
    gain = complex(linear_response(1000.0, PARAMETERS))
    assert gain.imag > 0
    rho, found = reads(read_model(tmp_path, PARAMETERS))
    assert found == "010"
    centre, quality = quality_factor(PARAMETERS)
    assert rho == pytest.approx(math.exp(-math.pi * centre * 5e-4 / quality) * math.cos(2 * math.pi * centre * 5e-4), rel=1e-6)


@pytest.mark.parametrize("residual, expected", [(0.05, "000"), (-0.05, "111"), (0.002, "010")])
def test_residual_against_both_reads(tmp_path, residual, expected):
    # twice V_B at the tone edge is near 10 mV, so 50 mV of residual ties both reads
    done = read_model(tmp_path, PARAMETERS, f"+residual={residual}")
    assert reads(done)[1] == expected


def test_residual_and_noise_are_read_from_the_file(tmp_path):
    done = read_model(tmp_path, dict(PARAMETERS, residual=-0.05, noise=1e-4, seed=5))
    assert reads(done)[1] == "111"


def test_offset_is_no_longer_a_parameter(tmp_path):
    done = read_model(tmp_path, dict(PARAMETERS, offset=1e-3))
    assert done.returncode != 0 or "FATAL" in done.stdout + done.stderr
    assert "rho" not in done.stdout
