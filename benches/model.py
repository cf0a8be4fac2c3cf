"""Model bench: block benches for the model's parameters, the model's tone sweep in Icarus, and the transistors' .ac."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import filter, model, spice, table  # noqa: E402

TONES = 31
LOW_HZ, HIGH_HZ = 500.0, 2000.0
AMPLITUDE = 1e-4          # small signal, as the transistors' .ac
SETTLE_S = 25e-3          # ten times the envelope's time constant at Q 8
RECORD_S = 5e-3
VIN_AC = 0.5              # each side of a differential drive
SWEEP = "ac dec 40 100 10meg"

# loop OTAs and their cells; gm3's outputs are crossed onto its own inputs at node B
OTAS = {  # name: cell, its tail mirror's gate in the channel, node of the inputs, node of the outputs, has a common-mode loop
    "gm1": ("ota", "xcore.ib1", "b", "a", True),
    "gm2": ("ota", "xcore.ib2", "a", "b", True),
    "gm3": ("ota_damp", "xcore.ib3", "b", "b", False),
    "gin": ("input_ota", "in_ib", "in", "b", False),
}
INNER = "xfixture.xchannel"
LEVELS = [f"v({INNER}.{node})" for node in ("vcm", "ib", "ivcm", "icmp", "ap", "an", *(gate for _, gate, *_ in OTAS.values()))]
LEVELS += ["v(bpp)", "v(bpn)", "v(xfixture.sensep)", "v(xfixture.sensen)"]


def hold(level):
    """A source that holds a node at its level in the channel, rising with the supply while the deck powers up."""
    return f"dc {level:.9g} {spice.ramped(level)}"


# TRANSISTORS
def channel_deck(settings):
    return f"""* model bench: channel at code 16, calibration idle, at {settings['corner']}
.include {settings['header']}
.include {settings['netlist']}
.include {ROOT}/circuits/channel.sp
.include {ROOT}/benches/fixture.sp

{spice.supply(float(settings['vdd']))}
iload 0 shunt dc 0 ac 0.1
xfixture shunt bpp bpn vdd fixture

.control
{spice.powerup("channel")}
op
print {' '.join(LEVELS)}
ac dec 1000 300 3k
let gain = (v(bpp) - v(bpn)) / v(shunt)
{split("gain")}set wr_singlescale
set wr_vecnames
wrdata channel.txt gain_re gain_im
.endc
.end
"""


# BIAS AND COMPARATOR
def bias_deck(settings, levels):
    vdd = float(settings["vdd"])
    parts = []
    for state, enable in (("idle", "0"), ("enabled", "vdd")):
        parts.append(f"""
* comparator {state}
xref_{state} iref_{state} reference
xdac_{state} iref_{state} 0 0 0 0 vdd ib_{state} ivcm_{state} icmp_{state} vdd 0 dac
vib_{state} ib_{state} 0 {hold(levels[f'v({INNER}.ib)'])}
vivcm_{state} ivcm_{state} 0 {hold(levels[f'v({INNER}.ivcm)'])}
xcmp_{state} inp_{state} inn_{state} 0 en_{state} en_{state} icmp_{state} out_{state} vdd 0 comparator
xbuf_{state} logic_{state} out_{state} vdd 0 sg13g2_buf_1
ven_{state} en_{state} {enable} 0
vinp_{state} inp_{state} 0 {hold(levels['v(bpp)'])} ac {VIN_AC}
vinn_{state} inn_{state} 0 {hold(levels['v(bpn)'])} ac {VIN_AC} 180
""")
    return f"""* model bench: comparator input with its DAC at code 16, at {settings['corner']}
.include {settings['header']}
.include {settings['netlist']}
.include {ROOT}/benches/fixture.sp

