"""Centre of both channels at every code: a walk through the codes from power-up, then .ac at each code."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cal import circuit  # noqa: E402
from measure import filter, spice, table  # noqa: E402

CODES = 32
MIDDLE = 16
POWERUP_S = 30e-3  # as benches/powerup.ngs
HOLD_S = 1e-3      # on each code of the walk
EDGE_S = 20e-9
EN10K_S = 2e-3     # en10k rises 1 ms after the supply ramp, as after a reset
SPLIT_HZ = 3e3     # between the two channels' peaks


def bit_sources(vdd):
    """A PWL source a bit: code 0 through the power-up, then each code in turn for HOLD_S."""
    lines = []
    for bit in range(5):
        level, points = 0.0, [(0.0, 0.0)]
        for code in range(1, CODES):
            new = vdd if code >> bit & 1 else 0.0
            if new != level:
                at = POWERUP_S + (code - 1) * HOLD_S
                points += [(at, level), (at + EDGE_S, new)]
                level = new
        values = " ".join(f"{time:.9g} {value:g}" for time, value in points)
        lines.append(f"vd{bit} d{bit} 0 pwl({values})")
    return "\n".join(lines)


def walk_deck(settings):
    """The power-up at code 0 and the walk up through the codes, writing the state at the end of each hold."""
    vdd = float(settings["vdd"])
    ends = [POWERUP_S + code * HOLD_S for code in range(CODES)]
    control = [f"stop when time > {ends[0] - 10e-6:.9g}", f"tran 10u {ends[-1]:.9g} 0 10u uic"]
    for code in range(CODES):
        control += [f"wrnodev state{code}.ic", "delete all"]
        if code + 1 < CODES:
            control += [f"stop when time > {ends[code + 1] - 10e-6:.9g}", "resume"]
    return f"""* power-up and walk through the codes at {settings['corner']}
{circuit(settings, f"pwl(0 0 1m {vdd:g})", f"pwl(0 0 {EN10K_S:g} 0 {EN10K_S + EDGE_S:.9g} {vdd:g})")}
iload 0 shunt dc 0
{bit_sources(vdd)}
vstrobe strobe 0 0
vclamp clamp vdd 0
venable cmp_en 0 0

.control
save vdd
{chr(10).join(control)}
.endc
.end
"""


def ac_deck(settings, code):
    """Both band-pass responses at one code, Newton starting from the walk's state at that code."""
    vdd = float(settings["vdd"])
    sources = "\n".join(f"vd{bit} d{bit} 0 {vdd if code >> bit & 1 else 0:g}" for bit in range(5))
    return f"""* band-pass responses of both channels at code {code}, calibration idle, at {settings['corner']}
{circuit(settings, f"{vdd:g}", f"{vdd:g}")}
iload 0 shunt dc 0 ac 0.1
{sources}
vstrobe strobe 0 0
vclamp clamp vdd 0
venable cmp_en 0 0
.include state{code}.nodeset
* Newton converged in a few iterations at most codes, but took up to 1341 at some
* codes at ff_hot from a state within a millivolt of the solution.
.options itl1=5000

.control
save bpp bpn bpp10k bpn10k shunt
ac dec 200 400 25k
let gain = abs((v(bpp) - v(bpn)) / v(shunt))
let gain10k = abs((v(bpp10k) - v(bpn10k)) / v(shunt))
set wr_singlescale
set wr_vecnames
wrdata ac{code}.txt gain gain10k
.endc
.end
"""


def centres(path):
    """Centre of each channel from one response file."""
    columns = table.read_table(path, ["frequency", "gain", "gain10k"])
    low = columns["frequency"] < SPLIT_HZ
    return (filter.peak(columns["frequency"][low], columns["gain"][low])[0],
            filter.peak(columns["frequency"][~low], columns["gain10k"][~low])[0])


def main():
    settings = spice.environment("span")
    folder = Path(settings["dir"])

    # A code whose operating point is not reached gives no centre, and every
    # figure that needs it is left out, so its row is reported as not measured.
    spice.simulate("span", folder, "walk", walk_deck(settings))
    centre, centre10k = np.full(CODES, np.nan), np.full(CODES, np.nan)
    for code in range(CODES):
        state = folder / f"state{code}.ic"
        if not state.is_file():
            sys.exit(f"span: the walk wrote no state at code {code}")
        (folder / f"state{code}.nodeset").write_text(state.read_text().replace("\n.ic ", "\n.nodeset "))
        _, error = spice.run(folder, f"ac{code}", ac_deck(settings, code))
        if error:
            print(f"span: no centre at code {code}: {error}", file=sys.stderr)
            continue
        centre[code], centre10k[code] = centres(folder / f"ac{code}.txt")

    figures = {f"f0_code{code}_hz": centre[code] for code in (0, MIDDLE, CODES - 1)}
    for tag, values in (("f0", centre), ("f0_10k", centre10k)):
        low, high, step = filter.code_span(range(CODES), values, MIDDLE)
        figures |= {f"{tag}_span_low_pct": low, f"{tag}_span_high_pct": high, f"{tag}_step_max_pct": step}
    ratio = centre10k / centre
    figures["ratio_drift_pct"] = 100 * np.max(np.abs(ratio / ratio[MIDDLE] - 1))
    measured = {name: value for name, value in figures.items() if np.isfinite(value)}
    if not measured:
        sys.exit("span: no figure could be measured")
    table.report(**measured)


if __name__ == "__main__":
    main()
