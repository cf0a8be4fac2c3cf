"""Model bench: block benches for the model's parameters, the model's tone sweep in Icarus, and the transistors' .ac."""

import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from cal import ac_deck  # noqa: E402
from measure import filter, model, spice, table  # noqa: E402

TONES = 31
AMPLITUDE = 1e-4          # small signal, as the transistors' .ac
VIN_AC = 0.5              # each side of a differential drive
SWEEP = "ac dec 40 100 10meg"
INNER = "xfixture.xchannel"
UNITS = ("db", "hz", "khz", "ns", "pf", "mv", "na", "pct")
OFFSET_CODES = (0, 16, 31)


def hold(level):
    """A source that holds a node at its level in the channel, rising with the supply while the deck powers up."""
    return f"dc {level:.9g} {spice.ramped(level)}"


# CHANNELS
@dataclass(frozen=True)
class Channel:
    tag: str                  # "" for the 1 kHz channel, else put into file and figure names
    title: str
    core_title: str
    fixture: str
    node_a: tuple             # nets of the core and of the channel
    node_b: tuple             # also the fixture's output pins
    core_cell: str
    core_file: str            # schematic of a core that the sign-off netlist does not hold
    input_tail: str           # input transconductor's tail net in the channel
    otas: dict                # name: cell, tail mirror gate in the channel, input node, output node, has a CM loop
    core_copy: Callable       # the core's instance line, one copy for each driven node
    core_bias: tuple          # the core's bias ports, held at their nets in the channel
    centre_hz: float          # where gm, phase and admittances are read
    low_hz: float
    high_hz: float
    settle_s: float           # ten times the envelope's time constant at Q 8
    record_s: float
    step_ns: float
    ac: str                   # the transistors' sweep
    comparator: bool          # node B also loads the comparator

    def file(self, stem, suffix=".txt"):
        return f"{stem}{self.tag}{suffix}"

    def figure(self, name):
        """Figure name with the channel's tag before the unit, so pole1_khz becomes pole1_10k_khz."""
        if not self.tag:
            return name
        head, _, unit = name.rpartition("_")
        return f"{head}_{self.tag}_{unit}" if head and unit in UNITS else f"{name}_{self.tag}"

    def levels(self):
        nets = ["vcm", "ib", "ibc", "ivcm", "icmp", *self.node_a, *(gate for _, gate, *_ in self.otas.values())]
        return [f"v({INNER}.{net})" for net in nets] + [
            f"v({node})" for node in self.node_b] + ["v(xfixture.sensep)", "v(xfixture.sensen)"]

    def pins(self, node, levels):
        """Levels of one side's pair in the channel: a, b or the shunt's sense lines."""
        names = {"a": [f"v({INNER}.{net})" for net in self.node_a], "b": [f"v({net})" for net in self.node_b],
                 "in": ["v(xfixture.sensep)", "v(xfixture.sensen)"]}[node]
        return tuple(levels[name] for name in names)


def drawn_core(channel, driven):
    return (f"xcore_{driven} ib_{driven} ibc_{driven} ivcm_{driven} {driven}_bpp {driven}_bpn {driven}_ap {driven}_an in_ib_{driven} "
            f"vcm_{driven} cma_{driven} cma_{driven} cmb_{driven} cmb_{driven} vdd 0 gyrator\n")


def core_10k(channel, driven):
    a_p, a_n = channel.node_a
    b_p, b_n = channel.node_b
    return (f"xcore_{driven} ib_{driven} ibc_{driven} vdd {driven}_{b_p} {driven}_{b_n} {driven}_{a_p} {driven}_{a_n} {channel.input_tail}_{driven} "
            f"vcm_{driven} cma_{driven} cma_{driven} cmb_{driven} cmb_{driven} vdd 0 {channel.core_cell}\n")


CHANNEL_1K = Channel(
    tag="", title="channel", core_title="drawn core", fixture="fixture", node_a=("ap", "an"), node_b=("bpp", "bpn"),
    core_cell="gyrator", core_file="", input_tail="in_ib", core_bias=("ib", "ibc", "ivcm", "vcm", "in_ib"),
    otas={  # gm3's outputs are crossed onto its own inputs at node B
        "gm1": ("ota", "xcore.ib1", "b", "a", True),
        "gm2": ("ota", "xcore.ib2", "a", "b", True),
        "gm3": ("ota_damp", "xcore.ib3", "b", "b", False),
        "gin": ("input_ota", "in_ib", "in", "b", False),
    },
    core_copy=drawn_core, centre_hz=1e3, low_hz=500.0, high_hz=2000.0, settle_s=25e-3, record_s=5e-3,
    step_ns=1000.0, ac="ac dec 1000 300 3k", comparator=True,
)

