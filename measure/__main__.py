"""Figures from the files that a bench wrote in its run folder (SIGNOFF_DIR)."""

import os
import sys
from pathlib import Path

import numpy as np

from . import filter, loop, table


def ac(folder):
    columns = table.read_table(folder / "ac.txt", ["frequency", "gain"])
    centre, top = filter.peak(columns["frequency"], columns["gain"])
    table.report(f0_hz=centre, q=filter.q_factor(columns["frequency"], columns["gain"]), peak_gain_db=20 * np.log10(top))


def ac10k(folder):
    columns = table.read_table(folder / "ac10k.txt", ["frequency", "gain", "gain_1k"])
    centre, top = filter.peak(columns["frequency"], columns["gain"])
    centre_1k, _ = filter.peak(columns["frequency"], columns["gain_1k"])
    table.report(f0_hz=centre, q=filter.q_factor(columns["frequency"], columns["gain"]), peak_gain_db=20 * np.log10(top),
                 f0_1k_hz=centre_1k, ratio_error_pct=100 * (centre / (10 * centre_1k) - 1))


def distortion(folder, file):
    columns = table.read_table(folder / file, ["time", "out", "tone_hz"])
    return filter.thd_dbc(columns["time"], columns["out"], columns["tone_hz"][0], periods=10)


def thd(folder):
    table.report(thd_dbc=distortion(folder, "tran1mv.txt"), thd_2mv_dbc=distortion(folder, "tran2mv.txt"))


def thd10k(folder):
    table.report(thd_dbc=distortion(folder, "tran1mv.txt"))


def stab(folder):
    parts = ["v_forward", "v_return", "i_forward", "i_return"]
    margins = {}
    for node in ("node_a", "node_b"):
        columns = table.read_table(folder / f"{node}.txt", ["frequency"] + [f"{part}_{side}" for part in parts for side in ("re", "im")])
        gain = loop.double_injection(*(columns[f"{part}_re"] + 1j * columns[f"{part}_im"] for part in parts))
        margins[node], crossing = loop.phase_margin(columns["frequency"], gain)
        table.report(**{f"{node}_margin_deg": margins[node], f"{node}_crossing_hz": crossing})
    table.report(cm_phase_margin_deg=loop.weakest(margins)[1])


def main(argv):
    benches = {"ac": ac, "ac10k": ac10k, "thd": thd, "thd10k": thd10k, "stab": stab}
    if len(argv) != 2 or argv[1] not in benches:
        sys.exit(f"usage: python3 -m measure {{{','.join(benches)}}}, with SIGNOFF_DIR set")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    benches[argv[1]](folder)


if __name__ == "__main__":
    main(sys.argv)