{spice.supply(vdd)}
{''.join(parts)}
.control
{spice.powerup("bias")}
{SWEEP}
let idle = (i(vinn_idle) - i(vinp_idle)) / 2
let enabled = (i(vinn_enabled) - i(vinp_enabled)) / 2
{split("idle", "enabled")}set wr_singlescale
set wr_vecnames
wrdata comparator.txt idle_re idle_im enabled_re enabled_im
.endc
.end
"""


# OTAS
def ota_block(name, cell, bias, levels):
    """Three copies of one OTA: input driven, outputs driven, and a DC sweep of the input."""
    _, _, inputs, outputs, loop = OTAS[name]
    level = {"a": (f"v({INNER}.ap)", f"v({INNER}.an)"), "b": ("v(bpp)", "v(bpn)"),
             "in": ("v(xfixture.sensep)", "v(xfixture.sensen)")}
    in_p, in_n = (levels[key] for key in level[inputs])
    out_p, out_n = (levels[key] for key in level[outputs])

    def instance(copy):
        ports = f"{name}_{copy}_inp {name}_{copy}_inn {name}_{copy}_outp {name}_{copy}_outn {name}_{copy}_ib vcm"
        cm = f" {name}_{copy}_cm {name}_{copy}_cm" if loop else ""
        return f"x{name}_{copy} {ports}{cm} vdd 0 {cell}\nvb{name}_{copy} {name}_{copy}_ib 0 {hold(bias)}\n"

    text = f"\n* {name}, {cell} with its tail mirror at the channel's bias\n"
    text += instance("f")
    text += f"vi{name}_fp {name}_f_inp 0 {hold(in_p)} ac {VIN_AC}\nvi{name}_fn {name}_f_inn 0 {hold(in_n)} ac {VIN_AC} 180\n"
    text += f"vo{name}_fp {name}_f_outp 0 {hold(out_p)}\nvo{name}_fn {name}_f_outn 0 {hold(out_n)}\n"
    text += instance("r")
    text += f"vi{name}_rp {name}_r_inp 0 {hold(in_p)}\nvi{name}_rn {name}_r_inn 0 {hold(in_n)}\n"
    text += f"vo{name}_rp {name}_r_outp 0 {hold(out_p)} ac {VIN_AC}\nvo{name}_rn {name}_r_outn 0 {hold(out_n)} ac {VIN_AC} 180\n"
    text += instance("s")
    text += f"vc{name}_p {name}_cmp 0 {hold(in_p)}\nvc{name}_n {name}_cmn 0 {hold(in_n)}\n"
    text += f"e{name}_p {name}_s_inp {name}_cmp sweep 0 0.5\ne{name}_n {name}_s_inn {name}_cmn sweep 0 -0.5\n"
    text += f"vo{name}_sp {name}_s_outp 0 {hold(out_p)}\nvo{name}_sn {name}_s_outn 0 {hold(out_n)}\n"
    return text


def split(*vectors):
    """ngspice lines that write each complex vector's real and imaginary parts as vectors of their own."""
    return "".join(f"let {vector}_re = real({vector})\nlet {vector}_im = imag({vector})\n" for vector in vectors)


def joined(columns, vector):
    """A complex vector again from the two columns that split wrote."""
    return columns[f"{vector}_re"] + 1j * columns[f"{vector}_im"]


def ota_measures(name):
    # The OTA's current into outp is the current into the holding source's plus pin.
    return f"""let {name}_gm = (i(vo{name}_fp) - i(vo{name}_fn)) / 2
let {name}_yin = (i(vi{name}_fn) - i(vi{name}_fp)) / 2
let {name}_yout = (i(vo{name}_rn) - i(vo{name}_rp)) / 2
""" + split(f"{name}_gm", f"{name}_yin", f"{name}_yout")


def capacitor_block(netlist, side, nodes):
    """The extracted core's capacitors on one node, driven across the node with every other net at AC ground."""
    rename = {node: f"{side}_{node}" for node in nodes}
    lines = [f"\n* capacitors of node {side.upper()} in the drawn core"]
    for name, plus, minus, rest in model.node_capacitors(netlist, "gyrator", nodes):
        lines.append(f"{name}_{side} {rename.get(plus, '0')} {rename.get(minus, '0')} {rest}")
    p, n = (rename[node] for node in nodes)
    lines.append(f"vc{side}_p {p} 0 dc 0 ac {VIN_AC}\nvc{side}_n {n} 0 dc 0 ac {VIN_AC} 180\n")
    return "\n".join(lines)