# The trapezoidal step lowers a resonance by (w T)^2 / 12, which is 0.03% at
# 10 kHz with the 1 kHz channel's 1 us, so both channels step at 1 us.
CHANNEL_10K = Channel(
    tag="10k", title="10 kHz channel", core_title="10 kHz core", fixture="fixture10k", node_a=("ap10k", "an10k"),
    node_b=("bpp10k", "bpn10k"), core_cell="gyrator10k", core_file="circuits/gyrator10k.sp", input_tail="in_ib10k",
    core_bias=("ib", "ibc", "vcm", "in_ib10k"),
    otas={
        "gm1": ("ota10k", "xcore10k.ib1", "b", "a", True),
        "gm2": ("ota10k", "xcore10k.ib2", "a", "b", True),
        "gm3": ("ota_damp10k", "xcore10k.ib3", "b", "b", False),
        "gin": ("input_ota10k", "in_ib10k", "in", "b", False),
    },
    core_copy=core_10k, centre_hz=1e4, low_hz=5e3, high_hz=20e3, settle_s=2.5e-3, record_s=1e-3,
    step_ns=1000.0, ac="ac dec 1000 3k 30k", comparator=False,
)

CHANNELS = (CHANNEL_1K, CHANNEL_10K)


def includes(*channels):
    """Include lines of the cores that the deck needs and the sign-off netlist lacks."""
    return "".join(f".include {ROOT / channel.core_file}\n" for channel in channels if channel.core_file)


# TRANSISTORS
def channel_deck(settings, channel):
    b_p, b_n = channel.node_b
    return f"""* model bench: {channel.title} at code 16, calibration idle, at {settings['corner']}
.include {settings['header']}
.include {settings['netlist']}
{includes(*CHANNELS)}.include {ROOT}/circuits/channel.sp
.include {ROOT}/benches/fixture.sp

{spice.supply(float(settings['vdd']))}
iload 0 shunt dc 0 ac 0.1
xfixture shunt {b_p} {b_n} vdd {channel.fixture}

.control
{spice.powerup(channel.file("channel", ""))}
op
print {' '.join(channel.levels())}
{channel.ac}
let gain = (v({b_p}) - v({b_n})) / v(shunt)
{split("gain")}set wr_singlescale
set wr_vecnames
wrdata {channel.file("channel")} gain_re gain_im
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
xdac_{state} iref_{state} 0 0 0 0 vdd ibc_{state} ivcm_{state} icmp_{state} vdd 0 dac
vibc_{state} ibc_{state} 0 {hold(levels[f'v({INNER}.ibc)'])}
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
def ota_block(channel, name, levels):
    """Three copies of one OTA: input driven, outputs driven, and a DC sweep of the input."""
    cell, gate, inputs, outputs, loop = channel.otas[name]
    bias = levels[f"v({INNER}.{gate})"]
    in_p, in_n = channel.pins(inputs, levels)
    out_p, out_n = channel.pins(outputs, levels)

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


def capacitor_block(channel, netlist, side, nodes):
    """The core's own capacitors on one node, driven across the node with every other net at AC ground."""
    rename = {node: f"{side}_{node}" for node in nodes}
    lines = [f"\n* capacitors of node {side.upper()} in the {channel.core_title}"]
    source = (ROOT / channel.core_file).read_text() if channel.core_file else netlist
    for name, plus, minus, rest in model.node_capacitors(source, channel.core_cell, nodes):
        lines.append(f"{name}_{side} {rename.get(plus, '0')} {rename.get(minus, '0')} {rest}")
    p, n = (rename[node] for node in nodes)
    lines.append(f"vc{side}_p {p} 0 dc 0 ac {VIN_AC}\nvc{side}_n {n} 0 dc 0 ac {VIN_AC} 180\n")
    return "\n".join(lines)


