"""Centre of both channels at every code: a walk through the codes from the power-up seed, then .ac at each code."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from cal import circuit  # noqa: E402
from measure import filter, spice, table  # noqa: E402

CODES = 32
MIDDLE = 16
HOLD_S = 1e-3      # on each code of the walk
SAMPLE_S = 1e-4    # the walk's written grid; a code's state is taken one sample before its hold ends
EDGE_S = 20e-9
SPLIT_HZ = 3e3     # between the two channels' peaks


def walk():
    """Codes after the middle one: up to the top, then down to the bottom."""
    return list(range(MIDDLE + 1, CODES)) + list(range(CODES - 2, -1, -1))


def bit_sources(vdd):
    """A PWL source a bit: the middle code, following the supply while the seed ramps it, then the walk.

    The walk's edges are pushed out of the power-up seed's run, as in benches/dac.sp.
    """
    lines = []
    for bit in range(5):
        level = vdd if MIDDLE >> bit & 1 else 0.0
        points = [("0", f"{{{level:g} * (1 - powerup)}}"), ("1m", f"{level:g}")]
        for index, code in enumerate(walk(), start=1):
            new = vdd if code >> bit & 1 else 0.0
            if new != level:
                at = (index + 1) * HOLD_S  # after the middle code's first hold, 2 ms from the seed
                points += [(f"{{{at:.9g} + 1 * powerup}}", f"{level:g}"), (f"{{{at + EDGE_S:.9g} + 1 * powerup}}", f"{new:g}")]
                level = new
        lines.append(f"vd{bit} d{bit} 0 pwl({' '.join(f'{time} {value}' for time, value in points)})")
    return "\n".join(lines)


def hold_ends():
    """{code: time at the end of its first hold}: the middle code for 2 ms, then each code of the walk for HOLD_S."""
    ends = {MIDDLE: 2 * HOLD_S}
    for index, code in enumerate(walk(), start=1):
        ends.setdefault(code, (index + 2) * HOLD_S)
    return ends


def walk_deck(settings):
    """The middle code from the power-up seed, then the walk, every node written on a grid of SAMPLE_S."""
    vdd = float(settings["vdd"])
    end = max(hold_ends().values())
    enable = f"pwl(0 {{{vdd:g} * (1 - powerup)}} 2m {{{vdd:g} * (1 - powerup)}} 2.00002m {vdd:g})"
    return f"""* walk through the codes from the middle code at {settings['corner']}
.param powerup=0
{circuit(settings, spice.ramped(vdd), enable)}
iload 0 shunt dc 0
{bit_sources(vdd)}
vstrobe strobe 0 0
vclamp clamp vdd 0
venable cmp_en 0 0

.control
{spice.powerup("walk")}tran {SAMPLE_S:g} {end:.9g} 0 10u
linearize
set filetype=ascii
write walk.raw
.endc
.end
"""


def nodesets(names, row):
    """.nodeset lines of every node voltage at one point of the walk."""
    return "".join(f".nodeset {name} = {value:.9g}\n" for name, value in zip(names, row) if name.startswith("v("))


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
    names, rows = spice.read_raw(folder / "walk.raw")
    times = [row[names.index("time")] for row in rows]
    centre, centre10k = np.full(CODES, np.nan), np.full(CODES, np.nan)
    for code, end in sorted(hold_ends().items()):
        at = int(round(end / SAMPLE_S)) - 1
        if not 0 <= at < len(rows) or abs(times[at] - (end - SAMPLE_S)) > 1e-9:
            sys.exit(f"span: the walk wrote no state at code {code}")
        (folder / f"state{code}.nodeset").write_text(nodesets(names, rows[at]))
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