def block_deck(settings, levels, netlist):
    body = "".join(ota_block(name, OTAS[name][0], levels[f"v({INNER}.{OTAS[name][1]})"], levels) for name in OTAS)
    body += capacitor_block(netlist, "a", ("ap", "an")) + capacitor_block(netlist, "b", ("bpp", "bpn"))
    measures = "".join(ota_measures(name) for name in OTAS)
    columns = " ".join(f"{name}_{part}_{axis}" for name in OTAS for part in ("gm", "yin", "yout") for axis in ("re", "im"))
    sweeps = " ".join(f"{name}_dc" for name in OTAS)
    currents = "\n".join(f"let {name}_dc = (i(vo{name}_sp) - i(vo{name}_sn)) / 2" for name in OTAS)
    return f"""* model bench: OTAs at their own tails and the drawn core's node capacitors, at {settings['corner']}
.include {settings['header']}
.include {settings['netlist']}

{spice.supply(float(settings['vdd']))}
vvcm vcm 0 {hold(levels['v(xfixture.xchannel.vcm)'])}
vsweep sweep 0 0
{body}
.control
{spice.powerup("blocks")}
op
print {' '.join(f"i(vb{name}_f)" for name in OTAS)}
{SWEEP}
{measures}let ya = (i(vca_n) - i(vca_p)) / 2
let yb = (i(vcb_n) - i(vcb_p)) / 2
{split("ya", "yb")}set wr_singlescale
set wr_vecnames
wrdata blocks.txt {columns} ya_re ya_im yb_re yb_im
dc vsweep 0 0.05 0.0005
{currents}
wrdata ranges_up.txt {sweeps}
dc vsweep 0 -0.05 -0.0005
{currents}
wrdata ranges_down.txt {sweeps}
.endc
.end
"""


# DRAWN CORE
def core_deck(settings, levels):
    """The core with its DAC at code 16 and nodes A and B held at their levels, one copy driven on each node."""
    held = {"ap": levels[f"v({INNER}.ap)"], "an": levels[f"v({INNER}.an)"], "bpp": levels["v(bpp)"], "bpn": levels["v(bpn)"]}
    copies = []
    for driven in ("a", "b"):
        sources = []
        for node, level in held.items():
            ac = ""
            if node[0] == driven:
                ac = f" ac {VIN_AC}" + (" 180" if node.endswith("n") else "")
            sources.append(f"vh{driven}_{node} {driven}_{node} 0 {hold(level)}{ac}")
        copies.append(f"""
* drive node {driven.upper()}
xref_{driven} iref_{driven} reference
xdac_{driven} iref_{driven} 0 0 0 0 vdd ib_{driven} ivcm_{driven} icmp_{driven} vdd 0 dac
vicmp_{driven} icmp_{driven} 0 {hold(levels[f'v({INNER}.icmp)'])}
vinib_{driven} inib_{driven} 0 {hold(levels[f'v({INNER}.in_ib)'])}
xcore_{driven} ib_{driven} ivcm_{driven} {driven}_bpp {driven}_bpn {driven}_ap {driven}_an inib_{driven} vcm_{driven} cma_{driven} cma_{driven} cmb_{driven} cmb_{driven} vdd 0 gyrator
cvcm_{driven} vcm_{driven} 0 30f
""" + "\n".join(sources) + "\n")

    def pair(driven, node):
        p, n = {"a": ("ap", "an"), "b": ("bpp", "bpn")}[node]
        return f"(i(vh{driven}_{n}) - i(vh{driven}_{p})) / 2"

    return f"""* model bench: drawn core with nodes A and B held, at {settings['corner']}
.include {settings['header']}
.include {settings['netlist']}
.include {ROOT}/benches/fixture.sp

{spice.supply(float(settings['vdd']))}
{''.join(copies)}
.control
{spice.powerup("core")}
{SWEEP}
let aa = {pair("a", "a")}
let ba = {pair("a", "b")}
let bb = {pair("b", "b")}
let ab = {pair("b", "a")}
{split("aa", "ba", "bb", "ab")}set wr_singlescale
set wr_vecnames
wrdata core.txt aa_re aa_im ba_re ba_im bb_re bb_im ab_re ab_im
.endc
.end
"""