def block_deck(settings, channel, levels, netlist):
    otas = channel.otas
    body = "".join(ota_block(channel, name, levels) for name in otas)
    body += capacitor_block(channel, netlist, "a", channel.node_a) + capacitor_block(channel, netlist, "b", channel.node_b)
    measures = "".join(ota_measures(name) for name in otas)
    columns = " ".join(f"{name}_{part}_{axis}" for name in otas for part in ("gm", "yin", "yout") for axis in ("re", "im"))
    sweeps = " ".join(f"{name}_dc" for name in otas)
    currents = "\n".join(f"let {name}_dc = (i(vo{name}_sp) - i(vo{name}_sn)) / 2" for name in otas)
    return f"""* model bench: OTAs at their own tails and the {channel.core_title}'s node capacitors, at {settings['corner']}
.include {settings['header']}
.include {settings['netlist']}

{spice.supply(float(settings['vdd']))}
vvcm vcm 0 {hold(levels['v(xfixture.xchannel.vcm)'])}
vsweep sweep 0 0
{body}
.control
{spice.powerup(channel.file("blocks", ""))}
op
print {' '.join(f"i(vb{name}_f)" for name in otas)}
{SWEEP}
{measures}let ya = (i(vca_n) - i(vca_p)) / 2
let yb = (i(vcb_n) - i(vcb_p)) / 2
{split("ya", "yb")}set wr_singlescale
set wr_vecnames
wrdata {channel.file("blocks")} {columns} ya_re ya_im yb_re yb_im
dc vsweep 0 0.05 0.0005
{currents}
wrdata {channel.file("ranges_up")} {sweeps}
dc vsweep 0 -0.05 -0.0005
{currents}
wrdata {channel.file("ranges_down")} {sweeps}
.endc
.end
"""


# CORE
def core_deck(settings, channel, levels):
    """The core at the channel's bias with nodes A and B held at their levels, one copy driven on each node."""
    held = dict(zip((*channel.node_a, *channel.node_b), channel.pins("a", levels) + channel.pins("b", levels)))
    sides = {"a": channel.node_a, "b": channel.node_b}
    copies = []
    for driven in ("a", "b"):
        sources = []
        for node, level in held.items():
            ac = ""
            if node in sides[driven]:
                ac = f" ac {VIN_AC}" + (" 180" if node == sides[driven][1] else "")
            sources.append(f"vh{driven}_{node} {driven}_{node} 0 {hold(level)}{ac}")
        # The bank gates, vcm and the input tail sit where the whole channel puts
        # them, because the other channel's bank and OTAs load those lines.
        bias = "".join(f"vb{driven}_{net} {net}_{driven} 0 "
                       f"{hold(levels[f'v({INNER}.{net})'])}\n" for net in channel.core_bias)
        copies.append(f"\n* drive node {driven.upper()}\n" + bias + channel.core_copy(channel, driven) +
                      "\n".join(sources) + "\n")

    def pair(driven, side):
        p, n = sides[side]
        return f"(i(vh{driven}_{n}) - i(vh{driven}_{p})) / 2"

    return f"""* model bench: {channel.core_title} with nodes A and B held, at {settings['corner']}
.include {settings['header']}
.include {settings['netlist']}
{includes(channel)}
{spice.supply(float(settings['vdd']))}
{''.join(copies)}
.control
{spice.powerup(channel.file("core", ""))}
{SWEEP}
let aa = {pair("a", "a")}
let ba = {pair("a", "b")}
let bb = {pair("b", "b")}
let ab = {pair("b", "a")}
{split("aa", "ba", "bb", "ab")}set wr_singlescale
set wr_vecnames
wrdata {channel.file("core")} aa_re aa_im ba_re ba_im bb_re bb_im ab_re ab_im
.endc
.end
"""


# MODEL
def run_model(folder, corner, channel, parameters):
    path = folder / channel.file("model")
    path.write_text(f"# {channel.title} model parameters at {corner}, code 16, from the model bench\n" +
                    "".join(f"{name} {value:.9e}\n" for name, value in parameters.items()))
    program = folder / channel.file("model_sweep", ".vvp")
    overrides = [f"-Pmodel_sweep.{name}={value}" for name, value in (
        ("TONES", TONES), ("LOW_HZ", channel.low_hz), ("HIGH_HZ", channel.high_hz), ("AMPLITUDE", AMPLITUDE),
        ("SETTLE_S", channel.settle_s), ("RECORD_S", channel.record_s), ("STEP_NS", channel.step_ns))]
    subprocess.run(["iverilog", "-g2012", *overrides, "-o", str(program),
                    str(ROOT / "benches/model_sweep.sv"), str(ROOT / "rtl/channel_model.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(program), f"+model={path}"], capture_output=True, text=True)
    log = folder / channel.file("model_sweep", ".log")
    log.write_text(done.stdout + done.stderr)
    if done.returncode or "FATAL" in done.stdout + done.stderr:
        sys.exit(f"model: the model sweep failed, see {log}")
    return model.read_tones(done.stdout)


def operating_point(settings, channel):
    """Levels of the channel at code 16 with calibration idle, and its band-pass response."""
    folder = Path(settings["dir"])
    log = spice.simulate("model", folder, channel.file("channel", ""), channel_deck(settings, channel))
    response = table.read_table(folder / channel.file("channel"), ["frequency", "gain_re", "gain_im"])
    return spice.read_prints(log, channel.levels()), response["frequency"], joined(response, "gain")


def code_offset(settings, centre16):
    """Bias units beyond (30 + code) that the tails carry, from a line through the 1 kHz centre at codes 0, 16 and 31.

    Codes 0 and 31 run with en10k low, as the code-16 channel deck whose centre is
    given. Both channels take the offset, because both banks hang on the same DAC and
    diodes. The sweeps start at 30 Hz, a decade below the cal bench's, so that a core
    whose centre lies far below the design's still shows its peak.
    """
    folder = Path(settings["dir"])
    centres = []
    for code in OFFSET_CODES:
        if code == 16:
            centres.append(centre16)
            continue
        name = f"code{code}"
        spice.simulate("model", folder, name, ac_deck(settings, code, name, f"{name}.txt", en10k=False, low_hz=30))
        columns = table.read_table(folder / f"{name}.txt", ["frequency", "gain"])
        low = columns["frequency"] < 3e3
        centres.append(filter.peak(columns["frequency"][low], columns["gain"][low])[0])
    slope, intercept = np.polyfit(OFFSET_CODES, centres, 1)
    return intercept / slope - 30


def measure(settings, channel, netlist, point, comparator, offset):
    """Parameters of one channel's model, its tone sweep against the transistors, and its figures."""
    folder = Path(settings["dir"])
    at = channel.centre_hz
    levels, frequency, transistors = point

    # OTAs and node capacitors
    # Each OTA's tail mirror sits at its gate voltage in the channel, so it
    # carries the channel's own tail current.
    otas = channel.otas
    block_log = spice.simulate("model", folder, channel.file("blocks", ""), block_deck(settings, channel, levels, netlist))
    tails = spice.read_prints(block_log, [f"i(vb{name}_f)" for name in otas])
    columns = [f"{name}_{part}_{axis}" for name in otas for part in ("gm", "yin", "yout") for axis in ("re", "im")]
    blocks = table.read_table(folder / channel.file("blocks"), ["frequency", *columns, "ya_re", "ya_im", "yb_re", "yb_im"])
    # Each DC sweep starts at the seeded point and runs outward, because
    # Newton needed gmin stepping at the far end of one sweep from -50 mV.
    sweep_columns = ["v-sweep", *(f"{name}_dc" for name in otas)]
    up = table.read_table(folder / channel.file("ranges_up"), sweep_columns)
    down = table.read_table(folder / channel.file("ranges_down"), sweep_columns)
    ranges = {column: np.concatenate([down[column][:0:-1], up[column]]) for column in sweep_columns}
    sweep_frequency = blocks["frequency"]

    ota = {}
    for name in otas:
        gm = model.value_at(sweep_frequency, joined(blocks, f"{name}_gm"), at).real
        g_in, c_in = model.capacitance(sweep_frequency, joined(blocks, f"{name}_yin"), at)
        g_out, c_out = model.capacitance(sweep_frequency, joined(blocks, f"{name}_yout"), at)
        ota[name] = {
            "gm": gm, "pole": model.pole_from_phase(sweep_frequency, joined(blocks, f"{name}_gm"), at),
            "range": model.linear_range(ranges["v-sweep"], ranges[f"{name}_dc"], gm),
            "g_in": g_in, "c_in": c_in, "g_out": g_out, "c_out": c_out,
        }
    _, capacitors_a = model.capacitance(sweep_frequency, joined(blocks, "ya"), at)
    _, capacitors_b = model.capacitance(sweep_frequency, joined(blocks, "yb"), at)

    # CORE
    # The loop OTAs' gm and phase, and the admittance of each node, come from
    # the core. The drawn core's wiring loads gm1's fold nodes, which the
    # schematic OTA lacks, and halves gm1's internal pole.
    spice.simulate("model", folder, channel.file("core", ""), core_deck(settings, channel, levels))
    core = table.read_table(folder / channel.file("core"),
                            ["frequency", *(f"{pair}_{axis}" for pair in ("aa", "ba", "bb", "ab") for axis in ("re", "im"))])
    core_frequency = core["frequency"]

    # B drives gm1 into the held node A, and A drives gm2 crossed into B
    gm1 = -joined(core, "ab")
    gm2 = joined(core, "ba")
    go_a, c_a = model.capacitance(core_frequency, joined(core, "aa"), at)

    # gm3's own current leaves node B's admittance first, as the model draws it apart
    w = 2 * math.pi * core_frequency
    damping = ota["gm3"]["gm"] / (1 + 1j * w / (2 * math.pi * ota["gm3"]["pole"]))
    go_core_b, c_core_b = model.capacitance(core_frequency, joined(core, "bb") - damping, at)

    # NODE TOTALS
    # Node B also holds the input transconductor's outputs, and on the 1 kHz
    # channel the comparator's inputs.
    cmp_go, cmp_c, cmp_c_enabled = comparator if channel.comparator else (0.0, 0.0, 0.0)
    parameters = {
        "gm1": model.value_at(core_frequency, gm1, at).real,
        "gm2": model.value_at(core_frequency, gm2, at).real,
        "gm3": ota["gm3"]["gm"], "gin": ota["gin"]["gm"],
        "go_a": go_a,
        "go_b": go_core_b + ota["gin"]["g_out"] + cmp_go,
        "c_a": c_a,
        "c_b": c_core_b + ota["gin"]["c_out"] + cmp_c,
        "c_b_enabled": c_core_b + ota["gin"]["c_out"] + cmp_c_enabled,
        "pole1": model.pole_from_phase(core_frequency, gm1, at),
        "pole2": model.pole_from_phase(core_frequency, gm2, at),
        "pole3": ota["gm3"]["pole"], "pole_in": ota["gin"]["pole"],
        "range1": ota["gm1"]["range"], "range2": ota["gm2"]["range"], "range3": ota["gm3"]["range"], "range_in": ota["gin"]["range"],
        "code_offset": offset,
    }
    for name, value in parameters.items():
        if not math.isfinite(value) or (value <= 0 and not name.startswith("go_") and name != "code_offset"):
            sys.exit(f"model: parameter {channel.figure(name)} is {value:.4g}")

    # MODEL AGAINST TRANSISTORS
    tone_frequency, tone_gain = run_model(folder, settings["corner"], channel, parameters)
    error, worst_hz, signed = model.max_error_db(tone_frequency, tone_gain, frequency, transistors)
    f0, q, _ = model.bandpass_fit(tone_frequency, tone_gain)
    magnitude = np.abs(transistors)
    transistor_f0, _ = filter.peak(frequency, magnitude)

    with open(folder / channel.file("compare"), "w") as out:
        out.write("frequency model_db transistor_db\n")
        for hz, gain in zip(tone_frequency, tone_gain):
            out.write(f"{hz:.6g} {20 * np.log10(abs(gain)):.6g} "
                      f"{20 * np.log10(abs(model.value_at(frequency, transistors, hz))):.6g}\n")

    figures = dict(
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
        **{f"tail_{name}_na": 1e9 * tails[f"i(vb{name}_f)"] for name in otas},
    )
    if not channel.comparator:
        del figures["c_b_enabled_pf"]
    return {channel.figure(name): value for name, value in figures.items()}


def comparator_load(settings, levels):
    """Conductance and capacitance of the comparator's input, idle, and its capacitance enabled."""
    folder = Path(settings["dir"])
    spice.simulate("model", folder, "bias", bias_deck(settings, levels))
    comparator = table.read_table(folder / "comparator.txt", ["frequency", "idle_re", "idle_im", "enabled_re", "enabled_im"])
    go, c = model.capacitance(comparator["frequency"], joined(comparator, "idle"))
    _, c_enabled = model.capacitance(comparator["frequency"], joined(comparator, "enabled"))
    return go, c, c_enabled


def main():
    settings = spice.environment("model")
    netlist = Path(settings["netlist"]).read_text()

    points = [operating_point(settings, channel) for channel in CHANNELS]
    _, frequency, transistors = points[CHANNELS.index(CHANNEL_1K)]
    offset = code_offset(settings, filter.peak(frequency, np.abs(transistors))[0])
    if not offset > -30:
        sys.exit(f"model: the tails' offset of {offset:.4g} units leaves no bias at code 0")
    figures = {"code_offset_units": offset}
    for channel, point in zip(CHANNELS, points):
        comparator = comparator_load(settings, point[0]) if channel.comparator else None
        figures.update(measure(settings, channel, netlist, point, comparator, offset))

    # the centres' ratio at code 16, model and transistors
    figures["ratio_error_pct"] = 100 * (figures["f0_10k_hz"] / (10 * figures["f0_hz"]) - 1)
    figures["transistor_ratio_error_pct"] = 100 * (figures["transistor_f0_10k_hz"] / (10 * figures["transistor_f0_hz"]) - 1)
    table.report(**figures)


if __name__ == "__main__":
    main()