# MODEL
def run_model(folder, corner, parameters):
    path = folder / "model.txt"
    path.write_text(f"# channel model parameters at {corner}, code 16, from the model bench\n" +
                    "".join(f"{name} {value:.9e}\n" for name, value in parameters.items()))
    program = folder / "model_sweep.vvp"
    overrides = [f"-Pmodel_sweep.{name}={value}" for name, value in (
        ("TONES", TONES), ("LOW_HZ", LOW_HZ), ("HIGH_HZ", HIGH_HZ), ("AMPLITUDE", AMPLITUDE),
        ("SETTLE_S", SETTLE_S), ("RECORD_S", RECORD_S))]
    subprocess.run(["iverilog", "-g2012", *overrides, "-o", str(program),
                    str(ROOT / "benches/model_sweep.sv"), str(ROOT / "rtl/channel_model.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(program), f"+model={path}"], capture_output=True, text=True)
    (folder / "model_sweep.log").write_text(done.stdout + done.stderr)
    if done.returncode or "FATAL" in done.stdout + done.stderr:
        sys.exit(f"model: the model sweep failed, see {folder / 'model_sweep.log'}")
    return model.read_tones(done.stdout)


def main():
    settings = spice.environment("model")
    folder = Path(settings["dir"])
    netlist = Path(settings["netlist"]).read_text()

    # operating point and response of the whole channel
    levels = spice.read_prints(spice.simulate("model", folder, "channel", channel_deck(settings)), LEVELS)
    response = table.read_table(folder / "channel.txt", ["frequency", "gain_re", "gain_im"])
    frequency = response["frequency"]
    transistors = joined(response, "gain")

    # comparator input, idle and enabled
    spice.simulate("model", folder, "bias", bias_deck(settings, levels))
    comparator = table.read_table(folder / "comparator.txt", ["frequency", "idle_re", "idle_im", "enabled_re", "enabled_im"])
    cmp_go, cmp_c = model.capacitance(comparator["frequency"], joined(comparator, "idle"))
    _, cmp_c_enabled = model.capacitance(comparator["frequency"], joined(comparator, "enabled"))

    # OTAs and node capacitors
    # Each OTA's tail mirror sits at its gate voltage in the channel, so it
    # carries the channel's own tail current.
    block_log = spice.simulate("model", folder, "blocks", block_deck(settings, levels, netlist))
    tails = spice.read_prints(block_log, [f"i(vb{name}_f)" for name in OTAS])
    columns = [f"{name}_{part}_{axis}" for name in OTAS for part in ("gm", "yin", "yout") for axis in ("re", "im")]
    blocks = table.read_table(folder / "blocks.txt", ["frequency", *columns, "ya_re", "ya_im", "yb_re", "yb_im"])
    # Each DC sweep starts at the seeded point and runs outward, because
    # Newton needed gmin stepping at the far end of one sweep from -50 mV.
    sweep_columns = ["v-sweep", *(f"{name}_dc" for name in OTAS)]
    up = table.read_table(folder / "ranges_up.txt", sweep_columns)
    down = table.read_table(folder / "ranges_down.txt", sweep_columns)
    ranges = {column: np.concatenate([down[column][:0:-1], up[column]]) for column in sweep_columns}
    sweep_frequency = blocks["frequency"]

    ota = {}
    for name in OTAS:
        gm = model.value_at(sweep_frequency, joined(blocks, f"{name}_gm"), 1e3).real
        g_in, c_in = model.capacitance(sweep_frequency, joined(blocks, f"{name}_yin"))
        g_out, c_out = model.capacitance(sweep_frequency, joined(blocks, f"{name}_yout"))
        ota[name] = {
            "gm": gm, "pole": model.pole_from_phase(sweep_frequency, joined(blocks, f"{name}_gm")),
            "range": model.linear_range(ranges["v-sweep"], ranges[f"{name}_dc"], gm),
            "g_in": g_in, "c_in": c_in, "g_out": g_out, "c_out": c_out,
        }
    _, capacitors_a = model.capacitance(sweep_frequency, joined(blocks, "ya"))
    _, capacitors_b = model.capacitance(sweep_frequency, joined(blocks, "yb"))

    # DRAWN CORE
    # The loop OTAs' gm and phase, and the admittance of each node, come from
    # the drawn core. Its wiring loads gm1's fold nodes, which the schematic
    # OTA lacks, and halves gm1's internal pole.
    spice.simulate("model", folder, "core", core_deck(settings, levels))
    core = table.read_table(folder / "core.txt", ["frequency", *(f"{pair}_{axis}" for pair in ("aa", "ba", "bb", "ab") for axis in ("re", "im"))])
    core_frequency = core["frequency"]

    # B drives gm1 into the held node A, and A drives gm2 crossed into B
    gm1 = -joined(core, "ab")
    gm2 = joined(core, "ba")
    go_a, c_a = model.capacitance(core_frequency, joined(core, "aa"))

    # gm3's own current leaves node B's admittance first, as the model draws it apart
    w = 2 * math.pi * core_frequency
    damping = ota["gm3"]["gm"] / (1 + 1j * w / (2 * math.pi * ota["gm3"]["pole"]))
    go_core_b, c_core_b = model.capacitance(core_frequency, joined(core, "bb") - damping)

    # NODE TOTALS
    # Node B also holds input_ota's outputs and the comparator's inputs.
    parameters = {
        "gm1": model.value_at(core_frequency, gm1, 1e3).real,
        "gm2": model.value_at(core_frequency, gm2, 1e3).real,
        "gm3": ota["gm3"]["gm"], "gin": ota["gin"]["gm"],
        "go_a": go_a,
        "go_b": go_core_b + ota["gin"]["g_out"] + cmp_go,
        "c_a": c_a,
        "c_b": c_core_b + ota["gin"]["c_out"] + cmp_c,
        "c_b_enabled": c_core_b + ota["gin"]["c_out"] + cmp_c_enabled,
        "pole1": model.pole_from_phase(core_frequency, gm1),
        "pole2": model.pole_from_phase(core_frequency, gm2),
        "pole3": ota["gm3"]["pole"], "pole_in": ota["gin"]["pole"],
        "range1": ota["gm1"]["range"], "range2": ota["gm2"]["range"], "range3": ota["gm3"]["range"], "range_in": ota["gin"]["range"],
    }
    for name, value in parameters.items():
        if not math.isfinite(value) or (value <= 0 and not name.startswith("go_")):
            sys.exit(f"model: parameter {name} is {value:.4g}")

    # MODEL AGAINST TRANSISTORS
    tone_frequency, tone_gain = run_model(folder, settings["corner"], parameters)
    error, worst_hz, signed = model.max_error_db(tone_frequency, tone_gain, frequency, transistors)
    f0, q, _ = model.bandpass_fit(tone_frequency, tone_gain)
    magnitude = np.abs(transistors)
    transistor_f0, _ = filter.peak(frequency, magnitude)

    with open(folder / "compare.txt", "w") as out:
        out.write("frequency model_db transistor_db\n")
        for hz, gain in zip(tone_frequency, tone_gain):
            out.write(f"{hz:.6g} {20 * np.log10(abs(gain)):.6g} "
                      f"{20 * np.log10(abs(model.value_at(frequency, transistors, hz))):.6g}\n")

    table.report(
        max_error_db=error, worst_error_hz=worst_hz, signed_error_db=signed,
        f0_hz=f0, q=q, transistor_f0_hz=transistor_f0, transistor_q=filter.q_factor(frequency, magnitude),
        gm1_ns=1e9 * parameters["gm1"], gm2_ns=1e9 * parameters["gm2"], gm3_ns=1e9 * parameters["gm3"],
        gin_ns=1e9 * parameters["gin"], go_a_ns=1e9 * parameters["go_a"], go_b_ns=1e9 * parameters["go_b"],
        c_a_pf=1e12 * parameters["c_a"], c_b_pf=1e12 * parameters["c_b"], c_b_enabled_pf=1e12 * parameters["c_b_enabled"],
        capacitors_a_pf=1e12 * capacitors_a, capacitors_b_pf=1e12 * capacitors_b,
        ota_gm1_ns=1e9 * ota["gm1"]["gm"], ota_gm2_ns=1e9 * ota["gm2"]["gm"],
        ota_pole1_khz=1e-3 * ota["gm1"]["pole"], ota_pole2_khz=1e-3 * ota["gm2"]["pole"],
        pole1_khz=1e-3 * parameters["pole1"], pole2_khz=1e-3 * parameters["pole2"],
        pole3_khz=1e-3 * parameters["pole3"], pole_in_khz=1e-3 * parameters["pole_in"],
        range1_mv=1e3 * parameters["range1"], range2_mv=1e3 * parameters["range2"],
        range3_mv=1e3 * parameters["range3"], range_in_mv=1e3 * parameters["range_in"],
        **{f"tail_{name}_na": 1e9 * tails[f"i(vb{name}_f)"] for name in OTAS},
    )


if __name__ == "__main__":
    main()
